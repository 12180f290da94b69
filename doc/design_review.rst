Design review table
===================

The findings of the review of the plan before any circuit (R1-R9), of its
second reading (S1) and of the review of the first circuit (C1-C5), each with
the bench, row or test that covers it and its state. States come from
``signoff run signoff/hogback_tia.toml`` and ``signoff run signoff/tia_core.toml``
on 2026-12-22, with the core extracted from its layout and the bias and
reference leaves as schematics, at commit 71a0ccc and the commits before it.
They are kept as they were recorded. With every leaf extracted (commit
f482d1b) the same rows moved by under 0.5%. The high range's rows have
moved since with R_H of 13 units; the sensitivity table below has them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - Transimpedance budgeted from R alone misses 74 and 62 dBohm at ff_cold.
     - high
     - R sized by Z_T = (A0 R - R_out)/(1 + A0) with the measured A0, 7.42 kOhm
       and 1.85 kOhm typical.
     - ac_hi, ac_lo, pulse_lo at every corner (hi_zt, lo_zt, lo_pulse)
     - Met, extracted. 75.45 dBohm (ff_cold), 62.96 dBohm (ff_hot) and
       1.412 kOhm (ff_hot) at the worst corner.
   * - R2
     - An A0 of 15 and a small input node cannot both hold.
     - medium
     - A0 floor lowered, M2 at 0.13 um, input node under 200 fF.
     - loop_hi, loop_lo print a0_db; hi_bw at ss_hot
     - A0 is 6.3 (ss_hot) to 7.6 (ss_cold), extracted. The floor of 6 holds,
       and hi_bw is 229.5 MHz at ss_hot.
   * - R3
     - The switch share cannot be measured on the extracted core.
     - medium
     - Nodes ``sw_h`` and ``sw_l`` are named in the schematic and labelled in
       the layout's top cell. The share comes from increments above 5 uA.
     - dc_hi, dc_lo (hi_switch, lo_switch)
     - Met, extracted. 3.78% (ss_cold) and 3.52% (ss_hot) at the worst corner.
   * - R4
     - Loop benches built from the leaves miss the top's wire loads.
     - low
     - ``hogback_tia_open`` holds every inter-block load, and ``hogback_tia``
       only joins ``ing`` to ``in``. The loop benches use the open form.
     - loop_hi, loop_lo and their mismatch rows
     - Met, extracted. 89.0 deg and 76.5 deg (ff_hot), and 90.0 deg and
       78.2 deg as the worst of 16 mismatch samples.
   * - R5
     - A two-node model misses the mirror pole and Cgd of M2, and
       operating-point read-outs fail when extracted.
     - medium
     - Model parameters come from two-port AC runs of the core opened at ``ing``.
     - model bench at every corner (model_hi_bw), test_tia.py
     - Met, extracted and model. The model has the mirror's pole-zero pair and
       takes C_F,eff from the in-to-out admittance. Its bandwidth is within
       1.95% of the transistors' at every corner (ff_hot the worst).
   * - R6
     - ``linear_ua`` is undefined when the sweep ends before the knee.
     - medium
     - dc_lo sweeps to 300 uA. With no knee inside, the figure is the sweep end
       and the log says so.
     - dc_lo (lo_linear), test_measure.py
     - Met, extracted. 186 uA at ff_hot, with a knee found at every corner.
   * - R7
     - A pulse read at its peak counts overshoot as gain.
     - low
     - Pulses read the level settled over their last 20%.
     - pulse_hi, pulse_lo
     - In place.
   * - R8
     - The noise's worst corner was named wrongly.
     - low
     - ff_hot named as the worst.
     - noise_hi at every corner (hi_noise)
     - Met, extracted. 26.4 nA at ff_hot, the worst corner.
   * - R9
     - The tail has about 0.2 V of headroom at ss_cold, less 30-40 mV with the
       n-well on vdd.
     - medium
     - Pair n-wells on the common source. dc_hi prints the rest voltages.
     - dc_hi at ss_cold (tail_vsd_mv, m1_vsd_mv)
     - Extracted, at ss_cold: tail 219 mV and M1 407 mV, against a Vsd,sat of
       about 170 mV.
   * - S1
     - The link model needs the pair's input voltage noise, which AC admittances
       do not give, and no row checks it. A scratch ``.noise`` of the opened core
       with ``in`` and ``ing`` AC-grounded gives 3.0 nV/rtHz at 100 MHz at tt.
     - medium
     - The model bench adds a ``.noise`` run of the opened core at each corner,
       ``in`` and ``ing`` AC-grounded, refers its output noise to ``ing`` and hands
       that spectrum to the link model.
     - model bench at every corner (``model_noise.sp``)
     - In place. e_n is 2.5-3.4 nV/rtHz at 100 MHz, and the model's input
       noise is within 0.2% of noise_hi at every corner.
   * - C1
     - The amplifier gain is 6.4-7.6, under the plan's 8. Z_T keeps only
       0.85-1.0 dB of margin in the low range at the fast, hot corners.
     - medium
     - The budget is now at least 6, with the resistors sized from the
       measured A0. The layout must not cut the low range's margin.
     - loop_hi a0_db; lo_zt at ff_hot, extracted
     - lo_zt is 62.96 dBohm at ff_hot, extracted, as on the schematic
       (62.96). The crossing of ff MOS at 1.08 V and 85 C gives the least,
       62.84 dBohm extracted, in the crossings page.
   * - C2
     - The high range is overdamped, and its bandwidth is set by M2's Cgd and
       C_H across R_H with the input node. This is the margin that the layout's
       input and feedback capacitance may use.
     - low
     - The layout keeps the in-to-out and ``in`` wiring short, at most 40 fF of
       extracted wiring on ``in`` and on ``out``.
     - in_wiring, out_wiring and core_hi_bw in the core's configuration; hi_bw
     - Extracted wiring is 3.6 fF on ``in``, 6.7 fF on ``ing`` and 37.5 fF on
       ``out``. The in-to-out coupling is 1.2 fF. hi_bw is 229.5 MHz at ss_hot.
   * - C3
     - R_H's thermal noise is about 70% of the output noise power at tt.
     - low
     - Noise falls only with a larger R_H. The datasheet says so.
     - noise_hi, extracted
     - 26.4 nA at ff_hot against 60 nA. In the model the branch's noise is
       74% of the power at tt, and the datasheet says so.
   * - C4
     - The high range's linear input is only 38-75 uA across the crossings. No
       row holds it, but it is where a user must switch range.
     - low
     - The datasheet states it per corner.
     - dc_hi ``linear_ua``
     - Extracted: 55 uA (tt), 61.5 (ss_cold), 53 (ss_hot), 59 (ff_cold) and
       46 uA (ff_hot), in the datasheet's range-switching table.
   * - C5
     - The specification names this table ``doc/design_review.rst``, and the
       project kept it elsewhere.
     - low
     - Documents moved to ``doc/``.
     - this file
     - Done.

