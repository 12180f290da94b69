# Design failures

Each failure met while designing, with its cause and the fix. Runs named here
are scratch runs unless a bench is named.

## Mirror too close to its saturation edge
The first mirror was 80u/0.5u a side. At tt `out` rested only 28 mV above
M4's Vds,sat, so M4's output conductance was high. The loop gain fell to
15.1 dB at ss_hot and the high-range bandwidth there to 199 MHz. The cause is
the low rest level of `out` (it sits at `ref`, about 0.2 V). Widening M3 and M4
to 160u a side lowered Vds,sat(M4) to about 0.17 V. That gave 16.1 dB and
216 MHz at ss_hot and lowered Vgs(M3), which also widened M1's headroom.

## Amplifier gain under its budget of 8
A0 is 7.2 at tt and 6.4 at ss_hot (loop_hi, a0_db), against the plan's budget
of 8. The minimum-length pair and the mirror's low Vds cap it. We kept the
pair at 0.13 um for the input node's capacitance and sized the feedback
resistors by Z_T = (A0 R - R_out)/(1 + A0) with the measured A0. The
transimpedance rows keep 1.4 dB (high) and 1.0 dB (low) of margin at the fast
corners.

## Bias line joined by an ideal resistor
The first bias leaf joined `iref` to `vbp` with a 1 Ohm ideal resistor standing
for a metal strap, because the two ports are one net. An ideal element does not
belong in a leaf. It is now a 20 kOhm rppd gate filter over an n-well on vdd,
with the 3 pF cap_cmim. It carries no DC current, so `vbp` is still the diode
voltage.

## Loop probe read a loop gain of 1
The first broken-loop run left the photodiode source at AC 1 beside Tian's
probe, so two sources drove the loop. The loop gain came out as 1 at every
frequency and no crossover was found. The photodiode source is DC only in the
loop benches.

## Loop probe turned the wrong way
On an ideal test loop of known gain 10, the first orientation of Tian's
probe gave -0.48. The formula needs the voltage source's positive side, and
the injected current, on the feedback side (`in`), and the negative side on
the amplifier's gate (`ing`). The loop benches use that orientation. It gives
the known answer to six digits, at DC and at 100 MHz with a capacitive
amplifier input.

## A sweep parameter named ln
A scratch sweep deck named a parameter `ln` (mirror length). ngspice reads that
as its natural-log function and stopped with a formula error. Parameters now
avoid function names (`lmir`).

## A step that fell could read 0% overshoot
The first step benches clamped the overshoot at zero whatever the step did. With
the pair's gates swapped the output railed, the step moved the wrong way and the
overshoot still read 0%, a pass. A step that does not rise now prints no figure,
so the row fails. For the same reason the DC measurement refuses an output that
falls as the photocurrent grows.

## Tail current a third low once extracted
The first drawn tail used 20u fingers (4 units of 10) where the schematic had
5u fingers (4 units of 40), and the mirror 10u fingers where the schematic had
5u. LVS matched, since it compares total width, but the extracted circuit drew
1.37 mA against 2.0 mA and the power bench read 1.65 mW at tt. The model's
current depends on the finger width, not on the total alone. In a scratch `.op`
at tt, 200u/0.5u driven from the 50 uA bias diode (20u in 5u fingers) gave
504 uA with 5u fingers and 338 uA with 20u fingers. The schematic now has the
drawn finger widths: the tail in 20u fingers, the bias diode one 20u finger,
and the mirror in 10u fingers. The tail is again 40 fingers of the diode, and
the extracted power bench reads 2.41 mW at tt.

## Implant and salicide-block notches in the first DRC
The first drawn core had two DRC faults. The pSD of neighbouring PMOS units
0.6 um apart left 0.24 um notches (pSD.b, 0.31 um). The rppd array at a 2.8 um
pitch left 0.40 um between SalBlock shapes (Sal.b, 0.42 um). One pSD shape now
covers each row of PMOS units, and the array pitch is 2.9 um.

