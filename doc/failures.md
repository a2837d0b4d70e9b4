# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

## 1 Comparator switches wired with source and gate swapped

The first comparator netlist decided at random in a scratch transient at tt. Several switch lines had been written
in the order drain, source, gate, while the kit's subcircuit takes drain, gate, source, bulk. Every switch line was
rewritten in the kit's order, and the decisions at +0.2 V, -0.4 mV, -0.2 V and +0.4 mV then came out right at tt, slow
and fast (scratch run with ideal phases).

## 2 Crowbar current in the decision detectors

The level detectors that set the output latch drew tens of microamperes while the gain-stage outputs rested near mid
supply, because their inverters sat at their switching point outside the latch phase. Each detector is now gated by
LATCH, precharged high or discharged outside the latch phase, so it conducts only while the latch regenerates.

## 3 Top plates drifting in the offset bench

The first comparator_offset bench held the top plates at VCM through 10 MOhm. After nine full-scale steps the plates
had drifted by about 4.5 mV each, so the printed threshold moved with the history by several mV. The cause was the
bench, not the comparator: 10 MOhm with 6.5 pF is 65 us, and a plate 0.39 V away from VCM for 0.8 us moves by 5 mV. A
1 TOhm hold then left the plates at the mercy of junction leakage in the operating point (0.79 V instead of 0.55 V).
The bench now samples the plates from a 0.55 V source through 200 Ohm and a transmission gate driven by TRK, as the
converter does, and the history memory at tt dropped to about 0.2 mV.

## 4 Search state lost between transient runs

The offset search kept its bracket in ngspice vectors. Each tran run makes a new plot, and the vectors of the old plot
were no longer in scope, so the second run's comparisons failed. The search now keeps its state in control-language
variables, which outlive plots.

## 5 Noise integrated as a power

comparator_noise first printed 3.9 mV at tt. ngspice gives onoise_total in V rms, and the bench took its square root
again. With that fixed the tt figure is 0.15 mV.

## 6 Gain-stage input pulled off by gate leakage in the noise bench

In the preamplification state the gain-stage inputs float, and the noise bench held them at their autozero level
through 1 TOhm. About 0.7 pA of gate and junction leakage moved them by 0.7 V, the gain stage saturated and its gain
fell to 14. The hold is now 1 GOhm, whose noise lies below a few kHz, and the noise is integrated from 10 kHz.

## 7 Phase generator could not tell idle from the end of sampling

With SAMPLE ending at the falling edge of clock 1 and CONV starting at the rising edge of clock 2, the half clock
between them looked like idle to phase_gen, which would have closed the feedback switches again. phase_gen now keeps
a hold latch, set by SAMPLE and cleared by CONV or PD, so that the half clock reads as hold and only the end of CONV
starts the next sampling phase.

## 8 Offset history memory at fast

comparator_offset at fast (scratch run with stand-in phases, no mismatch) first gave thresholds of +6.5 mV after nine
+FS decisions and -6.6 mV after nine -FS decisions. Two leaks followed the residue's sign. A saturated preamplifier
pulled one gain-stage input to about 0 V, so the open NMOS of its feedback T-switch conducted 5 nA from VCM into Cof.
And the isolation NMOS, with its gate at VDD and a top plate at 0.16 V, tunnelled about 6 nA into that plate.

Attempt 1 added an NMOS diode pair across the preamplifier outputs, which keeps the gain-stage inputs above 0.15 V, and
cut the isolation NMOS from 4u/0.5u to 1.2u/0.3u. The memory at fast fell to +0.47 mV and -0.54 mV (printed bound
-0.64 mV), and to 0.05 mV at tt. The remaining part is mostly the isolation gate leak (0.31 mV at the top plates).
Because the printed bound takes the sign of the worse history, a memory of this size still spreads the 20-seed
figure by about its own amount, so the row at fast is expected to miss until the leak is symmetric. A boosted
isolation gate, whose gate-source voltage and leak are then equal on both plates, is the next attempt.

Attempt 2 cut the isolation NMOS further, to 0.5u/0.13u, to shrink its gate leak. In a 20-sample mismatch run at fast
(signoff sim, comparator_offset, fast) the thresholds were still -0.5 mV to -0.93 mV and +0.52 mV to +0.80 mV, a
3-sigma figure of about 2.1 mV from the 15 samples that had finished, and two samples stopped with a time step too
small on the bias current node. The memory barely moved, so the isolation leak is not its main part, and the change
was not kept. The row at fast stays pending.

## 9 Converter bowed by the sampling pedestal

The first whole-converter run at tt (stand-in phase generator, scratch) gave codes 19, 159, 299, 441, 582, 724, 864 and
1004, an S-shaped error of 1.14 LSB from the best-fit line. A two-switch scratch run traced it to the bootstrapped
switch. At turn-off BOTTOM falls about 1 ns before GATE, so the input device, still boosted, drained up to 0.2 mA from
IN, and the open switch passed part of it from the top plate. The loss was 1.6 to 4.4 mV with a hump in the middle of
the range. The input device went from 0.5u/0.13u to 0.3u/2u, which cut the differential error to 0.17 mV.

## 10 Converter bench over its CPU budget

The first converter run in signoff at tt stopped at its 20-minute time-out. A scratch run of the first of the eight
slots (2.9 us, ngspice at tt) took 284 s of CPU. The cost is the PSP model: about 7 us per transistor per Newton
iteration for some 470 transistors, against 0.35 us for each of the 2062 MIM capacitors, and about 62 000 iterations
a slot, as every edge of a bit cycle pulls the step down to tens of picoseconds. A third of the transistors are the
34 kit output drivers of the logic.

Attempt 1 let the co-simulation bridges drive the macro directly, with 0.1 ns ramps, in place of the kit drivers,
made DACN with a 30 ps digital inverter, capped the time step at 5 ns and integrated with the trapezoidal rule. The
first slot then took 167 s. But six of seven whole runs of this netlist (trapezoidal or gear, a 0.5 ns or 5 ns
step cap, trtol 1, 3 or 7) stopped with a time step too small, 0.3 to 0.5 ns into a rising clock edge, somewhere
between 1.6 us and 20.1 us, and no node was named. A 45 s repeat of the stop at 1.6 us showed only the clock moving.
The one run that finished (gear, 5 ns cap, the trtol of 1 that XSPICE sets) gave the same codes in 24 minutes. The
cause of the stops was not found, and the change was not kept.

The bench keeps the kit drivers, gear and the default step. A whole run at tt (signoff sim, converter, tt) then
finished in 20 minutes of one thread, with an error of 0.452 LSB from the best-fit line. That is above the
architecture's 15 CPU minutes, so the time-out of the bench is 45 minutes, and the CPU budget stays unmet.

Two more settings were run at slow after the cap of entry 26 (commit 14f2721, the deck that `signoff sim` wrote, run
directly in ngspice on one thread). The trapezoidal rule took 18.0 CPU minutes and a 0.5 ns cap with gear 19.1, each with the codes
of the bench's own run (19 to 1004), and both together stopped at 20.7 us. The bench keeps gear and the 0.25 ns cap,
and the budget of 15 CPU minutes stays unmet after three attempts.

