==========================================
SAR ADC macro on IHP SG13G2: datasheet
==========================================

1 Description and features
==========================

The macro is a 10-bit, 1 MS/s fully differential successive-approximation ADC for an industrial sensor interface. It
converts a differential input at a 0.55 V common mode against a 0.8 V reference in twelve cycles of a 12 MHz clock,
and sleeps between bursts. Its codes reach 0 and 1023 at plus and minus alpha times the reference, about 0.78 V
(section 7.5), so a 1.6 Vpp input clips at both ends. It is built from sg13_lv devices only and runs from 1.08 V to
1.32 V over -40 C to 105 C.

The comparator carries the design. A resistively loaded NMOS preamplifier stores its own offset on its output
capacitors and drives a latch whose gain stage amplifies during preamplification and cancels its own offset by input
offset storage. Both storages refresh in every sampling phase, so the comparator needs no trim. The input is sampled
on the top plates of two binary arrays of cap_cmim units through bootstrapped NMOS switches, and the arrays are
switched conventionally by inverter drivers between REFP and REFN. The bias is mirrored from a current supplied at the
IBIAS pin. The SAR control is SystemVerilog on sg13g2_stdcell.

The macro offers the following features:

* 10-bit offset binary output, 512 at zero input, with a DONE strobe.
* 1 MS/s from a 12 MHz clock, conversions back to back while START is high.
* Comparator with output and input offset storage, and no offset trim.
* Power-down input that opens the IBIAS pin, stops the comparator phases and aborts a conversion at once.
* Burst mode: a BURST edge wakes the macro, runs 1 to 16 conversions and puts it back to sleep (section 4.2).
* READY output, high once the analog blocks are powered and settled, 1 us after power-down release (section 6).
* Tester mode that holds a code from pins on the DAC and outputs every comparator decision on CMP_OUT.

2 Block diagram
===============

The signal path of the macro's top-level netlist is shown below. The comparator's isolation and
autozero switches are inside comparator_core, and the bias, phase_gen and the comparator also take the logic's
power-down line PDA, which is PD or the logic's sleep state.

.. code-block:: text

    VINP ── bootstrap_switch ──► TOPP, cdac P ──┐                                 ┌─────────────┐
                                                ├──► comparator_core ── DEC ─────►│             ├──► DOUT[9:0]
    VINN ── bootstrap_switch ──► TOPN, cdac N ──┘       ▲       ▲       ▲         │  sar_logic  ├──► DONE
                                     ▲                  │       │       │         │             ├──► CMP_OUT
                                     │                 VCM  VBN, VBP phases       │             ├──► READY
                                     │                          │       │         │             │◄── CLK, RST_N, PD
                                     │                          │       │         │             │◄── START, BURST, BLEN
                                     │             IBIAS ──► bias   phase_gen ◄───┤             │◄── TEST_EN, TEST_CODE
                                     │                        SAMPLE, CONV, PDA   └──────┬──────┘
    REFP, REFN ──► dac_driver P, N ──┘◄──────────────── DAC code ────────────────────────┘

Three blocks are drawn, each by a script of its own: the comparator core (scripts/draw_comparator.py), the DAC array
(scripts/draw_cdac.py) and the sampling switch (scripts/draw_bootstrap_switch.py). Each is checked alone with DRC, LVS
and capacitance extraction, and its checks are listed in sections 5.3 and 5.4. The pictures below were made by
scripts/plot_layout.py (``make plots``). The sizes of the drawn blocks are given in the table below (run J).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block
     - Width (um)
     - Height (um)
     - Area (um2)
   * - comparator_core
     - 85.4
     - 156.0
     - 13322
   * - cdac
     - 148.4
     - 160.1
     - 23751
   * - bootstrap_switch
     - 106.2
     - 39.5
     - 4198

The comparator core is drawn for matching. Its input pair is placed as DUMA XM1A XM2A XM2B XM1B DUMB in a ptap ring,
the latch pairs and the preamplifier clamp are split the same way beside the axis, and the two Cof capacitors sit side
by side. Every track is mirrored about the axis, and INP and INN run on a split track between two VSS tracks.

.. image:: comparator_core_layout.png
   :alt: Comparator core layout
   :width: 300px

The DAC array is a common-centroid matrix of 32 x 32 cap_cmim units of 2 um x 2 um inside a ring of 132 dummy units
whose plates are tied to VSS. The top plate is formed by TopMetal1 rows joined by two TopMetal2 spines, and the bit
lines run in Metal4 under the columns. The macro uses one array on each side of the differential input.

.. image:: cdac_layout.png
   :alt: DAC array layout
   :width: 300px

The sampling switch places its devices in one row, with the boost capacitor beside the switch device. The NMOS devices
on GATE sit in a ptap ring, XPASS and XCHARGE in an ntap ring tied to TOP, and VSS shields run between the tracks.

.. image:: bootstrap_switch_layout.png
   :alt: Sampling switch layout
   :width: 300px

The other analog blocks (phase_gen, dac_driver and bias) exist as schematics only, and the logic is routed as a
block of its own (section 5.5). A layout of the whole macro and its abstract do not exist yet, so the wires between
the cells are estimated in the netlist (section 5.1).

3 Pins
======

The pins are listed in the table below, after SAR ADC macro: architecture and budgets, section 2. The analog and
digital supplies are separate pins and sit at the same voltage in every bench. The netlist names TEST_CODE[9:0] as TC9
to TC0 and DOUT[9:0] as DOUT9 to DOUT0.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Pin
     - Type
     - Domain
     - Function
   * - VDD, VSS
     - supply
     - analog
     - Analog supply, 1.08 V to 1.32 V.
   * - DVDD, DVSS
     - supply
     - digital
     - SAR logic and its outputs, at the voltage of VDD.
   * - VINP, VINN
     - input
     - analog
     - Differential input, 0.15 V to 0.95 V on each pin. The codes saturate beyond plus and minus alpha * Vref
       (section 7.5).
   * - VCM
     - input
     - analog
     - Common mode of 0.55 V, the comparator's autozero level.
   * - REFP, REFN
     - input
     - analog
     - Reference, REFP - REFN = 0.8 V (0.8 V and 0 V in every bench).
   * - IBIAS
     - input
     - analog
     - Bias current of 10 uA sunk into the macro from a PMOS source at VDD. The pin is opened in power-down.
   * - CLK
     - input
     - digital
     - Clock, 12 MHz.
   * - RST_N
     - input
     - digital
     - Asynchronous reset, active low.
   * - PD
     - input
     - digital
     - Power-down, active high. It powers the analog blocks down and clears any frame at once, without a clock
       edge.
   * - START
     - input
     - digital
     - Starts a conversion at a rising clock edge while READY is high. Conversions run back to back while it is
       high. In SLEEP it wakes the macro first (section 4.2).
   * - BURST
     - input
     - digital
     - A rising edge asks for BLEN + 1 conversions back to back, after which the macro sleeps.
   * - BLEN[3:0]
     - input
     - digital
     - Burst length less one, 1 to 16 conversions, read at the edge after the one that takes BURST.
   * - TEST_EN
     - input
     - digital
     - Selects tester mode for the conversion that starts.
   * - TEST_CODE[9:0]
     - input
     - digital
     - Code held on the DAC in the bit cycles of a tester-mode frame.
   * - DOUT[9:0]
     - output
     - digital
     - Result, offset binary. It keeps its value until the next normal conversion ends.
   * - DONE
     - output
     - digital
     - High for one clock when DOUT is new.
   * - CMP_OUT
     - output
     - digital
     - Comparator decision of the bit cycle just ended.
   * - READY
     - output
     - digital
     - High while the analog blocks are powered and settled, so that a conversion started now is good.