## Output wiring over its 40 fF budget
The first extraction gave 41.1 fF on `out`. The output straps ran over all four
units of the pair and of the mirror, and a second Metal3 drop ran beside the
first, which added coupling to `cs`, `d1` and the sources. M2 and M4 sit in
the middle of their ABBA rows, so the output straps now span those two units
only, and one drop is kept. That gives 37.5 fF, and `in` has 3.6 fF.

## Planted pair swap no longer caught
The planted fault that swaps the pair's gates patched only the schematic. Once
the models configuration simulated the extracted core, the patched schematic
was no longer simulated, and `hi_pulse` still passed, so the fault check
failed. LVS in the core's own configuration would flag such a schematic alone.
The fault now swaps the gates in the schematic and the `ref` and `ing` labels
in the layout script together, so the two still match and the loop turns
positive in the extracted core. `hi_pulse` catches it.

## Goal on the model's bandwidth measured nothing
The first `[[goal]]` named the model bench's figure `model.bw_mhz`, and the
goals check ended in an error: "this run measured no figure model.bw_mhz". A
goal reads only the run's row figures (`spec.*`). The model's own bandwidth is
now a project row, `model_bw` (at least 150 MHz), and the goal holds
`spec.model_bw`.

## Parallel layout builds collided
With two faults that rebuild the layout, the fault check builds two patched
copies at once. One build failed with `FileNotFoundError:
/tmp/bondpad_code_pre.py`. The kit's PCell library writes a preprocessed module
under a fixed name in the temporary folder as it loads and removes it after,
so two loads at once remove each other's file. `make layout` now gives the
script a TMPDIR inside the copy's own `build/`.

## Window's end pushed the supply out of its band
The first fast-settle divider had 5 kOhm units (12 uA), a 20u top switch and
1u-long timing gates. When the window closed at ff_cold, the divider's
current, the slow gates' crowbar current and the top switch's gate charge
together lifted the supply 16.9 uA above its final value, against a 1% band of
20.6 uA, so `wake_us` read 2.25 us, the window's own length. With 10 kOhm
units, a 10u top switch and 2u-long gates the peak is 13.6 uA, and `wake_us`
is 0.72 us at ff_cold.

## Fast divider matched the slow one too loosely
In 0.5u-wide units the fast divider's ratio matched the rhigh divider's to
only 0.92 mV sigma on `ref` (scratch run of 40 resistor mismatch samples), and
that difference is what `ref` is left with when the window closes. 1u-wide
units give 0.70 mV, most of it the rhigh divider's own 0.62 mV.

## Cut switch starved the reference pin
A 2u cut switch between the bias diode and `iref` dropped 146 mV at ss_cold,
where its source sits high and its gate has only 0.71 V of drive, leaving
`iref` at 0.31 V. No row failed, because the diode's gate sits ahead of the
switch, but it took headroom from the external sink. The switch is 4u, with
an 85 mV drop.

## Comparisons in a bench read as redirections
A wake-up bench line `let ok = (x < 0) & (y > z)` printed "0): No such file or
directory" and left the result undefined, so no figure came out. ngspice's
control language takes `<` and `>` there as file redirection. The benches use
`lt` and `gt`. In the same bench `meas ... when v(pd)=0.5*vdd` failed, because
a `.param` is not a vector inside `.control`. The level now comes from
`v(supply)[0]`.

## A settled segment printed as minus zero
The range-change bench first computed each settling time as
(last instant out of band - change) x (last > 0). A segment that never left
its band gave -0, which a lone maximum reads as negative. It is now the
positive part, (d + |d|)/2, which is 0 for such a segment.

## The model bench lost the high range's admittances
With three port decks that all write `ports.txt`, the model bench keeps each
result under its deck's key. The high range's deck was keyed `ports`, so its
kept file was `ports.txt`, and the next deck deleted it while clearing its own
output before the run. The bench stopped with "ports.txt: cannot read". The
keys are now `ports_hi` and `closed_hi`, and two tests hold that no kept name
is another deck's output.

## Decoder drawn under the resistor array
The first decoder columns, at a 2.0 um pitch, ran under the array's dummy and
first unit, which a render of the layout showed before any check ran. A
1.6 um pitch with the gate contacts in the gap keeps the decoder left of the
array.