## 11 Offset samples lost on the bias node

In the first whole sign-off run, 7 of the 60 comparator_offset samples (three at tt, four at slow) gave no figure.
ngspice stopped with a time step too small on the diode node of the bench's PMOS current mirror, either in the
operating point, where that node went to NaN, or in the transient. A 1 pF capacitor and a starting guess on the node
let the two tt samples that were tried finish, but another slow sample then stopped in the transient. The bench now
takes its 10 uA from a smooth behavioural source with its compliance at VDD, and the runs that still stop are
repeated (see entry 13). In the next run at tt (signoff sim, comparator_offset, tt) three samples stopped once or
more and every one was repeated to a figure. signoff still counts a run whose log shows a stop as giving no figure,
so six of the 60 runs of the next sign-off run were counted so, and the row is open on that count too.

## 12 Offset at slow far above its limit

The same run printed -61.8 mV, +33.7 mV and -29.8 mV for three slow samples. At zero input the gain stage was
saturated at the latch edge (YP 1.01 V, YN 0.08 V), so the interpolated threshold was meaningless and the bracket
between zero and the first opposite decision was tens of millivolts wide. The bench now halves a bracket wider than
0.2 mV with real decisions and prints its far bound. With that, the slow samples that finished in the next two runs
(signoff sim, comparator_offset, slow, both stopped early) still lay between -4.0 mV and +4.2 mV, so the offset
storage leaves several millivolts at slow (1.08 V, -40 C). The cause was later found in the bench itself (entry
15).

## 13 Runs stopped at clock edges

Whole runs stop now and then with a time step too small, always 0.3 to 0.5 ns into a 1 ns clock edge, as CLK nears
mid-supply. The kit-driver converter netlist stopped so at fast, during the fourth conversion, after passing at tt
and slow. In the offset bench the stops come in about one clock edge of a thousand, and ngspice names the bias pin.
Short repeats of two stops (the converter at 1.6 us in a scratch variant, and offset sample 5 at tt on its first
clock edge) showed nothing moving but CLK at the last accepted point. More Newton iterations and the other matrix
solver failed at the same point. A decoupling capacitor on the bias lines or the pin, or an ideal resistor for the
pin switch or for the delay resistors of phase_gen, let the edge pass. But where the step sequences were compared,
such a change had already moved them long before the edge, and a sharper clock only moved the stop elsewhere. So no
cause was found.

The offset bench now repeats a run that stops early, with a smaller step cap, which takes another path through the
same edge. The converter cannot do that inside one ngspice process. A second transient after a stopped one gave a
logic state unlike that of a clean run, most likely because the co-simulated logic does not start again from time
zero. Its row at fast stays pending.

## 14 Noise bench lost its preamplifier at ss, 105 C and 1.08 V

The first run of the blocks' shortest benches beyond the sign-off corners (`make crossings` at commit 66e82ce)
printed a noise of 3.68 mV and a preamplifier gain of 0.25 at ss, 1.08 V, 105 C with wcs passives. The operating
point of the preamplification state showed both preamplifier inputs at 0.94 V and the tail node at 0.56 V, so the
pair was in triode. The cause was the bench. It held the floating top plates at VCM through 1 TOhm, and about
0.4 pA of junction leakage from the isolation PMOS pulled them 0.39 V up. The hold is now 1 GOhm, whose pole with
the 6.5 pF plate lies far below the 10 kHz start of the integration. The same crossing then gave 0.216 mV, and the
seven corners of `signoff sim mk/crossings.toml comparator_noise` (schematic) lay between 0.135 and 0.250 mV.

## 15 Offset bench measured its own sampling gate at slow

A transient of the landed offset bench at slow (seeds 2 and 3, history all high, zero test input) ended sampling
with the plates' common mode still falling from 0.596 V to 0.576 V and their differential at -3.85 mV and +3.78 mV.
The bench tracked the plates through a transmission gate of 0.13 um devices, which is nearly off at ss, 1.08 V and
-40 C. The preamplifier then amplified that error as offset, so entry 12 described the bench and not the
comparator. The bench now samples through the macro's own bootstrap_switch pair, driven by TRK and TRK_B from
phase_gen, and prints the plates' error at the sampling instant (sample_error_mv). The bench input stays at zero, and the
bottom plates put on the first residue 20 ns after SAMPLE falls, once the sampling switches are open and the
isolation switches closed. Sampling 0.78 V at the input instead left the plates' own parasitic of about 10 fF charged
to the input, which moved the tenth residue by -1.25 mV at tt, a gain term of the converter and not an offset. In 20 mismatch samples at slow
(`signoff sim signoff/adc.toml comparator_offset --corner tt,slow,fast`, schematic, commit 186cdab) that error stayed
within 0.020 mV, and the thresholds lay between -0.19 and +0.16 mV.

## 16 History memory at fast from the open feedback switches

Nine full-scale residues moved the fast thresholds into two groups near +-0.7 mV. The bench now uses the histories of
real conversions (all high and all low from 0.78 V between the plates, alternating from 0.26 V, halving every
cycle), which left a drift of 0.230 mV between the all-high and all-low thresholds at fast without mismatch. One run
for each leak, with that mechanism switched off (gate current by swigate = 0, subthreshold by a 0.3 V threshold
shift), gave the shares below.

| Leak | Share of the 0.230 mV |
|---|---|
| open feedback T-switches, subthreshold, fed by the coupled preamplifier step (XN at 0.10 V) | 0.074 mV |
| gain-stage pair, gate-drain overlap with its outputs at the rails | 0.048 mV |
| isolation NMOS gate over a low top plate (0.9 nA at 0.16 V) | 0.041 mV |
| isolation PMOS, gate tunnelling and n-well leakage | 0.028 mV |
| input pair, gate-drain overlap on the cut-off side | 0.007 mV |
| bootstrapped switch off-leakage | 0.006 mV |
| junctions and the rest | about 0.026 mV |

The swing clamp across the preamplifier outputs went from 2u to 12u, so its lower VGS limits the step coupled onto
the gain-stage inputs, and the drift fell to 0.162 mV (schematic, `--samples 0`). On the drawn core with the later
changes it is 0.156 mV. The architecture's budget of 0.1 mV is not met. The plate part alone is 0.054 mV a
history and comes mostly from the isolation switches, which cannot shrink without breaking their 1.5 ns pole at
slow. A boosted isolation gate is the next step.

## 17 Offset at fast above its limit from the latch pairs

