# hogback-tia datasheet

hogback-tia is a three-range photodiode transimpedance front end for the
receive lane of an optical-link chip, in IHP SG13G2 with sg13_lv MOS. It runs
from one 1.08 to 1.32 V supply over -40 to 85 C. A PMOS-pair shunt-feedback
stage with an NMOS mirror load drives the output directly. Two static pins
select the feedback branch: the high range (at least 79 dBohm, 155 MHz and
1.64 pA/rtHz of input noise at worst, for weak light), the mid range (at least 70 dBohm and 150 MHz on
a photodiode 2.6 times the standard one) or the low range (at least 62 dBohm
and 300 MHz, for strong light). The block takes a 50 uA reference current,
makes its own input bias from the supply, and powers down to a few
microamperes from one pin (pd_current, at most 10 uA).

```
                 vdd ------------+----------------+-----------------+
                                 |                |                 |
 iref (50 uA drawn out) --> [ tia_bias ] <- pd [ tia_ref ] <- pd    |
                                 | vbp            | ref (vdd/6)     |
                                 v                v                 |
              +-----------------------------------------------------+--+
              | tia_core      M5 tail (vbp)                            |
              |        ref -> M1 --+-- M2 <- in                        |
              |                  M3 diode  M4 ---------------------+---+--> out
              |                  (NMOS mirror)       pd -> pull-down   |
              |   in --+-- S_H --[ R_H ]---------------------------+   |
              |        +-- S_M --[ R_M || C_M ]--------------------+   |
              |        +-- S_L --[ R_L || C_L ]--------------------+   |
              |   rng1, rng0 -> decoder -> S_H, S_M, S_L gates         |
              +--------------------------------------------------------+
   photodiode: cathode on in, anode on vss
```

## Pins

| pin | direction | function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V, 2.1 mA at rest, 2.6 uA powered down with `clk` running (tt) |
| `vss` | supply | ground |
| `in` | input | photodiode cathode. It rests about 21 mV above vdd/6, and the photocurrent is drawn out of it. |
| `out` | output | rests near 0.22 V and rises by the photocurrent times Z_T. It drives the next stage directly, and is held at `vss` while powered down. |
| `rng1`, `rng0` | input, static | range code, in the table below. With `auto` high they name the most sensitive range the controller may use. |
| `pd` | input, static | `vdd` powers the IP down, resets the range controller and stops `clk` at the input, 0 runs it |
| `iref` | input | 50 uA reference current, drawn out of the pin. Powered down, the pin is clamped to `vss` and the reference is fed from there. |
| `clk` | input | 50 MHz clock, CMOS levels. The detector reads its decisions over each period on the falling edge, and the controller samples them on the rising edge. |
| `auto` | input, static | `vdd` lets the IP choose its own range (section Automatic range), 0 takes it from `rng1`, `rng0` |
| `sel1`, `sel0` | output | the range code in use, coded as `rng1`, `rng0` (high reads 10), for the receiver's gain |

The subcircuit `hogback_tia` in `cells/hogback_tia.sp` has these ports in the
order `vdd vss in out rng1 rng0 pd iref clk auto sel1 sel0`.

| `rng1` | `rng0` | range | feedback (typical) | characterised photodiode |
|---|---|---|---|---|
| 1 | either | high | 12.05 kOhm, none | 0.1 pF junction and 0.15 pF pad |
| 0 | 1 | mid | 4.6 kOhm, 13.5 fF | 0.5 pF junction and 0.15 pF pad |
| 0 | 0 | low | 1.85 kOhm, 37.5 fF | 0.1 pF junction and 0.15 pF pad |

Every code turns on exactly one feedback switch, 11 included.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| reference current `iref` | | 50 | | uA |
| photodiode capacitance, high and low range (characterised) | | 0.25 | | pF |
| photodiode capacitance, mid range (characterised) | | 0.65 | | pF |
| load on `out` (characterised) | | 100 | | fF |
| photocurrent, high range, linear | 0 | | 28.5 | uA |
| photocurrent, mid range, linear | 0 | | 74 | uA |
| photocurrent, low range, linear | 0 | | 186 | uA |

The figures below hold with the characterised photodiodes and load. The mid
range is stable with either photodiode (rows mid_pm and mid_pm_small). The
model's `c_t` parameter takes any other photodiode, as the section on the
model shows.

## Electrical characteristics

Every transistor figure is extracted. All three leaves (`tia_core`,
`tia_bias` and `tia_ref`) are simulated from their drawn layouts with
capacitance extraction, and the wiring between them is judged on the whole
macro (section Layout). The figures come from one run, `signoff run
signoff/hogback_tia.toml` at commit 7a4fa91, untrimmed, before the detector
and the controller were in the circuit. The model rows come from the `model`
bench of the same run. Mismatch rows take 16 fixed-seed samples at tt and
give the worst sample. The README's results table gives every row again from
the full sign-off run of commit 2ef4645, with the detector drawn and `clk`
running: there power reads 2.486 mW at tt. The two power-down rows below are
from that run, since the detector changed them (section Power-down).