## Decoder n-well left floating
LVS found the seven decoder PMOS bodies on a net of their own. A 4 um-long
ntap1 PCell stops its Metal1 0.17 um short of its ends, unlike the 2 um one,
and the strap to the `vdd` rail began 0.07 um above that Metal1. A 2 um ntap1,
whose Metal1 reaches the strap, joins the well to `vdd`.

## Metal1 spacing at the bottom tie
The first DRC of the redrawn core found one M1.b error. The `selm` drop's via
pad sat 0.18 um from the bottom substrate tie's Metal1. The three decoder
output lines moved up to a 0.65 um pitch.

## Output wiring close to its budget again
The first cut of the redrawn core read 38.6 fF on `out`, against 40 fF. The out
line was longer, and three top-plate leads now hang on it. Raising the
capacitors to just under the out line and pulling them in against the array
gave 38.4 fF. Of the 0.9 fF more than before, 0.64 fF is coupling to `sw_m`
through C_M's own lead.

## Metal1 under its minimum area at the bias cut's gate
The first DRC of the bias leaf found one M1.d error. The cut's gate contact
had a 0.26 um Metal1 strap with a 0.29 um Via1 pad, under 0.09 um2 of Metal1.
The contact now takes the 0.4 um stack pad.

## Salicide blocks of the two reference arrays too close
The reference leaf's first DRC found Sal.b errors. The rppd and rhigh arrays'
SalBlock were 0.35 um apart, against 0.42 um. The rhigh array moved up by
0.1 um.

## A reference dummy left with one end open
LVS of the first reference leaf found an extra rppd and a stray net. The
bottom rppd dummy's right end had no tie. A Metal1 stub now ties it to the
logic's substrate tie, and LVS drops it as a shorted dummy.

## A substrate tie reached its net only through the substrate
`signoff extract` matched the reference leaf, but the whole run's LVS refused
it, because the left substrate-tie column reached the rest of `vss` only
through the substrate. A Metal2 line over the bottom dummy now joins it to the
metal `vss`. A leaf is checked with a whole `signoff run --only lvs` before it
counts as matched.

## The shared fixtures in a bench with no output
The first `ref_alone` bench included the shared fixture file, and signoff
refused it ("nothing but cload is on the node out"), because `tia_ref` has no
`out`. The bench now writes the fixture's 0.5 Ohm supply itself and includes
only the pins.

## Twelve and fourteen units of R_H
In scratch runs on the schematic core without C_H, 12 units of R_H read
78.95 dBohm at ff_cold and 21.12 nA at ff_hot, against 79 dBohm and 21 nA,
and 14 units read 150.6 MHz at ss_hot, against 155 MHz. Only 13 units meet
all three, so R_H is 13 units.

## A dummy of the redrawn array tied only to itself
Moving the core's resistor array 0.67 um left put the left dummy's tie wire
past the end of the mirror's substrate tie. The dummy was shorted only to
itself, and LVS still matched, because it drops shorted dummies. Reading the
extracted netlist showed it. The mirror's tie now starts 0.75 um left of the
array.

## The planted model fault lost its capacitor
The fault that drew C_H 30u wide could not apply once C_H was removed. The
fault on the model's bandwidth is now R_H typed and drawn as 18 units instead
of 13, which takes the high range under 150 MHz (122.5 MHz at ss_hot in a
scratch copy) and the model's bandwidth with it.

## The controller stepped up past a lowered top
The first random run of the controller's testbench failed 373 cycles. With the
pins lowered below the range in use, a step up wrapped the count of steps
below the top, and the model's own count went negative. Both took "up" to
mean fewer steps below the top. A step up now needs the range to be under
the top, in the RTL and in the model alike.

## The threshold mirror carried 43% too much
The bias leaf's first threshold source was 4u of the diode's 20u, meant to
give 10 uA. In the whole circuit it gave 14.3 uA at tt: at 4u the kit's PMOS
carries some 40% more a micron than at 20u, and a scratch sweep of the drain
showed that channel-length modulation was only 3% of it. The source is now
2.8u (10.3 uA at tt, 9.8 to 10.9 uA over corners). Inside the detector every
mirror is built of one unit device a type, so its ratios are counts.