4 Timing
========

4.1 Conversion frame
--------------------

A conversion takes twelve clocks, numbered 0 to 11 from the rising edge that starts the frame. That is the edge at
which START is found high while READY is high, or the edge after READY rises for a remembered START or a burst. Clocks 0 and 1
are the sampling phase, in which the top plates track the input while both offset storages of the comparator refresh.
The DAC holds mid-code (512) during sampling, so the first comparison needs no switching. Sampling ends at the falling
edge of clock 1, half a clock before the DAC can move. At that edge the comparator's feedback switches open first
(AZ), then the preamplifier's input short (SHORT), then the bootstrapped switches (TRK, the sampling instant), and
only then do the isolation switches close (ISO).

Clocks 2 to 11 are the bit cycles of bits 9 to 0. CLK high is the preamplification phase. At its start the
preamplifier outputs are shorted by the equalizer pulse (EQ), and the gain-stage reset (GRST) is held one RC delay
longer so that the gain stage sees only the tail of the preamplifier's return. CLK low is the latch phase, in which
the decision (DEC) resolves and is held by an SR latch until the next latch phase. The logic takes the decision at the
rising edge that ends the bit cycle and drives the next trial code at once. The events of each clock are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 10 28 28 34

   * - Clock
     - CLK high
     - CLK low
     - Rising edge at its end
   * - 0
     - Sampling, DAC at mid-code. DONE is high if a conversion ended at the edge before.
     - Sampling.
     - DONE falls.
   * - 1
     - Sampling.
     - Sampling ends (AZ, SHORT, TRK, ISO in that order).
     - CONV rises. In tester mode TEST_CODE goes onto the DAC.
   * - 2
     - Preamplification of bit 9, EQ and GRST at the start.
     - Latch phase, DEC resolves.
     - Bit 9 is taken and shown on CMP_OUT, and the next trial code is driven.
   * - 3 to 10
     - Preamplification of bits 8 to 1.
     - Latch phase.
     - As for clock 2.
   * - 11
     - Preamplification of bit 0.
     - Latch phase.
     - Bit 0 is taken, DOUT is loaded and DONE rises, CONV falls and the DAC returns to mid-code. The next frame
       starts here if START is high or the burst has conversions left.

START is sampled at the rising edge. While READY is high, a single clock of START starts one conversion, and START
held high gives one conversion every twelve clocks (1 MS/s). START is ignored while a frame runs, except at its last
rising edge. RST_N clears the logic at once and leaves it in SLEEP (section 4.2). DOUT, DONE, CMP_OUT and READY are
then low, PDA is high and the DAC holds mid-code.

The phases inside a clock are set by phase_gen from CLK, SAMPLE and CONV, and their figures are listed in section 5.4.
The interface timing of the logic is given in the table below. It holds the constraints with which the routed logic
was timed (section 5.5).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Meaning
   * - clock period
     - 83.333 ns
     - 12 MHz, with an uncertainty of 0.25 ns for setup and 0.05 ns for hold
   * - input arrival after the rising edge
     - 0 ns to 16.7 ns
     - RST_N, START, BURST, BLEN, TEST_EN and TEST_CODE, sampled at the next rising edge
   * - PD
     - asynchronous
     - no timing to CLK, and at most 2 ns from PD to PDA into 20 fF
   * - output required before the next rising edge
     - 16.7 ns
     - DOUT, DONE, CMP_OUT and READY, each into 10 fF
   * - output hold after the rising edge
     - 0 ns
     - DOUT, DONE, CMP_OUT and READY
   * - derate
     - 5 %
     - early and late, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries

4.2 Power states and burst mode
-------------------------------

The logic owns the analog blocks' power-down line PDA, which is PD or the logic's sleep state. PD therefore still
powers the analog blocks down at once and without a clock, while the logic puts them to sleep by itself after a
burst. The macro is in one of the four states given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 10 44

   * - State
     - Entered by
     - PDA
     - READY
     - Logic clock
   * - OFF
     - PD high
     - high
     - low
     - gated after the second rising edge with PD high
   * - SLEEP
     - RST_N low, or the edge after the last DONE of a burst
     - high
     - low
     - gated
   * - WAKE
     - PD's release, or START or a BURST edge in SLEEP
     - low
     - low
     - running, wake counter counting
   * - AWAKE
     - the end of the wake count
     - low
     - high
     - running

The macro leaves reset in SLEEP, so the first conversion after RST_N waits for a wake. READY is high while the analog
blocks are powered and settled, and a frame starts only while it is high.

PD clears any frame at once through the reset pins of the frame's flip-flops, and READY falls with it. DOUT, DONE and
CMP_OUT are not cleared. A PD that arrives in a DONE clock leaves DONE high until the next rising edge, which the clock
gate still passes, and DOUT keeps the code. No DONE comes from an aborted frame. PD's release is taken through a
two-flop synchroniser, and OFF always ends in WAKE, also when PD came in SLEEP. A PD pulse that no rising edge sees
still clears the frame and READY, after which the logic counts its wake again, and it leaves SLEEP as it was.

READY rises at the twelfth rising edge after PD falls, synchroniser included. A START that rises 1.0 us after PD's
release, as in the converter's bench, is therefore taken at the next edge at once. In SLEEP, READY rises at the
eleventh rising edge after the edge that takes START or BURST. The bias needs at most 0.3 us of the wake (section 6).
START and BURST are not taken while PD is high, nor in the two clocks of the synchroniser after its release.

START keeps its meaning while READY is high. Conversions run back to back while it is high, and it is sampled at the
edge that would start the next frame. A START found high in SLEEP wakes the macro, and one found high in WAKE is
remembered. A remembered START gives one conversion, which starts at the edge after READY rises.

A rising edge of BURST asks for BLEN + 1 conversions back to back (1 to 16). BURST is taken at the first rising edge
that finds it high after an edge that found it low. BLEN is read at the next rising edge, so it must be steady there,
and later changes of BLEN leave the running burst alone. A BURST edge while a burst is asked for or running is
ignored. In AWAKE the burst's first frame starts two edges after the edge that takes BURST. In SLEEP the edge wakes
the macro, and the first frame starts at the edge after READY rises. Each conversion of the burst gives its one-clock
DONE. On the edge after the last DONE the macro goes to SLEEP, unless START is high then. At that edge DONE and READY
fall, PDA rises and the clock gate closes, so DONE never stays high through a sleep. If START is high at the end of a
burst, conversions go on and the macro stays awake.

The logic's clock is gated by the kit's clock-gate cell sg13g2_lgcp_1 in SLEEP and OFF. Five flip-flops stay on the
free-running clock: the two synchroniser stages of PD, the last value of BURST, the burst request and the sleep
state. The gate's enable comes from these flip-flops only, so no pin reaches the gate's latch. BLEN is read by the
gated logic one clock after BURST, which keeps the always-clocked part at five flip-flops for the sleep-power budget.

The clock may stop only in SLEEP or OFF. A frame needs its twelve clocks without a pause, because the top plates and
the comparator's offset storages float for the whole frame. A clock stopped and restarted in SLEEP or OFF leaves the
state as it was.

When PDA is high the bias cell opens the IBIAS pin and pulls the mirror gates to the rails, every tail current is
switched off, and phase_gen gates CLK and CONV so that no comparator phase toggles.

4.3 Tester mode
---------------

TEST_EN is taken with START and holds for the whole frame. A tester-mode frame keeps the twelve clocks. The sampling
phase holds mid-code as in a normal conversion, and TEST_CODE is driven on the DAC from the rising edge that ends
clock 1 to the end of clock 11, refreshed at every rising edge. Mid-code during sampling matters because a
top-plate-sampled DAC compares the input with the change of code since the sampling instant. CMP_OUT is high in every
bit cycle in which the following holds.