| corner | process | vdd | temp | rppd, cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.08 V | -40 C | worst case (high R) |
| ss_hot | ss | 1.08 V | 85 C | worst case |
| ff_cold | ff | 1.32 V | -40 C | best case (low R) |
| ff_hot | ff | 1.32 V | 85 C | best case |

The high and low ranges, with the standard photodiode:

| row | kind | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| hi_zt, transimpedance (dBohm) | extracted | >= 74 | 80.55 | 81.42 | 81.35 | 79.64 | 79.65 |
| hi_bw, bandwidth (MHz) | extracted | >= 150 | 199.4 | 187.2 | 169.9 | 223.0 | 211.1 |
| hi_noise, input noise 1-200 MHz (nA rms) | extracted | <= 60 | 17.66 | 14.73 | 18.00 | 16.43 | 20.31 |
| hi_pulse, 10 uA pulse (kOhm) | extracted | >= 5.012 | 10.70 |  |  |  |  |
| lo_zt, transimpedance (dBohm) | extracted | >= 62 | 63.92 | 64.88 | 64.74 | 63.01 | 62.96 |
| lo_bw, bandwidth (MHz) | extracted | >= 300 | 774.7 | 719.9 | 655.7 | 896.9 | 825.6 |
| lo_linear, linear input (uA) | extracted | >= 120 | 221.0 | 248.0 | 214.0 | 236.0 | 186.0 |
| lo_pulse, 120 uA pulse (kOhm) | extracted | >= 1.259 | 1.576 | 1.753 | 1.753 | 1.415 | 1.412 |
| hi_switch, switch share (%) | extracted | <= 10 | 1.595 | 2.267 | 2.247 | 1.299 | 1.518 |
| lo_switch, switch share (%) | extracted | <= 10 | 2.498 | 3.515 | 3.524 | 2.037 | 2.400 |
| ref_corner, reference filter (kHz) | extracted | <= 100 | 26.51 | 16.62 | 22.12 | 33.64 | 44.80 |
| hi_pm, phase margin (deg) | extracted | >= 55 | 86.12 | 86.18 | 87.80 | 85.89 | 86.30 |
| lo_pm, phase margin (deg) | extracted | >= 55 | 78.33 | 80.55 | 80.95 | 77.26 | 76.51 |
| hi_pm_mismatch (deg) | extracted | >= 55 | 85.97 (worst of 16, sample 15) |  |  |  |  |
| lo_pm_mismatch (deg) | extracted | >= 55 | 78.13 (worst of 16, sample 15) |  |  |  |  |
| hi_overshoot, step (%) | extracted | <= 15 | 0.002811 | 0.002120 | 0.002554 | 0.002605 | 0.003635 |
| lo_overshoot, step (%) | extracted | <= 15 | 2.755 | 1.617 | 2.337 | 2.924 | 4.029 |
| hi_overshoot_mismatch (%) | extracted | <= 15 | 0.002807 (worst of 16, sample 2) |  |  |  |  |
| lo_overshoot_mismatch (%) | extracted | <= 15 | 2.812 (worst of 16, sample 8) |  |  |  |  |
| power, at rest (mW) | extracted | <= 4.5 | 2.406 |  |  |  |  |
| model_hi_bw, model against transistors (%) | model | <= 10 | 0.8999 | 0.6586 | 0.8687 | 0.8328 | 1.172 |

The mid range (with the large photodiode unless the row says otherwise),
power-down and the mode changes:

| row | kind | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| mid_zt, transimpedance (dBohm) | extracted | >= 70 | 72.20 | 73.12 | 73.03 | 71.28 | 71.28 |
| mid_bw, bandwidth (MHz) | extracted | >= 150 | 271.1 | 253.7 | 224.4 | 312.1 | 287.7 |
| mid_noise, input noise 1-200 MHz (nA rms) | extracted | <= 60 | 34.60 | 28.92 | 35.77 | 31.66 | 39.61 |
| mid_linear, linear input (uA) | extracted | >= 60 | 88.50 | 99.00 | 85.50 | 94.50 | 74.00 |
| mid_switch, switch share (%) | extracted | <= 10 | 2.532 | 3.584 | 3.574 | 2.063 | 2.422 |
| mid_pm, phase margin (deg) | extracted | >= 55 | 85.17 | 85.98 | 87.64 | 84.37 | 84.67 |
| mid_pm_small, standard photodiode (deg) | extracted | >= 55 | 83.82 | 85.27 | 85.98 | 83.20 | 82.67 |
| mid_pm_mismatch (deg) | extracted | >= 55 | 84.98 (worst of 16, sample 15) |  |  |  |  |
| mid_pm_small_mismatch (deg) | extracted | >= 55 | 83.64 (worst of 16, sample 15) |  |  |  |  |
| mid_overshoot, step (%) | extracted | <= 15 | 0.05331 | 0.008826 | 0.01610 | 0.05932 | 0.1463 |
| mid_overshoot_mismatch (%) | extracted | <= 15 | 0.06220 (worst of 16, sample 15) |  |  |  |  |
| pd_current, powered down, run of 2ef4645 (uA) | extracted | <= 10 | 2.567 | 1.375 | 2.024 | 3.428 | 5.232 |
| pd_out, powered down, run of 2ef4645 (mV) | extracted | <= 100 | 0.02205 | 0.01707 | 0.04116 | 0.02317 | 0.1621 |
| wake_us, wake-up (us) | extracted | <= 2 | 0.7998 | 0.9319 | 0.9142 | 0.6954 | 0.6778 |
| range_settle_ns, range change (ns) | extracted | <= 20 | 1.311 | 1.315 | 1.405 | 1.231 | 1.303 |
| hi_overload_ns, 200 uA overload (ns) | extracted | <= 20 | 6.367 | 6.923 | 6.867 | 5.923 | 5.912 |
| model_mid_bw, model against transistors (%) | model | <= 10 | 3.332 | 2.936 | 2.945 | 3.348 | 3.624 |
| model_bw, the model's own high-range bandwidth (MHz) | model | >= 150 | 201.2 | 188.5 | 171.4 | 224.8 | 213.6 |

The high range traded its bandwidth margin for transimpedance and noise
(section Sensitivity), and six rows of the project's hold that trade:

| row | kind | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| hi_zt_raised, transimpedance (dBohm) | extracted | >= 79 | 80.55 | 81.42 | 81.35 | 79.64 | 79.65 |
| hi_bw_margin, bandwidth (MHz) | extracted | >= 155 | 199.4 | 187.2 | 169.9 | 223.0 | 211.1 |
| hi_noise_low, input noise 1-200 MHz (nA rms) | extracted | <= 21 | 17.66 | 14.73 | 18.00 | 16.43 | 20.31 |
| hi_noise_density, average over 1-200 MHz (pA/rtHz) | extracted | <= 1.70 | 1.445 | 1.226 | 1.540 | 1.309 | 1.638 |
| hi_sensitivity, filtered link (uA pp) | model | <= 0.28 | 0.2275 | 0.1916 | 0.2383 | 0.2088 | 0.2596 |
| power_budget, at rest without the detector (mW) | extracted | <= 2.45 | 2.406 |  |  |  |  |

The reference filter's corner is read at the pair's gate with `tia_ref`
extracted. The drawn divider alone, loaded by the pair's gate, gives
16.4 kHz (ss_cold) to 44.2 kHz (ff_hot) in its own configuration
(row ref_corner_drawn). The high range's input noise is
dominated by its branch's thermal noise. In the model it is 70% of the noise
power over 1-200 MHz at tt and 71% at ff_hot, and the amplifier gives the
rest. In
the mid range the amplifier's share is close to the resistor's, because the
large photodiode's capacitance multiplies the amplifier's voltage noise.

## Modes

### Ranges

The range code is static. A change of code settles quickly: with 2 uA of
light, going low, mid, high and back to low, `out` stays within 5 mV of its
new level 1.2 to 1.4 ns after each change (range_settle_ns above, limit
20 ns). The mid range is meant for the large photodiode. With the standard
photodiode it is faster still (451 MHz at tt in the model) and its phase
margin is 83 to 86 deg.

### Power-down

With `pd` at `vdd` the tail is off, `out` is held at `vss` by the core's
pull-down, `iref` is clamped to `vss` so that a shared reference sink is fed
from ground, and `clk` is stopped inside the IP. Two paths from `vdd` stay
on: the reference divider, and the detector's 324 kOhm lift resistor, which
still conducts through the `out` follower while `out` is held low. The lift
resistor draws most of the supply current, 84% at ff_hot and 91 to 93% at
the other corners, and the divider and leakage the rest. Supply current and
`out` are the rows pd_current and pd_out of the full sign-off run of commit
2ef4645, with every leaf extracted, `clk` running at 50 MHz into its pin and
the 50 uA sink on `iref`. `iref` is from `signoff sim
signoff/hogback_tia.toml powerdown` at every corner on commit d5a3a4b, whose
circuit is that of 2ef4645 and which gives the same supply current and `out`
to four figures. The lift resistor's current is from a scratch copy of that
run with a 0 V source in series with the extracted resistor.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply current (uA), limit 10 | 2.567 | 1.375 | 2.024 | 3.428 | 5.232 |
| of which the lift resistor (uA) | 2.38 | 1.28 | 1.88 | 3.14 | 4.41 |
| `out` (mV), limit 100 | 0.022 | 0.017 | 0.041 | 0.023 | 0.162 |
| `iref` (mV), 50 uA sink connected | -16.3 | -19.2 | -22.6 | -13.1 | -16.5 |