With the changes of entries 15 and 16, 20 mismatch samples gave a 3-sigma band of -1.044 to +0.743 mV at fast
(schematic, commit 186cdab), against the limit of +-1.0 mV. In samples 11 and 17 the gain stage's outputs were
-11.7 mV and -26.3 mV apart at the tenth latch edge, and the latch still set high, so the regenerative pairs'
own offset decided. Those pairs were of minimum size (1u and 2u by 0.13u), their mismatch is stored by neither
offset storage, and at fast it reaches the input divided only by the gain of about 75 before the latch. Attempt 1
doubled their width and length (2u and 4u by 0.26u), which quarters their area-scaled mismatch variance. The same
20 samples at fast (`signoff sim signoff/adc.toml comparator_offset --corner fast --schematic`, commit 7cdc7ed) then
gave a 3-sigma band of -0.67 to +0.61 mV. Two of those runs stopped on the IBIAS node (entry 22), and the two
samples were repeated outside signoff with 1 pF of pad capacitance on that pin, which the bench now has.

## 18 Kick on the bias lines

R12 asked for MIM decoupling on VBN and VBP with at most 2 mV of kick at a latch edge. With 0.49 pF on VBN and
2.4 pF on VBP (with the first-cut 8u/2u diode, VBP could take no more and still settle within 0.3 us at slow) the kick was 2.8 to 5.7 mV. At tt the
latch edge moved the gain-stage outputs from 0.474 and 0.530 V to 0.010 and 1.180 V, and VBP moved from 606.5 to
612.3 mV, about 9 fC through the gate overlap of the gain-stage loads (8u/2u). The loads and their bias diode are now
4u/1u, which gives the same current with half the overlap, and the kick fell to 0.79 to 1.81 mV on the schematic.
On the first drawn core it was 3.4 to 4.6 mV again. The extraction showed ISO coupled to VBN by 2.74 fF and SHORT_B
to VBP by 3.14 fF, on neighbouring Metal3 tracks. The bias tracks now run between supply shields, every coupling from
a switching net to a bias line is below 0.3 fF, and the kick on the drawn core is 0.88 to 1.95 mV (`signoff sim
signoff/adc.toml comparator_resolve`, commit 250c1d2).

## 19 Overshoot in the bootstrapped switch

At the falling EN edge with a 0.15 V input, GATE reached 1.41 V with IN at 0.151 V, 1.259 V across the oxide of
XSWITCH and XINPUT at tt. PASS is released at once and rises 0.3 V before HOLD turns XBOTTOM on, and that step
reaches BOTTOM (about 50 fF) through XTRACK and XPASS, so BOTTOM rose 0.17 V and GATE followed. XDAMP, 96 fF from
BOTTOM to VSS, takes most of that charge. The boosted devices then stay below VDD at every corner (vmax_switch 1.154
V at tt, 1.057 V at slow, 1.238 V at fast), with Ron, turn-off and pedestal unchanged. The project row still misses
by 22 to 38 mV (tt, slow, fast and the four crossings), because it also counts edge overshoots of 15 to 38 mV past
the rails on HOLD, PASS, RELEASE and BOTTOM, and at slow the bench's own EN inverter, which overshoots VDD by 38 mV.
Attempts: the long input device of entry 9, and XDAMP here. The row stays pending.

A scratch copy of the slow bench run (commit 6c2367b, not carried into the bench) split the -38.2 mV. With its EN and EN_B
drivers made like phase_gen's TRK outputs (sg13g2_inv_1 with 30 fF each in place of sg13g2_inv_2 unloaded), EN
overshot VDD by 8 mV instead of 38 mV and the margin rose to -19.6 mV. What remains is the switch's own: HOLD goes 20
mV below VSS, PASS 23 mV above VDD and BOTTOM 17 mV below VSS at the EN edges. So about half of the slow figure is
the bench's stand-in driver, which the bench should take from phase_gen, and the other half needs the internal
edges of the switch damped.

Attempt 3 drove EN and EN_B from phase_gen itself, clocked through a twelve-clock frame as in a conversion, with the
second switch of the pair on TRK and TRK_B as in the macro (scratch copy of the bench at commit 14f2721, `signoff sim
signoff/adc.toml bootstrap_switch --corner tt,slow,fast`, not kept). The margin fell to -21.8 mV at tt and -68.1 mV
at slow, and the fast run stopped at 422 ns. At slow, TRK_B rises to 1.148 V, 68 mV above VDD, just before its
falling edge at the start of tracking. Its sg13g2_inv_1 driver sees a fast rising input and only the two 0.5 um
XPULLUP gates as load, so its output overshoots through the gate-drain capacitance. The switch's own overshoots stay
as above (PASS to BOTTOM 17.6 mV past VDD at slow). The row's remaining misses are therefore edge overshoots of the
phase drivers and of nodes inside the switch, each 15 to 70 mV for a fraction of a nanosecond, and a fix needs
slew-limited phase outputs as well as damped inner nodes. The row stays pending with its best figure, from the bench
as it stands: -24.8 mV at tt, -38.2 mV at slow, -28.5 mV at fast.

## 20 Autozero loop margin of the drawn core

The first drawn core kept 62.3 deg of phase margin at slow, and with the 12u clamp of entry 16 only 59.6 deg
(`signoff run signoff/comparator.toml`). The second pole of the loop is set by the series resistance of the feedback
T-switches into the gain-stage input node. Attempt 1 doubled their length to 1u, which gave 55.5 deg, and was not
kept. Attempt 2 doubled their width to 1u, which gave 70.8 deg. The larger latch pairs of entry 17 load the gain-stage
outputs, which are the dominant pole, and keep it at 70.8 deg on the drawn core and 75.2 deg on the schematic.

## 21 Offset bench over its CPU budget

The six-frame offset sample takes 2.5 to 3.3 CPU minutes on the schematic (2.64 at tt, 2.53 at slow, 3.32 at fast,
polled from /proc during the 20-sample runs of entry 15), against the architecture's 1.5. A frame with the comparator
removed still took 15.5 of its 25 s, because phase_gen's edges set about 3400 of the 4000 time points. Step caps,
KLU and more Newton iterations did not help, and a looser trtol of 50 moved the gain-stage output by 0.26 mV, so it
was not used. The budget stays unmet.

A second attempt on the drawn core (tt sample 1, commit 14f2721, run directly in ngspice from the deck that `signoff
sim` wrote) measured where a frame spends its time. The first frame took 43 s, with 7651 time points and 26363 Newton iterations,
and 36 s of it went to loading the device models (about 340 PSP transistors, 200 of them in phase_gen's standard
cells). Between edges the 0.25 ns cap of entry 26 sets the step, at 42 points in every 10.4 ns; the edges after each
clock transition add about 200 points a cycle. Whole samples with other integration settings gave the figures below,
all within 5 uV of the same offset bound.

| Setting of the sample | CPU s | offset_mv |
|---|---|---|
| gear, reltol 1e-4, step cap 0.25 ns (the bench) | about 258 (six frames of 43 s) | 0.24194 |
| trapezoidal rule | 233 | 0.24266 |
| gear, reltol 3e-4 | 228 | 0.24408 |
| gear, step cap 0.5 ns | 247 | 0.24174 |
| trapezoidal rule, step cap 0.5 ns | 205 | 0.24122 |
| trapezoidal rule, reltol 3e-4 | 176 | 0.24664 |