## The under threshold spread over 2.4 to 1
With the string current fixed, under_ua read 5.3 uA at ss_cold and 12.9 uA at
ff_hot in scratch ramps, against 5 to 13 uA. The string and R_M track, but the
core's dark offset, out above ref with no light, is 30 mV at 1.08 V and
12 mV at 1.32 V, and it comes off V_under whole. A first correction, a
resistor from vdd straight onto the out follower's source, moved the
follower's Vsg through its logarithm and overcorrected (under never tripped at
ff_hot). The correction is now linear: a 324 kOhm rhigh from vdd feeds 16 kOhm
of rhigh in series with the follower's output, and the drop lifts the
comparators' copy of out by 17 mV at 1.08 V and 35 mV at 1.32 V. under_ua then
spans 7.1 to 10.1 uA over the corners.

## The controller stepped down while the IP woke
In the first auto_step run the range fell from high to low within 300 ns of
pd's fall, with no light. While the bias wakes, the threshold current is
still small, the over threshold sits under out, and the detector reads over.
The controller now ignores 128 samples after pd, 2.56 us, longer than the
2 us that wake_us allows, and the count goes on while auto is low. Its
testbench and reference model hold the rule.

## The controller counted every clock edge twice
auto_up_us read 5.43 us at tt, half the 256-sample hold. The bridges into the
controller had two thresholds, 45% and 55% of the supply, and read unknown
between them, and Verilog counts 0 to X and X to 1 as two rising edges. A
scratch counter on a clean 50 MHz clock confirmed it. The bridges now switch
at one threshold, half the supply.

## Icarus took no reset from pd held high at time zero
The first auto benches started powered down, and the controller's outputs
stayed unknown for the whole run: pd high at the operating point makes no
rising edge in Icarus, and the clock is stopped while pd is high, so the
reset never ran. A hardware flop's reset is a level and would have held. The
benches that start powered down in auto mode now dip pd for 0.2 ns at 1 ns,
which the powered-down circuit does not notice and which gives Icarus its
edge.

## An operating point before the transient used up the controller
The powerdown and wakeup decks solved an operating point with `op` before
their transient. With the controller in the circuit the transient then failed
("mismatched XSPICE/co-simulator input counts: 7/0"): an Icarus run cannot be
reused after an analysis. Those decks now take the transient's own operating
point, with the same check on its status. The AC, noise and DC benches run
the pins' variant of the top, `hogback_tia_fixed`, which has the detector but
no controller.

## The transient decks slowed down fourfold with the controller in them
With the product top in every transient bench, step_hi took over 5 minutes a
corner, and the first whole run was on course for more than an hour. An
XSPICE device cuts ngspice's trtol to 1, and the decks' 5 ps steps then ran
some 16,000 points in 80 ns, half of them a 40 ns lead that waited out the
controller's first code at the operating point. ngspice's xtrtol option
restores trtol but saved only a sixth, and with KLU it left auto_data at
ff_hot stopped on "Timestep too small" at 5.2 us, so the product decks keep
XSPICE's trtol of 1; with KLU the same run then finished in 5.5 minutes. The benches with `auto` low now run
`hogback_tia_fixed`, the same circuit with the pins on the decoder, with no
lead, and step_hi takes 1.7 minutes. The product still runs wherever the
controller acts.

## The kick on out with the detector drawn
detect_kick_mv read 0.037 mV at tt and 0.05006 mV at ff_cold with the drawn
detector, against 0.05 mV; the schematic detector gave 0.025 mV at tt. It
took three attempts, each run on the extracted netlist at ff_cold.

1. Four scratch changes, each rerun alone, moved it by under 5%: the clock
   inverter a quarter of its width (0.0521 mV), the flops' transmission gates
   half their width (0.0500 mV), 50 fF on the comparators' copy of out
   (0.0492 mV), and 50 fF on the out follower's source (0.0488 mV). The paths
   were then taken apart. With an ideal supply the kick halves (0.0240 mV),
   so about half of it was the clock's current through the package's
   0.5 Ohm; with an ideal supply and the detector's `out` input tied to a
   source, 0.0076 mV is left, so most of the rest comes back through the
   follower on `out`. `ref`, `pd`, `iref_th` and `clk`'s own source each
   moved it by 6% at most.
