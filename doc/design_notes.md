# Design notes

These notes keep the sizing arithmetic that is not obvious from the netlists, and each
design failure met so far with its cause and fix. Figures up to the section on the drawn
core are from the schematic with estimated wire loads, made before the core was drawn.
Figures in that section and after it are from the C-only extraction of the drawn core,
with the bias, the start-up circuit, the coils and the top level as schematics, unless
they say otherwise. Figures marked "signoff run" come from `signoff run
signoff/durmast_tia.toml` on the committed netlists. Figures marked "scratch run" come
from ngspice runs of the whole macro with one value changed, made while sizing and not kept
in the project.

## Current and gain split

Each TIA runs M1 (96 um at 0.15 um, drawn as two 48 um halves) at 3.3 mA at tt. A PMOS
source of 128 um on `vbp`, 32 times the bias diode, carries 2.9 mA of it and RD the
rest. Rf is 655 ohm. The post-amplifier pair is 60 um a side at 0.2 um, with 336 ohm loads,
so the 2/3 VDD common mode sets about 1.2 mA a side at tt. The macro draws 11.0 mW at tt
(supply testbench, signoff sim at tt).

| Figure | tt | Worst | Source |
|---|---|---|---|
| TIA transimpedance Zt1 | 565 ohm | 490 ohm (ss_bcs) | ac testbench, tz_dbohm less ap_db |
| post-amplifier gain Ap | 10.3 dB | 8.5 dB (ss_bcs) | ac testbench, ap_db |
| TIA loop gain at low frequency | 20.2 dB | 17.9 dB (ss_bcs) | loop testbench, dc_gain_db |
| post-amplifier tail node | 0.096 V | 0.078 V (ss_bcs) | ac testbench, tail_v |

## Peaking network sizing

The post-amplifier drives RL through L1 to `vdd`, bridged by CB, and L2 in series to the
limiting-stage load. Equation (5) of "Bandwidth Extension Techniques for CMOS Amplifiers"
(Section III) was evaluated with the real capacitances of the first post-amplifier.

| Quantity | Value | Source |
|---|---|---|
| C = C1 + C2 | about 73 fF | unpeaked post-amplifier pole of 8.4 GHz with 260 ohm (scratch run, tt, coils shorted, no CB) |
| C2 | about 28 fF | limiting-stage pair gates, 8 fF output wire, 7.5 fF port capacitance of a 3 nH coil |
| kC = C1 / C | about 0.6 | |
| f0 = 1 / (2 pi R C) | 8.4 GHz | |

At the paper's values (m1 = 8, m2 = 2.4, kB = 0.3) the network needs L1 = 0.62 nH,
L2 = 2.1 nH and CB = 22 fF. Equation (5) then extends the post-amplifier alone to about
30 GHz but gives no lift at 3 to 4 GHz. That is no help, because the receiver's corner is
set by the TIA's output pole, not by the post-amplifier. The network is instead tuned to
lift the response at the TIA's corner. With RL now about 285 ohm with the pair's output
resistance in parallel, and C taken as 73 fF, f0 is about 7.6 GHz.

| Element | Value | Normalised |
|---|---|---|
| L1 | 5 nH | m1 = 1.2 |
| L2 | 3 nH | m2 = 2.0 |
| CB | 220 fF | kB = 3.0 |

Far outside the paper's range, CB and L1 form a tank near 4.7 GHz (with the coil's port
capacitance), which raises the load impedance just above the TIA's corner. The coils'
series resistance (Q = 8 at 4 GHz) and the pair's output resistance damp it. The values
were chosen on transistors by scratch runs at ss_hot (least bandwidth), ff_cold and ff_wcs
(most peaking) and ss_bcs. Resistors and capacitors at bcs shift the lift upwards, so
peaking rises at ff_cold while bandwidth stays lowest at ss_hot with wcs passives. These
scratch runs had the pair at 0.15 um. L1 moves both ends together: at 6 nH and 11 um of CB side the bandwidth at ss_hot was 3.89 GHz
but the peaking at ff_cold 1.20 dB. CB is the more efficient lever up to about 12 um of side.
Beyond it the tank falls into the band. With a 13 um side the bandwidth at ss_hot no longer
rose and the peaking at ff_cold reached 0.99 dB, and a 14.5 um side gave 1.67 dB. A 12 um
side (220 fF) sits below that edge: 11 um gives 3.66 GHz at ss_hot and 12 um 3.84 GHz,
with 0.46 and 0.59 dB at ff_cold.

## Margin resizing

Before the core is drawn, every corner and crossing (`sweeps/crossings.toml`) is held to
61.5 dBohm, 3.6 GHz, 1.2 dB of peaking and 1.0 uA rms of noise on the schematic with wire
loads, with at most 12 mW at tt. The first receiver (7.1 mW) had 60.04 dBohm at ss_bcs,
60.5 dBohm at ff_hot_low and 3.25 GHz at ss_hot. Each attempt below was judged by `signoff
sim` of the ac testbench at every corner and crossing, with the worst figures given.

1. More TIA current and a larger RL. The PMOS source went from 48 to 96 um, RL from 277 to
   about 340 ohm (raising the pair's gm/Id at the same drop) and L1 from 5 to 6.5 nH. The
   result was 60.99 dBohm at ss_bcs, 61.43 dBohm at ff_hot_low, 3.53 GHz at ss_hot and
   1.51 dB of peaking at ff_cold. Transimpedance, bandwidth and peaking were missed. The
   spread between ss_hot and ff_cold was too wide for L1 to close, because a larger L1
   raised the peaking at ff_cold faster than the bandwidth at ss_hot.
2. A wider M1 to damp the TIA. M1 went to 96 um, the source to 128 um, Rf from 590 to
   655 ohm, the pair to 0.15 um long, CB to 250 fF and L1 back to 5 nH. A wide M1 gave more
   loop gain and less peaking at ff_cold for the same bandwidth at ss_hot. The result was
   63.11 dBohm at ss_bcs, 3.65 GHz at ss_hot, 0.66 dB at ff_cold and 0.82 uA rms at ss_bcs
   (noise testbench). Every target was met, but with 0.05 GHz of bandwidth margin.
3. A narrower pair. The pair went from 70 to 60 um a side and CB to 220 fF, which gave
   62.80 dBohm at ss_bcs, 3.85 GHz at ss_hot and 0.59 dB at ff_cold. `vtrim` had risen to
   0.79 V at ss_bcs with the lower TIA output level, so the trim NMOS was widened from 60 to
   88 um.
4. Offset reduction, described under Output offset. M1 and the source became two
   instances each, the pair went back to 0.2 um and RL to 6 um wide. This is the committed
   sizing.

The committed sizing gives the figures below (signoff sim of each testbench at each corner,
schematic with wire loads).

| Corner | Transimpedance (dBohm) | Bandwidth (GHz) | Peaking (dB) | Noise (uA rms) |
|---|---|---|---|---|
| tt | 65.33 | 4.31 | 0.26 | 0.67 |
| ss_cold | 66.65 | 3.95 | 0.15 | 0.54 |
| ss_hot | 64.64 | 3.80 | 0.08 | 0.69 |
| ff_hot | 63.89 | 4.60 | 0.37 | 0.80 |
| ff_cold | 65.88 | 4.64 | 0.67 | 0.63 |
| ss_bcs | 62.34 | 4.51 | 0.33 | 0.83 |
| ff_wcs | 68.11 | 4.01 | 0.14 | 0.52 |
| ff_hot_low | 62.62 | 4.54 | 0.26 | 0.81 |
| ss_cold_high | 67.99 | 4.06 | 0.27 | 0.54 |

The active power is 11.0 mW at tt. The TIA loops keep at least 71.6 degrees (ff_cold) at
tt, ss_hot, ff_cold, ss_bcs and ff_wcs, and the common-mode loop at least 60 degrees
(ff_cold) at tt, ss_cold, ss_hot, ff_cold and ss_bcs. Other corners of these two testbenches
were not run. The plan's 0.2 V on the post-amplifier
tail node is still missed (see the design failure below).

## Output offset

The untrimmed output offset comes from mismatch between the main and replica TIAs and
between the halves of the post-amplifier. Its contributions were computed at tt from the
kit's local mismatch parameters: a threshold sigma of 3.9 mV um (NMOS) and 2.2 mV um
(PMOS) and a gain-factor sigma of 0.5 % um and 0.33 % um over the root of the gate area, a
length sigma of 2 nm for each instance, and for rppd 1.5 % um of sheet resistance over
the root of the area plus 0.01 um^1.5 of width and length. The sensitivity of the output
offset to each device was found by operating points of the whole macro at tt with one side
shifted (1 mV in series with one gate, 2 nm on one length, 1 % on one resistor). Each
sensitivity times its sigma, times the root of the number of independent instances,
gives the contribution. The input-referred figure divides by the transimpedance at tt.

| Device | Before (mV) | Before (uA) | Now (mV) | Now (uA) |
|---|---|---|---|---|
| M1 length | 7.70 | 5.19 | 5.54 | 3.00 |
| pair threshold and gain factor | 4.83 | 3.25 | 5.26 | 2.85 |
| M1 threshold and gain factor | 6.00 | 4.04 | 4.39 | 2.38 |
| pair length | 2.75 | 1.86 | 2.80 | 1.51 |
| PMOS source length | 1.73 | 1.17 | 1.58 | 0.86 |
| RL | 1.72 | 1.16 | 1.03 | 0.56 |
| PMOS source threshold and gain factor | 0.96 | 0.64 | 0.76 | 0.41 |
| RD | 0.28 | 0.19 | 0.13 | 0.07 |
| header | 0.02 | 0.01 | 0.01 | 0.00 |
| root sum of squares | 11.5 | 7.8 | 9.5 | 5.1 |

Rf carries no current at DC, and the sense resistors only load the output common mode, so
neither adds to the offset. The length term dominates because 2 nm is large against
0.15 um and the kit draws it once per instance. M1 and its PMOS source are therefore two
instances each, the two halves that the common-centroid layout draws, which divides their
length terms by the root of two. A longer M1 was rejected, because 0.17 um cost 0.18 GHz at
ss_hot. The pair went back from 0.15 to 0.2 um, which halved its length sensitivity at a
cost of 0.4 dB at ss_bcs. RL went from 4 to 6 um wide at the same squares. The "Before"
columns are the first receiver's sizing (M1 and source 48 um, pair 70 um a side at 0.2 um,
RL 4 um wide), computed the same way. M1's threshold term fell because its gate area
doubled. The pair's threshold term rose because the pair is
now narrower.