### Wake-up

After `pd` falls the tail current comes up through the `vbp` filter in under
a microsecond. A fast-settle window in `tia_ref` holds `ref` at low impedance
meanwhile, so the kick that the pair's gate charge gives `ref` is gone by the
time the window closes. The wake-up time runs from `pd`'s fall, from the
power-down operating point, until the supply current stays within 1% of its
final value and `out` within 2 mV of its rest (wakeup bench, the full
sign-off run of commit 2ef4645):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| wake-up (us), limit 2 | 0.80 | 0.94 | 0.92 | 0.70 | 0.68 |
| supply current settled (us) | 0.80 | 0.94 | 0.92 | 0.70 | 0.68 |
| `out` settled (us) | 0.294 | 0.334 | 0.374 | 0.234 | 0.267 |
| fast-settle window (us) | 2.93 | 5.30 | 3.61 | 2.27 | 1.61 |
| `ref` left after the window, against its mean from 7 to 9 us (mV) | 0.30 | 0.09 | 0.20 | 0.42 | 0.32 |

Without the window (a scratch copy with its switches held off, schematic
core) `out` took 5.5
to 12.3 us. What `ref` keeps after the window is the ratio mismatch of its two
dividers. Its spread is about 0.7 mV sigma in a scratch run of 40 resistor
mismatch samples, so a part at three sigma sits near the 2 mV band on `out`
and may wake later than 2 us. No row holds the wake-up time under mismatch.

### Overload

A 200 uA, 20 ns pulse into the high range, 7 to 8 times its linear input,
drives `out` to 0.66-0.82 V and `in` below ground, where the off switches'
junctions and the pair clamp it. `out` is back within 10 mV of rest 5.9 to
6.9 ns after the pulse ends (hi_overload_ns, limit 20 ns).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| least `in` during the pulse (V) | -0.388 | -0.475 | -0.408 | -0.376 | -0.307 |
| recovery (ns), the full sign-off run of commit 2ef4645 | 6.34 | 6.89 | 6.84 | 5.90 | 5.89 |

## Automatic range

With `auto` high the IP chooses its own range. A detector compares `out`
with two thresholds above its dark level over each period of `clk`, and
the range controller keeps the range on a ladder whose top the pins name:
high, mid, low for the standard photodiode (`rng1` high), mid, low for the
large one (`rng1` low, `rng0` high), and low alone (both low). `sel1`,
`sel0` give the code in use.

| rule | value |
|---|---|
| step down | `over` on 2 of the last 8 samples |
| step up | `under`, with `over` low, on each of the last 256 samples (5.12 us at 50 MHz) |
| ignored after a change | 4 samples (80 ns) |
| ignored after `pd` falls | 128 samples (2.56 us), while the IP wakes |
| `pd` high | resets the controller to the top of the ladder, and stops `clk` at the input |
| `auto` low | the pins pass straight to the decoder |

The thresholds are a current from `iref` in units of the feedback's own
resistor, so as photocurrent they hold over the resistor's corners. Measured
on the whole circuit on slow ramps of light, with the detector and all the
leaves extracted (`signoff sim signoff/hogback_tia.toml detect_ramp_hi
detect_ramp_mid detect_ramp_mid_over detect_ramp_lo --samples 0` on the
sources of commit 2ef4645; the rows' figures are the full sign-off run's),
in uA:

| threshold | range | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `over`, row over_ua (12 to 24) | high | 19.4 | 16.6 | 16.6 | 21.4 | 19.8 |
| `under` | high | 3.8 | 3.4 | 3.4 | 4.2 | 3.4 |
| `over` | mid | 50.1 | 42.7 | 43.3 | 56.2 | 51.9 |
| `under`, row under_ua (5 to 13) | mid | 9.5 | 7.9 | 7.7 | 10.1 | 7.3 |
| `over` | low | 129 | 111 | 113 | 145 | 135 |
| `under` | low | 24.4 | 20.4 | 20.4 | 26.8 | 19.6 |

The ramps rise 0.4 uA a clock period through the high range's `over`, 0.2 uA
through the mid range's `under`, 0.6 uA through its `over` and 1 to 2 uA in
the low range, which is the resolution of each figure. Every `over` lies above the `under` of the range
below it, so a step down is never undone by the next: after a step up the
light is under 7.3 uA, which the high range reads as some 80 mV, and after a
step down it is over 16.6 uA, which the mid range reads well above its `under`.

