# hogback-tia datasheet

hogback-tia is a three-range photodiode transimpedance front end for the
receive lane of an optical-link chip, in IHP SG13G2 with sg13_lv MOS. It runs
from one 1.08 to 1.32 V supply over -40 to 85 C. A PMOS-pair shunt-feedback
stage with an NMOS mirror load drives the output directly. Two static pins
select the feedback branch: the high range (at least 74 dBohm and 150 MHz,
for weak light and low noise), the mid range (at least 70 dBohm and 150 MHz on
a photodiode 2.6 times the standard one) or the low range (at least 62 dBohm
and 300 MHz, for strong light). The block takes a 50 uA reference current,
makes its own input bias from the supply, and powers down to under a
microampere from one pin.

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
              |   in --+-- S_H --[ R_H || C_H ]--------------------+   |
              |        +-- S_M --[ R_M || C_M ]--------------------+   |
              |        +-- S_L --[ R_L || C_L ]--------------------+   |
              |   rng1, rng0 -> decoder -> S_H, S_M, S_L gates         |
              +--------------------------------------------------------+
   photodiode: cathode on in, anode on vss
```

## Pins

| pin | direction | function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V, 2.0 mA at rest, 0.16 uA powered down (tt) |
| `vss` | supply | ground |
| `in` | input | photodiode cathode. It rests about 21 mV above vdd/6, and the photocurrent is drawn out of it. |
| `out` | output | rests near 0.22 V and rises by the photocurrent times Z_T. It drives the next stage directly, and is held at `vss` while powered down. |
| `rng1`, `rng0` | input, static | range code, in the table below |
| `pd` | input, static | `vdd` powers the IP down, 0 runs it |
| `iref` | input | 50 uA reference current, drawn out of the pin. Powered down, the pin is clamped to `vss` and the reference is fed from there. |

The subcircuit `hogback_tia` in `cells/hogback_tia.sp` has these ports in the
order `vdd vss in out rng1 rng0 pd iref`.

| `rng1` | `rng0` | range | feedback (typical) | characterised photodiode |
|---|---|---|---|---|
| 1 | either | high | 7.4 kOhm, 13.5 fF | 0.1 pF junction and 0.15 pF pad |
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
| photocurrent, high range, linear | 0 | | 46 | uA |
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
signoff/hogback_tia.toml` on the sources of commit f482d1b, untrimmed. The model rows come
from the `model` bench of the same run. Mismatch rows take 16 fixed-seed
samples at tt and give the worst sample.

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
| hi_zt, transimpedance (dBohm) | extracted | >= 74 | 76.37 | 77.29 | 77.21 | 75.45 | 75.46 |
| hi_bw, bandwidth (MHz) | extracted | >= 150 | 261.6 | 239.4 | 221.6 | 297.4 | 284.2 |
| hi_noise, input noise 1-200 MHz (nA rms) | extracted | <= 60 | 22.87 | 18.96 | 23.40 | 21.28 | 26.41 |
| hi_pulse, 10 uA pulse (kOhm) | extracted | >= 5.012 | 6.608 |  |  |  |  |
| lo_zt, transimpedance (dBohm) | extracted | >= 62 | 63.92 | 64.88 | 64.74 | 63.01 | 62.96 |
| lo_bw, bandwidth (MHz) | extracted | >= 300 | 787.8 | 731.9 | 666.3 | 912.0 | 838.9 |
| lo_linear, linear input (uA) | extracted | >= 120 | 221.0 | 248.0 | 214.0 | 236.0 | 186.0 |
| lo_pulse, 120 uA pulse (kOhm) | extracted | >= 1.259 | 1.576 | 1.753 | 1.753 | 1.415 | 1.412 |
| hi_switch, switch share (%) | extracted | <= 10 | 2.630 | 3.791 | 3.736 | 2.130 | 2.485 |
| lo_switch, switch share (%) | extracted | <= 10 | 2.498 | 3.515 | 3.524 | 2.037 | 2.400 |
| ref_corner, reference filter (kHz) | extracted | <= 100 | 26.51 | 16.62 | 22.12 | 33.64 | 44.80 |
| hi_pm, phase margin (deg) | extracted | >= 55 | 90.54 | 91.85 | 92.45 | 89.86 | 89.42 |
| lo_pm, phase margin (deg) | extracted | >= 55 | 77.98 | 80.19 | 80.64 | 76.91 | 76.18 |
| hi_pm_mismatch (deg) | extracted | >= 55 | 90.41 (worst of 16, sample 10) |  |  |  |  |
| lo_pm_mismatch (deg) | extracted | >= 55 | 77.89 (worst of 16, sample 15) |  |  |  |  |
| hi_overshoot, step (%) | extracted | <= 15 | 0.003034 | 0.002730 | 0.003435 | 0.002533 | 0.004209 |
| lo_overshoot, step (%) | extracted | <= 15 | 2.873 | 1.674 | 2.421 | 3.058 | 4.192 |
| hi_overshoot_mismatch (%) | extracted | <= 15 | 0.003791 (worst of 16, sample 6) |  |  |  |  |
| lo_overshoot_mismatch (%) | extracted | <= 15 | 2.915 (worst of 16, sample 13) |  |  |  |  |
| power, at rest (mW) | extracted | <= 4.5 | 2.406 |  |  |  |  |
| model_hi_bw, model against transistors (%) | model | <= 10 | 1.893 | 1.606 | 1.871 | 1.788 | 2.272 |

