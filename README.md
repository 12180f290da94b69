# hogback-tia

hogback-tia is a two-range photodiode transimpedance front end for the receive
lane of an optical-link chip, in IHP SG13G2 with sg13_lv MOS, for a 1.08 to
1.32 V supply and -40 to 85 C. A PMOS-pair shunt-feedback stage with an NMOS
mirror load drives the output directly. Its feedback is one of two rppd
resistors, each with a cap_cmim across it, selected by NMOS switches from the
`rng` pin: 74 dBohm and 150 MHz in the high (low-noise) range, 62 dBohm and
300 MHz in the low (wide-input) range. A mirror bias from a 50 uA reference and
a filtered vdd/6 divider complete it. The circuit is hand-written ngspice
SPICE, and the core is drawn by a klayout.db script from the kit's PCells. A
Python model, with its parameters from simulations of the extracted core at
each corner, gives the transimpedance, bandwidth, noise and a link budget.

```
                 vdd ------------+----------------+-----------------+
                                 |                |                 |
 iref (50 uA drawn out) --> [ tia_bias ]     [ tia_ref ]            |
                                 | vbp            | ref (vdd/6)     |
                                 v                v                 |
              +-----------------------------------------------------+--+
              | tia_core      M5 tail (vbp)                            |
              |        ref -> M1 --+-- M2 <- ing                       |
              |                  M3 diode  M4 ---------------------+---+--> out
              |                  (NMOS mirror)                     |   |
              |   in --+-- S_H --[ R_H || C_H ]--------------------+   |
              |        +-- S_L --[ R_L || C_L ]--------------------+   |
              |   rng -> INV -> S_L gate; rng -> S_H gate              |
              +--------------------------------------------------------+
   photodiode: cathode on in, anode on vss; the top level joins ing to in
```

| pin | function |
|---|---|
| `vdd`, `vss` | supply, 1.08 to 1.32 V |
| `in` | photodiode cathode; rests about 20 mV above vdd/6, photocurrent is drawn out of it |
| `out` | output and feedback point; rises from rest by the photocurrent times Z_T |
| `rng` | `vdd` selects the high range, 0 the low range |
| `iref` | 50 uA reference current, drawn out of the pin |

## Results

Each row says whether its figure is extracted, schematic or model. An
extracted figure simulates the core (`tia_core`) from its drawn and extracted
layout, with capacitance extraction, and the bias and reference leaves as
schematics. The reference filter's corner belongs to `tia_ref` alone, which is
not drawn, so it is a schematic figure. The figures come from one run,
`signoff run signoff/hogback_tia.toml` (the sign-off step of `make test`), on
2026-12-22 at commit 0c4c397, which ended SIGNOFF PASS. The model rows compare
the Python model, with its parameters from that corner's simulations of the
extracted core, against the transistors. Mismatch rows take 16 fixed-seed
samples at tt and give the worst sample. The stretch row for noise (45 nA) is
met at every corner. The [datasheet](doc/datasheet.md) gives the operating
conditions, the high range's linear input, the link budget and the curves.

| row | kind | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| hi_zt, transimpedance (dBohm) | extracted | >= 74 | 76.37 | 77.29 | 77.21 | 75.45 | 75.46 |
| hi_bw, bandwidth (MHz) | extracted | >= 150 | 271.0 | 248.1 | 229.5 | 308.3 | 294.5 |
| hi_noise, input noise 1-200 MHz (nA rms) | extracted | <= 60 | 22.88 | 18.98 | 23.43 | 21.29 | 26.41 |
| hi_pulse, 10 uA pulse (kOhm) | extracted | >= 5.012 | 6.607 |  |  |  |  |
| lo_zt, transimpedance (dBohm) | extracted | >= 62 | 63.92 | 64.88 | 64.74 | 63.01 | 62.96 |
| lo_bw, bandwidth (MHz) | extracted | >= 300 | 806.0 | 748.0 | 680.9 | 933.5 | 859.0 |
| lo_linear, linear input (uA) | extracted | >= 120 | 221.0 | 248.0 | 214.0 | 236.0 | 186.0 |
| lo_pulse, 120 uA pulse (kOhm) | extracted | >= 1.259 | 1.576 | 1.753 | 1.753 | 1.415 | 1.412 |
| hi_switch, switch share (%) | extracted | <= 10 | 2.624 | 3.776 | 3.725 | 2.127 | 2.483 |
| lo_switch, switch share (%) | extracted | <= 10 | 2.498 | 3.515 | 3.524 | 2.037 | 2.400 |
| ref_corner, reference filter (kHz) | schematic | <= 100 | 26.53 | 16.63 | 22.13 | 33.68 | 44.83 |
| hi_pm, phase margin (deg) | extracted | >= 55 | 90.08 | 91.36 | 92.00 | 89.38 | 88.99 |
| lo_pm, phase margin (deg) | extracted | >= 55 | 78.38 | 80.63 | 81.03 | 77.30 | 76.53 |
| hi_pm_mismatch (deg) | extracted | >= 55 | 89.96 (worst of 16, sample 6) |  |  |  |  |
| lo_pm_mismatch (deg) | extracted | >= 55 | 78.18 (worst of 16, sample 6) |  |  |  |  |
| hi_overshoot, step (%) | extracted | <= 15 | 0.003034 | 0.002730 | 0.003435 | 0.003377 | 0.004209 |
| lo_overshoot, step (%) | extracted | <= 15 | 2.673 | 1.485 | 2.237 | 2.854 | 3.991 |
| hi_overshoot_mismatch (%) | extracted | <= 15 | 0.0038 (worst of 16, sample 4) |  |  |  |  |
| lo_overshoot_mismatch (%) | extracted | <= 15 | 2.739 (worst of 16, sample 6) |  |  |  |  |
| power, at rest (mW) | extracted | <= 4.5 | 2.406 |  |  |  |  |
| model_hi_bw, model against transistors (%) | model | <= 10 | 1.534 | 1.212 | 1.476 | 1.434 | 1.948 |
| model_bw, the model's own bandwidth (MHz) | model | >= 150 | 275.2 | 251.1 | 232.9 | 312.7 | 300.2 |