Review of the modes and the whole macro
---------------------------------------

The findings of the review of the mid range, power-down, the mode-change rows
and the drawn macro (M1-M5). States come from ``signoff run
signoff/hogback_tia.toml`` at commit 71a0ccc for M1-M3, with the redrawn core
extracted and the bias and reference leaves as schematics. M4 and M5 belong to
the drawn leaves and the macro, and their states come from ``signoff run`` of
``signoff/hogback_tia.toml`` and ``signoff/macro.toml`` on the sources of
commit f482d1b, with all three leaves extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - M1
     - A bias leaf without ground has no inverter for ``pdb``, cannot pull
       ``vbp`` to ``vdd``, starves the tail through a PMOS cut, and lets the
       reference sink drive ``iref`` below ground, so 50 uA comes from ``vdd``.
     - high
     - ``tia_bias`` has ``vss``, its own inverter, a PMOS pull-up on ``pdb``,
       an NMOS cut on ``pdb`` with the diode's gate ahead of it, and an NMOS
       clamp from ``iref`` to ``vss`` on ``pd``.
     - powerdown at every corner (pd_current, pd_out)
     - Met. 0.47 uA at ff_hot against 10 uA, ``out`` at 0.14 mV. The tail
       current at ss_cold moved by 0.02% with the cut switch in place.
   * - M2
     - M1's gate charge kicks ``ref`` by about 8 mV at wake-up, and the
       1.08 MOhm divider on 5.4 pF takes 5-12 us to bring ``out`` back within
       2 mV.
     - high
     - ``tia_ref`` joins a 33 kOhm divider of the same count to ``ref`` for a
       window of 1.5-5.1 us after ``pd`` falls, timed by rhigh on a cap_cmim.
       The bench starts powered down, with no ``uic``, and runs 32 us.
     - wakeup at every corner (wake_us)
     - Met. 0.94 us at ss_cold against 2 us. Without the window (scratch
       copy, schematic core) it is 5.5-12.3 us. Not held under mismatch: the two dividers'
       ratio mismatch is 0.7 mV sigma on ``ref`` (scratch run), which the
       design note discusses.
   * - M3
     - Four units for R_M miss 70 dBohm at the fast corners. Five give
       71.3 dBohm but only about 60 uA of linear input at ff MOS, wcs, 85 C.
     - medium
     - Five units. The crossing is run first.
     - ac_mid at ff_cold and ff_hot (mid_zt); dc_mid at every corner and at
       the crossing
     - Met. mid_zt is 71.28 dBohm at ff_cold. mid_linear is 74 uA at ff_hot,
       and 61.5 uA at ff_wcs_hot on the schematic. ``doc/crossings.md`` has
       the extracted crossing.
   * - M4
     - Side by side, the leaves' devices take 13,900 um2 of the macro's
       15,000 before rails and gaps.
     - medium
     - The 5.4 pF cap_cmim is drawn over the rhigh array. The 2.25 pF window
       cap is drawn over the fast divider's rppd array and the logic, and the
       bias leaf's 3 pF cap over its own devices.
     - the macro's LVS area (``hogback_tia.area_um2``), held by a goal of
       ``signoff/macro.toml``
     - Closed. The macro is 117.66 um x 120.97 um, 14,233 um2 against
       15,000 um2, and its leaves take 12,669 um2 of it. The fast-settle path
       fits under the reference leaf's capacitors, so the budget stands.
   * - M5
     - The ``model`` bench lists only ``tia_core``, so once the leaves are
       drawn its transistor runs would use the schematic bias and reference.
     - low
     - The bench lists all three leaves in its ``cell``.
     - the model bench's netlist in the run
     - Closed. The bench's ``cell`` lists ``tia_core``, ``tia_bias`` and
       ``tia_ref``, its decks include no schematic leaf, and the netlist it is
       given holds the three extracted leaves. Every row of the run reads
       "met", none "met on the schematic". model_hi_bw is at most 2.27%
       (ff_hot).