None comes near the factor of 2.5 that the budget needs, and a converter run at slow with the trapezoidal rule and a
0.5 ns cap stopped at 20.7 us (entry 10), so the bench keeps its settings. A third attempt replayed phase_gen's
outputs, recorded in the first frame, into the later frames through XSPICE file sources, which halved a frame's time
(21 s). It also moved the gain stage's differential at the tenth latch edge from -13.7 mV to -0.05 mV, because the
phase lines lose their drivers' impedance and the comparator's switches then inject differently, so it was not kept.
The budget stays unmet after three attempts.

## 22 Time steps still stopping in the converter

With the bias decoupling, the converter at fast ran through for the first time. A stop at tt, 0.37 ns into a falling
clock edge with "trouble with node ibias", went away with 1 pF of pad capacitance on the IBIAS pin in every bench
that feeds it, which the real pin has anyway. Other stops remain and name no node. They sit 0.3 to 0.6 ns after a
clock-ramp corner, with Newton failing at every step size down to 1e-20 s and only CLK moving. Floating stack nodes
(Q1 and R2 in the comparator, one inside the toggle flip-flop of phase_gen) sit 0.10 to 0.13 V beyond the rails
there. More Newton iterations, a larger gmin, looser tolerances, other bridge thresholds and delays, and a clock
source without ramp corners did not remove them. A shunt capacitance of 0.1 fF on every node (cshunt) let one tt run
finish, but moved the upper codes by up to 9 LSB, so it was not kept. In the clean-clone run at commit 40dd874 the
converter stopped at 17.4 us at tt and at 12.9 us at fast, and 4 of the 60 offset runs stopped, each naming the
IBIAS node, although that node now carries 1 pF. The offset run of tt sample 12 stops at 296.97 ns every time it is
repeated. With a pivot threshold of 1e-2 in place of 1e-3, or with gmin at 1e-15, the same deck passed that point,
but fast sample 5 with the larger pivot threshold stopped earlier than before, at 255 ns. The stops move with any
small change, as entry 13 found, and the cause is not found. The converter bench now fails plainly when its
transient ends early, where it printed the last good code again for the missing conversions.

## 23 Offset at slow on the drawn core

The clean-clone run at commit 40dd874 gave a 3-sigma band of -1.34 to +1.19 mV at slow on the drawn core, while the 14
of 20 schematic samples at slow that finished (`signoff sim signoff/adc.toml comparator_offset --corner slow
--schematic`, commit 7cdc7ed, six runs stopped as in entry 22) gave -0.32 to +0.33 mV. The three histories' estimates of each slow sample agree within 0.02 mV, and the confirming
decisions fall beside them, so the offset is already present at the gain-stage output and is not memory or latch
offset. One frame of slow sample 1 (-0.85 mV) was probed node by node. At the end of the autozero phase the
preamplifier held -30.1 mV between its outputs, its own offset times its gain. In the tenth bit cycle the
equalizer, about 15 ns wide at slow, forced that difference to zero, and after its release the outputs returned to
their stored value with a time constant of about 10 ns (-12.7 mV at 945 ns, -20.7 mV at 951 ns), so several mV were
still missing at the latch edge at 964.7 ns. The same frame without mismatch showed no such step. So the residual
offset is proportional to the preamplifier's own offset, and the drawn core's output pole at slow exceeds the
architecture's 6 ns budget, after the wider swing clamp of entry 16 and the extracted wiring of about 51 fF on each
preamplifier output. A scratch copy of the same frame with the pulse-width resistor of phase_gen cut from 37.5 um to 25 um
ended the pulse about 5 ns earlier and left -25.0 mV in place of -20.7 mV at 951 ns, which would shrink this
sample's error by about 40%. That change was not carried into the design, because the fast pulse would fall to about
3.4 ns against its 3 ns row, and a faster preamplifier output node is needed as well. The row stays pending with one
recorded attempt (entry 17).

## 24 Converter bench refused its own finished run

The check added to the converter bench after entry 22 compared the last time point with the stop time, 22.1 us. In
the clean-clone run at commit 0c13b3c the slow corner ran to the end and was still reported as stopped, because the
last point lies a rounding error below 22.1u (an RC deck of the same length printed 2.21E-05 and still tested as
less than 22.1u). The test now compares with 22.09 us, after the last read at about 22.01 us. The slow figure of
0.429 LSB comes from the run at commit 40dd874, before the check existed. The corrected check was run on that RC
deck only, not in a whole converter run.

## 25 Offset at slow from the preamplifier's return after the equalizer

Entry 23 traced the slow offset on the drawn core to the preamplifier output's return from the equalizer short. Two
changes were tried on the drawn core, each with `signoff sim signoff/adc.toml comparator_offset --corner slow` (20
samples on the extracted core).

Attempt 2, a faster preamplifier output: the tail went from 1.5 to 3 bias units (30 uA), the rhigh loads from 19.5 um
to 10.5 um, and the pair from 20 um to 24 um, which holds a gain of 4.16 at fast against the budget of 4. The small
signal output pole at slow fell from 6.7 ns to 4.5 ns before drawing, and a step probe of the drawn core's
preamplifier (input step, equalizer released) left 3.1% of the step 20 ns after release instead of 7.4%. The offset
band did not move: 18 samples gave a 3-sigma band of -1.22 to +1.38 mV (two stopped as in entry 22). A node probe of
sample 5 (-0.69 mV) showed why. The gain stage has an open-loop time constant of tens of nanoseconds, so in the 25 ns
between the equalizer's end and the latch edge it integrates its input rather than settling to it. Its differential
output rose to 162 mV within 5 ns of the reset's release while the preamplifier was still returning to its stored
offset, and had fallen only to 77 mV by the latch edge. The error is therefore the preamplifier's own offset times the
ratio of its return time constant to the integration window, not times a settling exponential, and a faster
preamplifier reduces it only in proportion.

Attempt 3, the gain-stage reset held past the equalizer: phase_gen makes a second pulse, GRST, that closes with EQ and
opens one more RC delay later (56 squares of rhigh into the same 64 um2 MIM capacitor), and the gain-stage reset
switches take GRST in place of EQ. The gain stage then starts to integrate only after most of the return. An ideal 8
ns delay in a scratch copy moved samples 5, 3 and 4 from -0.69, +0.42 and +0.43 mV to -0.31, +0.09 to +0.18 and +0.12
to +0.21 mV. The phase_gen bench gives a hold of 6.8 ns at tt, 11.7 ns at slow and 3.9 ns at fast after EQ opens, and
leaves 24, 12.2 and 31 ns before LATCH; two project rows keep the hold at least 2 ns and the gap to LATCH at least 5
ns. With the drawn core, 16 of 20 slow samples gave a 3-sigma band of -0.68 to +0.65 mV (mean -0.01 mV, sigma 0.22
mV), within the specification's 1.0 mV, and four runs stopped as in entry 22. Noise, resolve time, loop margin and the
bias kick stayed within their rows (0.148 mV, 7.46 ns, 72.8 deg, 1.86 mV, worst corners).