Over 30 mismatch samples (psrr testbench, `offset_mv`, signoff sim with 30 samples) the
offset sigma is 9.1 mV at tt, 7.5 mV at ss_hot, 11.2 mV at ff_cold and 11.5 mV at
ss_cold_high, that is 4.9, 4.4, 5.7 and 4.6 uA referred to the input. The sizing of attempt
3 gave 15.7 mV at tt on the same run. The remaining offset still needs the later
offset-cancellation loop before a limiting stage can slice the output.

## Drawn core

`layout/core.py` draws the core with the kit's PCells and plain wires (`make layout`, 94.2 by
75.2 um). The four input halves of the main and replica TIAs stand in columns ordered
A B B A, each under two rows of PMOS source halves, with dummies at the end of every row.
RD and Rf are two parallel halves a side, interleaved A B B A with shorted dummies. The
post-amplifier's cross-quad sits directly above the TIA outputs, each load under its own
bridge capacitor, and the footer, trim NMOS and tail resistor share a row beside the pair.
The dummy photodiode network is placed at the end of the replica's input track. DRC and LVS
are run by `signoff run signoff/core.toml`, and every testbench of
`signoff/durmast_tia.toml` simulates the C-only extraction.

| Net | First drawing, first sizes | Same drawing, frozen sizes | Committed drawing | Former estimate |
|---|---|---|---|---|
| vt | 41.7 fF | 65.6 fF | 52.2 fF | 12 fF |
| vr | 39.3 fF | 61.1 fF | 52.1 fF | 12 fF |
| dp | 25.8 fF | 25.4 fF | 12.6 fF | 5 fF |
| dn | 23.5 fF | 22.6 fF | 12.7 fF | 5 fF |
| lp, ln | 8.3 fF | 7.2 fF | 4.9 fF | 2 fF |
| post-amplifier tail | 44.0 fF | 43.6 fF | 33.8 fF | 5 fF |
| all wiring (core.wiring_fF) | 289 fF | 393 fF | 314 fF | |

The capacitances are the sums of the extracted coupling capacitors on each net
(`signoff extract signoff/core.toml core`). Of the 52 fF on vt, 21.7 fF go to `vss`,
13.4 fF to `vdd`, 6.2 fF to `vbp` and 4.0 fF to vr.

### Bandwidth below 3 GHz on the extracted core

The first drawing, at the first sizes, put 42 fF on each TIA output against the 12 fF
estimated, and the bandwidth at ss_hot fell from 3.24 to 2.72 GHz (ac testbench, signoff sim
at ss_hot). The TIA outputs had run as a long pair of parallel trunks to a distant
post-amplifier. The core was redrawn at the frozen sizes with the pair right above the
outputs, vt and vr on separate bars 5.6 um apart on Metal5 and Metal4, and each load under
its bridge capacitor. That gave 52 fF on vt against 66 fF for the old placement of the
larger devices, but the bandwidth at ss_hot was still 2.92 GHz. The rest of the capacitance
lies in the drain straps and fingers of the 96 um and 128 um devices. L1 was then raised
from 5 to 6 nH, since the coils are outside the core and the extracted core had peaking to
spare (0.28 dB at ff_cold). Scratch runs on the extracted core gave, for L1 of 5, 6, 6.5 and
7 nH, 2.92, 3.30, 3.35 and 3.33 GHz at ss_hot and 0.28 (5 nH), 0.66, 1.05 and 1.48 dB of
peaking at ff_cold. L2 of 2.5 or 3.5 nH changed the bandwidth at ss_hot by less than
0.02 GHz. L1 is 6 nH.

### DRC and LVS slips while drawing

| Check | Slip | Fix |
|---|---|---|
| LVS | Wires drawn from the higher to the lower end came out empty, which cut the PMOS gates off their strap. | The wire functions sort their ends. |
| DRC CntB | Two overlapping ptap1 instances merged their contacts into bars. | One bottom tie rail. |
| DRC pSD.b | A resistor's pSD sat 0.31 um short of the tie's pSD. | Resistors moved 0.3 um from the rail. |
| DRC M2.d to M4.d | Isolated via pads under the minimum area of 0.144 um2. | Pads above Metal1 are 0.39 um square. |
| DRC grid | Computed positions off the 5 nm grid. | Every coordinate is snapped to 5 nm. |
| DRC M1.b | The dummy resistors' tie strip left a notch at the rail. | The strip runs into the rail. |
| DRC V3.b | Two risers of one net 0.28 um apart. | The PMOS drain risers were moved. |
| LVS | The schematic's wire capacitors are ideal elements. | The drawn blocks lost their wire loads. |
| LVS | With the frozen sizes, the wider loads touched and shorted dp to dn and lp to ln. | Loads placed 2 um apart. |
| DRC V3.a | Two Via3 cuts of an old riser stack overlapped. | Removed with the redraw. |
| LVS | The right dummy of the tail row floated, its substrate tie too short. | Tie extended. |
| DRC EXTB.c | The rsil's EXTBlock 0.24 um from the tie's pSD (0.31 um). | The rsil moved up 0.4 um. |
| DRC M3.b | A notch between two Metal3 via pads of the tail resistor's riser. | The tail resistor moved up 0.5 um. |

## Offset on the extracted core

The extraction writes one device a finger, and each takes its own mismatch draw, where a
schematic instance takes one. Over 30 samples the offset sigma on the extracted core is 5.3
to 7.2 mV, or 3.1 to 3.7 uA referred to the input (signoff run, psrr testbench), against
7.5 to 11.5 mV on the schematic at the corners run there. The PDK's length term is drawn
once for each instance, so the extracted figure is the more optimistic of the two. The
README gives the extracted one.

## Start-up after a 10 us ramp

The output common mode is 2/3 VDD by a resistor ratio, so it follows the supply wherever
the supply is. A 10 us ramp to 1.32 V passes 1.08 V 1.8 us before it ends, and measured
from that point, as the start-up row measures the 100 ns and 1 us ramps, the outputs reach
their final level 1.71 us later at ff_hot and ff_cold (878 ns at tt). Measured from the
supply reaching 99 % of its final value, the bias and outputs are already settled at every
corner (startup testbench, signoff run). The own row `start_up_slow_ramp` takes the second
measure, and both figures are printed.

## Power-on current

With `en` low, the pre-charge divider of `bias` charges the 4 pF reference capacitor while
`pre` is held, 5.9 to 8.4 us after the supply is good. It was 0.5 unit over 1 unit of the
20.6 kohm divider unit, 30.9 kohm in all, 39 uA at tt and a time constant of
6.87 kohm x 4 pF = 27 ns, so it stayed on for about 250 time constants and drew 34 to 56 uA
over the hold. It is now 2.5 units over 5 units, five times weaker: 154 kohm, 7.8 uA at tt
and 34.3 kohm x 4 pF = 137 ns. The supply testbench prints the average from 1 to 5 us as
another `ipd_ua` value while `pre` is still held, so the powered-down row judges the hold as
well (scratch runs on the drawn core before the offset loop, all five corners):

| Corner | In the hold | 17 us after power-on | After `en` falls | `pre` falls after |
|---|---|---|---|---|
| tt | 12.3 uA | 2.40 uA | 2.42 uA | 7.2 us |
| ss_cold | 9.3 uA | 1.98 uA | 2.00 uA | 7.7 us |
| ss_hot | 9.2 uA | 1.91 uA | 1.95 uA | 8.4 us |
| ff_hot | 17.6 uA | 3.23 uA | 3.24 uA | 6.5 us |
| ff_cold | 18.3 uA | 2.99 uA | 3.01 uA | 5.9 us |

About 9.5 uA of the 18.3 uA at ff_cold is the divider, and the rest flows only while the
timer runs. The weaker divider lengthens the start-up after the 100 ns ramp, because the
reference starts near `vdd` (its capacitor goes to `vdd`) and now falls to 2/3 VDD with
137 ns instead of 27 ns: 324 to 478 ns against 63 to 161 ns before, and 21.0 to 42.1 ns for
the wake-up 500 ns after power-on against 21.0 to 37.6 ns. A divider four times weaker would
start faster but puts about 20.4 uA in the hold at ff_cold.

## Supply rails of the TIA array

The TIA sources' ground and the PMOS sources' supply ran on the 0.94 um Metal1 rails of the
tie cells, fed from one end. The drop along them is a hand calculation from the drawn
geometry and the typical sheet and via resistances of the SG13G2 process specification
(sections 2.13 and 2.14: Metal1 110 mohm/sq, Metal2 to Metal5 88 mohm/sq, TopMetal1
18 mohm/sq, Via1 to Via4 9 ohm a cut, TopVia1 2.2 ohm). Each rail is a line in 0.05 um steps
with each column's current spread evenly over its fingers (1.65 mA an input half, 1.45 mA a
pair of source halves, 0.4 mA a header, and the post-amplifier's 2.2 mA entering the ground
at its end), held at the feed points. Main is the mean of the A columns and replica the mean
of the B columns.

| Rail | Drawing | Feed | A1 | B1 | B2 | A2 | A less B |
|---|---|---|---|---|---|---|---|
| ground, before | 0.94 um Metal1 | left end | 16.2 mV | 24.3 mV | 31.3 mV | 34.0 mV | -2.71 mV |
| ground, after | Metal1 2.4 um, Metal2 to Metal4 2.0 um, via arrays | both ends | 0.81 mV | 1.04 mV | 0.99 mV | 0.70 mV | -0.26 mV |
| supply, before | 0.94 um Metal1 | left end | 251 mV | 258 mV | 265 mV | 267 mV | -2.38 mV |
| supply, after | Metal1 and Metal2 2.0 um, Via1 array | both ends | 9.1 mV | 9.5 mV | 9.3 mV | 8.7 mV | -0.50 mV |

Most of the old supply drop was a uniform 238 mV in its feed, one cut on each of Via1 to Via4
and a 0.3 um Metal3 riser carrying 6.6 mA, which the C-only extraction does not see. The
post-amplifier's two ground drops were single cuts as well. Each supply feed is now three via
arrays of 3 by 7 cuts and a 4 um Metal5 riser to the top rail, and the ground drops are via
arrays. With one end fed the A to B difference stays at -0.50 mV (the drops rise to 18 to
21 mV), because it comes from the curvature under the columns, which the wider straps reduce.
The post-amplifier's ground path is still about 10 to 15 ohm, 20 to 35 mV of tail lift at
2.2 mA by hand estimate, common to both sides.

## Feedback-return pins