.. code-block:: text

    Vin > alpha * (2 * TEST_CODE / 1024 - 1) * Vref

Here Vin = VINP - VINN, Vref = REFP - REFN and alpha is the gain of section 7.5. A tester-mode frame leaves DOUT as it
was and gives no DONE. The input range that tester mode allows is given in section 7.6.

4.4 Digital pin timing
----------------------

The logic's pins are timed on the routed layout with its extracted parasitics, at the kit's slow library (1.08 V,
125 C) and fast library (1.32 V, -40 C). Setup, recovery and clock-to-output times refer to the rising edge of CLK,
except the second RST_N row, which refers to the falling edge that clocks the flip-flop ending SAMPLE. A negative hold
or removal time means that the input may change that long before the edge. Every input is driven by an
sg13g2_buf_4, with a transition of 0.03 ns at slow and 0.015 ns at fast, the outputs are loaded with 10 fF and PDA
with 20 fF, and the worst bit of a bus is given. The values carry neither the 5 % derate nor the clock uncertainty of
the sign-off constraints (section 4.1). The times of each pin are given in the table below (run K).

.. list-table::
   :header-rows: 1
   :widths: 24 32 22 22

   * - Pin
     - Parameter
     - Slow
     - Fast
   * - START
     - setup / hold
     - 1.77 / -0.50 ns
     - 0.72 / -0.22 ns
   * - BURST
     - setup / hold
     - 1.78 / -0.71 ns
     - 0.73 / -0.30 ns
   * - BLEN[3:0]
     - setup / hold
     - 3.02 / -1.05 ns
     - 1.28 / -0.45 ns
   * - TEST_EN
     - setup / hold
     - 1.65 / -1.45 ns
     - 0.68 / -0.63 ns
   * - TEST_CODE[9:0]
     - setup / hold
     - 1.16 / -0.49 ns
     - 0.47 / -0.20 ns
   * - RST_N
     - recovery / removal
     - 2.90 / -0.99 ns
     - 1.23 / -0.42 ns
   * - RST_N, falling CLK
     - recovery / removal
     - 2.11 / -2.07 ns
     - 0.88 / -0.87 ns
   * - DOUT[9:0]
     - clock to output
     - 1.02 ns
     - 0.43 ns
   * - DONE
     - clock to output
     - 0.98 ns
     - 0.41 ns
   * - CMP_OUT
     - clock to output
     - 1.02 ns
     - 0.43 ns
   * - READY
     - clock to output
     - 1.19 ns
     - 0.50 ns
   * - PD to PDA
     - propagation
     - 0.42 ns
     - 0.18 ns

PD has no setup or hold time, because it is asynchronous. The same figures are held in the Liberty views
sar_logic_slow.lib and sar_logic_fast.lib in flow/sar_logic, which flow/sar_logic/timing_model.tcl writes at every
run of the flow with OpenSTA's write_timing_model. They list every port of sar_logic, including DEC, SAMPLE, CONV,
DACP, DACN and PDA, which connect inside the macro.

5 Electrical characteristics
============================

5.1 Conditions and runs
-----------------------

The figures are taken at the three corners given in the table below, with VDD = DVDD. The passives column sets the
kit's resistor, MIM capacitor and HBT corners together.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20 32

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - 105 C
     - bcs

The benches drive the inputs through 200 ohm, REFP and REFN through 50 ohm, VCM through 1 kohm, and IBIAS from a PMOS
source with 1 pF of pad capacitance. The clock has edges of 1 ns, and every output is loaded with 10 fF. The supplies
are ideal sources. Typ is the figure at tt, and min and max are the smallest and largest of the three corners. The
column From names what was simulated. Extracted means that the comparator core, the DAC array and the sampling switch
were simulated as extracted from their layouts (capacitance only), wherever the bench contains them. phase_gen,
dac_driver and bias are then schematics that carry their own estimated wire loads, and the wires between the cells
are estimated in the sampling-network level of the netlist (subckt sar_sampling), at 20 fF on each top plate and
10 fF on each bit line. Schematic means schematics alone, and extracted layout means one drawn block alone in its own
configuration.

The figures come from the runs listed in the table below, named in the tables by their letter.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Commit
   * - J
     - ``.ci/run`` in a clean clone, which runs ``signoff run`` on signoff/adc.toml, signoff/comparator.toml,
       signoff/cdac.toml and signoff/bootstrap_switch.toml
     - eba4f43
   * - K
     - ``.ci/run`` in a clean clone, as for run J
     - 37b07f4
   * - M
     - ``signoff sim mk/integration.toml input_load --corner tt,slow,fast`` and the same for the bench vcm_load
     - 1616bb2
   * - N
     - ``signoff sim signoff/adc.toml bias --corner tt,slow,fast --at cpad=1p,5p,10p,20p,40p``
     - 1616bb2
   * - P
     - ``make crossings``
     - 1616bb2

Run K repeated every bench of run J on the design with power states and burst mode. Its converter codes and linearity,
comparator offsets, decision times, noise and loop margins, block figures, tester figures and model figures equal
those of run J to the digits given here, so the tables that name run J hold for the present design as well.
5.2 Converter
-------------

The converter's figures are given in the table below. The linearity figures come from eight DC inputs from -0.76 V to
+0.76 V, each converted 1 us after power-down release, with offset and gain error taken from the best-fit line before
any trim. The offset is taken against the code centre 511.5, because the codes round down. The linearity figure is the
largest distance of an integer code from the best-fit line, so it holds up to half an LSB of quantization besides the
converter's own error. INL and DNL come from the transition search on the model (section 5.7).

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 8 15 12 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
     - Run
   * - resolution
     -
     - 10
     -
     - bit
     -
     - design
     -
   * - sample rate (12 clocks a conversion)
     -
     - 1
     -
     - MS/s
     -
     - design
     -
   * - integer codes from their best-fit line, eight inputs
     - 0.464
     - 0.464
     - 0.583
     - LSB
     - 1.0 at tt, 2.0 at every corner
     - extracted
     - J
   * - offset, against code centre 511.5
     - -0.28
     - -0.03
     - -0.03
     - LSB
     -
     - extracted
     - J
   * - gain error
     - 2.14
     - 2.33
     - 2.53
     - %
     -
     - extracted
     - J
   * - power at 1 MS/s, in all (not run at slow)
     -
     - 170.5
     - 192.7
     - uW
     - 300 at tt
     - extracted, routed layout
     - K
   * - power of the analog blocks and reference (not run at slow)
     -
     - 103.5
     - 125.7
     - uW
     -
     - extracted
     - K
   * - power of the logic, typical library
     -
     - 67.0
     -
     - uW
     -
     - routed layout
     - K

The power counts VDD·I(VDD), 0.8 V·I(REFP) and VDD·IBIAS for the bias current over three conversions after a settling
one. The logic's part is the routed power report of the logic at the typical library with its switching activity
taken from a 1 MS/s Icarus run, and the same figure is added at fast. Power was simulated at tt, where the
specification gives its limit, and at fast, the corner of the largest currents. The logic's 67.0 uW is above the
58.1 uW of the logic without power states (run J), for the wake island, the clock gate, the burst counters and the
hold buffers that the flow adds on the inputs.

The codes of the eight inputs are given in the table below (run J, extracted).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Input (V)
     - Code at tt
     - Code at slow
     - Code at fast
   * - -0.7600
     - 14
     - 15
     - 13
   * - -0.5429
     - 156
     - 156
     - 155
   * - -0.3258
     - 298
     - 298
     - 297
   * - -0.1087
     - 440
     - 440
     - 440
   * - 0.1084
     - 582
     - 582
     - 583
   * - 0.3255
     - 725
     - 724
     - 725
   * - 0.5426
     - 867
     - 866
     - 867
   * - 0.7597
     - 1009
     - 1008
     - 1010

