// Automatic range selection for hogback-tia. In auto mode it keeps the
// range on a ladder below the most sensitive range that rng_pin allows:
// it steps one range down when over is seen on 2 of the last 8 samples,
// and one range up when under has held on every sample for 256 samples.
// The 4 samples after each change are ignored, and the 128 after pd, while
// the IP wakes. pd resets it to the top of the ladder, and with auto low it
// passes rng_pin through.
`timescale 1ns / 1ps

module range_ctrl (
    input  logic       clk,
    input  logic       pd,
    // auto is a C++ keyword, which the linter warns of; it is no SystemVerilog one
    /* verilator lint_off SYMRSVDWORD */
    input  logic       auto,
    /* verilator lint_on SYMRSVDWORD */
    input  logic [1:0] rng_pin,
    input  logic       over,
    input  logic       under,
    output logic [1:0] rng
);

    localparam int WINDOW = 8;
    localparam int OVER_HITS = 2;
    localparam int HOLD = 256;
    localparam logic [7:0] BLANK = 8'd4;
    // the IP is awake within 2 us of pd's fall, 100 samples; until then the
    // detector's bias is still rising and its decisions mean nothing
    localparam logic [7:0] WAKE = 8'd128;

    // ladder: 2 high, 1 mid, 0 low; the pins name its top
    logic [1:0] top;
    assign top = rng_pin[1] ? 2'd2 : {1'b0, rng_pin[0]};

    // reset asserted at once by pd, released on a clock edge
    logic [1:0] release_sync;
    logic       rst;
    always_ff @(posedge clk or posedge pd) begin
        if (pd) release_sync <= 2'b11;
        else    release_sync <= {release_sync[0], 1'b0};
    end
    assign rst = release_sync[1];

    // steps below the top, so that reset and the pins need no arithmetic
    logic [1:0]        depth;
    logic [1:0]        position;
    logic [WINDOW-2:0] over_seen;   // the samples before this one
    logic [8:0]        under_run;
    logic [7:0]        blank;
    logic [3:0]        over_count;

    assign position = (depth > top) ? 2'd0 : top - depth;

    always_comb begin
        over_count = {3'b0, over};
        for (int i = 0; i < WINDOW - 1; i++) over_count = over_count + {3'b0, over_seen[i]};
    end

    logic stepping_down, stepping_up;
    assign stepping_down = over_count >= 4'(OVER_HITS) && position != 2'd0;
    assign stepping_up = under && !over && under_run == 9'(HOLD - 1) && position < top;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            depth     <= 2'd0;
            over_seen <= '0;
            under_run <= '0;
            blank     <= WAKE;
        end else if (!auto) begin
            depth     <= 2'd0;
            over_seen <= '0;
            under_run <= '0;
            blank     <= (blank > BLANK) ? blank - 8'd1 : BLANK;
        end else if (blank != 8'd0) begin
            blank <= blank - 8'd1;
        end else if (stepping_down || stepping_up) begin
            depth     <= stepping_down ? top - position + 2'd1 : top - position - 2'd1;
            over_seen <= '0;
            under_run <= '0;
            blank     <= BLANK;
        end else begin
            over_seen <= {over_seen[WINDOW-3:0], over};
            under_run <= (under && !over) ? under_run + 9'd1 : 9'd0;
        end
    end

    // the core's decoder takes high as 10, mid as 01, low as 00
    assign rng = !auto ? rng_pin : (position == 2'd2 ? 2'b10 : {1'b0, position[0]});

endmodule
