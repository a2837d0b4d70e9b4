==========================================
SAR ADC macro: design review findings
==========================================

1 Scope
=======

The converter plan was reviewed before design work, with concrete cases worked by hand through headroom, range,
stability, logic sequences and CPU time. A second reading of the plan added five cases on the phase order, tester
mode, power-down and the offset measurement. A third reading, of the landed first cut probed node by node, added
findings R10 to R14 on the offset bench, the history memory, stopped time steps, CPU time and tester mode. A
fourth reading, of the drawn core and the measurement code, added R15 to R29. Of these, R15 to R27 and R29 are
taken up below. R28 belongs to the drawn top level, which is not built yet. Each finding is kept below with the case
that fails, its severity, the fix and the run that covers it. A row marked pending names the part that is not built
yet.

2 Findings
==========

The table below lists every finding of the three readings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After a full-scale residue the preamplifier keeps about 1.3 mV of the old sign at the next latch edge, so
       -0.4 mV after +FS decides high.
     - high
     - The preamplifier outputs and the gain-stage outputs are shorted for the first 8 ns of every bit cycle.
     - comparator_resolve, which steps from each full-scale sign to the opposite 0.4 mV at the rising edge.
   * - R2
     - In power-down the bench's IBIAS source still sinks 10 uA, phase_gen keeps switching and grounded
       long-channel tails leak.
     - high
     - The bias cell opens its IBIAS pin and pulls the mirror gates to the rails, every tail has a minimum-length
       series switch, phase_gen gates the clock with PD.
     - powerdown at fast, and the converter's wake-up 1 us after release.
   * - R3
     - At slow a mid-rail transmission gate of short devices is nearly off, and the isolation switch adds a 17 ns
       pole in series with the DAC.
     - high
     - Isolation switches with 0.3 um NMOS and 0.5 um PMOS, for a pole below 1.5 ns at slow.
     - comparator_resolve at slow, which starts at the DAC step; the converter at slow (outside CI).
   * - R4
     - With TEST_CODE held through sampling, a top-plate-sampled DAC compares the input with zero change of code.
     - medium
     - Tester mode keeps the frame, with mid-code while sampling and TEST_CODE in clocks 2 to 11.
     - The tester bench on transistors at tt, slow and fast (no wrong CMP_OUT sign in 40 bit cycles at each).
   * - R5
     - The decision collapses about 0.3 ns after the rising edge, racing the logic's capture.
     - medium
     - An SR latch in comparator_core holds DEC from resolution until the next latch phase.
     - The converter, and the flow script, which times DEC from the falling clock edge.
   * - R6
     - The open feedback switch leaks from a gain-stage output at a rail and charges Cof with the decision's sign.
     - medium
     - T-switches with the middle node at VCM, and three histories in the offset bench.
     - comparator_offset at fast.
   * - R7
     - The preamplifier gain falls from 8 at typical to about 4 at fast, which doubles the later stages' share of
       offset and noise.
     - medium
     - Each comparator budget is stated at its worst corner, and the gain is printed.
     - comparator_noise, which prints preamp_gain at every corner.
   * - R8
     - The boosted gate of the sampling switch reaches about 2.1 V at fast, over the breakdown of a pull-down
       device.
     - medium
     - Pull-down through a cascode with its gate at VDD, and the charging PMOS's well on the boosted node.
     - bootstrap_switch, with the project row on the largest terminal voltage.
   * - R9
     - Ten bisection steps of 1 us for each of 60 offset samples take most of the CI time.
     - medium
     - The threshold is interpolated from the gain-stage output and then bracketed by real decisions.
     - CPU time of each bench, recorded in the README.
   * - C1
     - The equalizer of clock 2 starting while the feedback switches are still closed erases the stored
       preamplifier offset.
     - high
     - Sampling ends at the falling edge of clock 1, so the feedback switches open half a clock before the first
       equalizing pulse. phase_gen never raises EQ while AZ is high.
     - comparator_offset, driven through phase_gen with SAMPLE delayed as the logic delays it.
   * - C2
     - TEST_CODE applied at the rising edge of clock 2 moves the DAC while the top plates still track the input.
     - medium
     - The same early end of sampling, so every switch step is done before clock 2.
     - The tester bench at +0.4 V and -0.4 V at tt, slow and fast.
   * - C3
     - Power-down during a conversion resumes or finishes it and gives a false DONE.
     - medium
     - PD aborts the frame, keeps DOUT and gives no DONE.
     - The logic bench, with PD asserted in each of the twelve clocks.
   * - C4
     - Idling in the sampling state leaves the bootstrap capacitor to droop, and the first code of a burst is wrong.
     - medium
     - SAMPLE is low in idle, so the boost capacitors recharge, and rises afresh at clock 0.
     - The logic bench (idle with SAMPLE low, SAMPLE rising at clock 0); the bootstrap bench holds EN low before
       tracking.
   * - C5
     - A threshold interpolated before regeneration misses the latch's own offset, and one confirming decision
       cannot see it.
     - medium
     - The bench brackets the threshold with real decisions on both sides, widening until they differ, and prints
       the bound farthest from zero.
     - comparator_offset.
   * - R10
     - The offset bench tracked the top plates through a transmission gate of 0.13 um devices, which is nearly off at
       ss, 1.08 V and -40 C, and left -3.85 and +3.78 mV between the plates at the sampling instant.
     - high
     - The bench samples through the macro's own bootstrap_switch pair driven by phase_gen, and prints the plates'
       error at the sampling instant (sample_error_mv).
     - comparator_offset at slow (sample_error_mv within 0.02 mV).
   * - R11
     - Nine full-scale residues held the plates at the rails long enough for the isolation gate, the input pair and
       the open feedback switches to leak a history-dependent charge, so the fast thresholds fell in two groups.
     - high
     - Histories as in real conversions, halving from 0.78 V and 0.26 V. A leak run gave each part's share, and the
       largest, the feedback T-switch fed by the coupled preamplifier step, was cut with a wider swing clamp.
     - comparator_offset at fast (drift_mv); the 0.1 mV drift budget is not met.
   * - R12
     - A run whose log shows a stopped time step is void, so repeats inside the offset deck did not help, and the
       converter had no figure at fast.
     - high
     - MIM decoupling on VBN and VBP, pad capacitance on the IBIAS pin in every bench that feeds it, no repeats in
       a deck. The kick at a latch edge is printed and held to 2 mV by a project row. The stops themselves were
       traced to Newton steps of about 1 ns across logic edges, after which the kit's PSP model returns NaN and
       ngspice does not recover (failure note 26); every deck that simulates phase_gen with the comparator caps
       its time step at 0.25 ns, the offset deck at 0.15 ns, and the offset and converter decks run on the
       trapezoidal rule, which ran through two stops that the caps did not remove (failure notes 32, 37 and 38).
     - comparator_resolve (bias_kick, met); comparator_offset (60 of 60 samples), the converter at tt, slow and
       fast, model_agreement and the power deck at tt ran through in the clean-clone CI of commit eba4f43.
   * - R13
     - The offset row, the converter and the planted faults together exceed the CI time aim.
     - high
     - Six frames an offset sample, five of them resumed from ngspice snapshots, and the model's search likewise.
       The converter, power and powerdown decks at reltol 1e-3, faults aimed at short benches, CPU minutes a bench
       and corner in the README.
     - The README's CPU table and the time of the final CI run; both CPU budgets are still missed.
   * - R14
     - In tester mode, Vin = +0.8 V with TEST_CODE = 0 drives TOPP to 1.34 V and TOPN below VSS.
     - medium
     - Tester mode is specified for an input within 0.8 V of the tested DAC level.
     - The tester bench's frame at that edge, which prints the largest terminal voltage of the sampling switches
       (1.151 V at slow, where VDD is 1.08 V, from the same phase-edge overshoots as bootstrap_stress).
   * - R15
     - The latch pairs sat 46.9 um (NMOS) and 10.2 um (PMOS) apart as single devices without dummies, and the input
       pair's halves 50.5 um apart with the tail, a tap and the equalizer between them.
     - high
     - Input pair as DUMA XM1A XM2A XM2B XM1B DUMB in a ptap ring, latch pairs and the preamplifier clamp split the
       same way beside the axis with dummies, Cof side by side, n-tap strips beside every PMOS row, the input PMOS
       switches in wells of their own.
     - comparator_offset at every corner on the redrawn core (60 of 60 samples, 3-sigma bands within -0.88 to
       +0.76 mV, clean-clone CI of commit eba4f43); the README's table of extracted capacitance of each differential
       net and phase line.
   * - R16
     - INP ran beside LP for 11.3 um and beside HPF for 27 um, so each latch edge kicked the plates' differential
       by 0.61 to 0.66 mV.
     - medium
     - INP and INN share a split track with a VSS track on each side, in a channel that carries no latch node.
     - The extracted coupling table (INP to INN 0.00 fF, no latch node among the couplings of INP and INN), and
       comparator_offset, which prints the plates' differential 5 ns before each latch edge: before the tenth, where
       the residue is zero, it is -0.10 to 0.00 mV at fast over 20 samples (clean-clone CI of commit eba4f43).
   * - R17
     - A channel router in the layout script put the two nets of a pair on different rows, for 1.3 % imbalances of
       OP1 and ON1 and of YP and YN, and the ports were small squares inside the cell.
     - medium
     - Every track written out in one list a channel and mirrored about the axis, pairs taking turns on the lower
       track, ports labelled where their tracks end at the cell's edge.
     - The extracted coupling table; comparator_resolve, which failed on the first redrawn cut (failure note 32).
       The pairs still differ after the redraw: OP1 and ON1 by 0.87 fF (2.0 %), YP and YN by 0.79 fF (1.5 %), from
       devices' own capacitance and the crossings at the latch, not from the tracks (README section 2, capacitance
       table from Magic's extraction of the drawn core).
   * - R18
     - The converter's offset was taken against code 512 while the codes round down, so an ideal converter printed
       -0.40 to -0.50 LSB, and the documents gave that as the macro's offset.
     - medium
     - The offset is taken against the code centre 511.5 on exactly eight points, the tests use a rounding-down
       quantizer in both directions, and the eight-point figure is named as the distance of integer codes from
       their best-fit line.
     - tests/test_linearity.py (four of its tests fail on the old code); the converter at tt, slow and fast.
   * - R19
     - Eight transistor codes at tt agreed with the model for any model offset within +-1.66 mV, a flipped offset
       sign, doubled noise or wrong weights, and one-line slips from bench figures to model parameters passed every
       unit test.
     - high
     - Inputs placed 0.25 LSB from transitions of the noiseless model, the agreeing ranges of offset and alpha
       printed, a unit test for each conversion from a bench figure to a parameter, weight errors in LSB of the
       differential DAC, Cof's kT/C from the cell at the corner, stored noise drawn once a conversion.
     - model_agreement at tt; tests/test_model_bench.py, tests/test_model_agreement.py, tests/test_model.py.
   * - R20
     - The model converted with a noise of 1e999, the deck runner kept the last value of a failed measure, and
       model_agreement took any number of points from three.
     - medium
     - One deck runner in benches/deck.py that voids a run on a failed measure, an error or a stopped step and
       refuses non-finite figures, finite ranges in the model, exactly eight points.
     - tests/test_deck.py, tests/test_model.py, tests/test_model_agreement.py.
   * - R21
     - PD acted on the analog blocks at once but reached the logic only at a rising edge, so a PD pulse between two
       edges left the frame running on an unbiased comparator, a clock stopped with PD high let a frozen frame
       finish after the wake, and a START given with PD's release converted before the bias had woken.
     - high
     - The logic drives the analog blocks' power-down line PDA, which is PD or its sleep state. PD clears the frame
       at once through the frame flip-flops' reset pins, its release passes a two-flop synchroniser, and a wake
       counter holds READY low until the twelfth edge after PD falls. A START or BURST that comes before READY is
       remembered.
     - The logic testbench's power-state cases (121015 checks, none failed, clean-clone CI of commit 37b07f4); the
       converter at tt, slow and fast with START 1.0 us after release (SAMPLE 42.1 to 42.2 ns after START in every
       slot, so START was taken at the next edge); the powerdown bench's case with START at PD's release (SAMPLE one
       clock, 83.3 ns, after READY at fast); the burst bench.
   * - R22
     - The model stopped at time zero without a parameter file whose entries were documented nowhere, and inputs
       outside the pin range or tester frames outside the tester range passed silently.
     - medium
     - The datasheet's section 8 documents the parameter file, with units and signs, and how to compile and run the
       model; the model bench writes one file a run, and model/params holds one file a corner, generated from the
       model bench's runs. The model warns on inputs outside 0.15 V to 0.95 V and on tester frames outside the
       tester range.
     - tests/test_integrator.py, which brings the model up from section 8 alone (make unit in the same CI).
   * - R23
     - The integrator was not told the input pins' charge and source impedance, REFP's charge, the clock's limits,
       the pin domains or the digital pins' timing, and the sleep current left out DVDD.
     - medium
     - Section 7 of the datasheet gives each with its run, and flow/sar_logic holds a Liberty view of the routed
       logic at slow and fast.
     - Runs M and N of the datasheet (pin loads, IBIAS pin capacitance), the routed timing of the flow bench, the
       powerdown bench's DVDD current.
   * - R24
     - bootstrap_stress was -38.2 mV at slow with the bench's own EN driver, but -68.1 mV with phase_gen driving the
       switch as in the macro.
     - medium
     - The bench drives the switch pair from phase_gen. TRK and TRK_B are slowed by MIM loads, and XBOTTOM,
       XSTART, XHOLDN and XSTEADY were resized. The row is still missed by 8 to 50 mV and stands pending.
     - bootstrap_switch at every corner on the drawn switch (failure note 33).
   * - R25
     - With every flip-flop behind a clock gate closed in OFF, PD's release would never be synchronised and READY
       would never rise; feeding the pins into the gate's enable would put an asynchronous input into its latch.
     - high
     - Five flip-flops stay on the free clock (PD's two synchroniser stages, BURST's last value, the burst request
       and the sleep state), and the gate's enable is taken from them alone.
     - The logic testbench's wake cases, the converter bench, and the flow bench, which times the gate's enable
       check at slow and fast.
   * - R26
     - The last frame of a burst would raise DONE on the edge that enters SLEEP, and the gate would then block the
       edge that clears it, so DONE would stay high for a whole sleep.
     - medium
     - SLEEP is entered on the edge after the last DONE, and a PD in a DONE clock leaves DONE and DOUT standing.
     - The logic testbench's burst and PD-in-DONE cases.
   * - R27
     - The 65 fF top-plate estimate lived in the array's schematic and would leave with it, while the route between
       cells belongs to no drawn cell, and every 13 fF moves alpha by 0.2 %.
     - medium
     - The switches, arrays and estimated wires between cells form a sampling-network level of sar_adc, which the
       model's DAC bench instantiates with the extracted array.
     - model_agreement at tt, and the model bench at every corner.
   * - R29
     - A burst of 16 from sleep on transistors is about 17.5 us of transient, 12.5 CPU minutes a corner.
     - medium
     - The burst bench converts a burst of two from SLEEP at each corner, and the energy of a burst of 16 is
       computed from its currents and the logic's report.
     - The burst bench at tt, slow and fast, its CPU minutes in the README (codes 683 and 683 at every corner in the
       same CI, 0.0011 to 0.73 uA back in SLEEP).