The transfer at the three corners and each code's distance from its corner's best-fit line are plotted below. The
plot was drawn by scripts/plot_datasheet.py (``make plots``) from the run folder of run J, whose codes are those of the
table above. The differential nonlinearity and the dynamic figures are left to the model, whose figures are listed in
section 5.7.

.. image:: converter_transfer.png
   :alt: Converter transfer and best-fit line error at tt, slow and fast
   :width: 500px

5.3 Comparator
--------------

The comparator's figures are given in the table below. The bias kick row is the project's own. The offset is the
threshold at the tenth decision after autozero, sampled through the macro's own switches after real conversion
histories, for 20 mismatch samples a corner. The noise is an estimate from .noise, because ngspice has no periodic
noise analysis. Of the noise stored on Cof it counts the noise at the gain-stage inputs and the kT/C of Cof, but not
the preamplifier's own noise sampled onto Cof.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 8 15 12 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
     - Run
   * - offset, mean - 3 sigma
     - -0.88
     - -0.40
     - -0.40
     - mV
     - -1.0
     - extracted
     - J
   * - offset, mean + 3 sigma
     - 0.37
     - 0.37
     - 0.76
     - mV
     - 1.0
     - extracted
     - J
   * - decision time for 0.4 mV after a full-scale residue
     - 2.64
     - 3.60
     - 5.91
     - ns
     - 41.7
     - extracted
     - J
   * - input-referred noise (.noise estimate)
     - 0.089
     - 0.092
     - 0.152
     - mV rms
     - 0.3
     - extracted
     - J
   * - autozero loop phase margin, in the macro's bias
     - 75.8
     - 87.5
     - 93.4
     - deg
     - 60
     - extracted
     - J
   * - autozero loop phase margin, drawn core alone
     - 75.9
     - 87.6
     - 93.5
     - deg
     -
     - extracted layout
     - J
   * - largest bias kick on VBN and VBP in a latch phase
     - 0.70
     - 1.08
     - 1.54
     - mV
     - 2
     - extracted
     - J

The offset samples at each corner are given in the table below (run J, extracted). The history drift is the largest
difference of threshold between the three conversion histories, and at fast it stays above the architecture's budget
of 0.1 mV (SAR ADC macro: architecture and budgets, section 5), although the offset limit is met.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - 3-sigma band (mV)
     - Samples (mV)
     - Largest sampling error (mV)
     - Largest history drift (mV)
   * - tt
     - -0.40 to +0.37
     - -0.29 to +0.18
     - 0.057
     - 0.023
   * - slow
     - -0.52 to +0.51
     - -0.35 to +0.24
     - 0.028
     - 0.014
   * - fast
     - -0.88 to +0.76
     - -0.42 to +0.38
     - 0.044
     - 0.190

The drawn core passed the checks given in the table below (run J).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC, kit deck with its maximal rule set
     - no error
   * - LVS
     - match, 83 devices and 21 ports
   * - extracted wiring capacitance
     - 1169 fF

The offset samples of run J, 20 a corner, are plotted below with each corner's mean and
3-sigma band against the limit of 1.0 mV.

.. image:: comparator_offset.png
   :alt: Comparator offset samples with their 3-sigma bands at tt, slow and fast
   :width: 450px

5.4 Blocks
----------

The figures of the other blocks are given in the table below. Their limits are the project's own rows, not the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 8 15 12 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
     - Run
   * - sampling switch on-resistance, 0.15 V to 0.95 V
     - 164
     - 182
     - 410
     - ohm
     - 1000
     - extracted
     - J
   * - sampling switch on-resistance, drawn switch alone
     - 166
     - 184
     - 272
     - ohm
     - 1000
     - extracted layout
     - J
   * - sampling switch, margin of the largest terminal voltage below VDD
     - -50.3
     - -8.1
     - -8.1
     - mV
     - 0, **not met**
     - extracted
     - J
   * - DAC driver bottom-plate time constant
     - 0.606
     - 0.754
     - 1.053
     - ns
     - 2
     - extracted
     - J
   * - largest bit-weight error of the drawn array
     - 0.085
     - 0.093
     - 0.102
     - LSB
     - 0.25
     - extracted layout
     - J
   * - bias wake-up, last time outside 1 %
     - 105
     - 153
     - 199
     - ns
     - 300
     - schematic
     - J
   * - bias cell current in power-down
     - 0.0002
     - 0.0009
     - 0.095
     - uA
     - 2
     - schematic
     - J
   * - gap in the end-of-sampling order
     - 1.58
     - 2.86
     - 5.09
     - ns
     - 1
     - schematic
     - J
   * - equalizer pulse width
     - 5.17
     - 9.11
     - 15.5
     - ns
     - 3
     - schematic
     - J
   * - gap from equalizer to latch
     - 0.88
     - 1.07
     - 1.49
     - ns
     - 0.3
     - schematic
     - J
   * - gain-stage reset held after the equalizer
     - 3.85
     - 6.80
     - 11.8
     - ns
     - 2
     - schematic
     - J
   * - gain-stage reset open before the latch
     - 12.2
     - 24.0
     - 31.4
     - ns
     - 5
     - schematic
     - J
   * - comparator phase edges in power-down
     - 0
     - 0
     - 0
     -
     - 0
     - schematic
     - J

The drawn array and the drawn switch passed the checks given in the table below (run J). Their rows on the block
alone are given in the table above. The bit-weight error is counted in LSB of the differential DAC, and the array's
bench holds its plates with ideal sources, so the supply of the corner acts on nothing there.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - cdac
     - bootstrap_switch
   * - DRC, kit deck with its maximal rule set
     - no error
     - no error
   * - LVS
     - match, 1156 devices and 13 ports
     - match, 19 devices and 6 ports
   * - extracted wiring capacitance
     - 1288 fF
     - 164 fF

The sampling switch misses its stress row at every corner, by 8.1 mV at tt, 50.3 mV at slow and 8.3 mV at fast, in
the switch's bench with phase_gen driving the drawn switch as in the macro (run J). Edge kicks of 3 mV to 10 mV on the
switch's BOTTOM, HOLD and PASS nodes remain at every corner, and at slow the drawn switch's wiring lets the boosted gate
lead BOTTOM at turn-off. The row is pending (SAR ADC macro on IHP SG13G2, section 5).

The shortest benches of each block were also run at four corners that cross the sign-off corners' supply, temperature
and passives, with every drawn block extracted (run P, section 5.8). Every row was met there except the switch's
stress margin, whose worst figure was -68.9 mV (ss, 1.08 V, -40 C, bcs).

5.5 Logic
---------

The logic's figures are given in the table below. The testbench and the reset test run the logic's RTL in Icarus
around the real-number model with ideal parameters, with the kit's Verilog model of the clock gate. The testbench
covers normal and tester-mode frames, and the power states: PD asserted and released at several phases of a clock and
between edges, a PD pulse shorter than a clock, START and BURST during WAKE, BURST and BLEN changes during a burst,
RST_N during WAKE and during a burst, the clock stopped and restarted in SLEEP and in OFF, DONE's single clock at the
end of a burst and after a PD in a DONE clock, and tester mode after a wake. The flow figures come from the kit's
stock OpenROAD flow, timed on the routed layout with its extracted parasitics at the kit's slow and fast libraries.
The power figures come from OpenSTA's report at the typical library with the switching activity of Icarus runs of
1 MS/s conversions and of a sleep. The clock tree is built on the gated clock only, so the free clock reaches the
five wake-island flip-flops and the gate without buffers.