At 200 Mb/s NRZ over a PRBS-15 record, the model's eye needs 0.27 to 0.37 uA
peak-to-peak of photocurrent for Q = 7 (BER 1.3e-12), the most at ff_hot.

The drawn core is judged on its own by `signoff run signoff/tia_core.toml`,
which ended SIGNOFF PASS in the same session at the same commit. DRC is clean
and LVS matches (28 devices, 8 ports). It is 76.5 um x 59.2 um (4525 um2),
with 273 fF of extracted wiring in all, 3.6 fF of it on `in` and 37.5 fF on
`out` (budget 40 fF each). Its `core_hi_bw` row, the high range closed as in
the product around the extracted core alone, reads 229.5 MHz at ss_hot, the
least of the five corners. `doc/design.md` describes the floorplan and what
the layout costs, and `doc/crossings.md` runs every bench at the crossings
of the specification's ranges.

![tia_core layout](doc/plots/tia_core_layout.png)

The planted faults are caught. With the pair's gates swapped in the schematic
and the layout (`tests/faults/swapped_pair.patch`), the high-range pulse reads
-5.5 kOhm, against at least 5.0 kOhm. With C_H typed and drawn 30u wide
instead of 3u (`tests/faults/wide_feedback_cap.patch`), the model's own
bandwidth falls to 88 MHz at ss_hot, against at least 150 MHz. With the Via2
on the mirror's output drains left out of the layout
(`tests/faults/missing_drain_via.patch`), LVS finds M4's drains open. Open
items are in `signoff/pending`, which CI prints.

## Use

    make             # the whole circuit at typical: every bench at tt, figures printed
    make test        # what CI runs: the layout, pytest, then each sign-off configuration whole, then the pending list
    make layout      # build/gds/tia_core.gds from layout/tia_core.py
    make model       # the Python model at typical from fresh block simulations, with its link budget
    make plots       # the datasheet's curves in doc/plots/, from the benches at every corner, and the layout
    make crossings   # outside CI: every bench at the crossing corners, written to doc/crossings.md

The first two set up a Python virtual environment in `.venv` from
`requirements.txt` (numpy, scipy, matplotlib, pytest) on first use. They need
ngspice, the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python with the kit's
PCell library (`PYTHON_EXE`, by default `/opt/eda/bin/python3`), and
`signoff`, the sign-off command installed on the project's machines.
`signoff` is a tool this project needs and does not contain. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `tia_core`, `tia_bias`, `tia_ref`, and the top `hogback_tia` |
| `benches/` | plain ngspice decks, one a bench, with shared fixtures in `benches/include/` |
| `layout/` | `tia_core.py`, the klayout.db script that draws the core, and `plot_layout.py`, which renders it |
| `model/` | the small-signal model (`tia.py`), the link budget (`link.py`), the `model` bench (`bench.py`), the plots (`plots.py`) and the project's own measurements (`measure.py`: bandwidth, noise integration, linear range, switch share, extracted wiring) |
| `signoff/` | the sign-off configurations (`hogback_tia` for the whole circuit, `tia_core` for the drawn core), the locked limits copies and the pending list |
| `tests/` | pytest, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | `datasheet.md`, `design.md` (hand calculations, model and layout), `design_review.rst` (design-review table), `failures.md`, `crossings.md`, `plots/` |
