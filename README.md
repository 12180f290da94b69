# hogback-tia

hogback-tia is a three-range photodiode transimpedance front end for the
receive lane of an optical-link chip, in IHP SG13G2 with sg13_lv MOS, for a
1.08 to 1.32 V supply and -40 to 85 C. A PMOS-pair shunt-feedback stage with
an NMOS mirror load drives the output directly. Its feedback is one of three
rppd resistors, selected by NMOS switches through a static decoder from the
`rng1` and `rng0` pins. The high (low-noise) range has no capacitor across its
resistor and gives at least 79 dBohm and 155 MHz, with 1.64 pA/rtHz of input
noise at worst, beyond the specification's 74 dBohm and 150 MHz. The mid range
gives 70 dBohm and 150 MHz with a photodiode 2.6 times larger, and the low
(wide-input) range 62 dBohm and 300 MHz, each with a cap_cmim across its
resistor. A mirror bias from a 50 uA reference and a filtered vdd/6
divider complete it, and `pd` powers it down to a few microamperes. With
`auto` high it picks its own range: a clocked detector on `out` compares it
with two thresholds made in units of the feedback's own resistor, and a small
synthesisable controller steps the range down on strong light and back up
after 5.1 us of weak light. The circuit is hand-written ngspice SPICE, and the
controller SystemVerilog, run in the whole circuit through ngspice's `d_cosim`
with Icarus. Each of the four leaves is drawn by its
own klayout.db script from the kit's PCells, and one more script places the
three analog leaves as a single 117.7 um x 121.0 um macro with its pins at the
edges and writes its LEF abstract; the detector and the controller are not in
the macro yet. A Python model, with its parameters from simulations of the
extracted leaves at each corner, gives the transimpedance, bandwidth, noise
and a link budget in every range.

```
                 vdd ------------+----------------+-----------------+
                                 |                |                 |
 iref (50 uA drawn out) --> [ tia_bias ] <- pd [ tia_ref ] <- pd    |
                                 | vbp            | ref (vdd/6)     |
                                 v                v                 |
              +-----------------------------------------------------+--+
              | tia_core      M5 tail (vbp)                            |
              |        ref -> M1 --+-- M2 <- ing                       |
              |                  M3 diode  M4 ---------------------+---+--> out
              |                  (NMOS mirror)       pd -> pull-down   |
              |   in --+-- S_H --[ R_H ]---------------------------+   |
              |        +-- S_M --[ R_M || C_M ]--------------------+   |
              |        +-- S_L --[ R_L || C_L ]--------------------+   |
              |   rng1, rng0 -> decoder -> S_H, S_M, S_L gates         |
              +--------------------------------------------------------+
   photodiode: cathode on in, anode on vss; the top level joins ing to in

   out, ref --> [ tia_detect ] <-- iref_th (10 uA from tia_bias), clk, pd
                  follower, thresholds, two comparators, two flops
                      | over, under, clkg (clk stopped by pd)
                      v
                [ range_ctrl ] <-- auto, rng1, rng0, pd   (RTL, d_cosim in ngspice)
                      | rng[1:0] --> the core's decoder, and sel1, sel0 out
```

| pin | function |
|---|---|
| `vdd`, `vss` | supply, 1.08 to 1.32 V |
| `in` | photodiode cathode; rests about 20 mV above vdd/6, photocurrent is drawn out of it |
| `out` | output and feedback point; rises from rest by the photocurrent times Z_T; held at `vss` in power-down |
| `rng1`, `rng0` | range code (table below); with `auto` high, the most sensitive range allowed |
| `pd` | `vdd` powers the IP down and stops `clk` inside it, 0 runs it |
| `iref` | 50 uA reference current, drawn out of the pin; clamped to `vss` in power-down |
| `clk` | 50 MHz clock for the detector and the range controller |
| `auto` | `vdd` lets the IP choose its own range, 0 takes it from `rng1`, `rng0` |
| `sel1`, `sel0` | the range code in use, coded as `rng1`, `rng0`, for the receiver's gain |

