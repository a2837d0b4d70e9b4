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
storage leaves several millivolts at slow (1.08 V, -40 C). The cause has not been analysed, and the row stays
pending.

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