Review of sensitivity (before the work)
---------------------------------------

The findings of the review of the high range's trade of bandwidth for
sensitivity (S-1 to S-5). States come from ``signoff run
signoff/hogback_tia.toml`` at commit 7a4fa91, with all three leaves
extracted, unless the state names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - S-1
     - R_H alone reaches the new rows only in a narrow window. 12 units give
       78.95 dBohm (under 79), 13 units about 20 nA at ff_hot, and 14 units
       149 MHz at ss_hot, under the specification's 150.
     - high
     - Rows set where about 13 units reach them (79 dBohm, 155 MHz, 21 nA),
       and the window stated by unit count.
     - ac_hi and noise_hi at every corner (hi_zt_raised, hi_bw_margin,
       hi_noise_low)
     - Met, extracted, with 13 units and no C_H. 79.64 dBohm (ff_cold),
       169.9 MHz (ss_hot) and 20.31 nA (ff_hot). The design note's section
       Sensitivity gives the window from scratch runs of 12, 13 and 14 units
       on the schematic core.
   * - S-2
     - A wider pair for more gm adds Cgd across the loop and gate on ``in``,
       and takes the high range to about 112 MHz at ss_hot.
     - medium
     - Wider pair dropped. The tail may rise only by what power_budget
       leaves.
     - power at tt (power_budget); ac_hi at ss_hot
     - Met. The pair and tail are unchanged; power_budget reads 2.406 mW
       against 2.45 mW, and hi_bw_margin 169.9 MHz against 155 MHz.
   * - S-3
     - A cascode on M2 takes at least 0.09 V from a swing of 0.26 V at
       ff_hot and a tail headroom of 47 mV at ss_cold, so mid_linear and
       lo_linear fall under their rows at the ff, wcs, 85 C crossing.
     - high
     - Cascode ruled out; only R_H and C_H change.
     - dc_mid and dc_lo at every corner and at the crossings
     - Met. No cascode. mid_linear 74 uA and lo_linear 186 uA at ff_hot, and
       the crossings report gives them at the crossings.
   * - S-4
     - The power rows overlap: 2.406 mW today plus the later detector's
       0.2 mW is over a 2.6 mW row before any tail change.
     - medium
     - power_budget at most 2.45 mW for the IP without the detector; the
       detector and controller get 0.15 mW of their own.
     - power at tt (power_budget); the detector's rows come with it
     - Met for the IP, 2.406 mW. The detector and controller are not built
       yet, so their share is not measured.
   * - S-5
     - The specification's noise figure improves as the bandwidth falls below
       200 MHz, and the sensitivity used that figure with an unfiltered eye.
     - medium
     - Two more figures: the average input-referred density over 1-200 MHz,
       and a sensitivity with the eye and the noise (1 MHz to 1 GHz) through
       a fourth-order Bessel-Thomson filter at 0.75 times the bit rate.
     - noise_hi (hi_noise_density); model (hi_sensitivity); test_measure.py
       and test_link.py
     - Met. 1.638 pA/rtHz and 0.260 uA pp at ff_hot, the worst corner. The
       first design read 2.012 pA/rtHz and 0.330 uA pp there on the same
       definitions (``signoff sim`` at commit 878a8ce with the new
       measurements).