.. list-table::
   :header-rows: 1
   :widths: 44 20 12 16 8

   * - Parameter
     - Value
     - Limit
     - From
     - Run
   * - failed checks of the self-checking testbench
     - 0 of 121015
     - 0, at least 100 checks
     - model
     - K
   * - outputs unknown after reset
     - 0
     - 0
     - model
     - K
   * - worst setup slack, clock gate's enable included
     - 0.693 ns (slow)
     - 0
     - routed layout
     - K
   * - worst hold slack, clock gate's enable included
     - 0.099 ns (fast)
     - 0
     - routed layout
     - K
   * - routing and antenna violations
     - 0
     - 0
     - routed layout
     - K
   * - timing derate
     - 5 %
     - at least 5 %
     - routed layout
     - K
   * - power at 1 MS/s, typical library
     - 67.0 uW
     -
     - routed layout
     - K
   * - power in SLEEP with the clock running, typical library
     - 3.71 uW
     - 3 uW (not met)
     - routed layout
     - K
   * - flip-flops, of which five on the free clock
     - 50, and one clock gate
     -
     - routed layout
     - K
   * - die
     - 141.8 um x 141.8 um
     -
     - routed layout
     - K
   * - cell area
     - 5917 um2
     -
     - routed layout
     - K

5.6 Tester mode
---------------

Tester mode was simulated on transistors with the core, the arrays and the switches extracted. The macro first
converts +0.4 V and -0.4 V in normal mode (codes 773 and 249 at tt, 773 and 250 at slow, 774 and 249 at fast), and a
second run holds each converted code and the code above it on the DAC in tester mode. A fifth frame holds +0.4 V
against the code 1024 minus the converted one (251 at tt and slow, 250 at fast), at the edge of the tester range of
section 7.6. The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 10 8

   * - Parameter
     - Min
     - Typ
     - Max
     - From
     - Run
   * - codes converted at +0.4 V and -0.4 V
     - 773, 249
     - 773, 249
     - 774, 250
     - extracted
     - J
   * - wrong CMP_OUT signs in 40 bit cycles (limit 0)
     - 0
     - 0
     - 0
     - extracted
     - J
   * - largest voltage across two terminals of a sampling-switch device at the range edge
     - 1.096 V
     - 1.207 V
     - 1.327 V
     - extracted
     - J
   * - the same, above VDD
     - 6.6 mV
     - 6.6 mV
     - 16.0 mV
     - extracted
     - J

The terminal voltage above VDD comes from the same edge kicks inside the switch that leave bootstrap_stress unmet,
and is 16.0 mV at slow.

5.7 Model
---------

The real-number model runs the logic's RTL with parameters simulated at each corner and mismatch sample. The DAC's
weights and alpha come from an .ac run of the whole sampling network at the run's corner, which holds the extracted
arrays and switches, the comparator's isolation terminal and the estimated wires between them. The comparator's
threshold comes from a search that stops at 0.1 mV, and its noise from .noise. The model's figures on a -0.5 dBFS
coherent sine of 4096 samples, five samples a corner, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 8 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - From
     - Run
   * - SNDR
     - 60.96 dB
     - 61.28 to 61.43 dB
     - 61.48 dB
     - at least 56 dB
     - model
     - J
   * - SFDR (stretch row)
     - 79.42 dB
     - 80.97 to 84.78 dB
     - 84.78 dB
     - at least 68 dB
     - model
     - J
   * - alpha from the cdac
     - 0.97543
     - 0.97754
     - 0.97930
     -
     - extracted
     - J
   * - largest DNL of the arrays
     - 0.16 LSB
     - 0.18 to 0.36 LSB
     - 0.39 LSB
     -
     - extracted
     - J
   * - comparator threshold, shortened history
     - -0.26 mV
     - -0.21 to +0.07 mV
     - +0.19 mV
     -
     - extracted
     - J
   * - comparator noise at the decision, .noise estimate
     - 60 uV
     - 60 uV
     - 79 uV
     -
     - extracted
     - J
   * - comparator noise stored once a conversion (autozero and kT/C of Cof)
     - 49 uV
     - 68 to 70 uV
     - 130 uV
     -
     - extracted
     - J
   * - largest code difference from the transistors on the eight inputs, tt
     -
     - 0 LSB
     -
     - at most 1 LSB
     - model and extracted
     - J

The model's output spectrum for tt sample 1 of run J (SNDR 61.4 dB, SFDR 84.8 dB) is plotted below.

.. image:: model_spectrum.png
   :alt: Model output spectrum, -0.5 dBFS sine, 4096 samples
   :width: 500px

5.8 Corners beyond sign-off
---------------------------

Each block's shortest benches were also run at four crossings of the specification's ranges that the sign-off corners
leave out (run P): ff_hot_low (ff, 1.08 V, 105 C, bcs passives), ss_hot_low (ss, 1.08 V, 105 C, wcs), ff_wcs (ff,
1.32 V, 105 C, wcs) and ss_bcs (ss, 1.08 V, -40 C, bcs). The smallest and largest figure over the three sign-off
corners (run K) and over the four crossings are given in the table below. The converter, the offset, power, the
burst, the tester, the model and the logic's figures were not run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - Min, sign-off
     - Max, sign-off
     - Min, crossings
     - Max, crossings
     - Unit
   * - comparator decision time for 0.4 mV
     - 2.64
     - 5.91
     - 2.61
     - 6.09
     - ns
   * - comparator input-referred noise, .noise estimate
     - 0.089
     - 0.152
     - 0.102
     - 0.165
     - mV
   * - autozero loop phase margin
     - 75.8
     - 93.4
     - 76.7
     - 91.6
     - deg
   * - bias kick at a latch edge
     - 0.70
     - 1.54
     - 0.84
     - 1.34
     - mV
   * - power-down current of the analog blocks
     - 0.745 (fast only)
     - 0.745 (fast only)
     - 0.0055
     - 0.745
     - uA
   * - sampling switch on-resistance
     - 164
     - 410
     - 156
     - 860
     - ohm
   * - sampling switch stress margin below VDD
     - -50.3
     - -8.1
     - -68.9
     - -7.3
     - mV
   * - bias settled within 1 % after release
     - 105
     - 199
     - 125
     - 224
     - ns
   * - bias cell and IBIAS source current in power-down
     - 0.0002
     - 0.095
     - 0.0002
     - 0.095
     - uA
   * - DAC driver time constant
     - 0.61
     - 1.05
     - 0.60
     - 0.99
     - ns
   * - smallest gap in the end-of-sampling order
     - 1.58
     - 5.09
     - 1.66
     - 3.36
     - ns
   * - equalizer pulse width
     - 5.17
     - 15.5
     - 5.21
     - 10.7
     - ns
   * - gain-stage reset open before the latch
     - 12.2
     - 31.4
     - 20.5
     - 30.7
     - ns

Every row met its limit at the crossings except the sampling switch's stress margin, which is missed there as at slow
(signoff/pending).

6 Power-down, sleep and bursts
==============================

