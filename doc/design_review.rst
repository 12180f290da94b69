# Design review table

The findings of the review of the plan, before any circuit, and of its second
reading, each with the bench, row or test that covers it and its state. State
is from the run of 2026-12-22 (`signoff run signoff/hogback_tia.toml`,
schematic netlists).

| id | failing case | severity | fix | covered by | state |
|---|---|---|---|---|---|
| R1 | Transimpedance budgeted from R alone misses 74 and 62 dBohm at ff_cold | high | R sized by Z_T = (A0 R - R_out)/(1 + A0) with the measured A0: 7.42 kOhm and 1.85 kOhm typical | ac_hi, ac_lo, pulse_lo at every corner (hi_zt, lo_zt, lo_pulse) | met on the schematic: 75.44 dBohm, 62.96 dBohm, 1.410 kOhm at the worst corner |
| R2 | A0 of 15 and a small input node cannot both hold | medium | A0 floor lowered, M2 at 0.13 um, input node under 200 fF (about 115 fF by hand) | loop_hi, loop_lo print a0_db; hi_bw at ss_hot | A0 7.2 (tt) to 6.4 (ss_hot), under the budget of 8 and traded in docs/design.md; hi_bw 216 MHz at ss_hot |
| R3 | Switch share unmeasurable on the extracted core | medium | nodes `sw_h`, `sw_l` named in the schematic; share from increments above 5 uA | dc_hi, dc_lo (hi_switch, lo_switch) | met on the schematic: 3.81% and 3.55% worst; the layout labels come with the drawn core |
| R4 | Loop benches built from the leaves miss the top's wire loads | low | `hogback_tia_open` holds every inter-block load; `hogback_tia` only joins `ing` to `in`; loop benches use the open form | loop_hi, loop_lo and their mismatch rows | met on the schematic: 89.8 deg and 78.1 deg worst |
| R5 | Two-node model misses the mirror pole and Cgd of M2; operating-point read-outs fail when extracted | medium | model parameters from two-port AC runs of the core opened at `ing` | model bench (model_hi_bw) | not built yet, on the pending list |
| R6 | `linear_ua` undefined when the sweep ends before the knee | medium | dc_lo sweeps to 300 uA; with no knee inside, the figure is the sweep end and the log says so | dc_lo (lo_linear); test_measure.py | met on the schematic: 185 uA worst, knee found at every corner |
| R7 | A pulse read at its peak counts overshoot as gain | low | pulses read the level settled over their last 20% | pulse_hi, pulse_lo | in place |
| R8 | Noise worst corner named wrongly | low | ff_hot named as the worst | noise_hi at every corner (hi_noise) | met on the schematic: worst 26.45 nA at ff_hot |
| R9 | Tail headroom about 0.2 V at ss_cold, less 30-40 mV with the n-well on vdd | medium | pair n-wells on the common source; dc_hi prints the rest voltages | dc_hi at ss_cold (tail_vsd_mv, m1_vsd_mv) | tail 217 mV, M1 391 mV at ss_cold, against Vsd,sat of about 170 mV |
| S1 | The link model needs the pair's input voltage noise, which AC admittances don't give, and no row checks it. A scratch .noise of the opened core with `in` and `ing` AC-grounded gives 3.0 nV/rtHz at 100 MHz at tt, and 3.4 at ss_hot and ff_hot, mirror included. That is above the 1.4-2.5 nV/rtHz a designer would assume. | medium | the model bench adds a .noise run of the opened core at each corner, `in` and `ing` AC-grounded, refers its output noise to `ing`, and hands that spectrum to the link model | model bench, when built | not built yet, on the pending list (`link_model_noise`) |
