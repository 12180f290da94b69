# hogback-tia datasheet

hogback-tia is a two-range photodiode transimpedance front end for the receive
lane of an optical-link chip, in IHP SG13G2 with sg13_lv MOS. It runs from one
1.08 to 1.32 V supply over -40 to 85 C. A PMOS-pair shunt-feedback stage with
an NMOS mirror load drives the output directly. One static pin selects the
feedback branch: the high range (at least 74 dBohm and 150 MHz, for weak light
and low noise) or the low range (at least 62 dBohm and 300 MHz, for strong
light). The block takes a 50 uA reference current and makes its own input
bias from the supply.

```
                 vdd ------------+----------------+-----------------+
                                 |                |                 |
 iref (50 uA drawn out) --> [ tia_bias ]     [ tia_ref ]            |
                                 | vbp            | ref (vdd/6)     |
                                 v                v                 |
              +-----------------------------------------------------+--+
              | tia_core      M5 tail (vbp)                            |
              |        ref -> M1 --+-- M2 <- in                        |
              |                  M3 diode  M4 ---------------------+---+--> out
              |                  (NMOS mirror)                     |   |
              |   in --+-- S_H --[ R_H || C_H ]--------------------+   |
              |        +-- S_L --[ R_L || C_L ]--------------------+   |
              |   rng -> INV -> S_L gate; rng -> S_H gate              |
              +--------------------------------------------------------+
   photodiode: cathode on in, anode on vss
```

## Pins

| pin | direction | function |
|---|---|---|
| `vdd` | supply | 1.08 to 1.32 V, 2.0 mA at rest |
| `vss` | supply | ground |
| `in` | input | photodiode cathode. It rests about 23 mV above vdd/6, and the photocurrent is drawn out of it. |
| `out` | output | rests near 0.22 V and rises by the photocurrent times Z_T. It drives the next stage directly. |
| `rng` | input, static | `vdd` selects the high range, 0 the low range |
| `iref` | input | 50 uA reference current, drawn out of the pin |

The subcircuit `hogback_tia` in `cells/hogback_tia.sp` has these ports in the
order `vdd vss in out rng iref`.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| reference current `iref` | | 50 | | uA |
| photodiode capacitance (characterised) | | 0.25 | | pF |
| load on `out` (characterised) | | 100 | | fF |
| photocurrent, high range, linear | 0 | | 46 | uA |
| photocurrent, low range, linear | 0 | | 186 | uA |

The figures below hold with the characterised photodiode (0.1 pF junction and
0.15 pF pad) and load. A larger photodiode slows the high range. The model's
`c_t` parameter takes it, as the section on the model shows.

## Electrical characteristics

Every transistor figure is extracted. The core is simulated from its drawn
layout with capacitance extraction, and the bias and reference leaves as
schematics. The figures come from one run, `signoff run
signoff/hogback_tia.toml` at commit 0c4c397, untrimmed. The model rows come
from the `model` bench of the same run. Mismatch rows take 16 fixed-seed
samples at tt and give the worst sample.

| corner | process | vdd | temp | rppd, cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.08 V | -40 C | worst case (high R) |
| ss_hot | ss | 1.08 V | 85 C | worst case |
| ff_cold | ff | 1.32 V | -40 C | best case (low R) |
| ff_hot | ff | 1.32 V | 85 C | best case |