Review of automatic range selection (before the work)
------------------------------------------------------

The findings of the review of the detector, the controller and the whole
circuit's automatic ranging (A-1 to A-5). States come from the whole-circuit
run at commit 457a28c, with every leaf extracted, the detector included: the
``signoff run signoff/hogback_tia.toml`` of its clean-clone CI run, which
ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - A-1
     - At the sensitivity limit the whole eye on ``out`` is under 3 mV, so a
       2 mV kick from clocked latches on ``out`` costs 0.70 uA pp for Q = 7
       and adds 18% to step_lo's overshoot. No row would see it.
     - high
     - The kick held to 0.05 mV peak behind an isolating input stage (a
       source follower on ``out``, continuous-time comparators, flops behind
       them); every transient bench runs with ``clk`` toggling; the link
       budget adds the measured kick.
     - detect_kick (detect_kick_mv); every transient bench with ``clk``
       running; model (hi_sensitivity, the kick taken off the eye);
       test_link.py
     - Met. 0.027 mV at tt and 0.025 to 0.033 mV over the corners, the most
       at ff_cold, against 0.05 mV. The drawn detector first read 0.050 mV
       at ff_cold, half of it the clock's current through the package; the
       detector's logic now runs on its own supply, ``vddl``, one rppd unit
       and a 0.4 pF gate from ``vdd`` (three attempts in the design failures
       note). The schematic detector gave 0.025 mV at tt. The model bench
       takes the measured kick off the eye at each corner (hi_sensitivity).
   * - A-2
     - In power-down with ``clk`` running the controller's flops draw about
       1 uA each even in reset, and d_cosim draws no supply current, so no
       bench sees it.
     - medium
     - ``pd`` stops the clock in a NAND at the detector's input, and the
       controller runs on that gated clock; ``powerdown`` and ``power`` run
       with ``clk`` toggling; the controller's power from the flow's report.
     - powerdown (pd_current); ctrl_flow (ctrl_power_uw)
     - Met for the transistors: pd_current reads 1.37 to 5.09 uA over the corners with ``clk`` running, against 10 uA. Of it, about 2 uA at tt is the detector's lift resistor, which still conducts from ``vdd`` through the follower while ``out`` is held at ``vss``; a ``pd`` switch in series would remove it. power reads 2.478 mW at tt with the detector and the clock, power_budget 2.406 mW without the detector, and detect_power 0.071 mW. The flow and its power report
       are not built yet (ctrl_flow in the pending list).
   * - A-3
     - Thresholds divided by R_M rather than the measured Z_T, a tap on
       ``ref``'s 1.08 MOhm Thevenin, or a tap on ``vdd`` would move the
       photocurrent thresholds over corners, and a detector-alone bench
       cannot show it.
     - high
     - Thresholds as a current from the bias leaf (``iref_th``) in rppd units
       of the feedback's segment, above a source follower of ``ref``; both
       measured on the whole circuit with a photocurrent ramp at every
       corner and 16 seeds. The core's dark offset (12 to 30 mV over the
       corners) is taken out by a lift of the comparators' copy of ``out``
       from ``vdd``.
     - detect_ramp_hi, detect_ramp_mid (over_ua, under_ua and their 16-seed
       rows)
     - Met. over_ua 18.2 to 21.8 uA (12 to 24) and under_ua 7.3 to 10.3 uA
       (5 to 13) over the corners. The 16-seed rows read 17.8 to 20.6 uA and 6.5 to 10.9 uA.
   * - A-4
     - With ``clk`` running the detector's current pulses at every edge keep
       the instantaneous supply current outside its 1% band, so wake_us reads
       the run's end; with ``clk`` still, the automatic wake-up is never
       simulated.
     - medium
     - wake_us judges the supply current averaged over each clock period,
       with ``clk`` toggling and ``auto`` high; the bench prints the range
       code from the fall of ``pd``.
     - wakeup (wake_us, wake_code, wake_code_changes); test_ranging.py
     - Met. wake_us 0.68 to 0.94 us over the corners, the code high (2) from ``pd``'s fall to the end, with no change. The first auto run found the controller stepping
       down while the IP woke; it now ignores 128 samples after ``pd``.
   * - A-5
     - The long whole-circuit runs at the decks' 10 ps step are 1.35 to 1.5
       million points, 80 to 90 minutes a corner, beyond CI's 30 minutes.
     - medium
     - Long decks cap the step at 0.5 ns with edges as breakpoints, checked
       once against a 10 ps run at tt; ``auto_data`` cut to 6 us; CI time
       recounted.
     - auto_step, auto_data, the ramps; ``make step-check``; the CI time
     - Met for the check that ran. ``make step-check`` ran detect_ramp_hi at tt at a 10 ps step beside its 0.5 ns cap: under_ua 4.20553 against 4.20554 uA, over_ua 19.8055 uA in both, on the same 50 samples. The auto decks themselves were not run at 10 ps: with the controller in them they take some 3 ms an iteration, and at 10 ps auto_step alone would be over 1.6 million points, many hours. auto_data runs 6 us of light. The whole clean-clone CI run of commit 457a28c took 30.3 minutes on 8 cores, over the 30 by a third of a minute, against 38.8 minutes before it: XSPICE's truncation tolerance at 5 in the decks with the controller, auto_step 2 us shorter, the mid range's ramp cut to its ``under`` threshold and the model's kick run to two clock periods. The rows of the longest runs now come first in the configuration, since signoff starts runs in the order of the rows, so that they no longer run alone at the end; the README gives the latest CI time.