The subcircuit `hogback_tia` in `cells/hogback_tia.sp` has the ports in the
order `vdd vss in out rng1 rng0 pd iref clk auto sel1 sel0`.

| `rng1` | `rng0` | range | feedback (typical) | photodiode it is characterised with |
|---|---|---|---|---|
| 1 | either | high | R_H, 12.05 kOhm | 0.1 pF junction and 0.15 pF pad |
| 0 | 1 | mid | R_M, 4.6 kOhm | 0.5 pF junction and 0.15 pF pad |
| 0 | 0 | low | R_L, 1.85 kOhm | 0.1 pF junction and 0.15 pF pad |

## Results

Each row says whether its figure is extracted, model or RTL. An extracted
figure simulates all four leaves (`tia_core`, `tia_bias`, `tia_ref` and
`tia_detect`) from their drawn layouts, extracted with capacitance, with
`clk` running at 50 MHz. The wiring between the leaves is
judged on the whole macro in its own row below. The figures come from one
run, a full `signoff run signoff/hogback_tia.toml` of commit 2ef4645 in a
clean clone on 2026-12-24, outside CI. Its spec check met every row it
measured at every corner and seed but the two detect_catch rows, which stand
in the pending list as out of reach: the comparators do not report a 2 ns excursion of
20 mV, and three recorded attempts found no faster detector within the
power, load and mismatch rows (design note, section Short excursions). The
whole-circuit run therefore ends SIGNOFF OPEN. Each decision of the detector
now covers the whole clock period, and on light that repeats with the clock
the IP reaches the low range in both phases at every corner (auto_phase).
The controller's flow and the macro with the detector and the controller
are not built yet either. That run's model bench stopped at every corner,
so it measured none of the four model rows and its long_feedback fault had
no passing row to fail. The model rows come from `signoff sim
signoff/hogback_tia.toml model` at every corner on the same sources, with
the model bench's cut of detect_kick fixed (failures note, "The model
bench lost its kick run"). Transient rows run
with `clk` at 50 MHz, so the detector's kick is inside them. The model rows compare the Python
model, with its parameters from that corner's simulations of the extracted
leaves, against the transistors. Mismatch rows take 16 fixed-seed samples at
tt and give the worst sample. The stretch row for noise (45 nA) is met at
every corner. The [datasheet](doc/datasheet.md) gives the operating conditions, the
modes, the linear input of each range, supply rejection, the link budget and
the curves.

The specification's rows, with the standard photodiode:

| row | kind | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| hi_zt, transimpedance (dBohm) | extracted | >= 74 | 80.55 | 81.42 | 81.35 | 79.64 | 79.65 |
| hi_bw, bandwidth (MHz) | extracted | >= 150 | 201.1 | 188.6 | 171.2 | 224.8 | 213.1 |
| hi_noise, input noise 1-200 MHz (nA rms) | extracted | <= 60 | 17.7 | 14.76 | 18.04 | 16.46 | 20.35 |
| hi_pulse, 10 uA pulse (kOhm) | extracted | >= 5.012 | 10.7 |  |  |  |  |
| lo_zt, transimpedance (dBohm) | extracted | >= 62 | 63.92 | 64.88 | 64.74 | 63.01 | 62.96 |
| lo_bw, bandwidth (MHz) | extracted | >= 300 | 779.2 | 725.9 | 659.7 | 902.5 | 828.6 |
| lo_linear, linear input (uA) | extracted | >= 120 | 221 | 248 | 214 | 236 | 186 |
| lo_pulse, 120 uA pulse (kOhm) | extracted | >= 1.259 | 1.576 | 1.753 | 1.753 | 1.415 | 1.411 |
| hi_switch, switch share (%) | extracted | <= 10 | 1.595 | 2.268 | 2.247 | 1.299 | 1.518 |
| lo_switch, switch share (%) | extracted | <= 10 | 2.499 | 3.516 | 3.525 | 2.037 | 2.4 |
| ref_corner, reference filter (kHz) | extracted | <= 100 | 26.49 | 16.6 | 22.1 | 33.61 | 44.76 |
| hi_pm, phase margin (deg) | extracted | >= 55 | 85.86 | 85.94 | 87.56 | 85.62 | 86.03 |
| lo_pm, phase margin (deg) | extracted | >= 55 | 77.54 | 79.78 | 80.2 | 76.46 | 75.69 |
| hi_pm_mismatch (deg) | extracted | >= 55 | 85.76 (worst of 16, sample 15) | | | | |
| lo_pm_mismatch (deg) | extracted | >= 55 | 77.46 (worst of 16, sample 15) | | | | |
| hi_overshoot, step (%) | extracted | <= 15 | 0.1167 | 0.09881 | 0.1013 | 0.1469 | 0.1765 |
| lo_overshoot, step (%) | extracted | <= 15 | 3.235 | 1.947 | 2.732 | 3.463 | 4.635 |
| hi_overshoot_mismatch (%) | extracted | <= 15 | 0.1206 (worst of 16, sample 16) | | | | |
| lo_overshoot_mismatch (%) | extracted | <= 15 | 3.249 (worst of 16, sample 14) | | | | |
| power, at rest, with the detector and clk (mW) | extracted | <= 4.5 | 2.486 |  |  |  |  |
| model_hi_bw, model against transistors (%) | model | <= 10 | 0.3094 | 0.1518 | 0.345 | 0.1758 | 0.4722 |

The project's own rows, held as firmly as the specification's. The mid range's
figures are with the large photodiode unless the row says otherwise. The six
rows from hi_zt_raised to power_budget hold the high range's trade of
bandwidth margin for sensitivity: R_H is 13 units with no capacitor across
it, and the datasheet's section Sensitivity gives the noise density and the
filtered link's definitions. The two ctrl rows are neither model, schematic nor extracted.
They judge the range controller's RTL in Icarus, and no corner bears on
them. The rows from over_ua on hold automatic ranging on the whole circuit;
the datasheet's section Automatic range gives the thresholds of every range
and the step times. auto_phase_ns is the
slower of its two phases, and detect_catch_ns reads 1000 when a 2 ns
excursion is missed: every excursion of 0.5 to 2 ns is missed today.