The mid range (with the large photodiode unless the row says otherwise),
power-down and the mode changes:

| row | kind | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| mid_zt, transimpedance (dBohm) | extracted | >= 70 | 72.20 | 73.12 | 73.03 | 71.28 | 71.28 |
| mid_bw, bandwidth (MHz) | extracted | >= 150 | 269.8 | 252.3 | 223.3 | 310.5 | 286.5 |
| mid_noise, input noise 1-200 MHz (nA rms) | extracted | <= 60 | 34.51 | 28.84 | 35.68 | 31.59 | 39.52 |
| mid_linear, linear input (uA) | extracted | >= 60 | 88.50 | 99.00 | 85.50 | 94.50 | 74.00 |
| mid_switch, switch share (%) | extracted | <= 10 | 2.532 | 3.584 | 3.574 | 2.063 | 2.422 |
| mid_pm, phase margin (deg) | extracted | >= 55 | 85.70 | 86.52 | 88.14 | 84.91 | 85.18 |
| mid_pm_small, standard photodiode (deg) | extracted | >= 55 | 84.38 | 85.86 | 86.53 | 83.78 | 83.22 |
| mid_pm_mismatch (deg) | extracted | >= 55 | 85.54 (worst of 16, sample 10) |  |  |  |  |
| mid_pm_small_mismatch (deg) | extracted | >= 55 | 84.22 (worst of 16, sample 10) |  |  |  |  |
| mid_overshoot, step (%) | extracted | <= 15 | 0.01103 | 0.003310 | 0.004442 | 0.01227 | 0.05512 |
| mid_overshoot_mismatch (%) | extracted | <= 15 | 0.01403 (worst of 16, sample 10) |  |  |  |  |
| pd_current, powered down (uA) | extracted | <= 10 | 0.1582 | 0.09562 | 0.1401 | 0.2000 | 0.4705 |
| pd_out, powered down (mV) | extracted | <= 100 | 0.002658 | 0.0001088 | 0.02307 | 0.002240 | 0.1390 |
| wake_us, wake-up (us) | extracted | <= 2 | 0.7998 | 0.9319 | 0.9142 | 0.6954 | 0.6778 |
| range_settle_ns, range change (ns) | extracted | <= 20 | 1.310 | 1.315 | 1.405 | 1.233 | 1.308 |
| hi_overload_ns, 200 uA overload (ns) | extracted | <= 20 | 4.397 | 4.872 | 4.838 | 4.008 | 4.013 |
| model_mid_bw, model against transistors (%) | model | <= 10 | 2.568 | 2.195 | 2.341 | 2.532 | 2.868 |
| model_bw, the model's own high-range bandwidth (MHz) | model | >= 150 | 266.5 | 243.2 | 225.7 | 302.7 | 290.7 |