## 26 Cause of the stopped time steps

The stops of entries 11, 13 and 22 were traced in slow offset sample 1 of the run behind entry 25, which stopped at
88.33 ns, at the first clock edge after sampling, in 7 seconds of simulation. With `set ngdebug`, ngspice reported the
node voltages as NaN in every Newton iteration after that point, at every step size down to 1.25e-20 s. The node it
names, IBIAS, is only the first node of the netlist that no source fixes, so the IBIAS pin was never the cause. The
run was then repeated under gdb with a floating-point trap armed by a signal just before the last accepted time point.
The first invalid operation was a square root of a negative number (-3.1e-8) inside the kit's PSP model (psp103.osdi),
evaluated for a PMOS of the toggle flip-flop in phase_gen, and the solution vector that the model was given held node
voltages of up to 4.5e7 V. The time step that failed spanned the whole 1 ns clock edge. Newton's first iterate over
such a step is thrown far off, ngspice applies no voltage limiting to the compiled PSP model, the model then returns
NaN (the expression has the form of JUNCAP2's 1 - sqrt(1 - 2 psi* / (Vbi - Vj)), which rounding pushes below zero at
such voltages), and ngspice starts every later attempt from that NaN iterate, so it never recovers. A second stop,
slow sample 4 with the clock edges written as ten straight pieces, failed the same way on a step of 1.21 ns across the
release of the gain-stage reset, an edge inside the circuit rather than at a source. The noise switch of the model
(swign 0) and a 1 TOhm shunt on every node (rshunt) left the stops in place.

So the stops are set by the largest time step that ngspice may take across a logic edge, not by the circuit. With the
clock edges in ten pieces alone, two of the first 14 slow samples still stopped. With the time step capped at 0.25 ns
instead, all 20 slow samples ran through (nine of them had stopped in at least one of the runs above), and all 40 at
tt and fast ran through as well (`signoff sim signoff/adc.toml comparator_offset --corner tt,fast`, commit 6c2367b).
The converter ran through at tt (0.464 LSB) and at fast (codes 18 to 1005 in steps of exactly 141, 0.000 LSB), and the
power deck at tt (98.3 uW of analog power), where each had stopped before. The benches that simulate phase_gen with
the comparator or the whole macro (comparator_offset, comparator_resolve, converter, power, powerdown and phase_gen)
now cap the time step at 0.25 ns, and phase_gen's bench no longer needs its lowered pivot threshold. The cap costs
about a fifth more CPU time in an offset frame (55 s in place of about 46 s at slow) and raises the converter to about
25 CPU minutes at tt.

## 27 Tester bench read wrong decisions in its second transient

The first tester deck ran the normal conversions and the tester frames as two transients in one ngspice session,
with `reset` between them. The conversions gave codes 771 and 252 at tt, but in the second transient CMP_OUT read
low in all 40 bit cycles, including the frames held on the converted codes, where it must read high (`signoff sim
signoff/adc.toml tester --corner tt`, working tree of commit 14f2721). The same tester frames run alone showed DEC
and CMP_OUT high and V(TOPP) - V(TOPN) at +0.68 mV from 0.9 us to 1.4 us. So the cause was the bench: the logic's
Icarus process behind d_cosim is not restarted by `reset`, so its time and state run on from the first transient.
The fix runs the two stages as two ngspice sessions from benches/tester.py, which passes the converted codes to
the second. CMP_OUT then gave the right sign in all 40 bit cycles at tt, slow and fast.

## 28 Converter offset taken against code 512

The converter's offset was printed as -0.40 to -0.53 LSB at the three corners, and the README and the datasheet gave
it as the macro's offset. The cause was the measurement. The codes round down, so an ideal converter's best-fit line
runs through 511.5 + vin / LSB, and benches/linearity.py took the intercept against 512. Its tests were built on a
rounding quantizer, so they could not see it. The fix takes the offset against the code centre 511.5, requires
exactly eight points, and tests the figure on a rounding-down quantizer in both directions: an ideal quantizer gives
+0.10 LSB on the eight inputs (against 512 it gave -0.40), and quantizers shifted by one and two codes either way
give their shift within 0.15 LSB (`python3 -m unittest tests.test_linearity`; four of its tests fail on the old
code). The codes of the last run then give -0.03 LSB at tt and slow and +0.10 LSB at fast. The eight-point figure is
now named for what it is, the largest distance of an integer code from the best-fit line, with up to half an LSB of
quantization in it.

## 29 Model agreement blind to wrong model parameters

Eight transistor codes at tt stayed within 1 LSB of the model for any model offset between -1.66 and +1.66 mV, with
the offset's sign flipped, the noise doubled or wrong weights, so model_agreement tested only alpha. The inputs were
spaced evenly, most of them far from a code transition. The fix places each of the eight inputs 0.25 LSB from a
transition of the noiseless model, on alternating sides, compares the transistors with the noiseless model as well
as with the noisy one, and prints the range of model offset and of alpha over which the codes still agree. Each step
from a bench figure to a model parameter (noise in volts, the parts of the noise adding up, the offset's sign,
kelvin, alpha of each array, weight error in LSB of the differential DAC) got a unit test that fails on its one-line
slip (`python3 -m unittest tests.test_model_bench tests.test_model_agreement`). Cof's kT/C in the noise bench is now
taken from the kit's cap_cmim at the corner (151.6 fF and 33.6 uV at tt), and the model draws the stored parts of the
comparator noise once a conversion.

## 30 Garbled bench figures passed into the model

The model read a noise of 1e999 as infinity and converted with it, the deck runner in benches/model.py did not void
a run on a failed measure (ngspice keeps the previous value), model_agreement took any number of points from three,
and the test that fed NaN asserted nothing. The fix moves the deck runner of model.py, power.py, tester.py and
model_agreement.py into benches/deck.py, which voids a run on a non-zero exit, an error line, a failed measure or a
stopped time step, and refuses a needed figure that is missing or not finite. The model refuses an entry that is not
a number, not finite or outside its range, and model_agreement requires exactly eight points. Each case has a test
that fails on the old code (`python3 -m unittest tests.test_deck tests.test_model tests.test_model_agreement`).

## 31 Top-plate route lost with the drawn array

The 65 fF top-plate estimate lived in the array's schematic, so it would leave with it once the array is drawn,
while the route from the array to its switch and to the comparator belongs to no drawn cell. The model's alpha from
the array alone would then miss 15 to 30 fF, and every 13 fF moves alpha by 0.2 %, a code at +-0.76 V. The fix puts
the switches, the arrays and the estimated wires between them (20 fF on each top plate, 10 fF on each bit line) in a
sampling-network level of circuits/sar_adc.sp, which the model's DAC bench instantiates as well. The model bench at
tt on the schematic array, which still carried its own 65 fF, then gave alpha 0.98376 (`signoff sim signoff/adc.toml
model --corner tt`, commit e47e980).