| row | kind | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| hi_zt, transimpedance (dBohm) | extracted | >= 74 | 76.37 | 77.29 | 77.21 | 75.45 | 75.46 |
| hi_bw, bandwidth (MHz) | extracted | >= 150 | 271.0 | 248.1 | 229.5 | 308.3 | 294.5 |
| hi_noise, input noise 1-200 MHz (nA rms) | extracted | <= 60 | 22.88 | 18.98 | 23.43 | 21.29 | 26.41 |
| hi_pulse, 10 uA pulse (kOhm) | extracted | >= 5.012 | 6.607 | | | | |
| lo_zt, transimpedance (dBohm) | extracted | >= 62 | 63.92 | 64.88 | 64.74 | 63.01 | 62.96 |
| lo_bw, bandwidth (MHz) | extracted | >= 300 | 806.0 | 748.0 | 680.9 | 933.5 | 859.0 |
| lo_linear, linear input (uA) | extracted | >= 120 | 221.0 | 248.0 | 214.0 | 236.0 | 186.0 |
| lo_pulse, 120 uA pulse (kOhm) | extracted | >= 1.259 | 1.576 | 1.753 | 1.753 | 1.415 | 1.412 |
| hi_switch, switch share (%) | extracted | <= 10 | 2.624 | 3.776 | 3.725 | 2.127 | 2.483 |
| lo_switch, switch share (%) | extracted | <= 10 | 2.498 | 3.515 | 3.524 | 2.037 | 2.400 |
| ref_corner, reference filter (kHz) | schematic | <= 100 | 26.53 | 16.63 | 22.13 | 33.68 | 44.83 |
| hi_pm, phase margin (deg) | extracted | >= 55 | 90.08 | 91.36 | 92.00 | 89.38 | 88.99 |
| lo_pm, phase margin (deg) | extracted | >= 55 | 78.38 | 80.63 | 81.03 | 77.30 | 76.53 |
| hi_pm_mismatch (deg) | extracted | >= 55 | 89.96 (worst of 16) | | | | |
| lo_pm_mismatch (deg) | extracted | >= 55 | 78.18 (worst of 16) | | | | |
| hi_overshoot, step (%) | extracted | <= 15 | 0.003034 | 0.002730 | 0.003435 | 0.003377 | 0.004209 |
| lo_overshoot, step (%) | extracted | <= 15 | 2.673 | 1.485 | 2.237 | 2.854 | 3.991 |
| hi_overshoot_mismatch (%) | extracted | <= 15 | 0.0038 (worst of 16) | | | | |
| lo_overshoot_mismatch (%) | extracted | <= 15 | 2.739 (worst of 16) | | | | |
| power, at rest (mW) | extracted | <= 4.5 | 2.406 | | | | |
| model_hi_bw, model against transistors (%) | model | <= 10 | 1.534 | 1.212 | 1.476 | 1.434 | 1.948 |
| model_bw, the model's own bandwidth (MHz) | model | >= 150 | 275.2 | 251.1 | 232.9 | 312.7 | 300.2 |

The reference filter's corner is a property of `tia_ref` alone, which has no
layout, so it is a schematic figure. The input noise is dominated by the
high-range branch's thermal noise. In the model it is 74% of the noise power
over 1-200 MHz at tt and 75% at ff_hot, and the amplifier gives the rest. The
noise falls only with a larger R_H, which would cost bandwidth.

## Range switching

The high range stays linear (each increment within 10% of the small-signal
transimpedance) only up to a few tens of microamperes, because `out` then runs
into the pair's headroom. Above these currents the low range must be
selected. The figures are the `dc_hi` bench's `linear_ua`, extracted, from
`make plots` at commit 0c4c397.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| high range linear input (uA) | 55 | 61.5 | 53 | 59 | 46 |

The low range's linear input is the lo_linear row above, at least 186 uA.

## Link budget

The model sends a PRBS-15 NRZ record (32767 bits) at 200 Mb/s through the
high range's Z_T(s). The rate was chosen so that the specified 150 MHz is 0.75
of the bit rate. The table gives the eye's vertical opening per ampere of
peak-to-peak photocurrent, the intersymbol interference, and the peak-to-peak
photocurrent for Q = 7 (BER 1.3e-12) with the model's input noise. The noise
and link figures are estimates from .noise. The transistor noise comes from
small-signal .noise runs at the operating point, and the link budget treats
that noise as Gaussian and stationary, with no large-signal or supply noise.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| eye opening (kOhm x I_pp) | 6.583 | 7.317 | 7.241 | 5.919 | 5.928 |
| ISI (%) | 0.12 | 0.14 | 0.14 | 0.15 | 0.11 |
| model input noise (nA rms) | 22.90 | 18.99 | 23.46 | 21.30 | 26.44 |
| photocurrent for Q = 7 (uA pp) | 0.321 | 0.266 | 0.329 | 0.298 | 0.370 |
| average photocurrent, full extinction (uA) | 0.160 | 0.133 | 0.164 | 0.149 | 0.185 |