The feedback returns left the core 67 um (main) and 37 um (replica) from their inputs. Both
now run down a channel right of the array on Metal3, 2 um apart, and end over their own input
track, each pin 1.2 um from its input. The top level's join is a 0.3 um Metal2 wire of 1.2 um,
75 aF/um from the kit's Magic extraction data (18.18 aF/um2 of area and 34.80 aF/um of edge to
substrate), so `cwire_fb` and `cwire_rfb` are 0.09 fF. Inside the core each return carries
5.1 fF of routing, 2.3 fF of it between the two.

## Sinks in the drawing

The two correction sinks stand in the middle of the TIA input row, mirrored about the axis
between the power-down pulls (in_a1 in_b1 pull_b sinkm sinkr pull_a in_b2 in_a2). Each drain
rises to its own input track, and the gates have their own Metal2 tracks to the `ocp` and `ocn`
pins. The tracks run ocp, iin, rin, ocn, en_b, vbp from the gate line up, so each input has
one sink gate and the other input beside it, and the supply-coupled `en_b` and `vbp` are two
tracks from `rin`. The core is 102.4 by 78.2 um (8006 um2) with 354 fF of wiring.

### Supply ripple up with the first placement of the sinks

The first drawing put both sinks at the left end of the input row. DRC and LVS passed, but the
supply ripple at tt rose from 0.043 to 0.074 uA (psrr testbench, scratch runs on the drawn
core). The replica's input had to run 26 um further left beside `en_b`, which carries part of
the supply ripple through the header gates: the extracted coupling from `rin` to `en_b` went
from 1.4 to 3.9 fF, and the total on `rin` from 20.6 to 26.7 fF against 17.6 to 20.9 fF on
`iin`. The mirrored middle placement and the track order above bring `rin` to `en_b` to
0.19 fF and the ripple at tt to 0.020 uA.

### Drawing slips with the sinks

| Check | Slip | Fix |
|---|---|---|
| LVS | After the columns moved out, a replica RD riser ran over the left A column's Metal3 spine and shorted vt to vr. | The RD group is centred on the A column as before. |
| DRC V1.c, V2.c1 to V4.c1 | The first via arrays kept 5 nm of metal round their outer cuts. | Arrays keep 0.2 um of metal round the cuts. |
| DRC V1.b, V2.b | The ground drop's own via array overlapped the rail's arrays. | The drop lands on the rail's stack. |

The sinks cost about 58 MHz of bandwidth at ss_hot (3.296 to 3.238 GHz, scratch runs on the
drawn core), from their drains on the inputs, and the redraw 26 MHz more (3.212 GHz), from the
inputs' wiring (21.9 and 23.1 fF against 17.6 and 20.6 fF), the returns' 5.1 fF and the TIA
outputs' 54.5 and 55.1 fF (52.2 and 52.1 fF before).

## Offset-cancellation loop

This section is the first loop, the product's until commit 2e14fb4; its netlists are in the history
at commit d72e878, and the second revision (next section) replaced it. The loop block `ocl` senses `outp` and `outn` through `sp` and `sn`, integrates their difference on two capacitors
and drives the two sinks of the core, one on each TIA input, through `ocp` and `ocn`. The difference of the sink
currents takes the photocurrent's mean and the input-referred offset, and the smaller sink is held near the current
of a diode-connected replica sink by the integrator's common mode, so the correction scales with the burst. A
tracking pair sets the slow integration rate and the residual offset. Two unbalanced pairs, silent inside a dead
zone of a few mV, push one integrator node and pull the other once the filtered error passes it, so a large error
integrates fast and the rate steps down as the error falls. Every bias current comes from a PMOS copy on `vbp`,
which is parked at `vdd` in power-down. While `en` is low or the start-up circuit's `good` is low, both
integrator nodes are pulled to `vss`, so every burst starts from zero correction.

### Sizing arithmetic

| Figure | Value | Source |
|---|---|---|
| correction range | 100 uA of mean plus 4 sigma of offset, about 115 uA | the specification's loudest burst, the offset of the psrr mismatch run |
| sink | sg13_lv_nmos 4 um by 0.5 um in two fingers, 130 uA at 0.56 to 0.66 V of gate, saturated down to 0.3 V of drain | dc sweep of the device at ff_hot and ss_cold |
| sense for a 1 uA residual | 1 uA is 1.6 to 2.1 mV at the output; a 200 um2 pair device gives 3.9 mV um / sqrt(200) = 0.28 mV, 0.39 mV for the pair, and the loads and pulls add 0.2 to 0.3 mV each group | the kit's mismatch coefficients |
| tracking corner | f_low below 1 MHz, so 72 identical bits (14.4 ns) droop by at most 9 % of the half swing: 1 - exp(-2 pi 1 MHz 14.4 ns) = 8.6 % | |
| acquisition | 10 uA of mean needs ocp up by about 0.1 V (the main sink from about 3 to 13 uA at 150 uS); at 15 mV of error the fast path gives 3 to 6 uA, 2 to 4 mV/ns on 1.5 pF, tens of ns to the dead zone's edge | |

Each sink's drain is the TIA input, so its headroom is the TIA's input level less its saturation voltage (schematic,
operating point after a 3 us transient with the mean applied):

| Corner, mean | Main sink | Replica sink | Vds | Vdsat main / replica | Residual at the output |
|---|---|---|---|---|---|
| ff_hot, 10 uA | 12.95 uA | 3.07 uA | 0.570 V | 0.162 / 0.138 V | 0.19 mV |
| ff_hot, 100 uA | 101.6 uA | 2.08 uA | 0.570 V | 0.290 / 0.136 V | 0.68 mV |
| ss_cold, 10 uA | 9.37 uA | 0.26 uA | 0.693 V | 0.105 / 0.086 V | 1.91 mV |
| ss_cold, 100 uA | 99.0 uA | 0.23 uA | 0.694 V | 0.209 / 0.086 V | 2.67 mV |

Both sinks stay saturated with at least 0.28 V to spare, and the correction reaches the 100 uA mean. At ss_cold the
smaller sink sits at 0.2 to 0.3 uA, not a few uA.

### Sizing attempts

The runs below are scratch runs of the committed or the scratch testbenches at one corner, on the schematic core
in the first three attempts and on the extracted core from the fourth. "Eye about 0 V" is the inner opening for a
slicer at 0 V over the swing, from 100 ns after the light, with the light at `en` + 1 ns.

| Attempt | Change | Seen | Cause, and what followed |
|---|---|---|---|
| 1 | tracking pair 40u/5u into PMOS diode loads mirrored 1:1 into 1.5 pF; two 7/6 dead-zone pairs, 2.5x out; one 40 kohm sense a side; common mode held by a PMOS pair against a replica sink of 2.5 uA | tt: no wrong bit, eye about 0 V 51.6 % (light at en + 1 ns) and 53.3 % (en + 60 ns), but the fast path overshot to about -7 mV | the one sense pole (40 kohm into about 250 um2 of gate) delayed the fast loop; separate senses |
| 2 | tracking sense 100 kohm, fast sense 50 kohm into the fast pairs only, 1:2 tracking mirror | f_low 2.2 MHz with 2.6 dB of peaking near 5 MHz | the rectifiers conducted at zero error: at l = 2 um a drain 0.2 V off its diode moves the current by about 15 %, as much as the 7/6 ratio; both pair drains now sit on diodes and the sp side folds through a PMOS and a long NMOS mirror (f_low 0.35 MHz) |
| 3 | smaller fast pairs 6u/7u, fast out 1x, 2x, 3x | eye about 0 V 35.2, 71.7, 75.4 % at tt | 1x was first order with about 60 ns; 3x kept |
| 4 | a pull on each tracking load diode, armed while `en` is low and released by the load's own conduction; smaller common-mode diode; tracking sense 50 kohm, 1:4 mirror, fast out 2x | ss_cold before the fix: the centre stuck at -4.4 mV; after: tt 78.3 %, ss_cold 67.2 % | the load diodes and the common-mode diode woke at `vdd` with no current and took about 1 us to move their gates, so the tracking path had been dead in the earlier runs |
| 5 | 9/8 dead zone on 20 uA tails, fast paths push one node and pull the other, 5 kohm zero in series with each capacitor | ss_hot 13 to 39 %, ss_cold 50.7 % to 3 wrong bits | the fast pair and the sinks run in weak inversion, so the fast state's gain goes as 1/T2 and one setting overshoots at ss_cold or is slow at ss_hot |
| 6 | dead-zone NMOS mirrors at l = 8 um | f_low at ff_cold 4.8 MHz against 0.51 MHz at tt | at 1.32 V the copy and pull mirrors run 0.4 to 0.6 V off their diodes and gain current, which eats the dead zone |
| 7 | dead-zone mirrors 4u/4u | the rectifier woke within tens of ns (it had waited about 50 ns to charge 256 um2 of mirror gate) | wake at ss_hot still 111 ns |
| 8 | 15 kohm zero, fast push and pull 2x, common-mode pulls 50 um2 | wake: ss_hot 99.1 ns, ss_cold 82.6 ns, but ff_cold rang at about 25 MHz for the whole run (590 ns) | with no dead zone left at 1.32 V the fast path was a linear high-gain loop; the zero's proportional gain made it ring |
| 9 | 0.3 uA from `pbias` into each rectifier node, 1.25 pF | wake: ss_hot 101.6 ns (the locked row missed), ff_cold 81.1 ns, tt 72.1 ns | the hold-off restores the dead zone at 1.32 V at a few ns of cost at ss_hot; a stronger push (2.25x, 2.5x, 3x) gave 98.1, 98.1 and 95.1 ns at ss_hot but 126 to 138 ns at ff_cold, and a 17 kohm zero 99.6 and 106.6 ns |
| 10 | the loop's bias from a copy of the `ibias` diode, switched by `en`, in place of a PMOS copy on `vbp` | wake: ss_hot 86.6 ns, ss_cold 66.6 ns, ff_cold 57.6 ns | at ss_hot the internal nodes showed `vbp` settling about 40 ns after `en`, then the loop's references, then the common-mode start, so `ocp` and `ocn` left `vss` only 55 ns after `en` and the offset grew to 16.9 mV before the loop acted; the `ibias` diode is always on, so the loop's bias is there as `en` rises |

Attempts 7 to 9 swept the push, zero, capacitor, hold-off and common-mode start over about 20 variants, each run
by the wake testbench at ss_hot and ff_cold; the table gives the ones that set the direction.

### Bandwidth taken by the loop block

The first loop block took the bandwidth at ss_hot from 3.21 to 3.07 GHz. The loss is the
capacitance that the loop's sense puts on `outp` and `outn`. The table below is from scratch
runs of the ac testbench at ss_hot on the drawn core of the first loop, each
with one change to the top level or the loop block.