## 32 Redrawn comparator core: tracks, decisions and a stopped offset sample

The core was redrawn for matching: the input pair as DUMA XM1A XM2A XM2B XM1B DUMB in a ptap ring, the latch pairs and
the preamplifier clamp split the same way beside the axis, Cof side by side, and every track written out and mirrored.
Its first cut that passed DRC and LVS failed comparator_resolve at tt, where +0.4 mV after a negative full-scale
residue decided low. YN ran beside LATCH and took 5.3 fF more from it than YP did. Every full-width pair track now sits
between supply tracks, and pairs that stay on one half share a split track; resolve then decided correctly (3.60 ns at
tt). A VSS track between GRST and XP and XN cut that coupling from 2.07 fF to 0.16 fF. On the way, SLN split in two
for LVS until a column joined its tracks in two channels, and vias of one net that nearly overlapped failed Via2 and
Metal2 spacing until the script's own spacing check covered verticals of one net.

The offset bench on the redrawn core then ran 19 of its 20 tt samples (-0.180 to +0.215 mV), and sample 16 stopped at
88.77 ns, at the first clock edge after sampling, with the time step capped at 0.25 ns (`signoff sim signoff/adc.toml
comparator_offset --corner tt`, commit 47cd3d7 of the layout branch). It is the stop of note 26. Run alone with a cap
of 0.2 ns it ran through (-0.095 mV), so the offset frames now cap their step at 0.2 ns.

## 33 Stress on the sampling switch with phase_gen driving it

The stress bench now drives its switch pair from phase_gen through a twelve-clock frame, as in the macro. Three more
attempts followed note 19, each run with `signoff sim signoff/adc.toml bootstrap_switch` at the corners named. The
first put 8 um by 8 um MIM loads on TRK and TRK_B in phase_gen, whose kit inverters overshot the rails by up to 65 mV at
slow through their own gate-drain capacitance, and resized XBOTTOM, XSTART, XHOLDN and XSTEADY. The margin rose from
-68.1 mV at slow to -10.7, -9.3 and -11.3 mV at tt, slow and fast on the schematic, with Ron 245 ohm at slow and
phase_gen_order 1.58 ns at fast. BOTTOM still dipped below VSS while GATE charged at turn-on, PASS rose above VDD
through the gate-drain capacitance of XRELEASE1 and XSTART, and HOLD fell below VSS at turn-off. The second added a
series rhigh to TRK and TRK_B and enlarged XDAMP, XSTEADY, XPASS and XDELAY, which gave -4.9, -5.3 and -3.9 mV, but
BOTTOM then settled so slowly through XINPUT that Ron read 944 ohm at slow, so it was not kept. The third took XDAMP
and XSTART back, and the turn-off bump on GATE was no longer absorbed (-18.9 mV at slow). The first attempt is kept.
On the drawn switch, extracted, the margin is -8.1 mV at tt (`signoff sim signoff/adc.toml bootstrap_switch --corner
tt`, commit 68fadb2) and -50.3 mV at slow and -8.3 mV at fast (a copy of the layout branch with the layout key),
because over 20 fF of track wiring on BOTTOM and PASS lets GATE lead BOTTOM at turn-off at slow. The row stays
pending. What remains is kicks of 3 to 10 mV on BOTTOM, HOLD and PASS, and a switch floorplan in two dimensions that
keeps BOTTOM, PASS and GATE short.

## 34 Sampling switch layout

The first drawn switch, one row of the kit's PCells with its tracks above and below, gave a stress margin of -218 mV at
tt and Ron 714 ohm at slow as extracted, because the HOLD track coupled 14.6 fF into CASCODE and lifted it 0.2 V above
VDD. VSS shields between the channel tracks fixed the coupling, but the first shielded version loaded BOTTOM with 69 fF
to VSS, and a wider track pitch with each net's column at its middle brought that down. A cap strap that stepped past
its plate's TopMetal1 failed TM1.a and TM1.b, and a track of one lone via pad failed M3.d. The cell now passes DRC and
LVS (19 devices, 6 ports), with Ron of the drawn switch alone 184.5, 271.6 and 166.0 ohm at tt, slow and fast
(`signoff run signoff/bootstrap_switch.toml`).

## 35 Drawn DAC array: top-plate wiring and the weight row

The first array had a full TopMetal1 mesh over the units. Its largest bit-weight error was 0.173, 0.159 and 0.190 LSB
at tt, slow and fast, with alpha 0.9837 and 116 fF from the top plate to ground. A second cut joined TopMetal1 rows with
one TopMetal2 spine on the axis, and failed the row (0.278, 0.255, 0.305 LSB): the rows stopped short of the outer
plates, and the spine coupled to the bit lines of the centre columns. The rows now run 1.9 um past the outer units and
two spines run over the outer columns, which gives 0.093, 0.085 and 0.102 LSB, all on B9, with alpha 0.98578, 0.98693
and 0.98440 of the array alone (`signoff run signoff/cdac.toml`, commit 8c50fc9 of the array branch). The bench first
called ngspice's sum(), which does not exist, and now takes mean() times length().

With the cap at 0.2 ns, the clean-clone CI of commit 230b175 stopped in tt sample 9 at 755.5 ns, half-way up the
tenth clock edge, while the other 19 tt samples ran through (-0.29 to +0.18 mV). ngspice named the node ibias, the
first node of the deck, as it does when every node of the failed iterate is NaN. The same sample, run alone, ran
through with the cap at 0.25 ns (-0.084 mV) and at 0.15 ns (-0.084 mV), and stopped at the same instant with 0.2 ns and
100 Newton iterations a step. The stops thus fall on samples where a step happens to straddle an edge, at any cap.
The frames now step at most 0.15 ns, the one cap with no stop seen so far, at about 15 % more CPU time than 0.25 ns,
and comparator_offset stands in signoff/pending until all 60 samples run through.

## 36 Model agreement's converter run stopped with the drawn array and switch

In the clean-clone CI of commit b8144c5, the first with the array, the switch and the redrawn core all extracted, the
converter deck inside model_agreement stopped at 3.54 us at tt on a time step too small, so the row has no figure.
The model's own parameters had been taken (alpha 0.97989 from the whole sampling network, threshold bracket 0.074 mV
wide after three frames). The converter rows ran through at tt, slow and fast in the same run with the same deck and
step cap of 0.25 ns, on other inputs. It is the stop of note 26, and as with the offset frames, it falls on whichever
run happens to straddle a logic edge with a large step. model_agreement met at tt with 0 LSB on commit a94d081, with the
drawn array but the schematic switch and the earlier core (`signoff sim signoff/adc.toml model_agreement --corner tt`,
agreeing model offsets -0.364 to +0.336 mV, agreeing gains -0.025 % to +0.050 %). The row stands pending.

## 37 The stop of note 36 reproduced, and the converter deck on the trapezoidal rule

