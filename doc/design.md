# hogback-tia design note

This note gives the hand calculation behind each main size of the circuit,
with the figure it predicts beside the one simulated. The figures in the
sections on the stage are schematic. They come from the whole circuit in
`signoff run signoff/hogback_tia.toml` at commit 03efdc9, before the core was
drawn, with estimated wire loads and with the tail and mirror in 5u fingers,
unless a scratch run is named. The high range's figures are the exception:
since R_H grew to thirteen units (section Sensitivity) they, and the other
figures in the same tables, come from the extracted circuit at commit
7a4fa91. The layout section at the end gives the extracted figures, and the
README's table holds every row extracted.

## The stage

The core is a shunt-shunt feedback TIA. A PMOS pair (M1 on `ref`, M2 on the
input) with an NMOS mirror load (M3 diode, M4 output) drives `out`, and the
selected rppd branch feeds `out` back to `in`. The photodiode pulls current out
of `in`, so `out` rises by I x Z_T. The amplifier's own gain is
A0 = gm2 / (gds2 + gds4), and the closed-loop transimpedance is

    Z_T = (A0 R - R_out) / (1 + A0),    R_out = 1 / (gds2 + gds4)

with R the selected resistor plus its switch (the corrected budget of the
design review, finding R1). The background to this topology is in *Analysis and
Design of Analog Front-End Circuitry for Avalanche Photodiodes (APD) and
Silicon Photo-Multipliers (SiPM) in Time-of-Flight Applications*, Chapter 3
(sections 3.2 and 3.4).

## Operating point

| quantity | hand figure | simulated (tt) | why |
|---|---|---|---|
| tail current | 40 x 50 uA = 2.0 mA | 1.96 mA | tail is 40 fingers of the bias diode |
| gm of M2 (100u/0.13u at 1 mA) | gm/Id about 10 /V: 10 mS | 9.6 mS (scratch `.op`) | |
| `ref` | vdd/6 = 200 mV | 200 mV | 4 of 24 rhigh units |
| rest offset of `in` above `ref` | (Vgs(M3) - ref)/A0 = (0.40 - 0.22)/7.2 = 25 mV | 23.4 mV (dc_hi) | |
| tail Vsd at ss_cold | 1.08 - (0.18 + 0.69) = 0.21 V | 217 mV (dc_hi, ss_cold) | Vsd,sat about 0.17 V |
| M1 Vsd | cs - Vgs(M3) = 0.79 - 0.40 = 0.39 V | 373-393 mV (dc_hi, all corners) | wide M3 keeps Vgs low |
| M4 Vds at rest | out = ref + offset | 209-238 mV (dc_hi) | Vds,sat of M4 about 0.15 V |

The pair's n-wells are tied to the common source. Tied to vdd, the body effect
would have cost 30-40 mV of the tail's 217 mV at ss_cold, which is about all
of its margin over Vsd,sat.

## Gain and transimpedance

The pair is at the shortest length, 0.13 um, so its output conductance is high:
gds2 is 0.59 mS at 1 mA. The mirror's M4 is worse off. `out` rests near
0.22 V, only about 60 mV above M4's Vds,sat, so even at L = 0.5 um its gds is
0.71 mS (both from a scratch `.op` at tt). By hand A0 = 9.6 / (0.59 + 0.71) =
7.4. The loop benches read 17.1 dB (7.2) at tt and 16.1 dB (6.4) at ss_hot.

This misses the plan's A0 budget of 8. A longer M2 would raise it, but its gate
and Miller capacitance grow with L and the input node's budget would go. We
took the lower A0 and sized the resistor by the formula with the measured A0
instead: the transimpedance rows bind at the fast corners (rppd at 0.891 of
typical), and there the margin is 1.4 dB.

| range | R (typ) | A0 at ff_cold | Z_T by hand at ff_cold | simulated at ff_cold | limit |
|---|---|---|---|---|---|
| high | 13 x 927 = 12.05 kOhm, switch 0.2 kOhm | 7.5 | 9.57 kOhm, 79.6 dBohm | 79.64 dBohm, extracted | 74 (79 by the project's row) |
| low | 2 x 927 = 1.85 kOhm, switch 0.05 kOhm | 7.5 | 1.42 kOhm, 63.0 dBohm | 63.01 dBohm | 62 |

Both branches are built from one unit, rppd 2u x 6.9u (927 Ohm), so the ratio of
the ranges is a count ratio and the segments match.

## Bandwidth

With an ideal amplifier of gain A0 the closed-loop pole is

    f_3dB = 1 / (2 pi R (C_F + C_T / (1 + A0)))

C_T is the photodiode's 0.25 pF plus about 115 fF of the input node (M2's
gate, 83 fF measured in a scratch AC run with `out` held; switches; wire).
C_F is the feedback capacitor plus M2's Cgd (35 fF, from the same run with
`out` free) and the resistor's own capacitance.

| range | C_F | C_T / (1 + A0) | f_3dB by hand (tt) | ac bench (tt) | least at any corner | limit |
|---|---|---|---|---|---|---|
| high | 35 fF, no C_H | 45 fF | 162 MHz | 199 MHz, extracted | 170 MHz (ss_hot), extracted | 150 (155 by the project's row) |
| low | 37.5 + 35 = 73 fF | 45 fF | 710 MHz | 775 MHz, extracted | 656 MHz (ss_hot), extracted | 300 |

M2's Cgd is the whole compensation of the high range, which needs no C_H
(section Sensitivity). C_L (5u x 5u) holds the low range's phase margin at
ff_hot, where its loop is fastest. The hand formula takes the amplifier as
ideal and reads low. The model, with the mirror's pole-zero pair and C_out,
comes within 1.2% of the transistors.

## Stability

The mirror pole is gm3 / C(d1): 12 mS over about 0.9 pF of mirror gate, near
2.1 GHz, well above either loop's crossover (136 MHz high and 558 MHz low at
tt, extracted).
The loop benches measure 85.9 deg (high, with R_H of 13 units and no C_H)
and 76.5 deg (low) at the worst corner, against 55 deg. The small-signal
steps overshoot at most 4.0% (low range, ff_hot, extracted).

## Noise