The least sensitivity is 0.37 uA peak-to-peak at ff_hot, where R_H is lowest
and the temperature highest. `make model` runs the model at tt from fresh
block simulations and prints these figures. `link.budget` in `model/link.py`
takes the bit rate, the PRBS order and Q as arguments.

## Model

The model (`model/tia.py`) is the stage's two-node small-signal circuit with
the mirror's pole-zero pair. `doc/design.md` gives its equations. The `model`
bench reads its parameters at each corner from AC runs of the extracted core
opened at `ing` (two-port admittances), and the amplifier's input noise from a
.noise run of the same opened core. Its high-range bandwidth lies within 2%
of the transistors' at every corner.

| corner | C_T (fF) | C_F,eff (fF) | R_F (kOhm) | gm (mS) | g_o (mS) | C_out (fF) | mirror pole, zero (GHz) | e_n at 100 MHz (nV/rtHz) | model bw (MHz) | transistors (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 320 | 49.7 | 7.613 | 9.01 | 1.255 | 346 | 1.30, 2.18 | 3.00 | 275.2 | 271.0 |
| ss_cold | 321 | 49.8 | 8.388 | 9.44 | 1.237 | 345 | 1.46, 2.34 | 2.62 | 251.1 | 248.1 |
| ss_hot | 320 | 49.3 | 8.517 | 8.00 | 1.260 | 360 | 1.04, 1.68 | 3.41 | 232.9 | 229.5 |
| ff_cold | 321 | 50.0 | 6.800 | 10.32 | 1.366 | 341 | 1.60, 2.74 | 2.51 | 312.7 | 308.3 |
| ff_hot | 320 | 49.3 | 6.926 | 8.74 | 1.301 | 347 | 1.15, 1.99 | 3.28 | 300.2 | 294.5 |

C_T holds the 250 fF photodiode and C_out the 100 fF load. For another
photodiode, change `c_t` by the difference.

## Typical curves

Every curve is from `make plots` at commit 0c4c397. It runs the benches at the
five corners with `signoff sim` and draws them with `model/plots.py`.

![Z_T against frequency](plots/zt.png)

Transimpedance against frequency in both ranges at the five corners,
extracted.

![input noise density](plots/noise.png)

High-range input-referred noise density at the five corners. The solid curves
are the `noise_hi` bench's output noise over |Z_T| (extracted), the dashed ones
the model's.

![pulse responses](plots/pulse.png)

Weak pulse, 10 uA in the high range at tt (its acceptance corner), and strong
pulse, 120 uA in the low range at the five corners, extracted.

![loop gain](plots/loop.png)

Loop gain by Tian's probe at `in`/`ing` in both ranges, with the unity
crossing and phase margin at tt marked and the other corners faint, extracted.

![eye diagram](plots/eye.png)

The model's eye at tt for 10 uA peak-to-peak over the PRBS-15 record at
200 Mb/s, noiseless, model.

## Layout

The core is drawn by `layout/tia_core.py` from the kit's PCells. It is
76.5 um x 59.2 um (4525 um2). `signoff run signoff/tia_core.toml` at commit
0c4c397 finds it DRC-clean and LVS-matched. Every port is labelled on metal in
the top cell. The bias and reference leaves are not drawn, and are simulated
as schematics.

![tia_core layout](plots/tia_core_layout.png)

| net | extracted wiring (fF) |
|---|---|
| `in` | 3.6 |
| `ing` | 6.7 |
| `out` | 37.5 |
| `cs` (common source) | 97.7 |
| `d1` (mirror node) | 56.3 |
| all nets | 273.3 |