In power-down and in SLEEP the analog blocks draw almost nothing, as the table below shows. The first rows count the
currents of VDD, REFP and the IBIAS source together. The power-down rows were simulated with PD high, the clock
running and a full-scale input applied, at fast only, where the specification gives its limit. The burst rows come
from the burst bench, which wakes the macro from SLEEP with a BURST edge and BLEN = 1 at a DC input of +0.262 V,
converts twice and measures the currents after the macro has gone back to SLEEP. The bias rows come from the bias
cell's own bench.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 8 15 12 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
     - Run
   * - power-down current of the analog blocks (fast only)
     -
     -
     - 0.745
     - uA
     - 5 at fast
     - extracted
     - K
   * - DVDD current in power-down, output drivers and DAC inverters only (fast only)
     -
     -
     - 0.584
     - uA
     -
     - extracted
     - K
   * - analog current in SLEEP after a burst
     - 0.0011
     - 0.0073
     - 0.729
     - uA
     - 5
     - extracted
     - K
   * - logic power in SLEEP, clock running (tt only)
     -
     - 3.71
     -
     - uW
     - 3 (not met)
     - routed layout
     - K
   * - READY after PD falls
     - 957.7
     - 957.7
     - 957.8
     - ns
     -
     - extracted
     - K
   * - READY after BURST rises in SLEEP
     - 958.7
     - 958.7
     - 958.8
     - ns
     -
     - extracted
     - K
   * - first conversion after the wake against the second
     - 0
     - 0
     - 0
     - LSB
     - 1
     - extracted
     - K
   * - energy of a burst of 16 from SLEEP, with the logic
     - 2.59
     - 2.89
     - 3.27
     - nJ
     -
     - extracted, routed layout
     - K
   * - bias cell and IBIAS source current in power-down
     - 0.0002
     - 0.0009
     - 0.095
     - uA
     - 2
     - schematic
     - K
   * - bias settled within 1 % after release
     - 105
     - 153
     - 199
     - ns
     - 300
     - schematic
     - K

The logic's own core runs in Icarus in every bench, so the DVDD current counts only the kit cells that the netlist
holds around it (output drivers and the DACN inverters). The logic's power in SLEEP comes from the routed power
report with the switching activity of an Icarus run of a sleep, and stands above its 3 uW budget (signoff/pending,
failure note 39). Five flip-flops on the free clock take 3.30 uW of it in OpenSTA's count.

After PD falls the IBIAS pin, which has risen to VDD while open, is pulled back down by the mirror, and the bias lines
settle within 199 ns at slow. The phases restart with the clock, and both offset storages refresh in the first
sampling phase. READY rises at the twelfth rising edge after PD falls, and every conversion of section 5.2 was
started by a START 1 us after PD fell, which the logic took at the next edge in every slot. The powerdown bench also
releases PD with START rising at the same time. The conversion then started at the edge after READY rose, 83.3 ns
after READY at fast.

The energy of a burst of 16 counts one wake, the first conversion, fifteen conversions at the power of the second and
the clock after the last DONE, each at its own analog power from the burst bench plus the logic's active power from
the routed report. The logic's active power is also counted through the wake, which makes the figure an upper bound.
The logic's reports are at typical and are used at every corner. Between bursts the macro then draws the SLEEP current
above and the logic's sleep power.

7 Integration notes
===================

7.1 Supplies and pin domains
----------------------------

VDD and DVDD must be at the same voltage. The logic drives phase_gen, the DAC drivers and the analog blocks'
power-down line PDA directly, without level shifters, and every bench ties both supplies to one voltage. DVDD must
come up before VDD or with it, because PDA is driven from DVDD and holds the analog blocks in power-down only while
DVDD is up. VSS and DVSS must be tied together at the macro, because the logic's outputs drive gates of the VDD
domain. The pins' domains are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - Loads
   * - CLK
     - the logic in the DVDD domain and phase_gen in the VDD domain, one kit gate input in each
   * - PD
     - the logic only (DVDD), which drives PDA to phase_gen, the bias and the comparator (VDD) within 0.46 ns at
       slow (section 7.7)
   * - RST_N, START, BURST, BLEN, TEST_EN, TEST_CODE
     - the logic only (DVDD)
   * - DOUT, DONE, CMP_OUT, READY
     - driven by sg13g2_buf_2 cells from DVDD
   * - VINP, VINN, VCM, REFP, REFN, IBIAS
     - the analog blocks (VDD)

Every bench supplies the macro from ideal sources, so the supply decoupling and the bond-wire inductance that the
macro needs have not been measured and must be provided by the chip. The bias lines are decoupled inside the macro by
MIM capacitors of 18 um x 18 um on VBN and 40 um x 40 um (about 2.4 pF) on VBP against the latch kickback.

7.2 Reference
-------------

REFP - REFN must be 0.8 V. Each DAC driver switches its array's bottom plates between REFP and REFN at every rising
clock edge of a bit cycle, and the bottom plates must settle to 10 bits before the latch phase. The figures of section
5 hold for REFP and REFN driven through 50 ohm from stiff sources. The load that REFP sees is given in the table
below, from the dac_driver bench (driver schematic, array and switch extracted). The largest single draw is bit 9's bottom plates rising at the first bit cycle.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 8

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
     - Run
   * - REFP charge for bit 9's bottom plates of one array (dac_driver bench)
     - 1.77
     - 1.88
     - 1.65
     - pC
     - K
   * - REFP peak current into bit 9's bottom plates, through 50 ohm (dac_driver bench)
     - 1.13
     - 0.78
     - 1.55
     - mA
     - K
   * - REFP mean current in back-to-back conversions at 1 MS/s (burst bench, second conversion)
     - 6.61
     - 7.04
     - 6.22
     - uA
     - K

7.3 Common mode
---------------

VCM must be 0.55 V and is the level at which both offset storages refresh. It feeds the comparator only, and the
benches drive it through 1 kohm. The inputs must be centred on the same 0.55 V. The comparator's VCM pin draws the
charge of its input short and of the T-switches' middle nodes, which is given in the table below for a frame of a
sampling phase and five bit cycles with full-scale residues, from benches/vcm_load.sp, which drives the extracted
core with phase_gen and the bias as the resolve bench does and feeds VCM through 1 kohm (run M).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 8

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
     - Run
   * - VCM charge in the sampling phase
     - 1.0
     - 0.8
     - 1.8
     - fC
     - M
   * - VCM charge over the frame
     - 3.7
     - 3.0
     - 8.7
     - fC
     - M
   * - VCM peak current, either sign
     - 9.4
     - 9.6
     - 20.8
     - uA
     - M

7.4 Bias current
----------------

IBIAS must be a current of 10 uA sunk into the macro from a PMOS source at VDD. In power-down the pin is opened, so
the source collapses to its leakage and the pin rises to VDD. After release the mirror pulls the pin down and must
charge the pad capacitance on the way, so the pin's capacitance sets the bias's wake time. The wake time (VBN, VBP and
the tail current within 1 % of their final values after PD falls) and the pin's voltage at 10 uA are given in the
table below, from the bias cell's schematic bench. The pin voltage is the compliance that the source must leave. The bias must settle before the first
sampling phase, which starts twelve clocks (1.0 us) after PD falls. Up to 5 pF on the pin the bias settles within
0.58 us at every corner. At 10 pF it takes 1.11 us at slow, longer than the wake.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 8

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
     - Run
   * - IBIAS pin voltage at 10 uA
     - 0.400
     - 0.483
     - 0.340
     - V
     - N
   * - wake time with 1 pF on the pin
     - 153
     - 199
     - 105
     - ns
     - N
   * - wake time with 5 pF
     - 309
     - 572
     - 362
     - ns
     - N
   * - wake time with 10 pF
     - 582
     - 1114
     - 681
     - ns
     - N
   * - wake time with 20 pF
     - 1125
     - 1810
     - 1305
     - ns
     - N

7.5 Input range, input load and gain trim
-----------------------------------------