| row | kind | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| mid_zt, transimpedance (dBohm) | extracted | >= 70 | 72.2 | 73.12 | 73.03 | 71.28 | 71.28 |
| mid_bw, bandwidth (MHz) | extracted | >= 150 | 273.7 | 255.8 | 226.4 | 315.2 | 290.9 |
| mid_noise, input noise 1-200 MHz (nA rms) | extracted | <= 60 | 34.68 | 28.98 | 35.86 | 31.73 | 39.7 |
| mid_linear, linear input (uA) | extracted | >= 60 | 88.5 | 99 | 85.5 | 94.5 | 74 |
| mid_switch, switch share (%) | extracted | <= 10 | 2.532 | 3.585 | 3.574 | 2.063 | 2.422 |
| mid_pm, phase margin (deg) | extracted | >= 55 | 84.73 | 85.59 | 87.26 | 83.92 | 84.21 |
| mid_pm_small, standard photodiode (deg) | extracted | >= 55 | 83.26 | 84.79 | 85.47 | 82.64 | 82.04 |
| mid_pm_mismatch (deg) | extracted | >= 55 | 84.61 (worst of 16, sample 5) | | | | |
| mid_pm_small_mismatch (deg) | extracted | >= 55 | 83.15 (worst of 16, sample 5) | | | | |
| mid_overshoot, step (%) | extracted | <= 15 | 0.1507 | 0.1324 | 0.1438 | 0.1909 | 0.23 |
| mid_overshoot_mismatch (%) | extracted | <= 15 | 0.1568 (worst of 16, sample 11) | | | | |
| pd_current, powered down (uA) | extracted | <= 10 | 2.567 | 1.375 | 2.024 | 3.428 | 5.232 |
| pd_out, powered down (mV) | extracted | <= 100 | 0.02205 | 0.01707 | 0.04116 | 0.02317 | 0.1621 |
| wake_us, wake-up (us) | extracted | <= 2 | 0.8 | 0.94 | 0.92 | 0.7 | 0.68 |
| range_settle_ns, range change (ns) | extracted | <= 20 | 1.592 | 1.535 | 1.636 | 1.495 | 1.521 |
| hi_overload_ns, 200 uA overload (ns) | extracted | <= 20 | 6.338 | 6.888 | 6.838 | 5.903 | 5.888 |
| model_mid_bw, model against transistors (%) | model | <= 10 | 2.531 | 2.294 | 2.27 | 2.478 | 2.727 |
| model_bw, the model's own high-range bandwidth (MHz) | model | >= 150 | 201.7 | 188.9 | 171.8 | 225.2 | 214.1 |
| hi_zt_raised, high range with the larger R_H (dBohm) | extracted | >= 79 | 80.55 | 81.42 | 81.35 | 79.64 | 79.65 |
| hi_bw_margin, high range (MHz) | extracted | >= 155 | 201.1 | 188.6 | 171.2 | 224.8 | 213.1 |
| hi_noise_low, input noise 1-200 MHz (nA rms) | extracted | <= 21 | 17.7 | 14.76 | 18.04 | 16.46 | 20.35 |
| hi_noise_density, average over 1-200 MHz (pA/rtHz) | extracted | <= 1.70 | 1.445 | 1.226 | 1.54 | 1.309 | 1.638 |
| hi_sensitivity, filtered link (uA pp) | model | <= 0.28 | 0.2313 | 0.1956 | 0.2425 | 0.2155 | 0.2668 |
| power_budget, at rest without the detector (mW) | extracted | <= 2.45 | 2.406 |  |  |  |  |
| ctrl_failures, controller against its reference model (cycles) | RTL | 0 | 0 (no corner) |  |  |  |  |
| ctrl_unknown, unknown outputs after reset (cycles) | RTL | 0 | 0 (no corner) |  |  |  |  |
| over_ua, high range's over threshold (uA) | extracted | 12 to 24 | 19.41 | 16.61 | 16.61 | 21.4 | 19.8 |
| over_ua_mismatch (uA) | extracted | 12 to 24 | 18.61 to 21.81 (16 samples) | | | | |
| under_ua, mid range's under threshold (uA) | extracted | 5 to 13 | 9.503 | 7.906 | 7.706 | 10.1 | 7.303 |
| under_ua_mismatch (uA) | extracted | 5 to 13 | 6.903 to 11.9 (16 samples) | | | | |
| detect_kick_mv, clock's kick on out, dark (mV) | extracted | <= 0.05 | 0.01933 | 0.02235 | 0.02251 | 0.0313 | 0.03349 |
| detect_power, detector alone (mW) | extracted | <= 0.12 | 0.07168 | | | | |
| auto_down_ns, 2 to 150 uA, to low and settled (ns) | extracted | <= 300 | 171.5 | 171.8 | 171.9 | 171.1 | 171.4 |
| auto_up_us, 150 to 2 uA, back to high (us) | extracted | 8 to 15 | 10.35 | 10.35 | 10.35 | 10.35 | 10.35 |
| auto_extra, changes after the first on PRBS-7 light | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| auto_phase_ns, synchronous 1010 light, to low (ns) | extracted | <= 300 | 175.6 | 175.9 | 175.9 | 165.5 | 175.5 |
| auto_phase_extra, changes once low | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| auto_phase_under, under samples once low | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| detect_catch_ns, shortest excursion caught (ns) | extracted | <= 2 | 1000, missed | 1000, missed | 1000, missed | 1000, missed | 1000, missed |
| detect_catch_ns_mismatch (ns) | extracted | <= 2 | 1000, missed (16 of 16) | | | | |