The reference filter's corner is read at the pair's gate with `tia_ref`
extracted. The drawn divider alone, loaded by the pair's gate, gives
16.4 kHz (ss_cold) to 44.2 kHz (ff_hot) in its own configuration
(row ref_corner_drawn). The high range's input noise is
dominated by its branch's thermal noise. In the model it is 74% of the noise
power over 1-200 MHz at tt and 75% at ff_hot, and the amplifier gives the
rest. The noise falls only with a larger R_H, which would cost bandwidth. In
the mid range the amplifier's share is close to the resistor's, because the
large photodiode's capacitance multiplies the amplifier's voltage noise.

## Modes

### Ranges

The range code is static. A change of code settles quickly: with 2 uA of
light, going low, mid, high and back to low, `out` stays within 5 mV of its
new level 1.2 to 1.4 ns after each change (range_settle_ns above, limit
20 ns). The mid range is meant for the large photodiode. With the standard
photodiode it is faster still (443 MHz at tt in the model) and its phase
margin is 83 to 87 deg.

### Power-down

With `pd` at `vdd` the tail is off, `out` is held at `vss` by the core's
pull-down, and `iref` is clamped to `vss` so that a shared reference sink is
fed from ground. Only the reference divider stays on. From the `powerdown`
bench of the same run:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply current (uA) | 0.158 | 0.096 | 0.140 | 0.200 | 0.470 |
| `out` (mV) | 0.003 | 0.0001 | 0.023 | 0.002 | 0.139 |
| `iref` (mV), 50 uA sink connected | -16.3 | -19.2 | -22.6 | -13.1 | -16.5 |

### Wake-up

After `pd` falls the tail current comes up through the `vbp` filter in under
a microsecond. A fast-settle window in `tia_ref` holds `ref` at low impedance
meanwhile, so the kick that the pair's gate charge gives `ref` is gone by the
time the window closes. The wake-up time runs from `pd`'s fall, from the
power-down operating point, until the supply current stays within 1% of its
final value and `out` within 2 mV of its rest (wakeup bench, same run):

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| wake-up (us), limit 2 | 0.800 | 0.932 | 0.914 | 0.695 | 0.678 |
| supply current settled (us) | 0.800 | 0.932 | 0.914 | 0.695 | 0.678 |
| `out` settled (us) | 0.318 | 0.363 | 0.401 | 0.252 | 0.281 |
| fast-settle window (us) | 2.93 | 5.30 | 3.61 | 2.27 | 1.60 |
| `ref` left after the window (mV) | 0.33 | 0.31 | 0.30 | 0.36 | 0.16 |

Without the window (a scratch copy with its switches held off, schematic
core) `out` took 5.5
to 12.3 us. What `ref` keeps after the window is the ratio mismatch of its two
dividers. Its spread is about 0.7 mV sigma in a scratch run of 40 resistor
mismatch samples, so a part at three sigma sits near the 2 mV band on `out`
and may wake later than 2 us. No row holds the wake-up time under mismatch.

### Overload

A 200 uA, 20 ns pulse into the high range, 13 times its linear input, drives
`out` to 0.66-0.82 V and `in` below ground, where the off switches' junctions
and the pair clamp it. `out` is back within 10 mV of rest 4.0 to 4.9 ns after
the pulse ends (hi_overload_ns, limit 20 ns).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| least `in` during the pulse (V) | -0.356 | -0.444 | -0.378 | -0.340 | -0.276 |
| recovery (ns) | 4.40 | 4.87 | 4.84 | 4.01 | 4.01 |

## Supply rejection