2. The logic on a supply of its own, `vddl`, fed from `vdd` through one
   927 Ohm rppd unit and held by an 8u x 4u NMOS gate (0.4 pF), drawn: the
   kick did not move (0.0501 mV). The `pd` inverter had gone onto `vddl` with
   the rest of the logic, so `pdb` rode the 55 to 78 mV dips that `vddl` takes
   at each clock edge, and the PMOS switches it holds off in the bias and the
   comparators coupled them into `pbias`, the gate of the 10 uA sources under
   the out follower. A scratch run with the logic's n-well bodies on `vddl`
   too read 0.0516 mV, so the bodies were not the cause.
3. The `pd` inverter back on `vdd`, past the end of the logic's `vddl` rail:
   0.0329 mV at ff_cold, and 0.025 to 0.033 mV over the corners
   (`signoff sim` of detect_kick at commit f22852b). What is left is the path
   through the follower; with the supply's share gone it sits near the ideal
   supply's 0.024 mV.

The logic's own supply costs 4.3 to 4.5 mV of mean drop, and the drawn leaf's
configuration holds its dip at the clock's edges to 100 mV
(logic_dip_mv, 55 to 78 mV).

## KLU has no noise analysis
With the drawn detector's 618 extracted capacitors a 5 ps transient deck ran
at some 9 ms an iteration, and the first whole run would not have fitted in
CI. ngspice's KLU solver took step_hi at tt from 145 s to 40 s with the same
figures to seven digits, so it went into the configurations' options. The
next CI run failed every noise row and the model bench: "Noise simulation is
not (yet) supported with 'option KLU'". KLU is now set in each transient deck
by its own `.option klu` line, and the AC and noise decks keep the default
solver.

## KLU's operating point for detect_ramp_lo at ss_cold
With the logic on `vddl`, detect_ramp_lo at ss_cold stopped before its
transient: KLU's Newton steps went to NaN in dynamic gmin, true gmin and
source stepping and in the transient operating point. The same netlist with
the default solver finds the operating point at once, and every row deck at
ss_cold still finds it with KLU (the CI run of commit 457a28c). detect_ramp_lo is a datasheet deck
that no row reads, so it now runs on the default solver, about four times
slower, with the same thresholds at the other four corners to five figures.

## CI over its 30 minutes
The clean-clone CI run of commit d060450 took 38.8 minutes on 8 cores. The
decks with the controller in them ran at XSPICE's trtol of 1, half as many
timepoints again as ngspice's 7; the mid range's ramp ran on to 75 uA for a
threshold no row holds, 16 seeds and five corners of it; the model bench's
kick run, five clock periods at 10 ps, was most of the planted circuit
fault's five minutes; and signoff starts the runs in the order of the rows,
so the auto decks, whose rows came last, ran alone at the end for some four
minutes. The decks with the controller now set xtrtol to 5, auto_step ends
11 us after the light falls (the climb takes 10.35 us by count), the mid
ramp stops at 15 uA with its over threshold in a datasheet deck, and the
model reads its kick from a 100 ns run. The run of commit 457a28c took
30.3 minutes; the rows of the longest runs were then moved to the front of
the configuration.

## A stray row in the detector's configuration
The first CI run of `signoff/tia_detect.toml` failed on bias_hi_bw: "there
is no [[bench]] named bias_ac_hi". The corners had been copied from the bias
leaf's limits file by taking everything after its first corner, which took
its one row too. The row is gone; the configuration holds the detector's own
row alone.

## Ranging blind to light that repeats with the clock
On 1010 light at 100 Mb/s synchronous with `clk`, with its ones on the
rising edges of `clk`, the controller never left the high range at any
corner, and with the ones between the edges it stopped at mid at ss_hot and
never moved at ss_cold (auto_phase at commit c69cf05). Each decision was the
comparator's output at one instant, and the comparators answer some 5 ns
late, so the flops saw one phase of the pattern only. Partly fixed: each
comparator now sets an event catcher, read on the falling edge of `clkg` and
cleared just after, so each decision covers the whole period, and at tt both
phases reach the low range in 165.6 and 175.6 ns (auto_phase at commit
12addf4). At ss_hot both phases still stop at mid (a CI run of commit
e36d1b8): the comparators do not report the ones there, so auto_phase_ns
stays in the pending list.