pd_out is a limit of 0.1 V in the configuration, printed here in mV. At
200 Mb/s NRZ over a PRBS-15 record, with the eye and the noise (1 MHz to 1 GHz)
taken through a fourth-order Bessel-Thomson receiver filter at 150 MHz, the
model needs 0.20 to 0.27 uA peak-to-peak of photocurrent for Q = 7
(BER 1.3e-12) in the high range, and 0.37 to 0.51 uA in the mid range with the
large photodiode, the most at ff_hot in both, with the clock's measured kick
taken off the eye.

Every drawn block is also judged on its own layout, in a configuration of
kind analog. The figures below come from `signoff run` of each of the five
configurations at commit d5a3a4b, whose circuit and layouts are those of
2ef4645, and each run ended SIGNOFF PASS. DRC is clean and LVS matches in
all five; those runs apply neither the kit's antenna rules nor its density
rules. The core, bias and reference each hold one locked row; the
detector's holds the project's own row on its logic supply.

| configuration | block | LVS | size (um) | area (um2) | extracted wiring (fF) |
|---|---|---|---|---|---|
| `signoff/tia_core.toml` | `tia_core` | 52 devices, 10 ports | 76.5 x 59.2 | 4525 | 324.3 |
| `signoff/tia_bias.toml` | `tia_bias` | 10 devices, 6 ports | 38.2 x 57.4 | 2194 | 70.2 |
| `signoff/tia_ref.toml` | `tia_ref` | 77 devices, 4 ports | 108.8 x 54.7 | 5950 | 811.8 |
| `signoff/tia_detect.toml` | `tia_detect` | 133 devices, 10 ports | 88.5 x 55.6 | 4919 | 439.4 |
| `signoff/macro.toml` | `hogback_tia_analog`, with its LEF | 139 devices, 8 ports | 117.7 x 121.0 | 14233 (budget 15000) | 1235.7 |

| row | block | kind | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| core_hi_bw, high range around the drawn core (MHz) | `tia_core` | extracted | >= 150 | 201.1 | 188.7 | 171.3 | 224.9 | 213.1 |
| in_wiring, on `in` (fF) | `tia_core` | extracted | <= 40 | 7.346 | | | | |
| out_wiring, on `out` (fF) | `tia_core` | extracted | <= 40 | 37.90 | | | | |
| bias_hi_bw, high range around the drawn bias (MHz) | `tia_bias` | extracted | >= 150 | 189.8 | 178.9 | 163.7 | 209.7 | 200.0 |
| bias_tail_ma, tail current it sets (mA) | `tia_bias` | extracted | 1.8 to 2.2 | 1.954 | 1.814 | 1.886 | 2.007 | 2.029 |
| ref_corner_drawn, the drawn divider alone (kHz) | `tia_ref` | extracted | <= 100 | 26.18 | 16.44 | 21.89 | 33.14 | 44.16 |
| logic_dip_mv, the detector's logic supply at the clock's edges (mV) | `tia_detect` | extracted | <= 100 | 60.12 | 50.19 | 50.35 | 69.18 | 68.65 |
| macro_hi_bw, high range of the whole macro (MHz) | `hogback_tia_analog` | extracted | >= 150 | 196.3 | 184.3 | 167.3 | 219.6 | 207.9 |

The core's two wiring rows hold the same at every corner. In the bias's
configuration the core and reference stay schematic, and the tail current is
the same as the schematic bias's to five figures at every corner. The wiring
that the macro adds between its leaves is measured by `make budgets` (part of
`make test`) as the macro's extracted capacitance on a net less its leaves'
own:

| net | added by the macro (fF) | budget (fF) |
|---|---|---|
| `in` (with `ing`) | 5.10 | 10 |
| `out` | 1.16 | 10 |
| `vbp` | 1.52 | 30 |
| `ref` | 15.27 | 30 |