The converter deck that model_agreement composed at tt (commit f50b468, `signoff sim signoff/adc.toml model_agreement
--corner tt`) was copied and run alone with ngspice on one thread. Cut at 3.6 us, it stopped at 3.54208 us as in the
CI, 0.4 ns into the rising clock edge two clocks after PD's release in the second slot, with the failed step at
3.1e-22 s and no cause recorded. Pivrel at 1e-2 stopped at the same instant. ngspice uses Sparse 1.3 in this deck
already, so the linear solver was not changed. Run to its end of 22.1 us, the deck ran through with Gear at a
0.2 ns cap (1699 CPU s) and with the trapezoidal rule at the 0.25 ns cap (1375 CPU s), and both gave the same eight
codes (14, 155, 298, 440, 583, 724, 867, 1008). benches/converter.sp now sets method=trap over the configuration's
Gear, for the converter rows and model_agreement alike; the offset frames keep Gear at 0.15 ns. One run through is
not a proof that no run stops, so the CI's converter runs decide whether model_agreement leaves signoff/pending.

## 38 An offset sample stopped at fast, and the offset deck on the trapezoidal rule

The clean-clone CI of commit 5ddf749 (83.1 minutes, SIGNOFF OPEN) ran model_agreement through on the trapezoidal rule
of note 37 with 0 LSB, so that row left signoff/pending. In the same run comparator_offset fast sample 5 stopped at
922.14 ns on a time step too small, "trouble with node ibias", half a nanosecond into the clock edge that steps the
bottom plates to the test value in the first frame, so 59 of 60 samples gave a value and the row was void. This is the
fourth attempt on the stop of note 26, after the step caps of notes 26 and 32. `signoff sim signoff/adc.toml
comparator_offset --corner fast --samples 5` was run twice on the working tree of commit 5ddf749 with the print of the
plates before each latch edge added: once as it stands, where sample 5 stopped at the same instant, and once on a copy
whose offset deck sets method=trap, where all five ran through. On samples 1 to 4 the two rules gave thresholds within
2 uV of each other (-0.2167 and -0.2149 mV, -0.3733 and -0.3720, -0.1349 and -0.1342, -0.4151 and -0.4148) and history
drifts within 0.2 uV, in the same CPU time (5.6 to 6.4 minutes a sample, five at once). Sample 5 gave +0.2571 mV.
benches/comparator_offset.sp now sets method=trap and keeps the 0.15 ns cap. In the clean-clone CI of commit 0096cb7
all 60 samples ran through and the row was met at every corner (3-sigma bands -0.40 to +0.37 mV at tt, -0.52 to +0.51
mV at slow, -0.88 to +0.76 mV at fast); that run ended FAIL only because comparator_offset still stood in
signoff/pending, and signoff fails a pending row under which nothing fails. The row was removed, and the clean-clone
CI of that commit, eba4f43, passed in 83.4 minutes with bootstrap_stress the only row that failed, as pending.

The history drift of the fast samples in that CI, with the drawn switch in the bench, is 0.168 to 0.190 mV, against
0.112 mV at most with the schematic switch; offset_drift_budget stays pending with the new figure.

## 39 Logic sleep power above 3 uW

The first routed cut of the burst logic drew 3.97 uW in SLEEP with the clock running (`make flow`, sleep activity of
flow/sar_logic/sleep_tb.sv, typical library), against the 3 uW of the project row logic_sleep_power. Three attempts
are recorded. The first built the clock tree on the gated clock only, which took eight clock buffers off the free
clock and gave the 3.97 uW. The second kept the wake island's state as awake, which resets to 0, in place of sleep,
which resets to 1. The kit has no flip-flop with an asynchronous set, so the flow had mapped sleep to a reset flop
with an inverter on each side, and the RTL activity could not annotate its renamed output net. That gave 3.69 uW, of
which the island's five flip-flops take 3.30 uW (0.635 uW each), the clock gate 0.19 uW and everything else 0.20 uW.
The third moved the second stage of PD's synchroniser behind the gate, which leaves four flip-flops on the free clock
(about 3.0 uW by the same count). That stage must then be set by PD and cleared by RST_N, and the kit has no plain
flip-flop with both. A version set by PD alone started from an unknown state after reset, and an Icarus run of a
burst after reset lost the burst, so the attempt was dropped.

OpenSTA charges each flip-flop's clock pin with the liberty's unconditional internal-power group (31 fJ a cycle) and
with the conditional group that matches its state (22 fJ for a flip-flop holding 0 with D at 0), so each island
flip-flop reads 0.635 uW at 12 MHz. By the conditional groups alone the five would draw about 1.3 uW, and the
architecture's estimate was 0.4 uW each. The row stays in signoff/pending with 3.69 uW. Meeting it under the report's
count needs at most three flip-flops on the free clock.

## 40 The mid-scale search stopped on the trapezoidal rule

The first run of `make midscale` converted the first round's inputs, then both runs of the second round stopped on a
time step too small, at 1.709 us (the input step in the middle of the first frame) and at 4.542 us (clock 4 of the
fourth frame), with the failed step at 3.1e-22 s and no cause recorded. The deck ran on the trapezoidal rule as the
converter deck does.
Two runs of the deck on the configuration's Gear with the same 0.25 ns cap converted both of the second round's
input sets through to their ends (`signoff sim mk/midscale.toml midscale --corner tt --at vfirst=-0.00125,0.00109375
--at vstep=0.0003125`), so benches/midscale.sp now keeps Gear.

## 41 CI over its time on this machine

The clean-clone `.ci/run` of commit 37b07f4 passed with exit 0 and SIGNOFF OPEN on signoff/adc.toml (31 of 33 rows,
the two failing rows pending, faults 4 of 4) and SIGNOFF PASS on the three block configurations, but it took 132.9
minutes and 810 CPU minutes, over the 90-minute limit and over the 120 minutes after which CI is cut. The machine of
this session runs the decks that the commit left unchanged about 1.5 times slower than the machine of the CI of
commit eba4f43 (83.4 minutes, 510 CPU minutes): phase_gen takes 0.65 against 0.4 minutes and an offset sample 6.8
to 9.7 against 4.9 to 5.2. The commit's own additions cost about 40 CPU minutes. The planted fault
bit_lines_transposed reruns the 15 model runs two at a time, 21 minutes after the rows. The project rows now list the
tester first so that its three runs of about 19 minutes start earlier; nothing else was changed for the time, and
the next CI on this machine is expected to be cut. Bringing CI under 90 minutes here needs the offset sample and the
converter deck, which together take about 600 of the 810 CPU minutes, near their architecture budgets (both in
signoff/pending).

## 42 Two slips of the first burst logic, caught by the logic testbench