| Change | Bandwidth at ss_hot |
|---|---|
| none | 3.068 GHz |
| 5 fF wire loads on `ocp` and `ocn` left out | 3.068 GHz |
| 2 fF wire loads on `sp` and `sn` left out | 3.094 GHz |
| the four sense resistors ideal 50 kohm, without their parasitic capacitance | 3.187 GHz |
| `sp` and `sn` driven by ideal copies of `outp` and `outn`, the 2 fF wires kept | 3.182 GHz |
| loop block removed, sink gates held at its operating level of 0.266 V | 3.181 GHz |
| loop block removed, sink gates at `vss` | 3.184 GHz |
| loop block and the `sp` and `sn` wires removed, sink gates at `vss` | 3.211 GHz |
| the sense resistors ideal and the `sp` and `sn` wires left out | 3.214 GHz |
| the sense resistors ideal, with 9.45 fF on each output in their place | 3.066 GHz |

Of the 144 MHz, about 119 MHz is the sense resistors. Each is rppd 0.5 by 95 um (50 kohm), two
hang on each output, and each shows 4.7 fF at its output end (ac run of one resistor at ss_hot
and 3 GHz, its far end on 1 fF), so about 9.5 fF a side. The 2 fF sense wires take the other
26 MHz. The sinks as the loop biases them, the gate side of the loop and the 5 fF gate wires
change the bandwidth by less than 4 MHz. Every fF on each output costs about 13 MHz at
ss_hot, and the rppd sense costs about 0.09 fF per kohm at its output end.

With the second revision's two mirror diodes drawn beside the sinks (below), the core gives 3.207 GHz at ss_hot with no loop and no sense wires, so
the second revision's budget of 3.2 GHz leaves about 0.5 fF a side for everything that senses
`outp` and `outn`, wires included. A resistor at the output end of the sense is the costliest
choice.

## Offset loop, second revision