![hogback_tia_analog layout](doc/plots/hogback_tia_analog_layout.png)

The macro has the core at the top left, the bias leaf at its right under its
own 3 pF capacitor, and the reference leaf along the bottom under its 5.4 pF
and 2.25 pF capacitors. `in`, `out`, `rng1`, `rng0`, `vdd` and `vss` are pins
on its left edge, `pd` and `iref` on its top edge. The datasheet gives their
places, the design note (section Layout) describes each floorplan and what
the layout costs, and the crossings report runs every bench at the crossings
of the specification's ranges. Its last run (outside CI, at commit 7a4fa91)
lists three misses, all of power_budget at the crossings at 1.32 V
(2.62-2.75 mW against 2.45 mW). That row is defined at typical, 1.2 V and
27 C, where it is met, and the design note's section Sensitivity says so.

The planted faults are caught. With the pair's gates swapped in the schematic
and the layout (`tests/faults/swapped_pair.patch`), the high-range pulse reads
negative, against at least 5.0 kOhm. With R_H typed and drawn as 18 units
instead of 13 (`tests/faults/long_feedback.patch`), the model's own bandwidth
falls under 150 MHz. With the decoder's `rng0` and `rng0b` exchanged
at its two NOR gates (`tests/faults/decoder_swap.patch`), code 01 selects the
low range and mid_zt falls under 70 dBohm. With the Via2 on the mirror's
output drains left out of the layout (`tests/faults/missing_drain_via.patch`),
LVS finds M4's drains open. With the macro's `vbp` and `ref` wires exchanged
where they land on the core (`tests/faults/swapped_bias_wires.patch`), the
macro's LVS finds the two nets wired differently. With the range controller's
hold compared one sample short (`tests/faults/short_hold.patch`), its
testbench finds the outputs differing from the reference model. With the
detector's `over` flop taking its comparator's output straight instead of
its catcher, in the schematic and the drawn leaf
(`tests/faults/catch_bypass.patch`), `over` is again one instant a period,
and `make hold-check` fails: on the detector alone at tt, three of the four
excursions of `out` 300 mV over V_over for 6 ns, placed between the edges
of `clkg` and across them, never reach the controller's samples, and
catch_ns reads 1000 (the hold check's `signoff sim` on the patched copy at
commit 9d7b4b8).

## Automatic range

With `auto` high the pins name the most sensitive range allowed (high, mid,
low for the standard photodiode, mid, low for the large one) and the IP
chooses within it. The detector samples `over` and `under` on each rising
edge of `clk`. The controller steps one range down when `over` is seen on 2
of the last 8 samples, and one range up when `under` has held on every one
of the last 256. It ignores the 4 samples after each change and the 128
after `pd` falls, while the IP wakes, and `pd` resets it to the top and stops
`clk` at the IP's input. `sel1`, `sel0` repeat the code in use for the
receiver's gain. The controller, `range_ctrl` in `rtl/range_ctrl.sv`, is
synthesisable SystemVerilog and lints clean with Verilator. Its self-checking
testbench compares it with a reference model of the ladder over directed
cases and 200,000 cycles of seeded random light in Icarus. The datasheet's
section Automatic range gives the thresholds at every corner and the step
times, and the design note's section Automatic ranging the hand
calculations. The controller's OpenROAD flow and the macro with the detector
and the controller are not built yet; both stand in `signoff/pending`, which
CI prints.

The `detect_catch` bench (`model/catch.py`) drives the drawn detector alone
through the core's 0.77 kOhm and 100 fF. It finds each threshold's lower
bound on a staircase of `out`, then sends excursions of 0.5 to 2 ns to 20 mV
above it, midway between the edges of `clkg` and on them, and counts those
that the controller's samples see. Its two rows hold the shortest excursion
caught to 2 ns. Today's detector misses every one of them, since it reads
each comparator at one instant a period and its comparators take longer than
the excursions to leave their rail, so both rows stand in the pending list.