The feedback resistor gives sqrt(4kT/R x 199 MHz) = 16.5 nA rms at 27 C
with R_H of 12.05 kOhm. The amplifier's input voltage noise, e_n, is about
3.0 nV/rtHz at 100 MHz. We read it in a scratch `.noise` run of
`hogback_tia_open` with `in` and `ing` held AC-grounded, so it includes the
mirror. Across C_T + C_F = 0.40 pF it adds e_n 2 pi C sqrt((f2^3 - f1^3)/3)
= 12.4 nA. Together that is 20.6 nA by hand. noise_hi reads 17.7 nA at tt and
20.3 nA at ff_hot, the worst corner, extracted, against 60 nA (stretch 45 nA, and 21 nA
by the project's row). The output's roll-off above 170-220 MHz trims the
integral, which is why the bench reads under the hand figure.

## Sensitivity

The first high range met 150 MHz with about 48% to spare (221.6 MHz at
ss_hot, extracted), and R_H's own 4kT/R was about 74% of its input noise power.
That margin buys transimpedance and noise: a larger R_H with no C_H, so that
the feedback capacitance is M2's Cgd and the wiring. Everything the receiver
cares about improves with R, and the bandwidth is what it costs. The rows
that hold the trade are the project's: at least 79 dBohm and 155 MHz, at most
21 nA and 1.70 pA/rtHz, and at most 0.28 uA pp for the filtered link at every
corner, within 2.45 mW at tt.

Only the unit count moves, so the window is a short table. These runs are
scratch copies with the schematic core, C_H removed and S_H at 5u
(`signoff sim signoff/hogback_tia.toml ac_hi noise_hi --schematic` at each
corner), with the extracted result at the bottom:

| R_H | Z_T, least (dBohm, ff_cold) | bandwidth, least (MHz, ss_hot) | noise, most (nA, ff_hot) | verdict |
|---|---|---|---|---|
| 12 units | 78.95 | 176.4 | 21.12 | misses 79 dBohm and 21 nA |
| 13 units | 79.64 | 162.5 | 20.09 | meets every row |
| 14 units | 80.28 | 150.6 | 19.17 | misses 155 MHz |
| 13 units, extracted (commit 7a4fa91) | 79.64 | 169.9 | 20.31 | meets every row |

Thirteen units it is. With S_H at 3u the same branch reads 160.9 MHz at
ss_hot, because the switch's resistance adds to R_H's, so S_H stays at 5u.
The extracted core reads 4.6% more bandwidth at ss_hot than the schematic
one (169.9 against 162.5 MHz; bias_hi_bw, which closes the loop around the
schematic core, reads 162.5 MHz too). At commit 878a8ce, before the change,
they agreed within 0.7% (221.6 against 220.1 MHz). We have not traced the difference, so the schematic's 162.5 MHz is the
figure to design against, and it still meets 155 MHz.

Two other ways to more sensitivity do not fit. A cascode on M2 would need at
least 0.09 V, and `out` has only 0.26 V above its rest at ff_hot before the
low and mid ranges' 10% knee, while the tail keeps 47 mV to spare at ss_cold.
It would take mid_linear to about 49 uA and lo_linear to about 102 uA at the
ff, wcs, 85 C crossing, under their 60 uA and 120 uA (hand estimates). More
gm from a wider pair brings more Cgd across the loop and more gate on `in`:
1.25 times the gm at the same current needs M1 and M2 about 1.6 times wider,
and the high range would fall to about 112 MHz at ss_hot by the same kind of
estimate. The tail stays as it is. The power row leaves only 1.8% more
current, and thirteen units meet every row without it.

At the crossings of the specification's ranges (commit 7a4fa91, extracted)
the trade's rows keep their margins: the least hi_zt_raised is 79.52 dBohm
(ff MOS, 1.08 V, 85 C), the least hi_bw_margin 170.8 MHz (ff MOS with wcs
passives, 85 C), and the most hi_noise_low and hi_noise_density 20.45 nA and
1.651 pA/rtHz (ss MOS with bcs passives, 85 C). The tightest bandwidth of all
is the ss_hot corner's own 169.9 MHz. The crossings report lists
power_budget as missed at the three crossings at 1.32 V (2.62-2.75 mW),
because the crossing runs hold every row at every crossing. That budget is
defined at typical, 1.2 V and 27 C, where it reads 2.406 mW, and the
specification's power row (4.5 mW) is met at every crossing.

The trade has its costs, all inside their rows. The high range's linear input
falls from 46-61.5 uA to 28.5-39 uA, its overload recovery grows from 4.9 to
6.9 ns at worst, and its phase margin falls from 89.4 to 85.9 deg at worst.
The datasheet's figures of merit compare the two designs at tt.

## Switches

Each switch sits at the `in` end of its branch, where the voltage barely moves.
With about 0.98 V of gate drive at tt:

| switch | size | Ron by hand | share of branch | dc bench, worst corner | limit |
|---|---|---|---|---|---|
| S_H | 5u/0.13u | about 150 Ohm | 1.2% | 2.3% (ss_cold), extracted | 10% |
| S_L | 20u/0.13u | about 36 Ohm | 1.9% | 3.6% (ss_hot) | 10% |

## Low-range input range

M2 leaves saturation when `out` comes within Vsd,sat (about 0.2 V) of the
common source: out_max = 0.79 - 0.2 = 0.59 V at tt. Over a rest level of 0.22 V
and 1.57 kOhm that allows 235 uA. dc_lo finds 221 uA at tt and 185 uA at ff_hot,
against 120 uA.

## Mid range

The mid range is for a photodiode of 0.5 pF junction plus the 0.15 pF pad,
2.6 times the standard one. On it the high range falls to about 140 MHz at
ss_hot, so the mid range trades some transimpedance for bandwidth. R_M is five
units of the same rppd segment (4.64 kOhm typical), with S_M (8u/0.13u, about
95 Ohm) at its `in` end and the smallest cap_cmim (3u x 3u, 13.5 fF) across it.

Transimpedance binds at the fast corners, as in the other ranges. With rppd at
0.891 of typical, R = 4.13 kOhm plus 75 Ohm of switch, A0 = 7.5 and
R_out = 0.77 kOhm,

    Z_T = (7.5 x 4.2 kOhm - 0.77 kOhm) / 8.5 = 3.62 kOhm = 71.2 dBohm

against 70 dBohm. ac_mid reads 71.28 dBohm at ff_cold and ff_hot, extracted.
Four units would give 69.3 dBohm and fail, which is why the branch is five
(design review finding M3).

The bandwidth follows from the same single-pole formula as the high range.
C_T is now 0.65 pF plus about 115 fF of input node, and C_F is C_M plus M2's
Cgd, about 49 fF. At tt

    f_3dB = 1 / (2 pi 4.73 kOhm (49 fF + 765 fF / 8.2)) = 237 MHz

and ac_mid reads 270 MHz at tt and 223 MHz at ss_hot, the least, against
150 MHz. The loop is as overdamped as the high range's. loop_mid gives
85-88 deg with the large photodiode and loop_mid_small 83-87 deg with the
standard one, so no compensation had to be added for either photodiode.

The branch's own noise is sqrt(4kT/R x 199 MHz) = 26.5 nA at 27 C. The
amplifier's 3.0 nV/rtHz across the 0.82 pF of C_T + C_F adds
e_n 2 pi C sqrt((f2^3 - f1^3)/3) = 25.1 nA, so the hand figure is 36.5 nA.
noise_mid reads 34.5 nA at tt and 39.5 nA at ff_hot, against 60 nA. Here the
amplifier's share is close to the resistor's, because the large photodiode
multiplies e_n by its capacitance.

The mid range's linear input ends, like the low range's, when `out` climbs
into M2's headroom at about 0.59 V at tt. Over a rest of 0.22 V and 4.08 kOhm
that is 91 uA by hand. dc_mid finds 88.5 uA at tt and 74 uA at ff_hot, against
60 uA. The tightest case is the crossing of ff MOS with wcs passives at 85 C,
where R is highest and the pair fastest, so `out` reaches the edge at the
least current. dc_mid reads 61.5 uA there on the schematic (`signoff sim
benches/crossings.toml dc_mid --corner ff_wcs_hot --schematic`), and 62 uA at
the same crossing at 1.08 V. Extracted, `doc/crossings.md` gives the same
61.5 uA.
The fallback of the plan, 4.5 units, would lift the linear input by some 10%
but leave only 0.3 dB of transimpedance margin at the fast corners, so we kept
five.

S_M is 8u, so its share is about 2% of its branch by hand. dc_mid reads 2.5% at tt and 3.6% at ss_cold.

## Range decoder

| `rng1` | `rng0` | range | switch on |
|---|---|---|---|
| 1 | either | high | S_H |
| 0 | 1 | mid | S_M |
| 0 | 0 | low | S_L |

The decoder is three inverters and two NOR gates, all at minimum length.
`selh` is `rng1` through two inverters, `selm = nor(rng1, rng0b)` and
`sell = nor(rng1, rng0)`. For every code exactly one of the three is high, 11
included, so the loop is never open and never closed through two branches in
the steady state. Each switch gate is driven from the core's own rails, S_H's
through two inverters. A change of `rng1` reaches the NOR outputs one gate
delay before `selh`, so going to the high range breaks the old branch before
S_H closes, and leaving it closes the new branch a gate delay before S_H
opens. Either gap is a fraction of a nanosecond. The NORs' series PMOS are 4u, twice the inverters' 2u, for
about equal pull-up. The pins are static, so speed only matters for the
settling after a change. The gates are under a nanosecond, and `range_change`
finds `out` within 5 mV of its new level 1.2-1.4 ns after each change, with
2 uA of light (the row allows 20 ns). The high segment of that bench holds
code 11.

## Power-down

`pd` at `vdd` powers the IP down. `tia_bias` makes `pdb` with its own
minimum inverter and then

| device | size | does | why this size |
|---|---|---|---|
| pull-up | PMOS 1u/0.13u on `pdb` | pulls `vbp` to `vdd`, so the tail is off | about 2 kOhm, 5.7 pF of `vbp` reaches `vdd` in some 50 ns; off, it leaks a few nA through the filter, 0.1 mV on `vbp` |
| cut | NMOS 4u/0.13u on `pdb` | cuts the diode from `iref` | the diode's gate stays on its own drain ahead of the cut, so the switch's drop moves `iref` only. 4u drops 85 mV at ss_cold, where the gate has 0.71 V of drive |
| clamp | NMOS 2u/0.13u on `pd` | holds `iref` at `vss` | 0.26-0.45 kOhm, `iref` 13-23 mV below ground with the 50 uA sink still connected, so the sink is fed from `vss` and nothing from `vdd` |

The switches add a few fF of drain to the 5.7 pF on `vbp`, and the filter's
corner moved by less than 0.01% (1.2085 MHz against 1.2086 MHz at tt, scratch
AC run). In the core a 0.5u/0.13u NMOS on `pd` holds `out` at `vss`, since with
the tail off nothing else defines it. It adds about 1 fF to `out`.

The reference divider stays on (0.15 uA at tt). Before the detector the
powerdown bench read 0.16 uA at tt and 0.47 uA at ff_hot, where leakage
doubles it, against 10 uA, with `out` within a millivolt of ground. With the
detector drawn and `clk` running it reads 2.567 uA at tt and 1.375 to
5.232 uA over the corners (pd_current, the full sign-off run of commit
2ef4645): the detector's lift resistor still conducts from `vdd` through the
follower while `out` is held low, 2.38 uA at tt and 84 to 93% of the supply
current over the corners (a scratch copy of `signoff sim` of powerdown at
commit d5a3a4b, a 0 V source in series with the extracted resistor), which a
`pd` switch in series would remove.

### Wake-up

Two things settle after `pd` falls. The `vbp` filter (20 kOhm on the 3 pF
cap and the tail's 2.7 pF of gate) brings the tail current up in about 1 us.
As the tail turns on, `cs` rises by about 0.8 V and `d1` by 0.4 V, and M1's
gate charge lands on `ref`. Through the divider's 1.08 MOhm on 5.4 pF that
kick takes 5.5 to 12.3 us to fall under 2 mV at `out` (wakeup bench with the
window disabled in a scratch copy, on the schematic core), against the 2 us of `wake_us`.

So `tia_ref` holds `ref` at low impedance for a window after `pd` falls. A
second divider of the same 20:4 count, 24 rppd units of 1u x 38.8u (about
10 kOhm each, 240 kOhm in all), is joined to `vdd` by a 10u PMOS and to `ref`
by a 0.5u NMOS for the window. Its source resistance is (20 x 4/24) x 10 kOhm
= 33 kOhm, so `ref` settles with 35 kOhm x 5.4 pF = 0.19 us. It draws 5.5 uA
at tt while on, under 0.4% of the supply, so closing it stays inside the 1%
band of `wake_us`. The top switch's 0.14-0.29 kOhm moves the tap by at most
0.22 mV.

The window is timed by 8 rhigh units of the divider's own kind (2.59 MOhm) on
a 2.25 pF cap_cmim, read by weak 0.15u/2u gates. It ends when the timing node
crosses the first gate's threshold, about 0.45 V at tt, after
RC ln(vdd/(vdd - 0.45)) = 0.47 RC = 2.7 us (simulated 2.83 us). rhigh and the
cap put it between 1.5 us (ff_hot) and 5.1 us (ss_cold), and it is shortest
where the `vbp` filter is fastest. A long window costs nothing but its 5 uA.
An NMOS on `pd` empties the timing cap at once, so a short `pd` pulse still
gets a full window, and the gates close the top switch before the tap switch
and open it after, so `ref` never hangs on the lower leg alone. Nothing draws
current in power-down or after the window.

With the window, the tail's turn-on sets the wake time: `wake_us` is 0.70 us
(ff_hot) to 0.96 us (ss_cold) and `out` is inside its 2 mV band after
0.24-0.39 us. What is left once the window closes is the two dividers' ratio
mismatch, 0.26-0.43 mV on `ref` at the five corners. In a scratch run of 40
mismatch samples of the two dividers alone (the kit's resistor mismatch
library), its spread was 0.70 mV sigma, most of it the rhigh divider's own
0.62 mV. Three sigma on `ref` is about 2 mV, the whole band on `out`, so a few
parts in a thousand could wake later than 2 us. No row holds `wake_us` under
mismatch, and the datasheet says so.

## Automatic ranging

With `auto` high the IP picks its own range. The detector (`tia_detect`)
compares `out` with two thresholds above its dark level over every period
of `clk`, and the controller (`range_ctrl`, below) steps the range down on
`over` and back up after a long run of `under`. The pins then name the top of
the ladder, and `sel1`, `sel0` repeat the code in use.

### Detector

`out` drives only the gate of a PMOS source follower (8u/0.5u, in its own
well at its source, 10 uA). A matched follower copies `ref`, and its 10 uA
is the threshold string's own current. The followers shift both by the same
Vsg, about 0.47 V at tt, so the comparisons sit near 0.7 V, where an NMOS
pair works from 1.08 V. Two continuous-time comparators (5 uA NMOS pair, 4u/1u,
PMOS mirror load of 4u/0.5u, a common-source stage of the same device on
2.5 uA and an inverter) compare the copy of `out` with two taps of the
string. The load's short L is for headroom: at 1.08 V, V_over's tap sits
some 0.94 V up, and a 2u/1u load, with 70 mV more Vsg, put the pair in
triode there, so the comparator did not report a 130 mV overdrive lasting
10 ns (section Failures, "Comparators too slow at the slow corners"). Each comparator sets an event catcher, a
set-dominant latch, the moment it trips, and two static transmission-gate
flops read the catchers on the falling edge of `clkg`. `over` means that
`out` rose above V_over at some time in the period, and `under` that it
stayed below V_under for all of it (section Light that repeats with the
clock). The flops hold them for a whole period, and the controller samples
them on the rising edge, half a period after they change.

`pd` stops `clk` in a NAND at the leaf's input, and the gated clock `clkg`
is the controller's clock too, so nothing clocked toggles while powered
down. `pd` also pulls the leaf's bias to the rails and clears both flops and
both catchers. Every bias comes from the 10 uA of `iref_th`, which the bias
leaf mirrors from `vbp` and cuts in power-down. Inside the detector every
mirror is built of one unit a type (NMOS 2u/2u, PMOS 8u/2u), because ratios
of unlike widths moved by up to 40% (section Failures). The comparators'
second-stage sinks are the one exception, 1u/2u, half a unit, so that the
second stage, a copy of the load, carries the load's own 2.5 uA at balance
and adds no systematic offset.

`tia_detect` has a tenth port beyond the nine of the plan, `clkg`: the clock
gate is in the leaf, and the controller must run on the gated clock.

### Thresholds

The string is 24 rppd units of the feedback's own 2u x 6.9u, 927 Ohm each at
tt, above the `ref` follower. At 10 uA a unit is 9.3 mV. `under` trips below
the 9th unit, `over` above the 24th:

| threshold | units | above ref's copy (tt) |
|---|---|---|
| V_under | 9 | 83 mV |
| V_over | 24 | 222 mV |

Both are a current from `iref` times units of the feedback's resistor, and
the range's Z_T is the same resistor times a loop factor near 0.9. A
threshold as photocurrent, units x 10 uA x R_unit over Z_T, so holds over
the resistor's corners (review A-3).

The thresholds must sit above the dark level, and `out` rests above `ref` by
the core's offset, 30 mV at ss_cold (1.08 V) and 12 mV at ff_hot (1.32 V). It
comes off V_under whole, and in scratch runs it spread under_ua from 5.3 to
12.9 uA against 5 to 13 uA. The detector takes it back out: a 324 kOhm rhigh
from `vdd` feeds a current through 16 kOhm of rhigh in series with the `out`
follower, and the drop, (vdd - 0.7 V) x 16k/324k, lifts the comparators'
copy of `out` by 17 mV at 1.08 V, 25 mV at tt and 35 mV at 1.32 V. Offset
plus lift is then 46 to 47 mV at every corner, so

    V_under above dark = 83 - 47 = 36 mV, V_over above dark = 222 - 47 = 175 mV

by hand at tt. As photocurrent, 36 mV over the mid range's 4.08 kOhm is
8.9 uA (under_ua, 5 to 13 uA), and 0.2 V over the high range's 10.7 kOhm at
that level is 19 uA (over_ua, 12 to 24 uA). The whole circuit's ramps, on
the schematic detector before it was drawn, read 38 mV and 204 mV above dark
at tt: the string runs a little over 10 uA, and the comparators' own offset
adds. With the detector drawn and extracted they read under_ua 9.5 uA and
over_ua 19.8 uA at tt, 7.3 to 10.3 uA and 18.2 to 21.8 uA over the corners
(`signoff sim` of the ramps at commit f42a3d7). Before the lift, the same
ramps on the schematic spread under_ua from 5.3 to 12.9 uA.

### Kick

With no light neither comparator moves, so nothing on the decision side
swings. The clock reaches `out` through the supply and back through the
follower on `out`. Each edge charges some 15 to 25 fF of clock gates and
flop nodes, 18 to 30 fC. Drawn straight from `vdd` in about 50 ps, that is
0.36 to 0.6 mA through the package's 0.5 Ohm, so `vdd` dips 0.2 to 0.3 mV
for 50 ps; `out` sees that through the core's supply rejection at GHz, and
by hand the kick is some tens of microvolts. On the drawn detector it read
0.050 mV at ff_cold, half of it through the package (design failures note,
"The kick on out with the detector drawn").

The logic therefore runs on a supply of its own, `vddl`: one 927 Ohm rppd
unit from `vdd` and an NMOS gate to `vss`, 8u x 4u (about 0.4 pF) until the
catchers came and 8u x 8u (about 0.8 pF) since; the figures in this section
are those of the 0.4 pF gate, before the catchers. The edge's
charge now comes from the gate, which dips by Q / C = 18 fC / 0.4 pF = 45 mV
(detect_supply reads 55 to 78 mV over the corners), and the unit refills it
with a time constant of 927 Ohm x 0.4 pF = 0.4 ns, so the package sees at
most the dip over the unit, 78 mV / 927 Ohm = 84 uA, for some 0.4 ns,
instead of 0.4 to 0.6 mA for 50 ps. The
logic's mean current at 50 MHz, some 5 uA, drops 4.3 to 4.5 mV across the
unit. The `pd` inverter stays on `vdd`: `pdb` holds the PMOS switches of the
bias and the comparators off, and on `vddl` it carried the dips into the
sources' gate `pbias`. The logic's PMOS keep their bodies on the n-well tie's
`vdd`, a few millivolts reverse.

detect_kick measures the kick over five clock periods, solving to a relative
tolerance of 1e-6 because 0.05 mV is 2e-4 of out's level. It reads 0.027 mV
at tt and 0.025 to 0.033 mV over the corners, drawn and extracted, the most
at ff_cold (`signoff sim` of detect_kick at commit f22852b), against the
row's 0.05 mV. What is left comes back through the out follower, near the
0.024 mV that an ideal supply left. The link budget takes the measured kick
off each half of the eye, I_pp = 2 (Q sigma + kick) / eye, so hi_sensitivity
holds it; the model bench reads it from its own 100 ns run of the same
circuit over the last two clock periods, which agrees with detect_kick's five
to 0.1% (32.91 against 32.90 uV at ff_cold).

### Range controller

`range_ctrl` (`rtl/range_ctrl.sv`) samples the detector's two decisions on
each rising edge of `clk` and keeps the range on a ladder. The pins name the
ladder's top (`rng1` high gives high, mid, low; `rng1` low and `rng0` high
gives mid, low; both low gives low alone). It steps one range down when
`over` is seen on 2 of the last 8 samples, this one included, and one range
up when `under` has held, with `over` low, on each of the last 256 samples.
The 4 samples after every change are ignored, because they see the change's
own settling, and every count starts again after them. The 128 samples
(2.56 us) after `pd` are ignored too: while the IP wakes, the detector's
threshold current is still rising and it reads `over` with no light at all.
The wake-up is held to 2 us (wake_us), so 128 samples cover it, and the count
goes on while `auto` is low, down to the usual 4. With `auto` low the pins
pass straight through to the decoder and the controller waits at the top.

The state is the number of steps below the top rather than the range itself,
so that reset is a constant and a change of pins in auto mode keeps the same
number of steps, clamped at low. `pd` resets it at once, and the reset is
released two clock edges after `pd` falls, so no flop leaves reset in the
middle of a clock edge. Verilator's lint (`make lint`) is clean, and Yosys's
generic synthesis maps it to 139 cells, 28 of them flops.

Its testbench (`rtl/range_ctrl_tb.sv`) holds a reference model written from
the rules above, not from the RTL. The model keeps every sample since the
last change and counts over them, and the bench compares the two every cycle.
The directed cases cover:

- every pin code with `auto` low;
- one `over` in 8 against two;
- two `over`s 7 samples apart against 8 apart;
- 255 samples of `under` against 256, and a run broken by a sample with both;
- the large photodiode's ladder and a change of pins;
- `auto` and `pd` dropped in mid-run;
- bright light through the wake-up's 128 ignored samples, and `auto` raised
  during them.

200,000 cycles of seeded random light follow: dark, middling and bright
stretches of random length with noise on the decisions, and now and then a
`pd` pulse, a toggle of `auto` or a change of pins. The seed is fixed, so the
run is the same every time. It steps down 96 times and up 43 times with no
difference from the model and no unknown output. Scratch mutants were tried on a copy of the
RTL. A hold one sample short, a blanking of 3, a window of 9, a reset
released one edge early, `under` counted with `over` high, and the window fed
`under` instead of `over` each gave at least 45 failing cycles.

### In the whole circuit

The controller runs in ngspice from its RTL through a `d_cosim` a-device with
Icarus (`simulation="ivlng"`), one input vector (`clkg pd auto rng1 rng0 over
under`) and one output vector (`rng[1:0]`). Its input bridges switch at one
threshold, half the supply, because a band between two thresholds reads
unknown and Verilog counts 0 to X and X to 1 as two edges. It answers 200 ps
after its inputs, and its outputs reach the core's decoder and `sel1`, `sel0`
through bridges with 100 ps edges behind 2 kOhm.

`cells/hogback_tia.sp` holds two tops. `hogback_tia` is the product, with the
controller. `hogback_tia_fixed` is the same circuit, detector included, with
the pins on the decoder, which is what the controller does with `auto` low.
The benches run with `auto` low on the second, for three reasons: `d_cosim`
is not evaluated at the operating point (its outputs read 0, the low range,
and take the pins' code only in the first nanosecond), an Icarus run serves
one analysis only, so AC, noise and DC sweeps cannot hold it, and an XSPICE
device cuts ngspice's trtol from 7 to 1, which made the 5 ps decks three to
four times slower. The product runs in the four benches where the controller
acts: range_change (the pins changed through its pass-through, from the low
range in which the operating point starts anyway), wakeup (`auto` high),
auto_step and auto_data. These take their transient's own operating point. A
level at time zero gives Icarus no edge, so the ones that start powered down
in auto mode dip `pd` for 0.2 ns at 1 ns to reset the controller; the
powered-down circuit does not notice it.

`clk` runs at 50 MHz through 100 Ohm with 100 ps edges in every bench, so the
kick is inside every row measured in transient (review A-1). wake_us is
judged on the supply current averaged over each clock period, with `auto`
high, and the bench prints the range code from the fall of `pd` (review A-4).

The long decks, auto_step (14.3 us) and auto_data (8.8 us), cap their step at
0.5 ns, with the sources' edges as breakpoints. A 10 ps run of detect_ramp_hi
at tt (`make step-check`) gave the same thresholds to five figures; the auto
decks themselves at 10 ps would take many hours and were not run. Every
transient deck but detect_ramp_lo sets ngspice's KLU solver, which runs them
three to four times faster with the same figures; the AC and noise decks keep
the default solver, because KLU has no noise analysis, and so does
detect_ramp_lo, whose operating point KLU missed at ss_cold (design failures
note).

The decks with the controller in them (auto_step, auto_data, wakeup,
range_change, powerdown) set XSPICE's truncation tolerance to 5. Its code
models cut trtol from ngspice's 7 to 1, which takes half as many timepoints
again; 7 stopped auto_data at ff_hot on a step too small, and 5 runs the
three long decks in some 70% of the time, with auto_step's figures at tt
equal to the trtol-1 run's to four figures (auto_down_ns 171.43 against
171.40 ns, auto_up_us 10.3506 both). The mid range's ramp reads `under`
alone, from 4 to 14 uA; its `over` threshold, near 50 uA and held by no row, has
its own datasheet deck, detect_ramp_mid_over, which signoff run does not
run. The configuration lists the longest runs first, so that the short ones
fill the cores at the end.

### Light that repeats with the clock

Until commit ec7ebc4 each decision was the comparator's output at one
instant a period, the rising edge of `clkg`, so light that repeats with the
clock was seen at one phase only. The auto_phase bench shows it on the whole
circuit: a 1010 pattern at 100 Mb/s, synchronous with `clk`, ones of 80 uA
from dark, from the top of the ladder. In phase A each one is centred on a
rising edge of `clk`, and in phase B between two. Between the phases `auto`
is held low for five periods, which sends the controller back to the top
with only its 4-sample blank, so both phases share one wake blank (review
E-4). On that detector, with every leaf extracted (`signoff sim
signoff/hogback_tia.toml auto_phase --samples 0` at commit c69cf05), phase A
never left the high range at any corner, and phase B reached the low range
in 175.6 ns at tt, ff_cold and ff_hot, stopped at mid at ss_hot and stayed
high at ss_cold: the comparators answer some 5 ns after `out` crosses, so
the flops took what `out` did about a bit earlier.

Each decision now describes the whole period: `over` when `out` rose above
V_over at any time in it, `under` when it stayed below V_under for all of
it. We chose event catchers over a peak detector. A peak detector would
need a decay slow enough for PRBS-7's zeros and a discharge at every change
of range (review E-2), and the leaf does not see the range code; a catcher
holds nothing across a read, so it needs no discharge.

- Each comparator's output sets a catcher, a set-dominant latch of eight
  transistors: a PMOS pulls `q` high while the set is low, and the same set
  holds the NMOS in `q`'s pull-down off, so a set always wins over the
  clear. `overraw` is low while `outc` is above the top tap and sets the
  first catcher straight; `underraw` is high while `outc` is above the
  under tap, so an inverter on `vdd` turns it into the second catcher's
  set. `under` is the complement of that catcher: `out` never rose above
  V_under in the period.
- The flops are today's transmission-gate flops with `clkb` as their clock,
  so they read the catchers as `clkg` falls, and the controller samples
  their outputs on the rising edge of `clkg`, half a period after they
  change. In power-down the clock gate holds `clkb` high, so the flops'
  masters hold, and each master's feedback is now a NAND with `pdb`, which
  takes the output low.
- The clear is `clr` = NOR(`clkg`, `dlyc`), where `dlyc` = NOR(`clkg`, `pd`)
  is built of slow 0.5u/1u devices. As `clkg` falls, `clkb` has risen a
  gate earlier and the masters have shut; `clr` rises 50 to 120 ps after
  `clkg`'s fall and stays high until `dlyc` follows, 0.41 to 0.70 ns in a
  scratch run on the schematic, the least at ff_cold and the most at
  ss_cold. A crossing whose comparator output is still on when the clear
  ends is kept for the next read. One that starts after the masters shut
  and ends before the clear does is lost; today's comparators answer in
  several ns and hold their output for as long after `out` falls back, so
  they give no such short output.
- `pd` holds `clr` high, so both catchers clear. The second catcher stays set through power-down, because its
  comparator's output is parked high there, so the first read after a wake
  gives `under` low, which the controller's blank ignores anyway.
- The clear switches on `vddl` at each falling edge, on top of the clock
  gate and the flops (review E-5). The gate on `vddl`
  doubles to 8u x 8u, about 0.8 pF; logic_dip_mv reads 50 to 69 mV over
  the corners against 100 mV, where the 0.4 pF gate had read 55 to 78 mV
  without the clear (`signoff run signoff/tia_detect.toml` at commit
  12addf4).

With every leaf extracted, the full sign-off run of commit 2ef4645 gives:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase A, ones on the rising edges, to low (ns) | 165.6 | 165.9 | 165.8 | 165.5 | 165.6 |
| phase B, ones between them, to low (ns) | 175.6 | 175.9 | 175.9 | 155.5 | 175.5 |
| changes once low (auto_phase_extra) | 0 | 0 | 0 | 0 | 0 |
| samples of `under` once low (auto_phase_under) | 0 | 0 | 0 | 0 | 0 |

against the row's 300 ns. Until the comparators' load was shortened both
phases stopped at the mid range at ss_cold and ss_hot (auto_phase_ns 2000 ns
in the CI run of commit 474bd69). There the 80 uA ones stand some 0.13 V
over the mid range's V_over for 10 ns, and with the pair in triode at
V_over on 1.08 V the comparators did not report them (section Failures,
"Comparators too slow at the slow corners"). auto_step's figures stand as
before the catchers: auto_down_ns 171.1 to 171.9 ns and auto_up_us 10.35 us
over the corners.

### Short excursions

The shortest excursion the specification's light makes is one bit at
200 Mb/s, 5 ns, of which the high range's response spends some 2 ns rising,
so a 2 ns excursion 20 mV over a threshold should be caught (detect_catch,
review E-3). The catchers now hold every crossing the comparators report,
but the comparators do not report these. detect_catch misses all 24
excursions of 0.5 to 2 ns at every corner and at each of the 16 mismatch
samples, so catch_ns reads 1000 against 2 (the bench's own excursions on
the schematic at tt, ss_cold and ff_hot in scratch runs; the README gives
the CI run). In a scratch run of the same bench on the schematic with
longer excursions, the over comparator missed even 10 ns at 20 mV at tt,
ss_cold and ff_hot, and the under comparator caught 10 ns at ss_cold only:
at 20 mV these 5 uA comparators take over 5 ns to start and some 13 ns to
recover.

A faster path was studied on the schematic in scratch runs; none of it is
built:

- The path from `out`. A 0.22 V step on `out` must reach the comparators
  within 0.2 ns (review E-3). Today's 10 uA follower with its 16 kOhm lift
  resistor in the path takes about 0.45 ns. A follower of five or six
  2u/0.2u units at 25 or 30 uA, with its body on `vdd` so that no well
  loads `outc`, its current sources cut to 2u/0.5u for their drains'
  capacitance, and no resistor in the path, comes within 10% of the step in
  0.15 to 0.21 ns (0.24 to 0.27 ns with the body on its source). With the
  `ref` follower in two units, one with its body on `vdd` and one on its
  source, the thresholds track the supply as the lift did: V_under 18 to
  38 mV and V_over 164 to 187 mV above dark over the corners, against
  today's 21 to 35 and 179 to 211 mV. It puts 8.0 fF of the detector on
  `out` at 25 uA and 9.6 fF at 30 uA, against 6.6 fF today and 10 fF
  allowed, before wiring.
- The comparators. Five designs were tried (failures note "Comparators too
  slow for a 2 ns excursion"). The best spends 20 uA: a preamp with 50 kOhm
  rhigh loads, which keep the pair's drains near the supply at the 0.98 V
  common mode of ss_cold, a five-transistor stage whose output is held near
  its mirror's gate by rhigh, and a common-source stage into an inverter.
  It answers 20 mV in 1.6 to 2.5 ns and sets a latch on a 2 ns excursion
  at four corners, but not from the over comparator's 200 mV start at
  ff_hot, where rhigh is low and 1.32 V leaves its second stage's pair
  little drain-source voltage. rppd loads, a second preamp, a cross-coupled
  load, PMOS triode loads and a more skewed output inverter were each
  slower there.
- The budgets. With that comparator and the 25 uA follower the detector
  draws 0.114 mW at tt in a scratch run of detect_power (0.120 mW at
  30 uA) against 0.12 mW. Its small devices (1.5u/0.4u pairs, 2u/0.2u
  followers) leave the thresholds far more mismatch: over 16 fixed seeds
  at tt, V_over spreads with a standard deviation of 10.1 mV (173 to
  208 mV) and V_under 12.7 mV (15.8 to 60.1 mV), against today's 6.3 mV
  (185 to 206 mV) and 3.3 mV (28 to 40 mV). At the mid range's 3.7 mV/uA
  that spreads under_ua over some 4 to 16 uA against 5 to 13 uA. Devices
  large enough for today's spread load `outc` and `out` with several times
  the capacitance, which takes more follower current than 0.12 mW leaves.

So, within detect_power, the 10 fF on `out` and the threshold mismatch
rows, a detector that catches 2 ns at 20 mV was not found in three
recorded attempts (today's comparators with catchers, the fast path above,
and the comparator variants); detect_catch_ns and its mismatch row stay in
the pending list with their figure, and so do auto_phase_ns at ss_hot and
the 0.2 ns path of review E-3. Light well over a threshold, such as auto_phase's 80 uA ones and
auto_step's 150 uA, is caught within a bit at tt; light that grazes a
threshold by some 20 mV for less than about 10 ns may not be, and at
ss_hot even 0.13 V for 10 ns was not.

## Reference and bias

`tia_ref` divides vdd by 6 with 24 equal rhigh units (0.5u x 100u, 324 kOhm
each), 4 below `ref` and 20 above. Its Thevenin resistance is 1.08 MOhm and a
5.4 pF cap_cmim sets the corner at 1 / (2 pi 1.08 MOhm 5.5 pF) = 26.8 kHz at tt;
the ref bench reads 26.5 kHz, and 44.8 kHz at ff_hot, where rhigh and the cap
are lowest, with every leaf extracted. The divider draws 0.15 uA. The cap is
drawn as a 105.45u x 34.14u rectangle over the resistor array, the area of the
60u square it was first given, so the value is unchanged.

`tia_bias` is one tail finger (20u/0.5u) as a diode. A 20 kOhm rppd and a 3 pF
cap_cmim (37u x 54u, to fit beside the core) to vdd filter the tail's gate line (about 1.4 MHz with the tail's
2.7 pF of gate). Since no current flows in the resistor, `vbp` equals the diode
voltage. The resistor is drawn over an n-well on vdd, so its substrate
terminal is vdd. The power-down switches, and the ground pin they need, are
in the section on power-down above.

## Power

1.2 V x (2.0 mA + 50 uA + 0.15 uA) = 2.46 mW by hand; the power bench reads
2.42 mW at tt from a transient at rest, against 4.5 mW.

## Model

The Python model (`model/tia.py`) keeps two nodes, the input node `x` with
C_T and the output with g_o and C_out, and joins them by the feedback
admittance Y_F = 1/R_F + s C_F,eff. R_F is the branch and its switch, and
C_F,eff is the feedback capacitor plus M2's Cgd and the in-to-out wiring. The
pair's transconductance carries the mirror's pole-zero pair, because the half
of the signal that goes through M1 and the mirror arrives late:

    G(s) = gm (1 + s/wz) / (1 + s/wp)

    (s C_T + Y_F) V_x - Y_F V_o = I
    (G - Y_F) V_x + (g_o + s C_out + Y_F) V_o = 0

    Z_T = -(G - Y_F) / D,   D = (s C_T + Y_F)(g_o + s C_out) + Y_F (s C_T + G)

At DC this is the design formula, Z_T = -(gm R_F - 1)/(gm + g_o). The loop
gain is the return ratio of G,

    T = G Y_F / ((s C_T + Y_F)(g_o + s C_out) + s C_T Y_F)

so T(0) = gm/g_o = A0.

The parameters come from the `model` bench at each corner, never from device
read-outs. For the high range it runs three decks in the sign-off run folder, each with the
corner's header and the extracted core added after its title, the schematic
bias and reference leaves, and the bench fixtures (photodiode, 100 fF load). `model_ports.sp` opens the loop at `ing`.
A 1 kH inductor keeps `in` and `ing` joined at DC, so the operating point is
the product's, and each of `in`, `ing` and `out` is driven or held at AC ground
through 1 mF. Three AC runs give the 3 x 3 admittance matrix (ports 1 `in`,
2 `ing`, 3 `out`), and joining `in` to `ing` gives

| parameter | from | read at |
|---|---|---|
| R_F, C_F,eff | Y_F = -(Y13 + Y23) | 1/Re at 1 MHz, mean Im/w over 10 MHz-1 GHz |
| gm, wp, wz | G = Y31 + Y32 + Y_F | Re at 1 MHz, complex fit over 1 MHz-3 GHz |
| C_T | Y11 + Y12 + Y21 + Y22 - Y_F | mean Im/w over 10 MHz-1 GHz |
| g_o, C_out | Y33 - Y_F | Re at 1 MHz, mean Im/w over 10 MHz-1 GHz |

`model_noise.sp` is the same opened core with `in` and `ing` AC-grounded and
`out` free. Its input-referred spectrum at the `ing` source is the amplifier's
e_n, with the pair, the mirror, the tail and the reference divider in it
(review case S1). The core's own bench, `core_ac_hi.sp`, closes the high
range on transistors for the comparison.

Every range is modelled with the same equations, each from its own
opened-core admittances with its switch on and its photodiode on `in`, so
Y_F,eff gives that branch's R_F and C_F,eff and Y_x gives C_T with the
photodiode in it. The mid range is fitted with the large photodiode
(`model_ports_mid.sp`) and closed on transistors with it
(`model_closed_mid.sp`), and the bench prints `mid_bw_error_pct` for the row
model_mid_bw. The low range has its two decks too, for the datasheet only. The
photodiode is a pure capacitance from `in` to ground, so `tia.on_photodiode`
moves a range to the other photodiode by shifting C_T by their 0.4 pF
difference. Fitted on both photodiodes, the mid range's C_T differed by
0.4000 pF with every other parameter unchanged. The amplifier's e_n is read
once, in the high range. With `in` and `ing` AC-grounded the branch only loads
`out`, and the mid range's own e_n gave a noise figure within 0.2% of it at tt.
The shared port drives and AC runs of the port decks are in
`benches/include/ports.sp`.

At tt the extracted core gives C_T = 320 fF (250 fF of it the photodiode),
C_F,eff = 49.7 fF, R_F = 7.61 kOhm, gm = 9.01 mS, g_o = 1.26 mS, C_out = 346 fF
(100 fF of it the load), a mirror pole at 1.30 GHz with its zero at 2.18 GHz,
and e_n = 3.0 nV/rtHz at 100 MHz (the `model` bench in `signoff run
signoff/hogback_tia.toml` at commit 0c4c397). The model's bandwidth lies within
2% of the transistors' at every corner. The datasheet gives the model against
the transistors corner by corner.

What each part of the model is worth was tried in a scratch evaluation on the
same bench files (from `make plots` on the tree of commit 0c4c397). Without the
mirror's pair the model reads 2.3-3.8% low, so the mirror pole, at five to six
times the closed-loop bandwidth, is a small effect here. Lumping M2's Cgd into
the input node instead of across the feedback makes the model 67-81% fast. That
is the overdamped high range of review finding C2, where C_F,eff sets the
bandwidth and 36-39 fF of it is M2's Cgd.

Noise is 4kT/R_F from the feedback branch plus e_n. The model puts e_n at the
transconductor's input, behind the whole input node, so it reaches the output
through the noise gain 1 + Z_F s C_T, and both are integrated over 1-200 MHz
and divided by the midband Z_T as in `noise_hi`. The model reads 22.9 nA at tt
and 26.4 nA at ff_hot, within 0.2% of `noise_hi`. R_F's noise also reaches
`out` in the `model_noise` run, where it is referred to `ing` as about
i_n/gm = 0.16 nV/rtHz. It is counted twice, which adds about 0.3% to the
amplifier's noise power.

The model's loop margin is 96-101 deg with crossovers of 323-477 MHz, where the
loop benches read 89-92 deg and 178-238 MHz. The two are different loop gains
of the same circuit. Tian's probe at `in`/`ing` leaves M2's Cgd inside the
amplifier as local feedback, and the return ratio of G counts it in the loop.
The closed-loop Z_T, which both share, agrees. The sign-off rows are the
probe's.

The link budget (`model/link.py`) sends a PRBS-15 NRZ record (32767 bits, 32
samples a bit) through Z_T(s). The record is periodic, so one FFT over a
period gives the exact steady state. The eye is folded at the sampling instant
of widest opening, and the photocurrent for a Q factor is
I_pp = 2 Q sigma / opening, with sigma the output noise. The default bit rate
is 200 Mb/s, where the specified 150 MHz bandwidth would be 0.75 of the bit
rate, a little above the usual 0.7 for NRZ.

A sensitivity depends on what follows the TIA, so the budget states its
receiver: a fourth-order Bessel-Thomson low-pass at 0.75 times the bit rate
(`link.bessel_thomson`), the usual reference receiver for NRZ. Both the eye
(Z_T(f) H(f)) and the noise pass through it, the noise being the model's
output density integrated in power from 1 MHz to 1 GHz
(`link.receiver_budget`). Its noise bandwidth is 1.046 times its corner, and
the tests hold it against scipy's Bessel filter. Without the filter the
noise of the roll-off region above 200 MHz went uncounted, and a narrower
TIA looked better than it is (design review finding S-5). With R_H of 13 units the
filtered eye's ISI is 1.4-3.4% and 0.19-0.26 uA peak-to-peak gives Q = 7
(BER 1.3e-12) at the five corners (commit 7a4fa91). The bit rate, the PRBS
order and Q are arguments of `link.receiver_budget`.

## Step and length of each deck

CI has 120 minutes, on a machine that may have two cores, so every
transient deck's step cap and length were chosen by a check. ngspice takes
a `tran` line's first value as the largest step, so `tran 5p 40n` never
steps more than 5 ps. Each deck ran with its old settings and with a
cheaper one at tt and at the corner where its row is worst, both with every
leaf extracted on the circuit of commit 9d7b4b8 (the detector's comparators
as they were before the change in section Detector). The cheaper one was
kept only where every printed figure moved by less than a tenth of its
margin to its limit. CPU is the user and system time of each `signoff sim`,
extraction included, on an 8-core machine running other work.

| deck | old | new | figure, tt old / new | figure, worst corner old / new | CPU at tt (s) |
|---|---|---|---|---|---|
| step_hi | `tran 5p 40n` | `tran 25p 40n` | overshoot 0.1195 / 0.1172 % | ff_cold 0.1948 / 0.1881 % | 55.8 / 17.1 |
| step_lo | `tran 5p 40n` | `tran 25p 40n` | 3.120 / 3.236 % | ff_hot 4.488 / 4.637 % | 54.9 / 16.3 |
| step_mid | `tran 5p 40n` | `tran 25p 40n` | 0.1556 / 0.1526 % | ff_hot 0.2321 / 0.2219 % | 62.1 / 17.2 |
| overload_hi | `tran 5p 130n` | `tran 25p 130n` | recover 6.353 / 6.338 ns | ss_cold 6.908 / 6.888 ns | 200.7 / 50.6 |
| pulse_lo | `tran 5p 60n` | `tran 25p 60n` | 1.57643 / 1.57643 kOhm | ff_hot 1.41146 / 1.41146 kOhm | 101.7 / 28.1 |
| pulse_hi | `tran 5p 60n` | `tran 25p 60n` | 10.6972 / 10.6972 kOhm | tt only | 90.3 / 25.1 |
| detect_ramp_hi | 0 to 30 uA, `tran 0.5n 1.6u` | 1.2 to 25.2 uA, `tran 0.5n 1.3u` | over 19.4069 / 19.4069 uA | ff_cold 21.8047 / 21.8047 uA | 115.2 / 94.6 |
| detect_ramp_mid | 0 to 15 uA, `tran 0.5n 1.6u` | 4 to 14 uA, `tran 0.5n 1.1u` | under 9.3035 / 9.3035 uA | ff_hot 7.3026 / 7.3026 uA | 113.4 / 81.2 |
| detect_kick | `tran 10p 200n` | `tran 50p 200n` | kick 0.017879 / 0.017888 mV | ff_hot 0.030712 / 0.030713 mV | 171.9 / 65.6 |
| wakeup | `tran 2n 12u` | `tran 2n 9u` | wake 0.80 / 0.80 us | ss_cold 0.94 / 0.94 us | 752.7 / 584.1 |
| range_change | `tran 10p 400n` | `tran 100p 400n` | settle 1.607 / 1.592 ns | ss_hot 1.695 / 1.634 ns | 287.6 / 56.4 |
| powerdown | `tran 1n 2u` | `tran 5n 2u` | 2.5697 / 2.5672 uA | ff_hot 5.2325 / 5.2312 uA | 48.4 / 40.1 |
| auto_step | reltol 1e-4 | reltol 1e-3 | down 171.48 / 171.48 ns, up 10.3506 / 10.3506 us | ss_hot 171.96 / 171.94 ns, 10.3709 / 10.3709 us | 1184 / 628 |
| auto_phase | reltol 1e-4 | reltol 1e-3 | 175.63 / 175.63 ns | ss_hot 2000 / 2000 ns (mid range in both) | 684 / 383 |
| auto_data | reltol 1e-4 | reltol 3e-4 | extra 0 / 0 | every corner 0 in the full run | 929 / 568 |

The 5 ps decks were bound by their cap: the old runs had one timepoint each
5 ps, and at 25 ps the error control still takes short steps at the
photocurrent's and the clock's edges, which are breakpoints. step_lo's
overshoot reads 0.11 to 0.15 points more at 25 ps, at every corner and at
all 16 seeds, under 1.5% of its margin. The ramps keep their slope, 0.4 uA a
period for the high range and 0.2 uA for mid, and start on a level that the
old ramp also read, at least 2 uA under the lowest threshold of any corner
or seed and held for the first 100 ns, where the decisions settle; both
read the same thresholds to every digit. The high range's ramp still ends
past over_ua's 24 uA limit, so a threshold past it reads as a figure.
detect_kick keeps its reltol of 1e-6; its 50 ps cap binds only between the
clock's edges, where the kick's own steps stay near 9 ps. wakeup's length
is set by the reference's fast-settle window, which closes at 6.3 us at
ss_cold; the final values are taken over its last 2 us, 7 to 9 us. `ref`
there still drifts with the divider's 5.8 us time constant, so the
datasheet's figure for what `ref` keeps after the window is now read
against its mean from 7 to 9 us. A 5 ns cap on wakeup gave no gain, since
the clock's edges set its steps. detect_ramp_mid's operating point, with
4 uA of light, now converges at ss_cold only through ngspice's transient
operating point, after gmin and source stepping fail; signoff prints a note
for it, and the threshold reads 7.9056 uA as with the old ramp from dark.

step_hi and step_mid do not see an overshoot of the step itself, which is
smaller than the clock's kick in the high and mid ranges: the peak that
their overshoot_pct reads falls at 30.0 to 30.3 ns, just after the clock's rising edge at
29.95 ns. It is the clock's kick, 20 to 40 uV on `out`, so both figures
overstate the step's overshoot, far under the 15% row.

The auto decks were not bound by their 0.5 ns cap: the clock's edges and
the controller's bridges set their steps. The project's reltol of 1e-4 is
kept for every other deck, for the small-signal and kick rows. The ranging
counts clock samples, and at 1e-3 auto_step and auto_phase gave the same
figures in 53 to 56% of the time. auto_data stopped at 1e-3 on a step too
small at tt, with the default method and with the trapezoidal one, so it
runs at 3e-4.

The table of each bench's time over a whole run, corners, seeds and faults
together, comes from `make cpu-table` after `signoff run`. It reads each
run's start and end from its log files, which is its CPU time while each
run has a core of its own.

## Layout

The core is drawn by `layout/tia_core.py` from the kit's PCells, with its
wires from a short list of paths and vias. It is 76.5 um x 59.2 um
(4525 um2, the LVS figure), the same outline as before the mid range, the
decoder and the pull-down were added. `make plots` renders it to
`doc/plots/tia_core_layout.png`.

![tia_core layout](plots/tia_core_layout.png)

The floorplan has three rows. The top row is all PMOS. The pair sits in the
middle in one n-well on `cs`, as dummy, M1a, M2a, M2b, M1b, dummy, all units of
ten 5u fingers. Its well tie runs under the source bar. The tail's four units
(ten 20u fingers each) stand two at each side in wells on `vdd`, and one
Metal1 bar along the bottom of the row joins the tail's drains to the pair's
sources, so `cs` never leaves the row. The mirror is the second row, in the
same ABBA order under the pair (dummy, M3a, M4a, M4b, M3b, dummy, eight 10u
fingers a unit) with its gates towards the pair. Its `d1` and `out` straps
meet the pair's on two short Metal3 drops. The third row is one array of
22 equal rppd units (2u x 6.9u, same direction, 2.9 um pitch). From the left
it holds a dummy, R_L's two units, R_H's thirteen, R_M's five and a dummy,
and the chains zigzag on Metal1 pads. The script draws the array from the
three counts with its left end fixed, so a longer branch grows to the right,
away from the decoder. R_H runs from its switch end back towards R_L, and
both branches reach `out` through one Metal2 riser in the gap between them,
whichever pad R_H ends on. The riser takes `out` up to the Metal3 out line
above the array, and no out strap crosses the array. R_M has an odd count,
so its `out` end is at the top of its last unit, straight under the out line.
The right dummy's tie runs in the gap on its left, so the array ends on the
old right edge. S_L sits under R_L's first unit, and S_H and S_M side by side
under the start of their branches, with `in` as one Metal2 strap along the
three. C_L stands at the left of the array just under the out line. There is
no room right of the array for C_M, so it stands just above the out line,
right of the mirror. Its bottom plate comes straight up from `sw_m` on Metal4
and crosses the out line once, and C_L's is reached on Metal4 from R_L's
start. The output pull-down stands right of the mirror on its substrate tie,
moved with R_M's end, and its drain drops onto it on Metal2. The range decoder is at the bottom left, below C_L, as seven
columns of a PMOS over an NMOS on one poly line. `rng1`, `rng0` and `rng0b`
cross the columns on Metal2, `vdd` comes down on Metal3 to a rail over the
PMOS, and `selh`, `selm` and `sell` run on Metal3 under the switches to their
gates.

Every dummy has its gate, drain and source on one net (`cs` in the pair, `vss`
in the mirror and the array), so LVS drops them. The schematic's finger widths
are the drawn ones. The model's current depends on the finger width as well as
on the total, as the failure log records.

Extracted wiring, from `signoff run signoff/tia_core.toml` at commit 7a4fa91
(the `core_ac_hi` bench's `wiring` figures, which count each coupling
capacitor on both of its nets, and `model/measure.py wiring` on the
`signoff extract` netlist of the same layout for the other nets; the total is
the run's pex figure):

| net | wiring (fF) | budget |
|---|---|---|
| `in` | 7.3 | at most 40 |
| `ing` | 6.7 | |
| `out` | 37.9 | at most 40 |
| `cs` | 97.7 | |
| `d1` | 56.3 | |
| `sw_h`, `sw_m`, `sw_l` | 1.4, 4.0, 5.7 | |
| all nets | 324.3 | |

With R_H's thirteen units the `in` strap is longer (6.3 fF before), and
without C_H's lead `out` carries 0.5 fF less (38.4 fF before). The largest
couplings on `out` are to `ing` (1.10 fF), `sw_l` (0.84 fF) and `sw_m`
(0.74 fF). The wiring between `out` and the input (`ing` 1.10 fF, `in`
under 0.05 fF) is about 1.1 fF, beside M2's Cgd of about 35 fF, which is now
the high range's whole feedback capacitance. `d1`'s 56 fF adds some 6% to the
mirror node's 0.9 pF.

What the layout costs was measured against the same circuit as a schematic with
no wire loads (`signoff sim signoff/hogback_tia.toml ... --schematic --samples
16`, on the cells of commit 80f93ab). The extracted core is slightly faster, at
229.5 MHz against 221.4 MHz for hi_bw at ss_hot and 680.9 MHz against 675.0 MHz
for lo_bw. The schematic has no wire loads left, so the difference lies in the
devices' junction areas and perimeters, which the model estimates for the
schematic and Magic measures for the layout. We have not traced it further. The
margin is what the layout takes. hi_pm at ff_hot falls from 90.2 to 89.0 deg,
lo_pm from 78.8 to 76.5 deg, and lo_overshoot at ff_hot rises from 2.5% to
4.0%. The first cut's estimated loads (20 fF on `in`, `out` and `cs`) had cost
more, with hi_bw at 216.1 MHz at ss_hot.

The third branch costs the high range some bandwidth. S_M's drain and source
add to `in`, and the mid branch's resistor and C_M hang on `out` from `sw_m`
while S_M is off. hi_bw at ss_hot went from 229.5 MHz, extracted, before the
mid range (commit 0c4c397) to 221.6 MHz after it (commit 71a0ccc), and lo_bw
from 680.9 to 666.3 MHz. Both keep a wide margin.

The crossings of the specification's ranges were run five times with `make
crossings`. The first run was on the schematic, with estimated loads and the 5u
fingers, at commit 8985ca5 with the crossing benches still uncommitted. The
second run was on the extracted core before the mid range. The third, with the
mid range, power-down and the mode benches, was on the redrawn core at commit
38abeb6. The fourth, at commit f482d1b, simulated all three leaves
extracted. The fifth, at commit 7a4fa91 with R_H of 13 units, is the one the
crossings report holds. The first four found no miss. From the third to the
fourth, wake_us and range_settle_ns fell by under 1% and every other figure
moved by under 0.2%, except hi_overshoot, which stays a few thousandths of a
percent (at ff_wcs_cold it went from 0.0021% to 0.0014%). The least low-range transimpedance
is at ff MOS, 1.08 V and 85 C (62.84 dBohm extracted), a little under the
ff_hot corner's 62.96 dBohm. The least mid-range
linear input is 61.5 uA at ff MOS with wcs passives at 85 C, as design review
finding M3 expected, against 60 uA. It is the row with the least margin in
the design. That crossing is not a sign-off corner, so CI does not hold it
there; at the sign-off corners the least is 74 uA (ff_hot).

### Bias leaf

`layout/tia_bias.py` draws the bias leaf in 38.2 um x 57.4 um (2194 um2). The
3 pF cap_cmim sets the outline, and everything else stands under its Metal5
plate in a 13 um strip along the left edge: the substrate tie and the three
NMOS (the cut, the `iref` clamp and the inverter's NMOS) at the bottom, then
one n-well on `vdd` that holds the diode, the inverter's PMOS, the `vbp`
pull-up and the whole body of the filter rppd. Magic takes an rppd's third
terminal from the well under its body, so the resistor sits wholly over the
well and LVS gives that terminal as `vdd`, as the schematic has it. The
well's ntap1, 1 um wide and 38 um long, doubles as the `vdd` spine, and three
via stacks from it hold the cap's bottom plate. The diode is one 20u finger
at 0.5 um, the tail's own finger. `signoff run signoff/tia_bias.toml` at
commit f482d1b gives a tail current of 1.814 mA (ss_cold) to 2.029 mA
(ff_hot), equal to five figures to the same circuit with the schematic bias,
and bias_hi_bw 220.1 MHz at ss_hot. At commit 7a4fa91, with R_H of 13 units,
the tail current is the same and bias_hi_bw reads 162.5 MHz at ss_hot. The
detector's threshold source (2.8u x 0.5u) stands beside the diode, level with
its centre and the same way round, with its series cut among the PMOS
switches; the filter and the switches moved 1.2 um right to make room, and
the outline is unchanged. The single-finger devices' stripes pass
0.045 um from their gate straps, so no stripe can leave on Metal1 past the
strap. The cut and the PMOS switches are therefore drawn gate-down, and their
drains leave on the far side.

### Reference leaf

`layout/tia_ref.py` draws the reference leaf in 108.8 um x 54.7 um
(5950 um2), with both capacitors over the resistors. The rhigh units run
along x, 34 rows at 0.68 um pitch: a dummy, the window's eight delay units,
the divider's 24 and a dummy. The delay chain shares the array because it
only moves at the edges of `pd`, when the window is about to drive `ref`
anyway, and sharing saves two dummies. The fast divider's 24 rppd units (1u x
38.8u) and their two dummies are a second array of rows at 1.18 um pitch
under the first, at the left. The window's logic and its two switches stand
to the right of it. Both pitches are the least the poly space of 0.18 um
allows, with the implants, EXTBlock and SalBlock merged between rows, and
the two arrays' SalBlock 0.42 um apart. One Metal5 plane on `vss` is the
bottom plate of both capacitors: the 5.4 pF cap (105.45u x 34.14u) over the
rhigh array, and the 2.25 pF cap (103.85u x 14.42u, the area of the 38.7u
square) over the rppd array and the logic. The plane shields the divider from
everything above it, and the leaf's extraction sees the coupling between the
arrays and the plane. The top plates reach Metal5 islands at the right edge
on TopMetal1. `ref` couples 3.4 fF to `pd` and 3.2 fF to `delay` where those
lines run side by side, which kicks `ref` by under 1 mV, and only at the
edges of `pd`. ref_corner_drawn, the extracted divider alone under the pair's
gate, reads 26.2 kHz at tt (26.25 kHz as a schematic) and 44.2 kHz at ff_hot.

### Detector leaf

`layout/tia_detect.py` draws the detector in 88.5 um x 55.6 um (4919 um2), in
bands from the bottom up. The logic (the `pd` inverter, the inverter of
`underraw`, the clock gate, the clear, both catchers and both flops, 37
columns) sits along the bottom edge, as far from the followers as the leaf
allows, with its rows facing one routing channel, and now sets the leaf's
width: the upper bands fill only its left 60 um. Folding the logic into two
rows would take the leaf back near 60 um x 63 um; that waits for the macro,
where its outline is chosen. Its PMOS sources meet on a
`vddl` rail of their own under the n-well tie, and the two inverters on
`vdd` pass the rail's left end to the tie. Right of the logic stand the
8u x 8u NMOS gate on the bottom substrate tie and the rppd unit on the
n-well tie's `vdd`, their `vddl` ends joined on Metal2. A shared n-well tie on
`vdd` separates the logic from the analog band: the two 10 uA sources and the bias
diode in one well in the order string, follower, diode, follower, string,
the seven 2u x 2u NMOS mirror units in one run with a common gate, and each
comparator's pair side by side. Above them the threshold string is one row of
24 rppd units with a dummy at each end, over the substrate. The two followers
stand at the top edge in wells of their own, side by side and drawn alike, so
`out` and `ref` reach the edge on short Metal2 stubs and `out` carries under
1 fF of wiring. The 324 kOhm lift resistor is folded once down the left edge
(two legs of 49.66 um, which the kit's model reads as 100.0 um). `over`,
`under`, `clkg`, `clk` and `pd` leave together at the bottom edge, and
`iref_th` on the right. The leaf is not in the macro yet; its own
configuration, `signoff/tia_detect.toml`, holds it to the kit's DRC deck, to
its schematic, and to the dip of `vddl` (logic_dip_mv).

### The macro

The drawn macro is `hogback_tia_analog`, the three analog leaves; the
detector and the controller join it later, under the name `hogback_tia`.
`layout/hogback_tia_analog.py` reads the three leaves' GDS, places them, and draws
the wires between them from its own short list of paths. Each path starts
and ends at a leaf's port label, so a leaf can move inside its outline
without the assembly changing. The core stands at the top left with its left
edge on the macro's, the bias leaf to its right across a 3 um gap, and the
reference leaf right-aligned along the bottom, 5.5 um below them. The macro
is 117.66 um x 120.97 um (14,233 um2), 5% under its 15,000 um2 budget, and the
leaves take 12,669 um2 of it. Design review finding M4 foresaw this: drawn
side by side, the reference leaf's resistors and capacitors alone would take
some 8,700 um2.

| net | path |
|---|---|
| `vbp` | from the bias leaf's left edge on Metal4 along the top of the gap to the right end of the tail's gate line |
| `ref` | from the reference leaf's port on Metal4 along the channel, up the gap on Metal3, and across the tail on Metal4 to the pair's gate line at its right M1 unit |
| `vdd` | the core's Metal2 rail from the left edge to the gap, across to the bias leaf, and down the gap to a Metal4 line in the channel |
| `pd` | Metal4 from the bias leaf along the top strip, down the gap on Metal5, with Metal4 branches to the core's pull-down and, along the channel, to the reference leaf |
| `vss` | a 2 um Metal1 rail in the channel, joined every 6 um to the core's bottom substrate tie, and up to the bias leaf's tie on Metal2 |
| `in` to `ing` | a Metal4 drop from the pair's `ing` gate line to the switches' `in` line, clear of the feedback capacitors' plates, and on to the left edge |

`pd` takes Metal5 down the gap because `vbp` and `ref` cross it on Metal4. The
`in` pin is the one point where `ing` meets `in`, so the loop benches and the
product still differ only there. The macro adds 5.1 fF to `in`, about 1.6%
of the input node with the standard photodiode. macro_hi_bw, the high range of
the whole extracted macro, read 218.9 MHz at ss_hot against 221.6 MHz for
hi_bw with the leaves extracted alone (commit f482d1b), which is about what
that capacitance takes. With R_H of 13 units it reads 167.3 MHz against
169.9 MHz (commit 7a4fa91). The core's redraw moved its `in` and `pd` labels.
The assembly lands its wires on its leaves' labels and on the left end of
the core's out line, so its wires moved with them and none had to be
redrawn by hand. The longest wire is `ref`, which gains 15.4 fF, harmless on a node that
carries 5.4 pF.

The LEF abstract comes from the same shapes as the GDS. Each pin is its 1 um
stub at the edge on its own metal, and each metal up to TopMetal1 is an
obstruction over the whole outline except 0.3 um around that metal's pins,
plus every shape of that metal outside the pins. signoff's lef check finds no
metal under neither a pin nor an obstruction.