## Comparators too slow for a 2 ns excursion
Catching an excursion of 20 mV over a threshold that lasts 2 ns takes a
comparator that answers in well under 2 ns. Attempts, all on the schematic
in scratch runs unless said otherwise:
1. Today's comparators. The five-transistor stage with a common-source stage
   answered a held 20 mV step after 6.3 ns (4.4 ns with a 10 uA tail); at
   ss_cold a PMOS mirror also held the pair's drains below their sources.
   With the catchers built, detect_catch on the schematic misses all 24
   excursions of 0.5 to 2 ns at tt, ss_cold and ff_hot (scratch runs), and
   with longer excursions it missed even 10 ns over V_over there.
2. Other comparators. A symmetrical OTA into an inverter had its output at a
   rail, from which 1.5 to 3 uA could not bring it to the inverter's
   threshold in 2 ns. A preamp with a cross-coupled decision stage latched
   so hard that a 300 mV overdrive took over 2 ns to turn it. A preamp with
   rhigh loads into a stage held near its mirror's gate and a common-source
   stage answers in 1.6 to 2.5 ns, but misses from the over comparator's
   200 mV start at ff_hot. Its variants were slower there: rppd loads
   (their capacitance), a second preamp, a cross-coupled load, PMOS triode
   loads (low resistance at 1.32 V) and a more skewed output inverter.
3. The fast path around it. A 25 to 30 uA follower of small units with no
   resistor in the path follows a 0.22 V step in 0.15 to 0.21 ns, and with
   that comparator the detector would draw 0.114 to 0.120 mW against
   0.12 mW. But its small devices spread the thresholds over 16 fixed seeds
   with standard deviations of 10.1 mV (V_over) and 12.7 mV (V_under),
   against 6.3 and 3.3 mV today, which would take under_ua past both of its
   limits; larger devices load `out` and `outc` past the 10 fF and the power.

Not fixed: within detect_power, the detector's 10 fF on `out` and the
threshold mismatch rows, these three attempts found no detector that
catches 2 ns at 20 mV. detect_catch_ns and its mismatch row stay in the
pending list with their figure, 1000 (a 2 ns excursion missed); the design
note's section Short excursions has the numbers.

## A repeated time in detect_catch's tables
One mismatch sample of detect_catch failed on a table whose time column
repeated a value. A step just after a clock edge is shorter than wrdata's
default digits resolve near 1 us, so two rows printed the same time. The
bench now sets `numdgt=15` in its own start-up file, and every sample reads.

## Metal1 slivers on the clear's delay chain
The first drawing of the catchers' clear used 0.3 um wide devices in its
delay chain, and DRC found seven Metal1 shapes under the 0.09 um2 minimum
area: on a 0.3 um device the source and drain strips reached by Via1 alone
are too small. The chain took 0.5u/0.5u devices, and DRC was clean; the
chain has since given way to one slow NOR of 0.5u/1u devices (below).

## The first catchers doubled the whole-circuit decks' time
The first catchers had a read clock of their own, NOR(`clkg`, `pd`), with
its complement, a second delayed copy, three slow inverters, an AOI gate and
an inverter for the clear: ten more nodes switching at different instants
around each falling edge. The detector alone took 86 s for 2 us of a
0.5 ns-capped transient against 26 s before (68 000 Newton iterations
against 29 000), and in the sign-off run auto_step's runs passed signoff's
30-minute limit, where they had taken some 15 minutes. The flops now take
`clkb` as their clock, with a NAND on `pdb` in each master's feedback for
power-down, and the clear is two NOR gates; the same deck takes 48 s.