The first cut of rtl/sar_logic.sv failed 40 of the logic testbench's 121015 checks. A START seen at the second rising
edge after PD fell was taken, while a BURST there was ignored as the datasheet says, because the START term of the
remembered request did not look at the synchroniser's second stage. And a PD in SLEEP that exactly one rising edge
saw woke the logic one edge late and started a conversion that nobody asked for, because the sleep state was cleared
only by that second stage, after the first gated edge had already found the logic asleep and inferred a START. The
fix guards the remembered START with the second stage and clears the sleep state from the first stage as well; the
testbench then gave 0 failures, and the one-flop synchroniser of the second planted logic fault gives 417.

## 43 The power deck stopped on Gear after the wake was added

With the wake after reset, the power deck's first run at tt stopped on a time step too small at 5.375 us on the
configuration's Gear rule. The power, tester and powerdown decks now run on the trapezoidal rule, as the converter
deck does since failure note 37, and their runs at tt and fast went through; in the clean-clone CI of commit 37b07f4
all of their runs at every corner ran through.

## 44 CI cut at 120 minutes on a slower machine

The clean-clone CI of commit 42ab32e ran 3 h 47 min and 1443 CPU minutes on an 8-core AMD EPYC at 2.0 GHz, and the
CI of that commit on record was cut at 7200 s. The converter deck at tt, slow and fast and model_agreement ran past
their 45-minute time-outs and the tester at tt past its 30 minutes. The decks themselves were unchanged; this machine runs
them about 1.8 times slower than the one of note 41 (an offset sample 15.6 to 16.6 minutes with eight runs at once,
against 6.8 to 9.7). The 60 offset samples took 984 of the CPU minutes, and the load of the PSP model set every
frame: an offset frame alone took 93 s here, 78 s of it in device evaluation, for 25 611 Newton iterations.

Looser settings of the offset frame were run on tt sample 1 (one frame, `ngspice -b` on the deck that signoff
wrote). None is kept:

| Setting of the frame | Newton iterations | Time points | Gain stage at the tenth latch edge |
|---|---|---|---|
| trap, reltol 1e-4, cap 0.15 ns (the bench) | 25 611 | 7 741 | +1.759 mV |
| cap 1 ns | 18 611 | 3 014 | +1.737 mV |
| reltol 3e-4 | 21 165 | 7 008 | +2.295 mV |
| reltol 1e-3 | 18 706 | 6 672 | +2.786 mV |
| reltol 1e-3, cap 0.5 ns | stopped at 464 ns | | |

The frames of a sample share their start: the three histories differ only from the first residue at 150 ns, and
the slope and decision frames of a history only from the test value at 921.7 ns. ngspice's snsave writes the whole
state of a paused transient, and snload reads the circuit again, with new parameter values, into that state, so that
resume continues as the first run would have. A run from a snapshot at 900 ns gave the gain stage's differential of
the uninterrupted run to all seven printed digits (+1.758759 mV), and one with the test value changed after the
snapshot that of an uninterrupted run with that value (+58.60761 mV). The offset bench is now a command,
benches/comparator_offset.py: the first frame runs from zero and is saved at 145 ns and 915 ns, the other two
histories go on from 145 ns, and the slope and decision frames from 915 ns. `signoff sim signoff/adc.toml
comparator_offset --corner tt --samples 2` gave sample 2's figures of the CI of 42ab32e to six digits (offset
-0.150668 mV) and sample 1's within 0.03 uV, in 285 CPU s a sample, two at once (frames of 91, 8, 84, 86, 8 and 8 s),
against about 560 s for six whole frames alone. The first runs at slow and fast then failed:
slow sample 1 gave a negative gain-stage slope and fast sample 1 an offset of 1.73 mV, and the model's search found no
bracket. snload sets every device up at ngspice's default 27 C before it restores the saved state, which holds the
run's temperature, and resume does not set them up again, so at tt alone the restored devices were right. An
altermod of any model while time is past zero makes ngspice set every device up at the circuit's temperature, so the
two frame circuits now carry a temperature anchor, a resistor model on a resistor with both ends on VSS, which the
resumed runs alter to its own value after snload. The slope frame of slow sample 1 resumed that way gave the
uninterrupted run's gain stage (+71.42790 mV). The model's threshold search goes on in the same way from a snapshot
at 415 ns: its frames after the first take 8 s in place of about 45, and a model sample 80 to 89 CPU s in place of
271 to 443 with eight runs at once, with the same thresholds (0.0172 and -0.1134 mV against -0.1136 mV).

The whole-macro decks co-simulate the logic through d_cosim, which snsave refuses. The first of the converter's
eight slots (2.76 us at tt) was run with other settings, four runs at once:

| Setting of the slot | CPU s | Newton iterations | Time points | Code |
|---|---|---|---|---|
| trap, reltol 1e-4, cap 0.25 ns (the bench) | 423 | 58 423 | 14 233 | 14 |
| cap 0.5 ns | 400 | 53 312 | 9 348 | 14 |
| reltol 1e-3 | 255 | 33 902 | 11 788 | 14 |
| reltol 1e-3, cap 0.5 ns | 189 | 25 198 | 6 456 | 14 |

The cap, which note 26 set against the NaN of the PSP model, stays at 0.25 ns. With reltol 1e-3 the whole
converter deck (`signoff sim signoff/adc.toml converter tester power burst powerdown --corner tt,slow,fast`) gave
the eight codes of the CI of commit 37b07f4 at tt and slow and one code more at fast for -0.3258 V (298 against 297,
0.417 LSB from the best-fit line against 0.571), in 33 to 38 minutes with 15 runs on the 8 cores; power and
powerdown moved by 0.2 % and 0.005 %. The same run failed the tester at fast with two wrong CMP_OUT signs in the
frames of the converted codes, where the residue is a fraction of an LSB and the two runs of the bench must decide
alike; at reltol 3e-4 the tester's second run at fast stopped on a time step too small at 3.46 us. The burst deck's
analog power figures moved by up to 6 % at 1e-3. A whole offset sample at 1e-3 (tt sample 1)
moved the gain stage's slope by 7 % and the history drift from 0.0178 to 0.0114 mV. So only the converter, power and
powerdown decks take ngspice's default relative tolerance of 1e-3; the tester, burst, offset, noise, resolve and
block benches keep the configuration's 1e-4. Commit d0ef463 had also raised the time-outs of the converter and
model_agreement to 60 minutes and the tester's to 45. A raised time-out eases a check, and the CI of d0ef463 ran every
one of them inside the old limits (converter 35.3, model_agreement 36.1, tester 27.5 minutes), so they are back at
45, 45 and 30.

The clean-clone CI of commit d0ef463 then passed on this machine in 107.1 minutes and 704 CPU minutes, with SIGNOFF
OPEN on signoff/adc.toml (31 of 33 rows, the two failing rows pending, faults 4 of 4) and SIGNOFF PASS on the three
block configurations. Its offset band, noise, model and converter figures are those of the runs above, and an offset
sample took 4.5 to 7.1 minutes with eight runs at once. CI is inside the 120-minute cut here but not inside the 90
minutes of the limit. The tester's three runs of about 27 minutes, which start last with the project rows, and the
planted fault's 15 model runs two at a time, about 12 minutes, hold most of what lies beyond 90.