## Use

    make             # the whole circuit at typical: every bench at tt, figures printed
    make test        # what CI runs: the layout, the controller's bench and lint, pytest, the wiring budgets, then each sign-off configuration whole, then the pending list
    make layout      # the three leaves' GDS, the macro's GDS and its LEF, under build/
    make budgets     # the wiring that the macro adds between its leaves, each net against its budget
    make model       # the Python model at typical from fresh block simulations, with its link budget
    make plots       # the datasheet's curves in doc/plots/, from the benches at every corner, and the layout
    make crossings   # outside CI: every bench at the crossing corners, written to doc/crossings.md
    make rtl         # the range controller's testbench, compiled by Icarus
    make lint        # Verilator's lint of the controller
    make ctrl-bench  # the compiled testbench, printing ctrl_failures and ctrl_unknown
    make step-check  # outside CI: detect_ramp_hi at a 10 ps step beside its 0.5 ns cap

The full `signoff run signoff/hogback_tia.toml` of commit 2ef4645 took
76 minutes on 8 cores at `-j 6`, 437 CPU-minutes with its faults (`make
cpu-table`), of which auto_data, wakeup, auto_step, detect_catch and
auto_phase take 274. Each transient deck's step and length were chosen by a
recorded check (design note, section Step and length of each deck). A
clean-clone CI run of commit afb77e6 (`.ci/run`, empty HOME) took 58.5
minutes on 8 cores, with every configuration's sign-off and all five
planted faults of the whole circuit caught.

The first two set up a Python virtual environment in `.venv` from
`requirements.txt` (numpy, scipy, matplotlib, pytest) on first use. They need
ngspice, Icarus Verilog and Verilator, the IHP SG13G2 kit under `PDK_ROOT`,
KLayout's Python with the kit's PCell library (`PYTHON_EXE`, by default
`/opt/eda/bin/python3`), and `signoff`, the sign-off command installed on the
project's machines.
`signoff` is a tool this project needs and does not contain. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `tia_core`, `tia_bias`, `tia_ref`, `tia_detect`, the drawn macro `hogback_tia_analog`, and the top `hogback_tia` (with `hogback_tia_fixed`, the same circuit with the pins on the decoder) |
| `rtl/` | the range controller (`range_ctrl.sv`) and its self-checking testbench (`range_ctrl_tb.sv`) |
| `benches/` | plain ngspice decks, one a bench, with shared fixtures in `benches/include/` (supply, reference sink, load and clock; the static pins; both photodiodes; the PRBS-7 light, written by `prbs.py`), and `step_check.py` |
| `layout/` | one klayout.db script a drawn block (`tia_core.py`, `tia_bias.py`, `tia_ref.py`, `tia_detect.py`), the macro's assembly and LEF (`hogback_tia_analog.py`), the drawing steps they share (`draw.py`), and `plot_layout.py`, which renders a layout |
| `model/` | the small-signal model (`tia.py`), the link budget (`link.py`), the `model` bench (`bench.py`), the plots (`plots.py`) and the project's own measurements (`measure.py`: bandwidth, noise integration, linear range, switch share, extracted wiring and what the macro adds to it; `ranging.py`: thresholds, kick, wake-up per clock period, step times and range changes; `catch.py`: the `detect_catch` bench, short excursions on the detector alone) |
| `signoff/` | the sign-off configurations (`hogback_tia` for the whole circuit with every leaf extracted, `tia_core`, `tia_bias`, `tia_ref` and `tia_detect` for each drawn leaf, `macro` for the whole drawn IP and its LEF), each but `tia_detect`'s including its locked limits copy, and the pending list |
| `tests/` | pytest, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | `datasheet.md`, `design.md` (hand calculations, model and layout), `design_review.rst` (design-review table), `failures.md`, `crossings.md`, `plots/` |