The reference divider makes `ref` a sixth of `vdd` on purpose, so that the
tail keeps its headroom at 1.08 V. Below its filter's corner the input, and
with it `out`, follows a sixth of any supply change, which sets the
low-frequency figure. Between the reference filter's corner and the loop's
bandwidth the stage rejects the supply well, and at high frequency the supply
reaches `out` through the tail and the mirror. Gain from the supply to `out`
in the high range, from the `psrr` bench (`make plots` on the circuit and
layout of commit f482d1b), extracted:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 kHz (dB) | -16.7 | -16.5 | -16.7 | -16.7 | -16.8 |
| 1 MHz (dB) | -50.2 | -41.9 | -42.7 | -59.7 | -57.5 |
| 100 MHz (dB) | -32.1 | -31.7 | -33.7 | -31.9 | -33.2 |

No row holds the supply rejection, and `signoff run` does not run this
bench.

## Range switching

Each range stays linear (each increment within 10% of the small-signal
transimpedance) up to the current at which `out` runs into the pair's
headroom. Above it the next lower range must be selected. The figures are the
dc benches' `linear_ua`, extracted, from the same run.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| high range linear input (uA) | 55 | 61.5 | 53 | 59 | 46 |
| mid range linear input (uA), row mid_linear | 88.5 | 99 | 85.5 | 94.5 | 74 |
| low range linear input (uA), row lo_linear | 221 | 248 | 216 | 236 | 186 |

## Link budget

The model sends a PRBS-15 NRZ record (32767 bits) at 200 Mb/s through the
high range's Z_T(s) with the standard photodiode, and through the mid range's
with the large one. The rate was chosen so that the specified 150 MHz is 0.75
of the bit rate. The table gives the eye's vertical opening per ampere of
peak-to-peak photocurrent, the intersymbol interference, and the peak-to-peak
photocurrent for Q = 7 (BER 1.3e-12) with the model's input noise, from the
`model` bench of the run named above. The noise and link figures are
estimates from .noise. The transistor noise comes from small-signal .noise
runs at the operating point, and the link budget treats that noise as
Gaussian and stationary, with no large-signal or supply noise.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| high: eye opening (kOhm x I_pp) | 6.583 | 7.317 | 7.239 | 5.919 | 5.928 |
| high: ISI (%) | 0.11 | 0.14 | 0.15 | 0.14 | 0.10 |
| high: model input noise (nA rms) | 22.90 | 18.99 | 23.45 | 21.31 | 26.46 |
| high: photocurrent for Q = 7 (uA pp) | 0.321 | 0.266 | 0.329 | 0.298 | 0.370 |
| mid: eye opening (kOhm x I_pp) | 4.074 | 4.529 | 4.479 | 3.665 | 3.665 |
| mid: ISI (%) | 0.06 | 0.08 | 0.08 | 0.00 | 0.01 |
| mid: model input noise (nA rms) | 34.64 | 28.94 | 35.84 | 31.68 | 39.67 |
| mid: photocurrent for Q = 7 (uA pp) | 0.485 | 0.405 | 0.502 | 0.444 | 0.555 |

The least sensitivity is at ff_hot in both ranges, where the resistors are
lowest and the temperature highest: 0.37 uA peak-to-peak in the high range and
0.56 uA in the mid range. `make model` runs the model at tt from fresh block
simulations and prints these figures. `link.budget` in `model/link.py` takes
the bit rate, the PRBS order and Q as arguments.

## Model

The model (`model/tia.py`) is the stage's two-node small-signal circuit with
the mirror's pole-zero pair. `doc/design.md` gives its equations. The `model`
bench reads each range's parameters at each corner from AC runs of the
three extracted leaves with the core opened at `ing` (two-port admittances),
with that range's photodiode on `in`, and the amplifier's input noise from a
.noise run of the same opened circuit. Its bandwidth lies within 2.3% of the transistors' in the
high range and within 2.9% in the mid range, at every corner.