The second revision corrects in the current domain and chooses its rates by held states. It
does not yet hold every locked row, so the product keeps the first loop ("Offset-cancellation
loop" above). The revision was built first at commit 498830f, reworked at commit 6d399bd, and
taken further in a third pass at commit 4027ffa; each stage is recorded below with the runs that
gave its figures, and all three are in the history. The figures of the next three subsections are from scratch runs (`signoff sim` of one testbench, or of a
copy of a testbench that saves more nodes) on the block as it stood at commit 7313486 and the
edits made on it before 498830f. They were not repeated on 498830f itself, whose 160 fF filter
at the V-to-I input was added last.

### The block as built

| Part | Design |
|---|---|
| correction | a 1:2 mirror into each sink: a diode of one sink finger (2 by 0.5 um) drawn beside each sink in the core, fed with a 2.5 uA pedestal plus V/R |
| V-to-I | an NMOS follower forces the filtered integrator output, less one PMOS Vsg, across 4.5 kohm rppd to vss (0.44 mA/V with the mirror); an NMOS pair lifted by matched PMOS followers drives it |
| integrators | two Miller integrators of 1 pF, their virtual nodes and outputs at a zero level, a replica of the V-to-I's level shift (about 0.6 V), where both transconductor outputs stay saturated |
| common mode | a parallel PMOS pair reads both outputs through NMOS followers and holds the lower one about 12 mV above the zero level; its tail follows the state, 20 nA when slow |
| rates | a degenerated pair (16 kohm a side, 40 uA) in the fast state, 25 kohm more switched in for the middle state, and a 150 um2 pair with 1:8 copies in the slow state |
| states | two timers (about 30 and 25 ns) from the end of reset or a detect; slow until `en` or `good` falls |
| start detect | two comparators tripping near 0.625 uA x 14 kohm past the other side, each charging a 63 fF timer (about 25 ns) that the other side empties |
| reset | each integrating capacitor shorted and held at the zero level, every timer emptied; reset is stretched about 16 ns past `en` so the references are up first |

### Figures reached

| Figure | Value | Run |
|---|---|---|
| wake-up, the wake testbench's mean and tone | 42.5 to 68 ns over the five corners | wake testbench, extracted core with the diodes |
| fast state, 10 uA mean | 55 to 73 deg at 4.8 to 19 MHz | offset-loop testbench with the timers held, schematic core |
| middle state, 10 uA mean | 76 to 78 deg at 2.4 to 7.7 MHz | the same |
| slow state, 0, 10 and 100 uA | 58 to 83 deg at 0.17 to 1.15 MHz | the same |
| slow-state dc gain, 10 uA mean | 34680 at tt | residual testbench, extracted core |
| residual, 10 and 100 uA mean | 0.052 and 0.002 uA at tt | the same |
| powered-down current, worst window | 19.1 uA at ff_hot in the pre-charge hold | supply testbench, extracted core |
| 72 identical bits, start detect in the dark | no wrong bit, no firing at tt | runs and wake testbenches |

### What kept it from the product at commit 498830f

| Row | Figure | Cause |
|---|---|---|
| supply rejection over 30 samples (locked) | 0.644 uA at tt against 0.5 | the Miller integrators pass supply ripple near their 100 MHz bandwidth: 7.6 mV across the V-to-I resistors for 10 mV on `vdd`, common to both sides, and the two sides' unequal operating points turn part of it into a difference; the 160 fF input filter of the last commit was not measured |
| bandwidth at ss_hot (locked) | 2.996 GHz with no mean | two 15 kohm rppd sense resistors on each output, about 13 MHz per fF at ss_hot |
| range at ss_hot | the 100 uA mean reaches the correction's limit, 19 to 43 mV left at the output | the V-to-I's headroom at 1.08 V |
| residual over 30 samples | 1.71 uA at tt, 8 of 30 over 1 uA | the slow-state common-mode copies and the 1:8 copies |
| light at `en` + 300 ns | 20 wrong bits at tt | not yet traced |
| the rates over the corners | 3 to 6 times | N/R and the degeneration are both rppd, the transimpedance, C and the V-to-I's own gain (0.85 to 1.0) all move together |

The Miller integrator also passes the transconductor's current to its output through 1/gm of
the second stage. That term keeps the fast state's loop gain near -7 dB at 100 MHz at tt, so the
100 MHz gain is 1 to 2 dB low while the fast state lasts, and the wake-up row is met only
because the fast state is over by about 60 ns after `en`.

### Design failures met

| Seen | Cause | Fix |
|---|---|---|
| a Gm-C integrator near vss could not pull | its NMOS pulls run in triode at 0 to 30 mV | Miller integrators with the virtual node at a mid level |
| the first V-to-I held 30 uA at zero correction | its five-transistor amplifier's output stops at its tail node, above the PMOS pass device's off level | an NMOS follower with a lifted NMOS-input amplifier |
| slow-state dc gain 25 | the Miller second stage in deep triode near vss | outputs at a zero level one PMOS Vsg up |
| both sinks at about 120 uA | nothing set the integrators' common mode | the common-mode loop; read first at the resistors, where it clipped at 0 V and lost its error, then through followers |
| both integrators rang at 70 MHz | the second stage's pole (150 uS into 220 fF) below the unity gain | 30 uA second stage, 400 fF Miller and a 3 kohm nulling resistor |
| the loop's bias took about 80 ns to wake | 5 uA into 0.7 pF of long PMOS gates | PMOS sources on the 20 uA copy diode at 0.3 um |
| 300 to 500 uA powered down | floating gates left the second stages, V-to-I pairs and comparator inverters on | bias, zero level, outputs and amplifier nodes parked, second stages headed |
| the integrators left reset at 0 V | the zero level charged through the reset switches too slowly, and the Miller first stage was kicked above vdd | an 80 uA boost on the zero level in reset, the first stage's output held there, a 16 ns stretch |
| acquisition slewed for 80 ns | a weak-inversion fast pair at 2.8 uA | a degenerated pair at 40 uA |
| the fast state crossed 0 dB again near 90 MHz | tail and switch capacitance bypassed one degeneration resistor | a resistor in each source, the capacitance on the common node |
| the detect fired at ss_hot 3.7 mV below its threshold | the comparators' second stages idled at mid-supply | a sink twice the balanced current |
| 11.8 mV sigma of offset in the model | the common-mode copies carried 0.38 uA on 1 to 2 um2 in the slow state | 20 nA and 8 um2 copies, a residual of 1.71 uA at worst over 30 samples still |
| the fast state crossed at 64 MHz with -77 deg at 100 uA | its gm was three times the plan's, from a 12.5 uA weak-inversion tail and the common-mode loop pinning the idle side | a lower tail, then the degenerated pair |
| the slow state had about 30 deg at 0.64 MHz | the slow pair's long 1:8 copies at 0.125 uA put poles near 1 MHz | shorter copies, a faster slow sense and a 0.4 uA tail, 58 deg or more |
| the ss corners stopped converging | 2 um PMOS loads in the V-to-I amplifier left no headroom at 1.08 V | 1 um loads |
| a 30 uA fast common-mode tail, tried against the slow lift of both integrators after reset | it made the common-mode loop unstable at ff_cold (2.8 dB of gain drift) | taken back, the reset-level fixes above used instead |
| 100 fF from the Miller first stage's output to vdd, tried against supply ripple | no change in the ripple across the V-to-I resistors | taken back; the 160 fF V-to-I filter of 498830f is the next attempt |
| the psrr testbench read 8.8 mV on `vip` | `vip` sits on the zero level, so its ripple to vss is not the correction's | the testbench reads the V-to-I resistors (`rtp`, `rtn`), 7.6 mV at tt |

### Rework at commit 6d399bd

The block was reworked in a second pass, still outside the product. Its netlists, testbenches and
drawn mirror diodes are in the history at commit 6d399bd (branch point for the next pass); the
product keeps the first loop because that commit still fails locked rows. The figures in this
subsection are from one whole `signoff run signoff/durmast_tia.toml` on 6d399bd's circuit before
its last three testbench edits (extracted core, schematic loop block; 28 of 38 rows met, 6 of 7
faults caught), and from scratch runs of single testbenches at one corner, each named.

| Part | As reworked |
|---|---|
| sense | rhigh, 15 kohm a resistor (0.5 by 5 um), a fifth of rppd's length for the ohms: the fast pair and the detect ladder each on their own resistor |
| V-to-I | 3 kohm rppd, so the 100 uA mean takes 0.17 V and the amplifier's inputs stay in range at ss_hot; the follower's PMOS diode and copy 24 by 0.3 um; the amplifier's loads 8 by 1 um |
| fast transconductor | a 10 by 1 um NMOS pair in weak inversion with no degeneration, folded: PMOS sources of a whole tail on each drain, two PMOS cascodes a side, each with a sink of a quarter tail, so each cascode output carries half the side's signal and no standing current |
| rates | the transconductor is always on (4.4 uA tail); transmission gates steer its four outputs into the integrators' virtual nodes (fast: all, middle: half) or into the zero level (slow), so a change of state changes no current |
| integrators | 1 pF with 5 kohm in series, which nulls the right-half-plane zero that the fast state's current made through the capacitor into the second stage (near 27 MHz); Miller 200 fF with 6 kohm |
| start detect | x = 0.8 uA x 10.5 kohm, about 8.5 mV; comparator tail 10 uA, 4 um2 loads, second-stage sink 1.5 times the balanced load; 45 fF timers; counts in the slow state only |
| wake | nbias pushed by 20 uA and the sources' diode and the cascode bias pulled by 30 kohm while in reset; the zero level pushed by 20 uA |

Figures of the whole run (worst over the five corners, and over 30 samples where a row has them):

| Row | Figure |
|---|---|
| bandwidth (locked) | 3.009 GHz at ss_hot, met |
| noise, supply rejection nominal (locked) | 1.019 uA rms at ff_hot; 0.315 uA at ss_cold, met |
| wake-up, after power-on (locked) | 97.0 ns and 96.6 ns at ss_cold, met by 3 ns |
| powered-down current (locked) | 19.18 uA at ff_hot, met |
| supply rejection over 30 samples (locked) | missed: 0.570 uA at ss_cold and 0.497 uA at ss_hot at worst of the samples that gave a value; 18 of 150 gave none (11 at ss_cold, where the operating point failed, 7 at ss_hot, where it stood more than 1 mV off the transient's end) |
| wake after a burst (locked) | no value at ss_cold: the run ended while the offset still drifted 2.5 mV; a run 300 ns longer gave 97.5 ns (scratch burst run at ss_cold) |
| offset-loop phase margin | 59.3 deg at ff_cold, met; fast state with the 10 uA mean 10.2 MHz at tt, 22.0 MHz at ff_cold, 5.4 MHz at ss_hot |
| high-pass corner | 0.753 MHz at ff_cold, met |
| residual, 10 and 100 uA mean, nominal | 0.108 and 0.007 uA at ss_hot, met; slow-state dc gain 8791 or more |
| residual over 30 samples | 2.49 uA at worst of the samples that gave a value; 11 of 150 gave none |
| wrong bits at 0 V, light at en + 1, 60, 300 ns | none at any corner; eye about 0 V 48.6 % at ff_hot |
| 72 identical bits | none wrong; the start detect fires twice on the 200 uA pattern |
| low-frequency peaking | 1.09 to 3.85 dB (ff_cold) against 1 dB |
| supply ripple on the V-to-I resistors | 2.1 to 4.2 mV against 0.2 mV |
| burst pairs, overload recovery | ngspice stopped at ss_cold (timestep too small); 3 wrong bits at ff_hot for the soft burst after a loud one with `en` held, none in the other pairs; overload recovery 137 ns at tt and no value at the other four corners |

What still keeps it from the product: supply rejection over the mismatch run is 0.570 uA at ss_cold, and at ss_cold the operating points of the supply-rejection and
residual testbenches do not converge in some mismatch samples (ngspice's source stepping ends with
every node near 0 V). In scratch runs of the supply-rejection testbench at ss_cold, 6 of 30
samples gave no value with the supply-good output held to vdd for the operating point, and 3 of 30
with a second attempt at ngspice's default tolerance added, not none. The residual testbench got
the same hold but was not run again. The coil-swap fault's ac run stopped at ss_cold (timestep too small at the
replica's drain), so that fault was reported as not caught. Faults took 18 minutes and the rows 36
on 8 cores, against the whole CI's 60-minute budget.

| Seen | Cause | Fix |
|---|---|---|
| the 100 uA mean stopped 35 to 40 mV short at ss_hot | the follower's PMOS diode needed 0.78 V of Vsg at 50 uA and left the follower in triode; then the V-to-I amplifier's pair left saturation at 1.0 V of input | diode and copy 24 by 0.3 um, a 3 kohm resistor, amplifier loads 8 by 1 um |
| bandwidth 2.996 GHz at ss_hot | two 15 kohm rppd sense resistors a side | rhigh of a fifth the length: 3.03 GHz; a 7.5 kohm sense then cost 0.1 GHz (2.92), since above 1 GHz the sense loads the output with its resistance, so 15 kohm again |
| the detect comparators did not trip at ss_hot with 100 mV of error | the pair's drains could fall only about 45 mV before the pair left saturation with its inputs at 0.72 to 0.85 V | wider, shorter loads and a 1.5 times sink |
| fast-state offset 27.5 mV sigma, middle 40 mV, over 30 samples at tt; the loop cycled between the detect and the fast state in 18 to 20 of 30 samples | the degenerated pair's 0.375 V of I x R times its loads' 7 % mismatch | a weak-inversion pair without degeneration: 1.5 to 2.7 mV sigma |
| -17 deg at 15 MHz | two mirror poles near 23 and 31 MHz, and the pair's drain 40 mV above its source at 1.2 V | a folded pair with cascodes into the virtual nodes |
| the fold node collapsed | sources of one side current leave the cascode nothing to carry | sources of a whole tail, sinks of half a tail at the outputs |
| 3 deg at 26 MHz at tt, -36 deg at ff_cold | the right-half-plane zero of the fast current through 1 pF into the second stage's 1/gm | 5 kohm in series with each capacitor and half the tail: 71 deg at tt, 73 at ss_hot, 54.6 at ff_cold (10 uA mean, scratch offset-loop runs) |
| wake-up 301 ns at tt | the sources' diode (five 19 um2 gates) and nbias (1.3 pF) woke at 1.75 and 25 uA | smaller sources and the pulls in reset; an 80 uA push overshot nbias by 0.13 V at ss_hot |
| late light caught after about 110 ns | x was 11.5 mV (tt), and the comparator's first-stage output, about 250 fF by estimate, moved slowly at a few mV of overdrive | x resistor 10.5 kohm, 4 um2 loads, a 10 uA tail, 45 fF timers |
| -12 mV left after the fast state at ff_cold, wake-up 178 ns | the standing currents changed with the state (sinks at 0.6 uA against 0.875, from their 0.7 um width) and the common-mode loop took each step | one device for tail, sinks and diode; then the transconductor always on and its outputs steered |
| no correction in the fast state at 1.08 V | NMOS steering switches did not pass a 0.6 V level | transmission gates |
| wake-up 230 ns at ss_cold | the integrators were released at the boosted zero level (0.70 V against 0.63 V) and at the first stage's hold, and started 85 mV below zero, where the V-to-I is off | zero-level push 20 uA, the first stage's hold removed |
| supply rejection 0.68 uA over 30 samples at tt | 12 mV of ripple at the integrator output near 100 MHz through the 400 fF Miller capacitor from a node that follows vdd | 200 fF and 6 kohm: 0.327 uA; a dominant-pole capacitor to vdd removed the ripple but the integrators rang (a 55 mV oscillation at ff_cold) and was taken back |
| supply rejection worse (0.40 uA nominal) | the level-shift PMOS devices' wells tied to their sources | taken back |
| wake-up 120 to 141 ns at the ss corners | without the fast common-mode tail the lower output clipped at zero in the fast state | the tail restored |

### Third pass: common mode on the resistors, the integrators' mirror, operating points

This pass started from commit 6d399bd and ends at commit 4027ffa (branch point for the next pass). Its changes to the block are four. The common-mode
loop now holds the lower of the two V-to-I resistor voltages (`rtp`, `rtn`) at that of a
matched 3 kohm reference resistor carrying 10 uA from `pbias`, in place of the lower
integrator output about 12 mV above the zero level; the followers that read the integrator
outputs are gone. The integrators' first-stage mirror loads are 4 by 1 um in place of 2 by
1 um, and the integrators' reset switches are transmission gates, their PMOS halves on `rst_b`.
Two pairs of instances that shared a name (the V-to-I filter capacitors with the
common-mode followers, the V-to-I resistors with the integrator reset switches) were renamed;
ngspice had accepted them because the kit's devices are subcircuits whose inner names differ,
and a scratch run of one mismatch sample gave the same figures after the renaming.

The testbenches that take an ac or noise analysis after a power-on transient (ac, noise, psrr,
loop, cmloop) now hold the supply at its level for the operating point, and those of the offset
loop (ac, noise, psrr, residual) put 1 Tohm (0.1 Tohm in psrr) from every node to ground
(`rshunt`). The psrr testbench tries source stepping alone first and gmin stepping only at its
second attempt, and the power-on transients of ac, noise and psrr start from every node at 0 V
(`uic`). The
checks of the loop's state after an operating point read the V-to-I resistors (each between 5 mV
and 0.4 V) in place of the integrator outputs against the zero level, which the common-mode loop
no longer holds.

Standing currents, from scratch operating-point runs of the schematic core with the slow state
held, before the mirror loads were widened (sink current at the main TIA's input with no mean, and the idle side's V-to-I follower with
100 uA of mean):

| Corner | Before this pass | This pass |
|---|---|---|
| ss_cold | 29.5 uA; 6.7 uA | 36.8 uA; 11.4 uA |
| ss_hot | 48.4 uA; 14.7 uA | 42.9 uA; 12.0 uA |
| tt | not run | 44.5 uA; 12.1 uA |
| ff_hot | not run | 49.2 uA; 11.6 uA |
| ff_cold | not run | 46.4 uA; 12.5 uA |

Design failures met in this pass:

| Seen | Cause | Fix |
|---|---|---|
| supply rejection 0.570 uA in one mismatch sample at ss_cold, near 90 MHz | the integrators pass about 3 mV of ripple to the V-to-I inputs there, common to both sides; the idle side's follower ran at a few uA (its resistor 11.5 mV up in that sample, against 34 mV nominal), where its loop gain is a third of the busy side's, so the two resistors differed by 0.46 mV | the common-mode loop on the resistors against a matched reference: 0.240 uA in that sample, at most 0.295 uA over samples 1 to 10 at ss_cold (scratch psrr runs) |
| bandwidth 2.964 GHz at ss_hot | the first try raised the common-mode level at the integrator outputs (a 0.3 reference device), which with no mean put about 70 uA of standing current on each TIA input | the matched reference: 3.021 GHz (scratch ac run at ss_hot) |
| bandwidth 2.998 GHz at ss_hot | an 8 uA sink on each mirror diode, tried against the raised level, took back only part of the standing current | taken back |
| supply rejection 0.499 uA in one mismatch sample at ss_hot, near 1 MHz | the integrators' 2 by 1 um mirror loads took 0.72 V of Vsg at ss_hot and left the input pair on that side 77 mV of drain to source, in triode, with 12 mV of offset; the two integrators' outputs then differed by 0.92 mV at 1 MHz | 4 by 1 um loads: 0.160 uA in that sample, 1 mV of offset; 0.284 uA at worst over 30 samples at ss_hot (scratch psrr runs) |
| 3 of 30 mismatch samples at ss_cold without a supply-rejection figure, and 13 to 22 uA in 5 others | gmin stepping failed in every sample at ss_cold; ngspice then fell back to a transient operating point, which ramps the supply from the pwl's 0 V and ends powered down or short of settled; each ac analysis computes its own operating point, so the ripple and transimpedance sweeps stood on different points | the supply held at its level for the operating point, 1 Tohm shunts, with which source stepping converges; source stepping first (4.5 s against 11.5 s a point) |
| the V-to-I amplifier's output 17 mV (tt) to 53 mV (ff_hot) off its input | its mirror side sits a PMOS Vsg below vdd and its output near 0.4 V, so the loads see different drain voltages | not changed: the common-mode loop on the resistors no longer depends on it |
| a 0.5 pF capacitor from each integrator output to vss, tried against the 90 MHz ripple | the ripple rose (0.833 uA in the ss_cold sample) | taken back |
| a 40 uA V-to-I amplifier tail, tried for loop gain | 0.727 uA in the same sample | taken back |
| the level shifters' wells on their sources, with the zero level's well on vdd | 0.248 uA in the same sample, but 63 mV more across each resistor (about 21 uA more per side) | taken back; with the zero level's well on its source too, 1.25 uA |
| capacitors on the slow pair's diode nodes read 0.168 uA in the ss_hot sample | instances added in the middle of the block redraw the mismatch of every later device (the kit draws it per instance, in netlist order); two unconnected capacitors at the same place read the same | scratch comparisons on one sample use size changes, or instances appended at the block's end, where the capacitors changed nothing |
| one mismatch sample at ss_cold (sample 5) without a supply-rejection figure in the whole run at commit 9bf25c4 | with 1 Tohm shunts and source stepping alone, source stepping failed; ngspice's transient fallback then stopped (timestep too small), and an ngspice error voids the run | 0.1 Tohm shunts, with which source stepping converges: 0.224 uA in that sample (its deck run alone) |
| one mismatch sample at ff_hot (sample 17) stopped at 143 ns of the power-on transient, timestep too small at the post-amplifier drain `dn` | the transient started from an operating point at the full supply, since ngspice takes a source's dc value for it, and the ramp's 0 V at the first step collapsed it | the power-on transients of the ac, noise and psrr testbenches start from every node at 0 V (`uic`): 0.192 uA in that sample (its deck run alone) |
| the coil-swap fault's ac run at ss_cold stopped (timestep too small at `dn`), so that fault was not caught | the same collapse at the start of the power-on transient | with `uic`, 2.628 GHz at ss_cold, below the bandwidth row (scratch run on a patched copy) |
| wake-up 223.6 ns at ss_cold, wake after a burst 188.1 ns, and no figure after power-on (offset still drifting 3.07 mV) in the whole run at commit 9bf25c4 | with the wider mirror loads the amplifier in reset sat about 60 mV low, and the NMOS reset switches, 0.5 V of gate over a 0.6 V level at ss_cold, left 0.12 V across them; the integrators left reset 55 mV below zero, where the V-to-I is off, and the loop did nothing for about 40 ns | transmission gates for the integrators' reset switches, their PMOS halves on `rst_b`: 84.5 ns (wake), 84.0 ns (after a burst) and 86.5 ns (after power-on) at ss_cold, 71.0 ns at ss_hot, 66.5 ns at ff_cold (scratch runs) |

Figures of one whole `signoff run signoff/durmast_tia.toml` at commit 4027ffa (extracted core,
schematic loop block; worst over the five corners and, where a row has them, over 30 samples):
30 of 38 rows met; the rows took 2223 s.

| Row | Figure |
|---|---|
| bandwidth, peaking (locked) | 3.022 GHz at ss_hot; 0.371 dB at ff_cold, met |
| noise (locked) | 0.895 uA rms at ff_hot, met (1.019 in the rework's run) |
| supply rejection, nominal and over 30 samples (locked) | 0.274 uA at ss_cold; 0.469 uA at ff_hot (sample 23), every one of 150 samples with a value, met |
| output common mode over 30 samples (locked) | 0.704 V at ss_hot (sample 30), met |
| wake-up, after a burst (locked) | 84.55 ns and 84.05 ns at ss_cold, met |
| wake-up after power-on (locked) | missed: 103.05 ns at ff_hot, 68.05 to 86.55 ns at the other corners |
| powered-down current, active power (locked) | 19.18 uA at ff_hot; 11.35 mW at tt, met |
| PRBS at mid-eye (locked) | no error at any corner; 95.1 % at tt |
| TIA and common-mode loop margins (locked) | 72.4 and 56.6 deg at ff_cold, met |
| offset-loop phase margin | 60.2 deg at ff_cold, met |
| high-pass corner; low-frequency peaking | 0.725 MHz at ff_cold, met; 3.67 dB at ff_cold, missed |
| residual, 10 and 100 uA mean, nominal; slow-state dc gain | 0.119 uA at tt and 0.0056 uA at ff_hot, met; 11771 or more, met |
| residual over 30 samples | 2.96 uA at worst of the samples that gave a value; 7 of 150 gave none (ss_hot, where the transient still stood more than 0.5 mV off the operating point) |
| wrong bits at 0 V, light at en + 1, 60, 300 ns; 72 identical bits; burst pair | none at any corner, met |
| eye about 0 V | 35.7 % at ff_hot, missed; 49.4 % at ss_cold with the light at en + 60 ns |
| start detect in the dark; on the 72-bit runs | never in the dark, met; 2 firings at ff_hot on the runs, missed |
| soft burst after a loud one with `en` held | 34 wrong bits at ff_hot, missed |
| overload recovery | 114.8 to 149.0 ns at ss_cold, tt and ff_cold, missed; no value at ss_hot and ff_hot (bits still wrong at the record's end) |
| supply ripple on the V-to-I resistors | 2.33 to 3.33 mV against 0.2 mV, missed |

At commit 4027ffa the one locked row missed was the wake-up after power-on at ff_hot, 103.05 ns
against 100 ns. A scratch run of the loop's nodes in that case (power-on, `en` 500 ns after the
ramp, 10 uA of mean) shows the cause: the integrators leave reset at the zero level, where at
ff_hot the V-to-I resistors stand at about 0.18 V (about 60 uA a side), and within 10 ns the
common-mode loop drives both outputs about 240 mV below the zero level, to where the resistors
carry about 25 mV; the difference that acquires the 10 uA mean has built only to 3 to 5 mV
across the resistors when the fast state ends, and the output stands 8 to 10 mV off for another
40 ns. At ff_hot the V-to-I amplifier's output sits at 0.42 V, near its pair's tail, and its inputs stand
53 mV apart (scratch operating-point run with no mean), so the resistor voltage at the zero level
is far above the common-mode loop's 30 mV, and the distance the integrators travel after reset is
largest there. Five attempts on a copy of the project, each run by the wake-after-power-on
testbench at ff_hot:

| Attempt | Wake-up after power-on at ff_hot |
|---|---|
| the zero level's push in reset halved to 10 uA | 102.55 ns |
| the V-to-I amplifier's pair 1 um long in place of 0.5 um | 111.05 ns; its inputs then stood 126 mV apart at ff_hot |
| fast-state timer 89 fF in place of 70 fF | 113.05 ns, and 102.05 ns at ss_cold |
| fast-state timer 59.5 fF | 112.55 ns |
| the level shifters 2 um wide and the zero level's replica 8 um, in place of 4 and 16 um, so that the amplifier's inputs sit a step higher | 82.55 ns; 65.55 to 86.55 ns at the five corners |

Scratch runs of the fifth on the same copy: wake-up 73.05 ns at ss_cold, bandwidth 3.019 GHz at
ss_hot, supply rejection 0.430 uA at worst over 30 samples at ff_hot (0.469 before), and no
change in the own rows that missed at ff_hot (2 start-detect firings on the 72-bit runs, 36 wrong
bits in the held pair, against 34). The fifth is in the product from commit 2e14fb4. A zero level that is a
replica of the whole V-to-I at the common-mode loop's reference current, so that the integrators
leave reset where they will work at every corner, remains the better fix and was not built.

The whole run at 4027ffa caught 7 of 7 faults (817 s, the coil-swap fault's ac run at ss_cold included),
and took 3041 s in all on 8 cores, with scratch runs of single testbenches beside it for part of
that time.

## Behavioural model

The model in `model/` computes the receiver's response from block parameters. The main TIA
is the two-node shunt-feedback stage (gm, Go, Rf, Cin, Cout and Cgd, with the photodiode's
150 fF and 20 ohm on its input), so its input resistance is (Rf + 1/Go)/(1 + A). The pair's
transconductance, less the feedforward of its gate-drain capacitance, drives the bridged-
shunt-series network of equation (5) of "Bandwidth Extension Techniques for CMOS
Amplifiers" (Section III), written with the drain node's conductance and each coil's series
loss. The coils' port capacitances, the limiting stage's input and the wiring fall into the
fitted C1, CB and C2.

The `model` testbench fits these at each corner from ac runs of the whole macro on the
extracted core, with test currents into the TIA's input and output and alterable shorts on
the nodes that isolate one block: the TIA's two-port, the pair into shorted drains, the
drain node with the shunt and series branches shorted at their far ends, and the bridge and
output nodes with the drains shorted. The coils are read from the top-level netlist by the
nets at their ends and fitted from a run of the coil cell alone. Noise densities come from
`.noise` runs with the nodes shorted and the sources grouped by the nets each device
touches. The same testbench runs the whole receiver's ac response and prints both bandwidths.

| Corner | Model (GHz) | Transistors (GHz) | Error | Model peaking (dB) | Transistors (dB) | Model noise (uA rms) |
|---|---|---|---|---|---|---|
| tt | 3.794 | 3.801 | 0.17 % | 0.02 | 0.21 | 0.66 |
| ss_cold | 3.465 | 3.467 | 0.06 % | 0.00 | 0.09 | 0.53 |
| ss_hot | 3.316 | 3.295 | 0.64 % | 0.00 | 0.04 | 0.67 |
| ff_hot | 4.060 | 4.078 | 0.44 % | 0.10 | 0.36 | 0.81 |
| ff_cold | 4.100 | 4.131 | 0.75 % | 0.29 | 0.66 | 0.63 |

These come from `make sensitivity`, which runs the `model` testbench at the five corners on
the extracted core, and the signoff run in `.ci/run` gave the same figures. The model's noise is within 3 % of the `noise` testbench at every
corner. Its peaking is a third to a half of the transistors' at the fast corners, so the peaked corner of the real
network is less damped than the fitted elements make it. The supply term reads 0.065 to
0.071 uA against 0.040 to 0.106 uA from the `psrr` testbench, because it carries the
held-node supply currents of each TIA through the TIA equations and leaves out the path
through the tail and the pair's asymmetry in the drawn core. The offset term reads 3.5 to
4.3 uA against 3.1 to 3.7 uA from the mismatch runs. It takes one draw per side over the
total area and leaves out the length terms. Bias noise reaches both TIAs through `vbp`
alike and cancels in the difference, so the model leaves it out.

Swapping L1 and L2 (`tests/faults/coil_swap.patch`) takes the transistors at tt to
3.12 GHz and the model to 3.05 GHz, and at ss_hot to 2.59 and 2.53 GHz (scratch runs of the
`model` testbench on a patched copy). The faults `coil_swap_transistors` and
`coil_swap_model` hold the bandwidth row and the own row `model_bandwidth` to that.

### Model attempts

1. Constant elements fitted to the TIA's two-port from 0.3 to 2 GHz gave 3.97 GHz at tt
   against 3.80 GHz (4.4 %). The TIA alone read 3.28 GHz against 2.99 GHz with the measured
   two-port. The real part of the TIA's output admittance rose from 3.04 mS at 1 GHz to
   4.45 mS at 3.3 GHz. These figures are from scratch fits at tt on the block runs of the
   `model` testbench, not kept.
2. The rise is the pair's gate-drain capacitance of 46 fF times the gain to its drain,
   which the peaking network shapes. With that Miller term taken out of the fit and
   computed from the network, the TIA's own conductance and capacitance stay flat (3.04 mS,
   180 fF) and the model reads 3.794 GHz at tt (0.17 %, signoff run).

### The offset loop in the model

The loop block's transfer from the sense inputs to the sink gates is measured in place with
the loop closed at dc, by series sources between each output and its sense input, and fitted
as A0 / ((1 + s/w0)(1 + s/wp)). The sinks' transconductance comes from the same run's
operating point. Runs of the model testbench at the five corners on the committed netlists,
before the clean-clone run:

| Corner | f_low, model | f_low, transistors (the model's own whole-receiver run) | Loop dc gain with the mean | Leftover of the 10 uA mean |
|---|---|---|---|---|
| tt | 0.309 MHz | 0.303 MHz | 31 | 0.31 uA |
| ss_cold | 0.070 MHz | 0.067 MHz | 12.8 | 0.72 uA |
| ss_hot | 0.135 MHz | 0.132 MHz | 15.2 | 0.62 uA |
| ff_cold | 2.69 MHz | 2.68 MHz | 214 | 0.05 uA |
| ff_hot | 3.34 MHz | 3.31 MHz | 68 | 0.14 uA |

The loop's dc gain A0 gs Z(0) with the mean applied is only 13 to 31 at tt and the slow corners,
which leaves 0.3 to 0.7 uA of the mean uncorrected, most of the residual that the
residual testbench reads at ss_cold (0.995 uA). The mismatch term at tt is a sigma of
0.46 uA. The model's supply term fell from about 0.1 to 0.016 uA once the loop was wired,
because its block run holds the TIA nodes with the loop acting at low frequency; it stays an
estimate.

The first fit took 100 Hz to 3 MHz and failed at ss_cold, where a second pole above the
sense pole brings the phase past -180 degrees by 3 MHz (worst log error 0.62 against the
0.3 allowed). The band now ends where the lag passes 150 degrees.

## Design failures

### TIA open-loop gain stuck near 5

With the planned RD of 350 ohm carrying all of M1's current, the drop on RD bounded A at
about 5 at ss_hot, so the input pole (Rf + RD)/(1 + A) stayed low. A PMOS source on `vbp`
took over most of M1's current (2.9 mA of 3.3 mA at tt since the margin resizing), and RD was raised to about 1.19 kohm, which
kept A between 6.5 and 9 over the corners in scratch runs of the TIA block with the
photodiode and a post-amplifier load. Those runs were made with the first, wider
post-amplifier and were not repeated. With the larger M1 and source of the margin
resizing below, the `loop` testbench gives 17.9 dB at ss_bcs and 21.8 dB at ff_wcs
(signoff sim at each corner).

### TIA header leakage in power-down

A minimum-length header PMOS leaked too much at ff_hot. The header is 0.3 um long, which
kept its leakage below 100 nA per TIA at ff_hot in a scratch run of the TIA block, which
was not repeated. The powered-down current of the macro is 1.9 to
3.2 uA over the corners (signoff run).

### Receiver bandwidth of 2.3 to 2.9 GHz

The first post-amplifier pair (140 um a side) loaded the TIA outputs with its gate and
Miller capacitance, so the TIA's output pole set the receiver's corner at 2.27 GHz at ss_hot
and 2.91 GHz at best (signoff run). Scratch runs at tt compared pair widths: 140 um gave
2.61 GHz and 64.9 dBohm, 105 um 3.03 GHz and 64.3 dBohm, 70 um 3.68 GHz and 63.4 dBohm.
The pair was narrowed to 70 um a side and the peaking network retuned. The
transimpedance fell by about 1.5 dB and was 61.9 dBohm at its worst (ff_hot, signoff run).
The margin resizing below narrowed the pair again to 60 um a side.

### Post-amplifier tail node below 0.2 V

The plan asks for at least 0.2 V on the tail node so that ripple at the TIA outputs turns
into little tail current. It is 0.14 V at tt with the first pair and 0.086 V with the
narrower pair (ac testbench, `tail_v`), because the narrower pair needs more gate-source
voltage. This is not fixed. The tail node is set by the TIA output level (Vgs of M1,
0.63 V at tt) less the pair's Vgs, and the wider M1 of the margin resizing lowered the
first, so it is still 0.078 V at ss_bcs and 0.096 V at tt (ac testbench, `tail_v`). Raising
it needs a narrower M1 or a wider pair, which cost bandwidth at ss_hot. The supply-rejection
rows are met with margin, 0.079 uA at ss_hot and 0.125 uA worst of 30 mismatch samples
(psrr testbench, signoff sim at ss_hot with 30 samples), against 0.5 uA.

### Noise shares lost on the flat extraction

The noise testbench groups each device's share by its instance path. The extraction is
flat and numbers its devices, so on the drawn core 99 % of the noise fell under "other".
`meas/noise.py` now reads the run's core netlist and gives each extracted device to a block
by the nets it touches (the dummy network's, the post-amplifier's outputs and internal
nets, then each TIA's input, feedback return and output). At tt it gives 42.9 % main TIA,
43.5 % replica, 10.9 % post-amplifier and 1.2 % dummy network (signoff sim of the noise
testbench at tt on the committed netlists).

### Supply rejection at tt read as not measured

On the schematic the nominal psrr run at tt is exactly symmetric, and its 0.00047 uA looked
to signoff like a figure missing its unit's prefix, so the row was not judged there. The
testbench lists `in_ua_pk` as printed as is (`as_printed`). With the drawn core the
nominal figure at tt is 0.043 uA.

### Tail probe only on the extraction

On the extracted core the post-amplifier's tail node is named `xpost_tail`, and the `ac`
testbench probes it by that name. A `--schematic` run of `ac` stops on the missing vector,
and no other testbench probes inside the core.

### Supply-good detector never tripped

The first detector compared a divider tap against a stack of eight long NMOS devices and
never released `bad` at any corner (DC sweep of the startup block from 0.5 to 1.4 V at tt,
ss_cold and ff_hot). It was replaced by a long NMOS (0.5 um by 20 um) on a tap at half the
supply, pulled up by 2 Mohm. Rising trip points are 0.67 to 0.96 V and falling ones 0.61 to
0.82 V over the five corners (scratch ramp runs of the startup block alone).

### Timer left at mid-supply in power-down

At ff_hot a short reset PMOS leaked enough into the timer resistor to hold the timer node
near 0.59 V, where the Schmitt trigger draws crossbar current for good. The reset PMOS is
now 1 um long, and once the timer expires an NMOS pulls the timer node to `vss`. The
startup block draws 0.8 to 2.8 uA at 1.4 V (scratch ramp runs).

### `pre` still high in the supply testbench

With a 1.35 Mohm timer, `pre` was still asserted 6.2 us after power-on, in the supply
testbench's powered-down window, so the operating-point check stopped the run. The timer
resistor is now 0.98 Mohm. `pre` falls 5.9 us (ff_cold) to 8.4 us (ss_hot) after
supply-good on a 100 ns ramp (scratch run of the supply testbench with a measure of the
`pre` edge added, at tt, ss_cold, ss_hot, ff_hot and ff_cold). The supply and startup
testbenches judge their final states after 9 us, and each checks that `pre` has fallen
before it prints a figure. The margin at ss_hot is 0.4 us.

### Noise testbench saved no noise data

The `save` list of the operating-point transient also restricted `.noise`, which then
aborted. The deck clears the list (`delete all`) before the noise analysis.

### Planted dummy fault stopped the operating point

The first patch for the missing dummy network left its far end floating, so the operating
point failed and no figure was printed, which is no catch. The patch now removes the
instance, and the supply-rejection row reads 0.77 uA at tt.

### Loop testbenches kept the old coils

After the retune the `loop` and `cmloop` decks, which rebuilt the macro's wiring around
their probes, still carried 4 nH and 2 nH. A wiring test caught it, and the decks were
corrected. Since then the core brings each TIA's feedback return out as a pin, and
`cells/durmast_tia.spice` holds the macro once, as `durmast_tia_open` with the two feedback
returns and the trim gate as ports, closed by `durmast_tia`. The stability testbenches open
`durmast_tia_open` at those ports, so no testbench repeats the wiring, and
`tests/test_bench_wiring.py` checks that no deck instantiates a block of the macro.

### Common-mode loop weak at ss_hot

With the 70 um pair the trim NMOS needed `vtrim` near 0.79 V, which left the OTA's PMOS
output 0.29 V of headroom at 1.08 V. At ss_hot the loop gain fell to 10 dB and its unity-gain
frequency to 9 MHz, and the output common mode sat 13 mV above the reference. The trim NMOS
was widened from 40 to 60 um, which brings `vtrim` to 0.71 to 0.77 V. The loop now has
18 dB and 13 MHz at ss_hot and 49 MHz at ff_cold (cmloop testbench, `make sim`). The
margin resizing moved the output level of the TIAs down and again raised `vtrim` to
0.79 V at ss_bcs. The trim NMOS is now 88 um, which keeps `vtrim` between 0.52 and 0.69 V
over the corners and crossings (ac testbench). The loop has 25 dB and 21.6 MHz at ss_hot,
19.6 MHz at ss_bcs and 69 MHz with 60 degrees at ff_cold (cmloop testbench, signoff sim at
each corner). The wake-up time is 38 ns at ss_hot.

### Device noise totals over a linear sweep

The model's block noise runs integrate over 90 to 110 MHz with a linear sweep. There the
per-device totals of ngspice's noise summary were about twice the sum of each device's own
sources, while the sources added up to the total output noise. An rppd segment's body
thermal noise alone matched 4kT/R. The model groups the sources, not the device totals,
and stops if they do not add up to the total within 1 %.

### Shorts on a port net under the wrong name

A shorting branch placed on `xdut.xopen.xcore.rin` made a new floating node, because a
subcircuit's port takes the name of the net it is joined to (`xdut.rin`). The operating
point failed with a singular matrix. The model names the replica's input `xdut.rin`.

### Noise analysis with a silent input source

The first block noise runs named a test source with zero ac magnitude as their input, and
ngspice made no noise plots. Each noise run now drives its shorted output node with the
source it names.

### A long run's droop read as ISI

The first definition of the long-run droop compared each bit of the run with the mean level of the same bit over
the PRBS, and read 13.8 % at tt on the schematic before the loop was wired, where the loop could not droop at all.
That figure was the intersymbol interference between the PRBS and a settled run. The droop is taken along the run
itself, from its fifth bit to its last.

### Second burst left dark

The first loud-then-soft testbench ended its PRBS include at 171 ns, so the second burst had no light and its bits
were all judged as zeros. The include holds 1400 bits.

### Large-error state that the loop block could not hold

The first large-error state of the offset-loop testbench drew 5 uA from `ocp` and pushed 5 uA into `ocn`. Nothing
in the loop block can sink current from `ocn` beyond its pull, so the output common mode fell to 0.54 V and `vtrim`
to 0.02 V, and the testbench printed no figure. The current is drawn from `ocp` alone.

### Phase margin read past 180 degrees

The TIA loops' margin script does not wrap the margin, and read the offset loop's large-error state as 341.9 and
321.7 degrees, a false pass, because that loop's phase leads to +160 degrees at its crossover. The offset-loop
testbench has its own script, which brings each margin into (-180, 180], so the same records read -18.1 and -38.3
degrees. A transient of that state on the first cut of the loop block never settled: the output cycled between
17 and 35 mV at about 3 MHz, so the negative margin was real.

### Run folders named in another order

signoff names a run folder by its parameters sorted by name, with plain numbers written as floats
(`tt_gap_0.0_loud_first_1.0`). The first table readers expected the order given on the command line and integer
spellings, and found no runs. The reader follows signoff's spelling.

### Phase parameter not seen as used

signoff's check that a deck uses an `--at` parameter read `{light - prbs_phase * 200p}` as ending at the first
space and refused the phase sweep. The expression is written without spaces.

### TIA loop gain below one at the sweep's start

With the offset loop wired, the TIA loop testbench gave no figure at ff_hot and ff_cold: the offset loop, which
stays closed while the TIA loops are broken, takes over the loop gain below its own crossover (2.6 and 4.8 MHz there
on the loop block's first state), so the measured gain at 1 MHz was below one, and the records showed the offset
loop's resonance near 10 to 18 MHz. The sweep starts at 30 MHz, well below the TIA loops' crossover near 2 GHz, and
reads 72.3 and 74.0 degrees there.

### Residual offset run long enough to be slow

The residual testbench first took the transimpedance from a 100 MHz tone through a 5 us transient, which held the
step to 0.5 ns and took 82 s a run, 205 CPU minutes over the 150 runs of its mismatch row. The tone is gone: the
transimpedance comes from an ac run about the settled operating point, which must match the transient's last window
within 5 mV of common mode and 0.5 mV of difference. A run takes about 8 s and gives the same figures at tt (0.525 uA).

### Supply rejection over the mismatch run at its limit with the loop

The clean-clone signoff run with the loop wired read 0.502 uA for the worst of the 30 samples at
ss_cold, over the 0.5 uA of the locked row (0.13 uA before the loop), with the worst at 1 GHz and
rising with frequency. Above the zero, each sink gate sits behind the 15 kohm zero resistor, so
the ripple that the PMOS drains of the fast push and the start circuit couple onto `ocp` and
`ocn` stays there, and the sinks, whose currents differ once the loop has cancelled the offset,
turn it into unequal input currents. A 100 fF capacitor straight on each sink gate shunts it:
0.191 uA worst of 30 at ss_cold (signoff sim of psrr with 30 samples), with the wake-up at 47.5
to 90.1 ns over the five corners.

### Offset-loop phase margin lost to the sink-gate capacitors

The signoff run of the commit with the 100 fF sink-gate capacitors (the project's CI on b08e132)
read offset_loop_stability 41.7 degrees at ss_cold, against 45, in the large-error state, where
the loop crosses at 20.5 MHz. With the 15 kohm zero resistor each capacitor puts a pole at
1/(2 pi 15 kohm 100 fF) = 106 MHz, which takes about 11 degrees at the crossing. The
capacitors are halved to 50 fF: the pole moves to about 210 MHz. From signoff sim runs on the
schematic of the loop block: olloop at ss_cold 46.5 degrees (crossing 21.3 MHz), 60.0 degrees
or more at the other four corners; psrr at ss_cold over 30 samples 0.260 uA worst (the hand
estimate from the two earlier runs, with about 62 fF already on each gate, was 0.28 uA); wake
46.6 to 88.0 ns and wake_poweron 46.6 to 89.6 ns over the five corners. The 46.5 degrees left
little margin; the zero resistor was then cut to 10 kohm for the loud bursts (next note), which
moves this pole to about 320 MHz and gives 73.3 degrees at ss_cold.

### Loud bursts that limit-cycle the offset loop

The first full run of the loud and soft burst pairs (`make bursts`, on the commit with the 50 fF
sink-gate capacitors) found a 200 uA peak-to-peak burst not acquired within 100 ns at tt, ss_cold
and ff_cold, even after a 20 ns `en` gap that resets the loop: 43, 76 and 120 bits wrong at 0 V,
with the eye closed at mid-eye too. ss_hot and ff_hot had none. The pair row's own case, 200 then
20 uA with no gap, gave 58, 33 and no figure at all (no sampling delay with a positive swing) at
tt, ss_cold and ff_cold. The earlier single runs of that case (1, 15 and 119 wrong) were made on an
earlier state of the loop block. A run at tt with the integrator's nodes saved (scratch run,
schematic of the loop block) shows the cause: the loop limit-cycles with a period of about 30 ns,
`ocp` swinging between 0.13 and 0.74 V and the two fast paths taking turns at full current. With
the 100 uA mean the main sink's transconductance is several times that of the 5 uA large-error
state in which offset_loop_stability is judged, and the fast pairs are driven past their linear
range, so they act as a relay. Each reversal of up to 40 uA of push steps the sink gate by the push
times the zero resistor, 0.6 V with 15 kohm, before the capacitor moves at all. The same pair with
the 100 fF capacitors of the commit before gave 66 wrong at tt, so the capacitors did not cause it.

Attempts, each a `signoff sim pair` run of the 20-then-200 uA case on a scratch copy:

1. Zero resistor 10 kohm (l = 39 um): tt and ss_cold acquire with no wrong bit, with no gap and
   after 20 ns (tt: eye about 0 V 43.1 % after the gap; ss_cold 29.0 % with no gap). ff_cold still
   fails, 114 wrong, limit-cycling with a period of about 25 ns and `ocp` between 0.27 and 0.78 V.
   The phase margin rises at every corner (ss_cold 73.3, ff_cold 57.6 degrees), the wake-up is 47.6
   to 91.6 ns, and the supply rejection over 30 samples at ss_cold 0.264 uA. Kept.
2. 7.5 and 5 kohm: ff_cold 89 and 70 wrong for the loud second burst, 128 and 134 for the soft one
   after the loud one, and the small-error margin at ff_cold falls to 54.7 and 47.8 degrees.
3. 10 kohm with the fast pairs' sense resistors halved to 25 kohm, so the relay reverses sooner:
   ff_cold 91 and 131 wrong.
4. 10 kohm with the fast tails halved to 10 uA, so each reversal is half as large: ff_cold 26 and 125
   wrong, and slower acquisition at ss_hot, where the wake-up is already 91.6 ns.

ff_cold stays a miss of the burst_pair row, listed in `signoff/pending`. What is left untried is a
fast path that stays linear over the loud burst's error, with a tail that scales with the error up
to a bound, or degeneration of the sinks, which caps their transconductance at 100 uA; the second
changes the drawn core.

### Core testbench without the loop block

The first clean-clone run with the loop wired stopped in `signoff/core.toml`: its testbench
includes the bias and start-up cells by hand, and the top level now also instantiates `ocl`,
so ngspice found no subcircuit for it. The testbench includes `cells/ocl.spice` as well.

### Sweep tables that stopped on one failed run

The first full runs of `make startup-mean` and `make bursts` wrote no table. In the start-up
sweep, ngspice stopped one of the 93 runs (tt, mismatch sample 23, the 10 us ramp) with
"timestep too small" at node `top` of the main TIA at 14.56 us, as the pre-charge hold ended;
a rerun of the same deck with the nodes saved stopped at the same time, with every saved node
still and `pre` at 1.2 V just before it. The sweep on the final loop block stopped another sample
in the same way at the same node (ff_hot, sample 26, at 6.34 us, again as the hold ends); that one
is listed in `doc/startup_mean.md`, and the cause, a numerical one or a fast event at the end of
the hold, is not found. In the burst pairs, the eye script found no sampling
delay with a positive swing at ff_cold, where the loop limit-cycles, and printed no figure. Both
generators stopped at the first run without a figure, so the 92 and 28 other runs were not
recorded. A run that ngspice stopped (no post-script log, and the deck's log names the stop) or
whose post script printed its own error and no figure is now a failed run: the start-up table
counts it in its cell and lists it with its reason, and the pairs table shows "no figure,
missed" and ranks it harder than any count. A log that is missing or garbled in any other way
still stops the table (`tests/test_sweeps.py`).

### Burst testbench default behind its record

With the loop, the longest wake-up of the recorded enable gaps and pulses is no longer after the
5 ns gap (42 ns at ss_hot) but after the 1000 ns gap (90 ns at ss_hot), which the loop acquires
from reset like a first wake-up. The testbench's default is now that gap, as the row says, and a
test checks the default against `doc/bursts.md`.