On a step of light from 2 to 150 uA, with the pins at high, the controller
steps down twice and the low range is in, with `out` within 10 mV of its
level, 171 to 172 ns after the step (auto_down_ns, limit 300 ns). When the
light falls back to 2 uA it climbs one range after 256 samples and the next
after 256 more: mid at 5.15 us and high at 10.35 us after the fall at every
corner (auto_up_us, 8 to 15 us), the counts and the blanking at 50 MHz. On
6 us of PRBS-7 light at 100 Mb/s, ones 40 uA and zeros dark, from the top of
the ladder, it steps down once, to mid, and makes no other change
(auto_extra, limit 0). From the full sign-off run of commit 2ef4645,
extracted:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| auto_down_ns, to low and settled (ns) | 171.5 | 171.8 | 171.9 | 171.1 | 171.4 |
| first step up, to mid (us) | 5.151 | 5.151 | 5.151 | 5.151 | 5.151 |
| auto_up_us, back to high (us) | 10.35 | 10.35 | 10.35 | 10.35 | 10.35 |
| auto_extra on PRBS-7 light (changes) | 0 | 0 | 0 | 0 | 0 |

The curves below are auto_step at each corner from the CI run of commit
d060450, before the detector's logic had its own supply and before the
catchers, when the run went on to 16.3 us; that run's auto_up_us and first
step agree with the table's to 0.01 us, and its auto_down_ns was 171 to
192 ns.

![automatic ranging](plots/auto.png)