## A clear timed from clkb never came at ss_cold
A cheaper clear, NOR(`clkg`, two slow gates behind `clkb`), never rose at
ss_cold: `clkb` leads `clkg` by a gate, so the delayed copy caught up with
`clkg`'s fall before the NOR saw both low, and detect_catch's staircase read
`over` high from its first read. The slow copy is now taken from `clkg`
itself, `dlyc` = NOR(`clkg`, `pd`), so the pulse lasts one slow gate after
`clkg` falls: 0.41 to 0.70 ns over the corners.

## Comparators too slow at the slow corners
On 1010 light synchronous with `clk`, ones of 80 uA, automatic ranging
stopped in the mid range at ss_cold and ss_hot (auto_phase_ns 2000 ns in
the CI run of commit 474bd69). The ones stand some 0.13 V over the mid
range's V_over for 10 ns, and on the drawn detector at ss_cold even a
10 ns excursion 130 mV over V_over was never reported. The cause was
headroom, not current. At 1.08 V the tap for V_over sits some 0.94 V up, so
the pair's drains had little room under the 2u/1u load's Vsg; the pair went
into triode at V_over, `first` fell only 20 mV below `diode`, and the
4u/1u second stage took about 10 ns to turn. The load is now 4u/0.5u, the
same area and 70 mV less Vsg, and the second stage is a copy of it on half
a sink unit, with half the gate area on `first`. On the extracted detector
at ss_cold and ss_hot every excursion of 8 ns or more at 130 mV is caught,
and auto_phase_ns reads 175.8 and 175.9 ns there (`signoff sim` of
the detector alone on excursions from model.catch, and auto_phase, on the
sources of commit 2ef4645). V_over at ss moved from 18.2-18.6 uA to 16.6 uA, since the
triode pair had added a systematic offset there. Over the 16 seeds
under_ua now spreads from 6.9 to 11.9 uA, against 7.7 to 10.3 uA before and
a row of 5 to 13 uA. A DC mismatch run of the detector alone at tt gives
V_under a sigma of 3.6 mV against 3.3 mV before, so the wider spread on the
whole circuit is not yet explained.

## The model bench lost its kick run
The model bench runs detect_kick itself, cut from 200 ns to 100 ns by
replacing its `tran` line. When detect_kick's step cap went from 10 ps to
50 ps, the line to replace was no longer there, and the full sign-off run of
commit 2ef4645 measured no model figure at any corner; the planted
long_feedback fault then had no passing row to fail. The bench now cuts
`tran 50p 200n`, and it stops with a message whenever the line is missing,
as it did here.

## auto_data stopped on a step too small at reltol 1e-3
With reltol at 1e-3, which ran auto_step and auto_phase in 53 to 56% of the
time with the same figures, auto_data stopped at tt with a step of 6e-22 s,
at 4.74 us with gear and at 3.91 us with the trapezoidal method. The cause
was not found; the failing instants come where the controller's bridges
switch. auto_data runs at 3e-4, which gave the same figures in 61% of the
time, and every corner ran in the full sign-off run of commit 2ef4645.

## The hold check's first excursions were too small
The check for the catch_bypass fault first used excursions 100 mV over each
threshold for 6 ns. On the drawn detector at tt, with the comparators' old
2u/1u load, the over comparator did not report them at all, so the clean
copy failed. The comparators answer an
overdrive of that size only after several ns. The check now uses 300 mV,
the core's own swing in overload, which the clean copy catches in all four
placements and the patched copy misses in three.

## The hold check's verdict hung on Python's buffering
A clean-clone `.ci/run` of commit f023e8b, started by `env -i` with only
PATH, HOME, CI, TERM, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE set, failed the catch_bypass fault: the patched copy
missed the excursions, but `make hold-check` did not print "catch_ns 1000 is
over the 6 ns required". signoff sums up a failed bench command by the last
line of its output. `model/catch.py` printed its figures on stdout and then
its verdict on stderr, and without PYTHONUNBUFFERED, which this machine's
shell sets, the buffered figures came out after the verdict, so the summary
showed `v_under_mv = 30`. The figures are now flushed before the
verdict, and a test runs the command without PYTHONUNBUFFERED and requires
the verdict on the last line. The patched copy's `make hold-check`, run
again without the variable, ends with the verdict.
