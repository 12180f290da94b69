// Self-checking testbench of range_ctrl against a reference model of the ladder
`timescale 1ns / 1ps

module range_ctrl_tb;

    localparam real PERIOD = 20.0;  // 50 MHz
    localparam int SEED = 20261222;
    localparam int WAKE = 128;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic       auto_mode = 1'b0;
    logic [1:0] rng_pin = 2'b10;
    logic       over = 1'b0;
    logic       under = 1'b0;
    logic [1:0] rng;

    range_ctrl dut (.clk(clk), .pd(pd), .auto(auto_mode), .rng_pin(rng_pin),
                    .over(over), .under(under), .rng(rng));

    always #(PERIOD / 2) clk = ~clk;

    // reference model, written from the ladder's rules rather than the RTL:
    // it keeps every sample since the last change and counts over them
    int steps_down, reset_edges, ignored, left;
    int downs = 0, ups = 0;
    int over_log[$];
    int under_log[$];

    function automatic int top_of(logic [1:0] pins);
        return pins[1] ? 2 : (pins[0] ? 1 : 0);
    endfunction

    function automatic int range_now();
        int position = top_of(rng_pin) - steps_down;
        return position < 0 ? 0 : position;
    endfunction

    function automatic logic [1:0] expected();
        if (!auto_mode) return rng_pin;
        case (range_now())
            2: return 2'b10;
            1: return 2'b01;
            default: return 2'b00;
        endcase
    endfunction

    function automatic void restart();
        over_log.delete();
        under_log.delete();
        ignored = 4;
    endfunction

    // after pd the detector is still waking: WAKE samples are ignored, and
    // the count goes on while auto is low, down to the usual 4
    function automatic void wake_restart();
        restart();
        ignored = WAKE;
    endfunction

    // over on 2 of the last 8 samples, this one included
    function automatic bit over_twice();
        int hits = 0;
        for (int k = 0; k < 8 && k < over_log.size(); k++) hits += over_log[over_log.size() - 1 - k];
        return hits >= 2;
    endfunction

    // under, and never over, on each of the last 256 samples
    function automatic bit under_held();
        if (under_log.size() < 256) return 0;
        for (int k = 0; k < 256; k++) if (!under_log[under_log.size() - 1 - k]) return 0;
        return 1;
    endfunction

    always @(posedge pd) begin
        steps_down = 0;
        reset_edges = 0;
        wake_restart();
    end

    always @(posedge clk) begin
        if (pd || reset_edges < 2) begin
            // held in reset, and two edges more while the release syncs
            if (!pd) reset_edges++;
            steps_down = 0;
            wake_restart();
        end else if (!auto_mode) begin
            left = ignored > 4 ? ignored - 1 : 4;
            steps_down = 0;
            restart();
            ignored = left;
        end else if (ignored > 0) begin
            ignored--;
        end else begin
            over_log.push_back(over);
            under_log.push_back(under && !over);
            if (over_twice() && range_now() > 0) begin
                steps_down = top_of(rng_pin) - range_now() + 1;
                downs++;
                restart();
            end else if (under_held() && range_now() < top_of(rng_pin)) begin
                steps_down = top_of(rng_pin) - range_now() - 1;
                ups++;
                restart();
            end
            if (over_log.size() > 300) void'(over_log.pop_front());
            if (under_log.size() > 300) void'(under_log.pop_front());
        end
    end

    // compare a little after each edge, and count unknown outputs once pd has reset
    int failures = 0, unknown = 0, checks = 0;
    bit reset_seen = 0;
    always @(posedge clk) begin
        #(PERIOD / 4);
        checks++;
        if (reset_seen && $isunknown(rng)) unknown++;
        else if (!$isunknown(rng) && rng !== expected()) begin
            if (failures < 10)
                $display("mismatch at %0t ns: rng %b, expected %b (auto %b, pins %b, steps %0d)",
                         $time, rng, expected(), auto_mode, rng_pin, steps_down);
            failures++;
        end
    end

    // stimulus changes on the falling edge
    task automatic samples(int count, bit over_value, bit under_value);
        repeat (count) begin
            @(negedge clk);
            over = over_value;
            under = under_value;
        end
    endtask

    task automatic power_cycle(logic [1:0] pins, bit auto_value);
        @(negedge clk);
        pd = 1'b1;
        rng_pin = pins;
        auto_mode = auto_value;
        over = 1'b0;
        under = 1'b0;
        repeat (3) @(negedge clk);
        pd = 1'b0;
        // the release and the wake-up's ignored samples
        repeat (WAKE + 2) @(negedge clk);
    endtask

    // directed cases
    task automatic directed();
        // bright light while the IP wakes is ignored: 127 samples hold, the
        // 128th after the release is the first counted
        @(negedge clk);
        pd = 1'b1;
        rng_pin = 2'b10;
        auto_mode = 1'b1;
        repeat (3) @(negedge clk);
        pd = 1'b0;
        samples(2 + WAKE - 1, 1'b1, 1'b0);
        samples(1, 1'b0, 1'b0);
        samples(1, 1'b1, 1'b0);
        samples(1, 1'b1, 1'b0);
        samples(10, 1'b0, 1'b0);

        // auto raised during the wake-up: the count goes on
        @(negedge clk);
        pd = 1'b1;
        auto_mode = 1'b0;
        repeat (3) @(negedge clk);
        pd = 1'b0;
        samples(60, 1'b1, 1'b0);
        @(negedge clk) auto_mode = 1'b1;
        samples(80, 1'b1, 1'b0);

        // pass-through with auto low, every code
        for (int code = 0; code < 4; code++) begin
            power_cycle(code[1:0], 1'b0);
            samples(12, 1'b1, 1'b0);
        end

        // one over in 8 holds, two step down once, bottom holds
        power_cycle(2'b11, 1'b1);
        samples(10, 1'b0, 1'b0);
        samples(1, 1'b1, 1'b0);
        samples(7, 1'b0, 1'b0);
        samples(1, 1'b1, 1'b0);
        samples(12, 1'b0, 1'b0);
        samples(2, 1'b1, 1'b0);
        samples(12, 1'b0, 1'b0);
        samples(40, 1'b1, 1'b0);

        // two overs 7 samples apart step, 8 apart do not
        power_cycle(2'b10, 1'b1);
        samples(10, 1'b0, 1'b0);
        samples(1, 1'b1, 1'b0);
        samples(6, 1'b0, 1'b0);
        samples(1, 1'b1, 1'b0);
        samples(10, 1'b0, 1'b0);
        power_cycle(2'b10, 1'b1);
        samples(10, 1'b0, 1'b0);
        samples(1, 1'b1, 1'b0);
        samples(7, 1'b0, 1'b0);
        samples(1, 1'b1, 1'b0);
        samples(10, 1'b0, 1'b0);

        // under for 255 samples holds, 256 step up, over breaks the run
        power_cycle(2'b11, 1'b1);
        samples(6, 1'b1, 1'b0);
        samples(12, 1'b0, 1'b0);
        samples(6, 1'b1, 1'b0);
        samples(12, 1'b0, 1'b0);
        samples(255, 1'b0, 1'b1);
        samples(1, 1'b0, 1'b0);
        samples(255, 1'b0, 1'b1);
        samples(1, 1'b1, 1'b1);
        samples(256, 1'b0, 1'b1);
        samples(100, 1'b1, 1'b1);
        samples(300, 1'b0, 1'b1);
        samples(600, 1'b0, 1'b1);

        // the large photodiode's ladder, mid and low, and the pins changed in auto mode
        power_cycle(2'b01, 1'b1);
        samples(8, 1'b1, 1'b0);
        samples(270, 1'b0, 1'b1);
        @(negedge clk) rng_pin = 2'b00;
        samples(20, 1'b0, 1'b1);
        @(negedge clk) rng_pin = 2'b10;
        samples(300, 1'b0, 1'b1);

        // auto dropped and raised mid-run, pd pulsed mid-run
        samples(8, 1'b1, 1'b0);
        @(negedge clk) auto_mode = 1'b0;
        samples(5, 1'b1, 1'b0);
        @(negedge clk) auto_mode = 1'b1;
        samples(20, 1'b1, 1'b0);
        @(negedge clk) pd = 1'b1;
        @(negedge clk) pd = 1'b0;
        samples(20, 1'b0, 1'b0);
    endtask

    // seeded random light: dark, middling and bright stretches of random
    // length, each with a little noise on the decisions, and pd, auto and
    // the pins changed now and then
    int unsigned state = SEED;
    function automatic int draw(int count);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state % count;
    endfunction

    task automatic random_light(int cycles);
        int done = 0;
        power_cycle(2'b10, 1'b1);
        while (done < cycles) begin
            int kind = draw(10);
            int length = 1 + draw(700);
            repeat (length) begin
                @(negedge clk);
                if (kind < 4) begin
                    over = draw(2000) == 0;
                    under = draw(1000) != 0;
                end else if (kind < 7) begin
                    over = draw(50) == 0;
                    under = draw(20) == 0;
                end else begin
                    over = draw(4) != 0;
                    under = 1'b0;
                end
                case (draw(5000))
                    0: pd = 1'b1;
                    1: auto_mode = ~auto_mode;
                    2: rng_pin = 2'(draw(4));
                    default: if (pd && draw(4) == 0) pd = 1'b0;
                endcase
            end
            done += length;
        end
    endtask

    initial begin
        @(negedge clk);
        reset_seen = 1;
        directed();
        random_light(200000);
        repeat (2) @(negedge clk);
        // a bench that compared too little, or never stepped, has checked nothing
        if (checks < 200000 || downs < 10 || ups < 10)
            $fatal(1, "the bench exercised too little: %0d checks, %0d steps down, %0d up",
                   checks, downs, ups);
        $display("ctrl_checks = %0d", checks);
        $display("ctrl_steps_down = %0d", downs);
        $display("ctrl_steps_up = %0d", ups);
        $display("ctrl_failures = %0d", failures);
        $display("ctrl_unknown = %0d", unknown);
        $finish;
    end

endmodule