The clock's kick on `out` with no light, high range (detect_kick, the full
sign-off run of commit 2ef4645), is 0.019 mV at tt and 0.019 to 0.033 mV
over the corners, the most at ff_hot, against a row of 0.05 mV. The detector's logic runs on
its own supply behind one rppd unit and a 0.8 pF gate, which dips 50 to
69 mV at the clock's edges (logic_dip_mv, at most 100 mV, `signoff run
signoff/tia_detect.toml` at commit d5a3a4b, whose detector is that of 2ef4645;
the README gives each corner) and keeps the edges' current off
the package. The link budget takes the measured kick off
the eye at every corner, so the sensitivity figures include it.

### Light synchronous with the clock

Each decision describes a whole period of `clk`: `over` is read high when
`out` rose above V_over at any time in the period, and `under` when it
stayed below V_under for all of it. The detector latches each crossing as
its comparator reports it and reads the latches as `clk` falls; the
controller samples them on the rising edge. So light that repeats with
`clk` is no longer seen at one phase only. On a 1010 pattern at 100 Mb/s
synchronous with `clk`, ones of 80 uA from dark and the pins at high, the IP
reaches the low range and stays there for the rest of the 2 us pattern,
with `under` low at every sample, in both phases at every corner
(auto_phase, the full sign-off run of commit 2ef4645, every leaf
extracted):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ones on the rising edges of `clk`, to low (ns) | 165.6 | 165.9 | 165.8 | 165.5 | 165.6 |
| ones between them, to low (ns) | 175.6 | 175.9 | 175.9 | 155.5 | 175.5 |
| changes once low, samples of `under` once low | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

![synchronous light in both phases](plots/phase.png)

The comparators take several nanoseconds to report a crossing of a few tens
of millivolts: an excursion of `out` 20 mV over a threshold for 2 ns is not
caught (detect_catch, a project row that stands unmet in the pending list).
Larger excursions are caught wherever they fall in the period: 130 mV over
V_over from 8 ns on at ss_cold and ss_hot, and 300 mV over from 6 ns on at
tt (the detector alone, extracted, on the sources of commit 2ef4645: the
hold check's bench, and at ss a scratch bench of `python3 -m model.catch
--durations 10 8 6 --overdrive 130` run through `signoff sim`). Light well over a threshold, such as these 80 uA ones or
the steps above, is caught within a bit.

## Supply rejection

The reference divider makes `ref` a sixth of `vdd` on purpose, so that the
tail keeps its headroom at 1.08 V. Below its filter's corner the input, and
with it `out`, follows a sixth of any supply change, which sets the
low-frequency figure. Between the reference filter's corner and the loop's
bandwidth the stage rejects the supply well, and at high frequency the supply
reaches `out` through the tail and the mirror. Gain from the supply to `out`
in the high range, from the `psrr` bench (`make plots` at commit 7a4fa91),
extracted:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 kHz (dB) | -16.7 | -16.5 | -16.7 | -16.7 | -16.8 |
| 1 MHz (dB) | -50.5 | -42.0 | -42.8 | -60.2 | -56.3 |
| 100 MHz (dB) | -27.5 | -27.0 | -28.5 | -27.3 | -28.4 |

No row holds the supply rejection, and `signoff run` does not run this
bench.

## Range switching

Each range stays linear (each increment within 10% of the small-signal
transimpedance) up to the current at which `out` runs into the pair's
headroom. Above it the next lower range must be selected. The figures are the
dc benches' `linear_ua`, extracted, from the same run.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| high range linear input (uA) | 34.5 | 39 | 33.5 | 36.5 | 28.5 |
| mid range linear input (uA), row mid_linear | 88.5 | 99 | 85.5 | 94.5 | 74 |
| low range linear input (uA), row lo_linear | 221 | 248 | 214 | 236 | 186 |

## Sensitivity

The high range spends the bandwidth that the specification does not need on
sensitivity. Its feedback resistor is 13 units of the rppd segment
(12.05 kOhm typical) with no capacitor across it, so M2's Cgd and the
wiring, about 35 fF, are the whole feedback capacitance. Against the first
design (8 units and a 13.5 fF cap_cmim) the transimpedance rises by 4.2 dB,
the bandwidth falls from 221.6 to 169.9 MHz at ss_hot, and the input noise
density at ff_hot from 2.01 to 1.64 pA/rtHz. The resistor still gives about
70% of the noise power. The high range's linear input falls with it, to
28.5-39 uA, so a receiver steps to the mid or low range at lower light than
before.

The average input-referred noise density is the output noise density over
|Z_T(f)|, both from the same run, averaged in power over 1-200 MHz:

    i_n = sqrt( integral from 1 MHz to 200 MHz of S_out(f) / |Z_T(f)|^2 df / 199 MHz )

It is the row hi_noise_density, and the noise curves below show the density
that it averages. The specification's own noise figure (output rms over the
midband Z_T) improves as the bandwidth falls below 200 MHz, which is why this
figure stands beside it.

## Link budget

The model sends a PRBS-15 NRZ record (32767 bits) at 200 Mb/s through the
high range's Z_T(s) with the standard photodiode, and through the mid range's
with the large one. The receiver behind the TIA is taken as a fourth-order
Bessel-Thomson low-pass with its -3 dB point at 0.75 times the bit rate
(150 MHz), and both the eye and the noise pass through it:

    H(s) = 105 / (s^4 + 10 s^3 + 45 s^2 + 105 s + 105),  s = j 2.1139 f / 150 MHz
    sigma_out^2 = integral from 1 MHz to 1 GHz of S_out(f) |H(f)|^2 df
    I_pp = 2 (Q sigma_out + kick) / (eye opening of Z_T(f) H(f), per ampere)

S_out is the model's output noise density (R_H's 4kT/R and the amplifier's
e_n shaped by the input node), and the kick is the clock's peak kick on `out`
that detect_kick measures at the same corner, which can move either level
towards the threshold. The table gives, from the `model` bench of the CI run
of commit 457a28c (extracted leaves, the detector included), the filtered eye's vertical opening per ampere of
peak-to-peak photocurrent, its intersymbol interference, the filtered output
noise, and the peak-to-peak photocurrent for Q = 7 (BER 1.3e-12). The noise
and link figures are estimates from .noise. The transistor noise comes from
small-signal .noise runs at the operating point, and the link budget treats
that noise as Gaussian and stationary, with no large-signal or supply noise.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| high: eye opening (kOhm x I_pp) | 10.226 | 11.198 | 10.912 | 9.340 | 9.301 |
| high: ISI (%) | 2.04 | 2.54 | 3.39 | 1.34 | 1.61 |
| high: filtered output noise (uV rms) | 166.2 | 153.3 | 185.8 | 139.3 | 172.5 |
| clock's kick on `out` (uV) | 26.8 | 25.1 | 24.9 | 32.9 | 31.0 |
| high: photocurrent for Q = 7 (uA pp), row hi_sensitivity | 0.233 | 0.196 | 0.243 | 0.216 | 0.266 |
| mid: eye opening (kOhm x I_pp) | 4.063 | 4.493 | 4.402 | 3.662 | 3.658 |
| mid: ISI (%) | 0.15 | 0.42 | 0.90 | 0.17 | 0.11 |
| mid: photocurrent for Q = 7 (uA pp) | 0.444 | 0.372 | 0.462 | 0.412 | 0.511 |

The least sensitivity is at ff_hot in both ranges, where the resistors are
lowest and the temperature highest: 0.27 uA peak-to-peak in the high range and
0.51 uA in the mid range. The kick costs 2% of it there in the high range and
4% in the mid range; without it the same
budget gave 0.260 uA and 0.493 uA (commit 7a4fa91, before the detector). Before R_H grew, the same definition gave 0.287 uA
at tt and 0.330 uA at ff_hot in the high range (`signoff sim` of the model
bench at commit 878a8ce with the filtered budget, model). `make model` runs
the model at tt from fresh block simulations and prints these figures.
`link.receiver_budget` in `model/link.py` takes the bit rate, the PRBS order
and Q as arguments.

## Figures of merit

At tt, extracted, with the model's sensitivity. The first column is the
design before R_H grew (commit 878a8ce: `signoff run` for Z_T, bandwidth and
power, and `signoff sim` of noise_hi with the density measurement for the
density), the second after it (commit 7a4fa91, `signoff run`).

| figure | R_H of 8 units with C_H | R_H of 13 units, no C_H |
|---|---|---|
| Z_T (kOhm) | 6.585 | 10.65 |
| bandwidth (MHz) | 261.6 | 199.4 |
| power (mW) | 2.406 | 2.406 |
| input noise density, 1-200 MHz (pA/rtHz) | 1.766 | 1.445 |
| Z_T x bandwidth / power (kOhm GHz / mW) | 0.716 | 0.883 |
| the same over the noise density (kOhm GHz / (mW pA/rtHz)) | 0.405 | 0.611 |

## Model

The model (`model/tia.py`) is the stage's two-node small-signal circuit with
the mirror's pole-zero pair. `doc/design.md` gives its equations. The `model`
bench reads each range's parameters at each corner from AC runs of the
three extracted leaves with the core opened at `ing` (two-port admittances),
with that range's photodiode on `in`, and the amplifier's input noise from a
.noise run of the same opened circuit. Its bandwidth lies within 1.2% of the transistors' in the
high range and within 3.7% in the mid range, at every corner.

| range, corner | C_T (fF) | C_F,eff (fF) | R_F (kOhm) | gm (mS) | g_o (mS) | C_out (fF) | mirror pole, zero (GHz) | model bw (MHz) | transistors (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| high, tt | 333 | 34.6 | 12.246 | 9.01 | 1.255 | 374 | 1.30, 2.18 | 201.2 | 199.4 |
| high, ss_cold | 334 | 33.9 | 13.432 | 9.44 | 1.236 | 373 | 1.46, 2.34 | 188.5 | 187.2 |
| high, ss_hot | 333 | 33.3 | 13.642 | 8.00 | 1.260 | 388 | 1.04, 1.68 | 171.4 | 169.9 |
| high, ff_cold | 334 | 36.1 | 10.960 | 10.32 | 1.366 | 368 | 1.60, 2.74 | 224.8 | 223.0 |
| high, ff_hot | 333 | 35.4 | 11.149 | 8.73 | 1.301 | 375 | 1.15, 1.99 | 213.6 | 211.1 |
| mid, tt | 728 | 51.7 | 4.752 | 9.01 | 1.255 | 377 | 1.30, 2.18 | 280.1 | 271.1 |
| mid, ss_cold | 729 | 51.8 | 5.229 | 9.44 | 1.236 | 376 | 1.46, 2.34 | 261.1 | 253.7 |
| mid, ss_hot | 728 | 51.3 | 5.312 | 8.00 | 1.260 | 391 | 1.04, 1.68 | 231.0 | 224.4 |
| mid, ff_cold | 729 | 52.0 | 4.247 | 10.32 | 1.366 | 372 | 1.60, 2.74 | 322.5 | 312.1 |
| mid, ff_hot | 728 | 51.3 | 4.326 | 8.73 | 1.301 | 379 | 1.15, 1.99 | 298.2 | 287.7 |

C_T holds the photodiode (250 fF or 650 fF) and C_out the 100 fF load. For
another photodiode, change `c_t` by the difference (`tia.on_photodiode` does
it for the two characterised ones). The amplifier's e_n at 100 MHz is 3.00,
2.61, 3.41, 2.51 and 3.28 nV/rtHz at tt, ss_cold, ss_hot, ff_cold and ff_hot.

## Typical curves

Every curve is from `make plots` at commit 7a4fa91.
It runs the benches at the five corners with `signoff sim`, with all three
leaves extracted, and draws them with `model/plots.py`.

![Z_T against frequency](plots/zt.png)

Transimpedance against frequency at the five corners, extracted: the high and
low ranges with the 0.25 pF photodiode and the mid range with the 0.65 pF one,
each with its limit.

![input noise density](plots/noise.png)

Input-referred noise density at the five corners, in the high range and in
the mid range with the large photodiode. The solid curves are the noise
benches' output noise over |Z_T| (extracted), the dashed ones the model's.

![pulse responses](plots/pulse.png)

Weak pulse, 10 uA in the high range at tt (its acceptance corner), and strong
pulse, 120 uA in the low range at the five corners, extracted.

![loop gain](plots/loop.png)

Loop gain of all three ranges by Tian's probe at `in`/`ing`, with the unity
crossing and phase margin at tt marked and the other corners faint,
extracted.

![modes](plots/modes.png)

Wake-up from power-down (supply current and `out` after `pd` falls at 1 us),
a range change low, mid, high, low with 2 uA of light (`out` less its level
in the low range), and a 200 uA, 20 ns overload of the high range, at the five
corners, extracted.

![supply rejection](plots/psrr.png)

Gain from the supply to `out` in the high range, at the five corners,
extracted.

![eye diagram](plots/eye.png)

The model's eye at tt for 10 uA peak-to-peak over the PRBS-15 record at
200 Mb/s, after the receiver filter of the link budget, noiseless, model.

## Layout

The drawn macro is `hogback_tia_analog`, written by
`layout/hogback_tia_analog.py`, and it holds the three analog leaves,
`tia_core`, `tia_bias` and `tia_ref`, without the detector and the
controller. Its 8 pins are those of the fixed-range IP: `vdd`, `vss`, `in`,
`out`, `rng1`, `rng0`, `pd` and `iref`. It has no `clk`, `auto`, `sel1` or
`sel0`, and it does not bring out `ref` or the detector's threshold current,
so the detector can't be wired to it from outside. Automatic ranging exists
today in the simulated whole circuit, `hogback_tia` in
`cells/hogback_tia.sp`, and not as one drawn block: the macro with the
detector and the controller stands unbuilt in the pending list (macro_auto).
The detector is drawn as a leaf of its own, `tia_detect`
(`layout/tia_detect.py`, 88.51 um x 55.57 um, DRC-clean without the antenna and density rules and LVS-matched with
133 devices and 10 ports in `signoff run signoff/tia_detect.toml` at commit
d5a3a4b), and the controller is RTL only.

The macro is 117.66 um x 120.97 um (14,233 um2 from its LVS, against a
budget of 15,000 um2). Its script places the three drawn leaves, wires them,
and writes the GDS and a LEF abstract (CLASS BLOCK, each pin on its own
metal, and obstructions over the rest of every metal up to TopMetal1).
`signoff run signoff/macro.toml` at commit d5a3a4b finds it DRC-clean
(the kit's deck without its antenna and density rules, which that run does
not apply), LVS-matched (139 devices, 8 ports) and its LEF true of the layout. Its own
row, macro_hi_bw, is the high range of the whole extracted macro with the
photodiode, the 100 fF load and the 50 uA sink: 167.3 MHz at ss_hot, the
least of the five corners, against 150 MHz.

![hogback_tia_analog layout](plots/hogback_tia_analog_layout.png)

| block | lower-left corner (um) | size (um) | what sets its outline |
|---|---|---|---|
| `tia_core` | (0, 60.19) | 76.46 x 59.18 | the pair and tail row, the mirror, the rppd array |
| `tia_bias` | (79.46, 61.93) | 38.20 x 57.44 | its 3 pF cap_cmim, with the diode, the filter and the switches under it |
| `tia_ref` | (8.86, 0) | 108.80 x 54.69 | the 5.4 pF and 2.25 pF cap_cmim over the rhigh and rppd arrays |

The core sits at the top left, the bias leaf to its right across a 3 um gap
that carries `pd`, `vdd` and `ref` down, and the reference leaf along the
bottom. A 5.5 um channel between them holds the `vss` rail and the three
lines to the reference leaf's ports, and a 1.6 um strip along the top carries
`pd` to the bias leaf. Every pin is a 1 um stub on the macro's edge, 0.4 um
wide (`vss` 2 um):

| pin | metal | edge | centre (um) |
|---|---|---|---|
| `vss` | Metal2 | left | y = 58.79 |
| `rng1` | Metal2 | left | y = 64.92 |
| `rng0` | Metal2 | left | y = 65.62 |
| `in` | Metal4 | left | y = 68.87 |
| `out` | Metal4 | left | y = 80.42 |
| `vdd` | Metal2 | left | y = 107.72 |
| `pd` | Metal4 | top | x = 89.46 |
| `iref` | Metal3 | top | x = 91.46 |

Extracted wiring, from the leaves' and the macro's own extractions at commit
d5a3a4b (`make budgets`). Each coupling capacitor counts on both of its nets.
The macro's share is its figure less its leaves' own on the same nets.

| net | in the macro (fF) | in its leaves (fF) | added by the macro (fF) | budget for the addition (fF) |
|---|---|---|---|---|
| `in`, with `ing` | 19.17 | 14.07 (core) | 5.10 | 10 |
| `out` | 39.05 | 37.90 (core) | 1.16 | 10 |
| `vbp` | 98.10 | 80.30 (core), 16.29 (bias) | 1.52 | 30 |
| `ref` | 52.29 | 7.21 (core), 29.81 (reference) | 15.27 | 30 |
| all nets | 1235.7 | 324.3 (core), 70.2 (bias), 811.8 (reference) | 29.4 | |

The design note's section Layout describes the core's own layout. Its `in` and `out`
carry 7.3 fF and 37.9 fF of wiring against 40 fF each, and the switch nodes
`sw_h`, `sw_m` and `sw_l`, labelled in its top cell, 1.4, 4.0 and 5.7 fF.

![tia_core layout](plots/tia_core_layout.png)