Review of decisions that see every bit
--------------------------------------

The findings of the review of decisions that describe the whole clock period
(E-1 to E-5). States come from the full sign-off run of commit 2ef4645
with every leaf extracted (``signoff run signoff/hogback_tia.toml`` in a
clean clone), from ``signoff run signoff/tia_detect.toml`` on the same
sources, and from scratch runs on the schematic where the state says so;
the README gives every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 17 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - E-1
     - A detector that catches ``over`` but reads ``under`` at one instant
       passes every planned row, while in the field the range toggles low,
       mid, low every 5.3 us on synchronous 1010 light.
     - high
     - auto_phase reads ``under`` at every sample once the low range is in
       (auto_phase_under); detect_catch places each excursion midway between
       edges and once across the read edge.
     - auto_phase (auto_phase_under); the planted fault catch_bypass
     - Met. ``under`` is the complement of a catcher of ``out`` above
       V_under, and auto_phase_under reads 0 at every corner. Both phases
       are in the low range within 155.5 to 175.9 ns at every corner
       (auto_phase_ns). The planted fault that samples ``over`` straight
       from its comparator (tests/faults/catch_bypass.patch) is caught by
       ``make hold-check``: the detector alone at tt must hold every 6 ns
       excursion 300 mV over a threshold, wherever it falls in the period.
   * - E-2
     - A peak detector slow enough for PRBS-7's zeros holds the high range's
       peak above the mid range's ``over`` for some 16 samples after a step
       down, and auto_data steps on to low.
     - medium
     - A peak detector is discharged at every change of range.
     - the design note, section Light that repeats with the clock; auto_data
     - Met by the choice: event catchers hold nothing across a read, so no
       discharge is needed. auto_extra is rerun in the CI run.
   * - E-3
     - ``outc`` behind a 10 uA follower and 16 kOhm of rhigh delays a 2 ns
       excursion by about 1 ns and eats most of its overdrive.
     - high
     - ``outc`` follows a 0.22 V step within 0.2 ns at every corner, with
       the follower's current in detect_power and detect_kick rerun.
     - detect_catch, detect_power, detect_kick
     - Open, in the pending list. The follower is today's, and the
       comparators' shorter load keeps their pair saturated at 1.08 V but
       does not make them answer in 2 ns, so detect_catch misses every 0.5
       to 2 ns excursion. Scratch runs on
       the schematic: a 25 to 30 uA follower follows in 0.15 to 0.21 ns, but
       the comparators fast enough to use it miss at ff_hot, spend the power
       budget and spread the thresholds' mismatch two to four times (design
       note, section Short excursions).
   * - E-4
     - Two phases at five corners, each with its own 2.56 us wake blank, are
       47 us of whole-circuit deck.
     - low
     - Both phases in one deck; ``auto`` held low between them returns the
       controller to the top with its 4-sample blank.
     - auto_phase
     - Met. One 7.05 us deck a corner.
   * - E-5
     - A clear of the catchers on ``vddl`` at each read edge takes the dip to
       about 111 mV against 100 mV at ff_cold.
     - medium
     - The clear's charge is budgeted on ``vddl``: a larger gate or the clear
       off it.
     - detect_supply (logic_dip_mv), detect_kick
     - Met. The gate on ``vddl`` doubles to 8u x 8u; logic_dip_mv reads
       50 to 69 mV over the corners against 100 mV, and detect_kick
       0.019 to 0.033 mV over the corners against 0.05 mV, with
       detect_power 0.0717 mW.