Each input must stay within 0.15 V to 0.95 V, the range over which the sampling switch's on-resistance is given. Each
input pin tracks its array through the bootstrapped switch for the sampling phase, about 1.6 clocks, and the top
plate then holds the sample until the next sampling phase. The pin therefore draws the charge that moves its array's
top plate from the last sample to the new input, and a small charge at the sampling instant when the switch opens.
The loads below come from the sampling network alone, the two switches and arrays as extracted with the estimated
wires between them, driven by the phase_gen schematic, with the DAC drivers holding mid-code and each pin driven through the source resistance named. The error is
the difference of the held top plates after a full-scale step (-0.8 V to +0.8 V differential, each pin moving 0.8 V)
from those of a run that held +0.8 V throughout, so the switch's pedestal cancels.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 8

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
     - Run
   * - tracking time, SAMPLE rising to the sampling instant
     - 132
     - 137
     - 129
     - ns
     - M
   * - charge drawn by one pin while tracking a 0.8 V step, 200 ohm source
     - 5.77
     - 6.26
     - 5.28
     - pC
     - M
   * - peak current of one pin for that step, 200 ohm source
     - 0.83
     - 0.45
     - 1.21
     - mA
     - M
   * - charge drawn at the sampling instant, constant input
     - 0.024
     - 0.038
     - 0.019
     - pC
     - M
   * - settling error of the step, 200 ohm source
     - -0.011
     - -0.011
     - -0.014
     - LSB
     - M
   * - settling error of the step, 1 kohm source
     - -0.017
     - -0.023
     - -0.024
     - LSB
     - M
   * - settling error of the step, 2 kohm source
     - -0.43
     - -1.01
     - -0.22
     - LSB
     - M

A full-scale step settles to 0.5 LSB from a source of up to 1 kohm on each pin at every corner, and up to 2 kohm at tt
and fast. At 5 kohm the error is 25 to 48 LSB. A smaller step leaves a proportionally smaller error.

The top-plate parasitic of each array scales the DAC by alpha = Ctot / (Ctot + Cp). Apart from its offset, the code is
then given by the formula below, rounded down and limited to 0 and 1023.

.. code-block:: text

    DOUT = 512 * (1 + Vin / (alpha * Vref))

The full scale is therefore plus and minus alpha * Vref. The system trims this gain by taking the input as alpha * (2
* DOUT / 1024 - 1) * Vref. The gain errors of section 5.2 (run J) correspond to alpha = 1 / (1 + gain error) of 0.977
at tt, 0.979 at slow and 0.975 at fast, so alpha varies by about 0.4 % between the corners; the model bench's run of
the whole sampling network gave 0.97754, 0.97930 and 0.97543 (section 5.7). The offset of -0.28 LSB to -0.03 LSB
against the code centre 511.5 is left untrimmed.

7.6 Tester mode
---------------

In a normal conversion the DAC follows the input, so the top plates stay near the common mode. In tester mode the DAC
holds a fixed level, so the top plates can leave the rails. Tester mode is therefore allowed only while the following
holds.

.. code-block:: text

    |Vin - alpha * (2 * TEST_CODE / 1024 - 1) * Vref| <= 0.8 V

Outside that range a top plate passes VDD or goes below VSS, which forward-biases the junctions of the sampling
switches and overstresses the oxide of the isolation and input devices (SAR ADC macro: architecture and budgets,
section 4). For example, Vin = +0.8 V with TEST_CODE = 0 drives TOPP to about 1.34 V and TOPN below VSS (SAR ADC
macro: design review findings, section 2, finding R14). Tester mode was simulated in the logic's testbench (run D)
and on transistors (run J, section 5.6).

7.7 Digital interface
---------------------

The outputs are sg13g2_stdcell drivers in the DVDD domain, timed into 10 fF. DOUT changes only at the end of a normal
conversion, so it can be read at any time between DONE and the end of the next conversion.

7.8 Clock
---------

Every figure of this datasheet was simulated with a 12 MHz clock of 50 % duty and 1 ns edges, and the routed logic
is timed at 83.333 ns only, with 0.69 ns of setup slack left at slow (section 5.5). A faster clock is therefore not
covered by the logic's timing. Within a clock, phase_gen's delays set how short CLK's high phase may be. The
gain-stage reset opens a fixed delay after the rising edge, and the gain stage then needs at least 5 ns of
amplification before LATCH (project row phase_gen_reset_latch_gap). The high time that keeps those 5 ns at each corner
follows from the gap measured at 41.7 ns, as given in the table below (phase_gen bench on the schematic, run K).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 8 10

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
     - Run
   * - gain-stage reset open before the latch at a high time of 41.7 ns
     - 24.0
     - 12.2
     - 31.4
     - ns
     - K
   * - shortest CLK high time that leaves 5 ns
     - 22.6
     - 34.5
     - 15.2
     - ns
     - K
   * - shortest duty cycle at 12 MHz
     - 27
     - 41
     - 18
     - %
     - K

The low phase holds the latch's decision time (at most 5.9 ns for 0.4 mV at slow, section 5.3) and, at the end of
clock 1, the end-of-sampling sequence of four edges at least 1 ns apart, both far shorter than the high phase's
need. A clock of 40 % duty at slow therefore leaves too little amplification time. No lower clock frequency was
simulated. phase_gen's gates are static, but the top plates and the offset storages float for the whole frame, and
their leakage (the history drift of section 5.3) grows with the frame's length.

8 Real-number model
===================

The real-number model is a SystemVerilog module, sar_adc_model, that runs the macro's own SAR logic (rtl/sar_logic.sv)
around a sampling network and a comparator described by real-valued equations. It converts exactly as the logic does,
clock by clock, so the power states, bursts, wake-up and tester mode of sections 4 and 6 hold for it unchanged. Its
analog behaviour is set by a parameter file of 28 entries taken from block simulations at one corner and mismatch
sample. The model's figures are given in section 5.7.

8.1 Compiling and running
-------------------------

The model runs in Icarus Verilog 13 with SystemVerilog enabled (-g2012). It needs the kit's Verilog cell models,
because the logic instantiates the kit's clock gate sg13g2_lgcp_1. A testbench (my_tb.sv with the top module my_tb in
the example) is compiled and run from the project's root with the commands below.

.. code-block:: text

    iverilog -g2012 -s my_tb -o my_tb.vvp rtl/sar_logic.sv model/sar_adc_model.sv \
        $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
        $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v my_tb.sv
    vvp -n my_tb.vvp +params=model/params/tt.params +seed=1

Icarus prints a line "sorry: ifnone with an edge-sensitive path is not supported" for several cells of the kit's file,
which is harmless. The model's time unit is 1 ns with a precision of 1 ps. Two plusargs are required, and the model
stops with an error naming the cause if either is missing or if the parameter file cannot be read.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Plusarg
     - Meaning
   * - +params=FILE
     - Parameter file (section 8.3), for example one of the per-corner files of section 8.4.
   * - +seed=N
     - Seed of the noise draws. The same seed and the same stimulus give the same codes on any simulator.

At time zero the model prints "sar_adc_model: parameters FILE, seed N".

8.2 Ports and operation
-----------------------