| range, corner | C_T (fF) | C_F,eff (fF) | R_F (kOhm) | gm (mS) | g_o (mS) | C_out (fF) | mirror pole, zero (GHz) | model bw (MHz) | transistors (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| high, tt | 327 | 51.8 | 7.613 | 9.01 | 1.255 | 367 | 1.30, 2.18 | 266.5 | 261.6 |
| high, ss_cold | 328 | 51.9 | 8.389 | 9.44 | 1.236 | 366 | 1.46, 2.34 | 243.2 | 239.4 |
| high, ss_hot | 327 | 51.4 | 8.518 | 8.00 | 1.260 | 381 | 1.04, 1.68 | 225.7 | 221.6 |
| high, ff_cold | 328 | 52.2 | 6.800 | 10.32 | 1.366 | 362 | 1.60, 2.74 | 302.7 | 297.4 |
| high, ff_hot | 327 | 51.4 | 6.927 | 8.73 | 1.301 | 369 | 1.15, 1.99 | 290.7 | 284.2 |
| mid, tt | 727 | 52.9 | 4.752 | 9.01 | 1.255 | 368 | 1.30, 2.18 | 276.7 | 269.8 |
| mid, ss_cold | 728 | 53.1 | 5.229 | 9.44 | 1.236 | 367 | 1.46, 2.34 | 257.9 | 252.3 |
| mid, ss_hot | 727 | 52.5 | 5.312 | 8.00 | 1.260 | 382 | 1.04, 1.68 | 228.5 | 223.3 |
| mid, ff_cold | 728 | 53.3 | 4.247 | 10.32 | 1.366 | 363 | 1.60, 2.74 | 318.4 | 310.5 |
| mid, ff_hot | 727 | 52.5 | 4.326 | 8.73 | 1.301 | 370 | 1.15, 1.99 | 294.7 | 286.5 |

C_T holds the photodiode (250 fF or 650 fF) and C_out the 100 fF load. For
another photodiode, change `c_t` by the difference (`tia.on_photodiode` does
it for the two characterised ones). The amplifier's e_n at 100 MHz is 3.00,
2.62, 3.41, 2.51 and 3.28 nV/rtHz at tt, ss_cold, ss_hot, ff_cold and ff_hot.

## Typical curves

Every curve is from `make plots` on the circuit and layout of commit f482d1b.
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
200 Mb/s, noiseless, model.

## Layout

The whole IP is one macro, `hogback_tia`, 117.66 um x 120.97 um
(14,233 um2 from its LVS, against a budget of 15,000 um2).
`layout/hogback_tia.py` places the three drawn leaves, wires them, and writes
the GDS and a LEF abstract (CLASS BLOCK, each pin on its own metal, and
obstructions over the rest of every metal up to TopMetal1). `signoff run
signoff/macro.toml` on the sources of commit f482d1b finds it DRC-clean,
LVS-matched (133 devices, 8 ports) and its LEF true of the layout. Its own
row, macro_hi_bw, is the high range of the whole extracted macro with the
photodiode, the 100 fF load and the 50 uA sink: 218.9 MHz at ss_hot, the
least of the five corners, against 150 MHz.

![hogback_tia layout](plots/hogback_tia_layout.png)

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
f482d1b (`make budgets`). Each coupling capacitor counts on both of its nets.
The macro's share is its figure less its leaves' own on the same nets.

| net | in the macro (fF) | in its leaves (fF) | added by the macro (fF) | budget for the addition (fF) |
|---|---|---|---|---|
| `in`, with `ing` | 18.10 | 13.01 (core) | 5.09 | 10 |
| `out` | 39.57 | 38.37 (core) | 1.20 | 10 |
| `vbp` | 94.19 | 80.30 (core), 12.25 (bias) | 1.64 | 30 |
| `ref` | 52.45 | 7.21 (core), 29.81 (reference) | 15.43 | 30 |
| all nets | 1215.0 | 310.9 (core), 61.8 (bias), 811.8 (reference) | 30.5 | |

The design note's section Layout describes the core's own layout. Its `in` and `out`
carry 6.3 fF and 38.4 fF of wiring against 40 fF each, and the switch nodes
`sw_h`, `sw_m` and `sw_l`, labelled in its top cell, 5.5, 5.4 and 5.8 fF.

![tia_core layout](plots/tia_core_layout.png)