The model's ports are listed in the table below. The analog pins are real-valued inputs in volts. IBIAS, the supplies
and the internal power-down of the analog blocks (PDA) are not ports.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Type
     - Function
   * - VINP, VINN
     - real in
     - Differential input. Each pin must stay within 0.15 V to 0.95 V (section 8.5).
   * - VCM
     - real in
     - Common mode. The model does not use it, because only VINP - VINN reaches the codes.
   * - REFP, REFN
     - real in
     - Reference, Vref = REFP - REFN.
   * - CLK
     - logic in
     - Clock, 12 MHz.
   * - RST_N
     - logic in
     - Asynchronous reset, active low. The model leaves reset asleep.
   * - PD
     - logic in
     - Power-down, active high.
   * - START
     - logic in
     - Starts a conversion at a rising clock edge. Conversions run back to back while it is high.
   * - BURST
     - logic in
     - A rising edge requests a burst of BLEN + 1 conversions. An edge while a burst runs is ignored.
   * - BLEN[3:0]
     - logic in
     - Burst length less one, read at the rising edge after the one that sees BURST rise.
   * - TEST_EN, TEST_CODE[9:0]
     - logic in
     - Tester mode, as for the macro (section 4.3).
   * - DOUT[9:0]
     - logic out
     - Result, offset binary.
   * - DONE
     - logic out
     - High for one clock when DOUT is new.
   * - CMP_OUT
     - logic out
     - Comparator decision of the bit cycle just ended.
   * - READY
     - logic out
     - High while the macro is awake and can start a conversion at the next rising edge.

A testbench brings the model up in the following order.

1. RST_N is held low and then released. The model is then asleep with READY low, and the clock may run or stop.
2. START is raised before a rising edge, or BURST rises with BLEN set. The edge that sees it wakes the model, READY
   rises at the eleventh rising edge after it, and the first conversion starts at the next rising edge. A START that
   is low again by then still gives one conversion.
3. With START held high, a conversion ends every twelve clocks with DONE high for one clock. DOUT is read while DONE is
   high, for example at the falling edge after DONE rises, and holds until the next conversion ends.
4. A burst ends with the model asleep. At the rising edge after its last DONE, DONE and READY fall, and the model
   sleeps until the next START or BURST. If START is high at the end of a burst, the conversions go on. A conversion
   started with START leaves the model awake.

After PD falls, READY rises at the twelfth rising edge, so a START raised 1.0 us after the release is taken at once.
START and BURST are ignored while PD is high and at the first two rising edges after it falls. The clock may stop
only while the model is asleep or PD is high.

The input is sampled at the falling clock edge that ends clock 1 of the frame, which is 10.5 clocks before the DONE of
that conversion rises. A testbench that moves the input during a conversion must take the input of that instant to
predict the code. The code follows the transfer of section 7.5 shifted by the comparator's offset, rounded down and
limited to 0 and 1023, with alpha the mean of alpha_p and alpha_n of the parameter file. The weights and the noise
of the parameter file move a code from it by up to about one LSB.

.. code-block:: text

    DOUT = floor(512 + 512 * (Vin - offset_v) / (alpha * Vref))

8.3 Parameter file
------------------

The parameter file holds one entry a line, as a name and a number separated by spaces. A # starts a comment. Every
entry must be given exactly once, in any order, and the model stops on a missing, repeated, unknown or unreadable
entry and on a value outside the range given below. The entries are listed in the table below, where the P array
samples VINP and the N array VINN.

.. list-table::
   :header-rows: 1
   :widths: 22 8 18 52

   * - Entry
     - Unit
     - Range
     - Meaning
   * - alpha_p, alpha_n
     - 1
     - (0, 1]
     - Gain of each array, Ctot / (Ctot + Cp). A larger alpha gives codes closer to mid-code for the same input.
   * - weight_p_0 to weight_p_9, weight_n_0 to weight_n_9
     - 1
     - (0, 1)
     - Share of bit i's group in the array's gain. The ideal value is 2^i / 1024, and the dummy unit takes the rest.
   * - ctop_p_f, ctop_n_f
     - F
     - above 0
     - Top-plate capacitance of each array. Each plate adds the kT/C noise sqrt(k * temp_k / ctop) at sampling.
   * - offset_v
     - V
     - (-0.1, 0.1)
     - Comparator threshold referred to V(TOPP) - V(TOPN). A positive offset moves every code down by offset_v /
       LSB, where LSB = 2 * alpha * Vref / 1024.
   * - noise_v
     - V rms
     - [0, 0.1)
     - Comparator noise, drawn anew at every decision.
   * - stored_noise_v
     - V rms
     - [0, 0.1)
     - Noise held by the offset storages, drawn once a conversion at sampling.
   * - temp_k
     - K
     - [0, 1000)
     - Temperature of the kT/C noise.

The sign of offset_v was checked by a run of the model on eight DC inputs with offset_v set to plus and minus ten
LSB, which moved every code down and up by exactly ten (the model's unit test, ``make unit``). With noise_v,
stored_noise_v and temp_k at zero the model is noiseless, and with ideal weights, equal gains and no offset it
converts by the transfer of section 8.2, an input exactly on a threshold taking the lower code.

8.4 Per-corner parameter files
------------------------------

Three parameter files are supplied in model/params, one for each corner of section 5.1: tt.params, slow.params and
fast.params. Each was written by scripts/gen_model_params.py (``make params``) from the model bench's runs of run K,
five mismatch samples a corner, copied to build/signoff/ci_37b07f4/spec, and is the parameter file of the sample with
the lowest model SNDR at its corner. The comment lines at the top of each
file name the run folder, the corner and the sample. The chosen samples are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 16 16 16

   * - File
     - Sample
     - SNDR
     - SFDR
     - alpha
     - offset_v
     - largest DNL of the arrays
   * - tt.params
     - 3
     - 61.28 dB
     - 81.89 dB
     - 0.97754
     - -0.012 mV
     - 0.36 LSB
   * - slow.params
     - 5
     - 61.33 dB
     - 81.07 dB
     - 0.97930
     - +0.056 mV
     - 0.17 LSB
   * - fast.params
     - 3
     - 60.96 dB
     - 79.42 dB
     - 0.97543
     - -0.004 mV
     - 0.39 LSB

The SNDR and SFDR figures of the model, here and in section 5.7, come from a coherent sine of 409 cycles in 4096
conversions at 1 MS/s (99.85 kHz), 0.755 V peak differential (-0.5 dB of Vref), converted back to back with START
held high.

8.5 Warnings
------------

The model warns of stimulus that the macro does not allow, with the lines below. Each cause is printed with its time
when it first occurs, and its count is printed when the simulation finishes. The codes are still produced, but they
do not describe the macro.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Cause
     - Lines
   * - VINP or VINN outside 0.15 V to 0.95 V at a sampling instant
     - "sar_adc_model: warning at T ps, VINP ... V, VINN ... V outside 0.15 V to 0.95 V" and
       "sar_adc_model: warning, N samples with VINP or VINN outside 0.15 V to 0.95 V"
   * - A tester-mode frame outside the tester range of section 7.6, |Vin - alpha * (2 * TEST_CODE / 1024 - 1) *
       Vref| > 0.8 V, with the input of the sampling instant
     - "sar_adc_model: warning at T ps, tester frame at TEST_CODE ..." and "sar_adc_model: warning, N tester frames
       outside the tester range of 0.80 V"
   * - A bit cycle with the analog blocks powered down, which the logic prevents
     - "sar_adc_model: warning, N bit cycles with the analog blocks powered down"

8.6 Limitations
---------------

The model leaves out the following effects, which the transistor-level figures of section 5 include.

* Settling. The bottom plates, the reference and the top plates are taken as settled in every bit cycle, so a slow
  reference or DAC driver does not show in the codes.
* Tracking bandwidth. The input is taken at the sampling instant without the sampling switch's on-resistance, its
  nonlinearity, the charge it injects or the kickback into the source.
* Comparator memory. Every decision depends only on the residue of its own bit cycle, and the offset storages refresh
  perfectly in every sampling phase apart from their stored noise. Hysteresis, metastability and a residue left from
  the previous decision are not modelled.
* Analog wake-up. The model converts correctly at the first conversion after READY rises, whatever the bias would do,
  and draws no power.

The agreement of the model with the transistors on the converter bench's eight inputs is given in section 5.7.
