# SAR ADC macro on IHP SG13G2

A 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro for an industrial sensor interface. It
converts a differential input at a 0.55 V common mode against a 0.8 V reference from a 12 MHz clock, in twelve clocks
a conversion, and sleeps between bursts. Its codes reach 0 and 1023 at plus and minus alpha times the reference, about
0.78 V, where alpha is the gain that the top-plate parasitic leaves the DAC (datasheet, section 7.5), so a 1.6 Vpp
input clips at both ends. It uses sg13_lv devices only and runs from 1.08 V to 1.32 V over -40 C to 105 C.

The comparator carries the design. A resistively loaded NMOS preamplifier stores its own offset on its output
capacitors, and drives a latch whose gain stage amplifies during preamplification and cancels its own offset by
input offset storage. There is no trim. The other blocks are plain: bootstrapped NMOS sampling switches, a
top-plate-sampled binary cap_cmim DAC with conventional switching, inverter DAC drivers and a bias mirrored from a
bench current. The SAR control is SystemVerilog, co-simulated in ngspice through d_cosim.

The datasheet, doc/datasheet.rst, gives the pins, the frame's timing, the electrical characteristics over the corners
and the integration notes.

## 1 Block diagram

```
 VINP ─[bootstrap_switch]─┬─ TOPP ─┐                             ┌──────────────┐
                          │  cdac  ├─ comparator_core ── DEC ───┤  sar_logic   ├─ DOUT[9:0], DONE
 VINN ─[bootstrap_switch]─┼─ TOPN ─┘       ▲ phases             │  (d_cosim)   ├─ CMP_OUT
                          │  cdac           │                    └──┬───────┬───┘
      REFP, REFN ─ dac_driver (P, N) ◄──────┼──── DACP, DACN ───────┘       │
      IBIAS ─ bias ─► VBN, VBP              └─ phase_gen ◄── SAMPLE, CONV ──┘
```

## 2 Results

Three blocks are drawn: the comparator core (scripts/draw_comparator.py), the DAC array (scripts/draw_cdac.py) and the
bootstrapped sampling switch (scripts/draw_bootstrap_switch.py). Each is signed off in its own configuration of kind
analog (signoff/comparator.toml, signoff/cdac.toml, signoff/bootstrap_switch.toml), with DRC in the kit's KLayout deck
on one thread, LVS by Magic and netgen, capacitance extraction and one row on the block alone. Every row of
signoff/adc.toml simulates these three blocks as extracted (capacitance only) wherever its bench holds them.
phase_gen, dac_driver and bias are simulated as schematics that carry their own estimated wire loads, and the wires
between cells (20 fF on each top plate, 10 fF on each bit line) are estimated in the sampling-network level of
circuits/sar_adc.sp until the top level is drawn. The column From of each table names what the run simulated.

Unless a table says otherwise, the figures below come from the clean-clone `.ci/run` of commit 37b07f4
(2026-12-26), which runs `signoff run` on every configuration, and each is the worst of the corners at which its row
is judged (tt, slow and fast unless noted). Power adds the analog deck on transistors to the routed logic's power
report, made by OpenSTA from the switching activity of a 1 MS/s Icarus run of the logic.

The drawn cells are summarized in the table below, from their own configurations in the same run.

| Item | comparator_core | cdac | bootstrap_switch |
|---|---|---|---|
| size | 85.4 um x 156.0 um, 13322 um2 | 148.4 um x 160.1 um, 23751 um2 | 106.2 um x 39.5 um, 4198 um2 |
| DRC, kit deck with its maximal rule set | no error | no error | no error |
| LVS | match, 83 devices, 21 ports | match, 1156 devices, 13 ports | match, 19 devices, 6 ports |
| extracted wiring capacitance | 1169 fF | 1288 fF, 98.9 fF of it from TOP to VSS | 164 fF |
| row on the block alone | comparator_core_loop: 75.9 deg at slow (at least 60) | cdac_weights: 0.102 LSB at fast (at most 0.25), alpha 0.98440 there | bootstrap_ron_drawn: 272 ohm at slow (at most 1000) |

![Comparator core layout](doc/comparator_core_layout.png)

The comparator core places its input pair as DUMA XM1A XM2A XM2B XM1B DUMB in a ptap ring, splits the cross-coupled
latch pairs and the preamplifier clamp the same way beside the axis, and sets the two Cof capacitors side by side.
Every track is written out in the script and mirrored about the axis, and INP and INN run on a split track with a
VSS track on each side, in a channel that carries no latch node. The extracted capacitance of each differential pair
is given below in fF. It comes from a Magic extraction of the cell at commit 5a00b6b with the sign-off tool's own
extraction commands, run on a copy of the GDS that carries a label on every internal net. The labels merged no
nets, and the labelled and unlabelled extractions list the same 115 devices and 583 capacitors.

| Pair | P to VSS | N to VSS | P to VDD | N to VDD | P to N | P total | N total | P - N |
|---|---|---|---|---|---|---|---|---|
| INP, INN | 15.76 | 15.76 | 0.79 | 0.79 | 0.00 | 18.46 | 18.46 | 0.00 |
| GP, GN | 14.89 | 14.91 | 1.14 | 1.14 | 5.33 | 25.42 | 25.44 | -0.02 |
| OP1, ON1 | 25.27 | 24.33 | 0.66 | 0.79 | 12.95 | 42.99 | 42.11 | +0.87 |
| XP, XN | 10.41 | 10.42 | 0.00 | 0.00 | 0.43 | 14.72 | 14.70 | +0.01 |
| YP, YN | 17.72 | 21.19 | 15.60 | 11.77 | 13.61 | 53.98 | 54.77 | -0.79 |
| TP, TN | 0.75 | 0.76 | 0.00 | 0.00 | 0.00 | 4.15 | 4.12 | +0.03 |
| HP, HN | 3.33 | 3.35 | 2.12 | 2.12 | 0.00 | 13.66 | 13.66 | 0.00 |

The explicit tracks leave OP1 and ON1 0.87 fF (2.0 %) apart and YP and YN 0.79 fF (1.5 %), in their capacitance to
VSS and VDD rather than in their coupling. The cause was not traced. The offset rows are simulated on this extraction,
so their figures include the imbalance.

The coupling of each phase line onto the P half (INP, GP, OP1, XP, TP, YP, HP) and onto the N half (the matching N
nets) is given below in fF.

| Phase line | Onto P | Onto N |
|---|---|---|
| ISO, ISO_B | 0.05, 0.31 | 0.05, 0.31 |
| SHORT, SHORT_B | 0.03, 0.05 | 0.03, 0.05 |
| EQ, EQ_B | 0.10, 0.12 | 0.08, 0.14 |
| AZ, AZ_B | 0.28, 0.12 | 0.28, 0.12 |
| GRST, GRST_B | 0.23, 0.15 | 0.23, 0.15 |
| LATCH, LATCH_B | 0.84, 1.69 | 0.84, 1.73 |

![DAC array layout](doc/cdac_layout.png)

The array places 32 x 32 units of 2 um x 2 um cap_cmim inside a ring of 132 dummy units whose plates are tied to VSS.
B9 to B6 take whole columns in mirrored pairs about the axis and B5 to B1 sit in the two centre columns, point
symmetric about the centre, so that a linear gradient cancels in each of them. B0 and BD are single units at the
two centre places. The top plate is TopMetal1 rows joined by two TopMetal2 spines over the outer columns and leaves at
the north edge, and the bit lines run on Metal4 under the columns to Metal3 buses and ports at the south edge.

![Sampling switch layout](doc/bootstrap_switch_layout.png)

The switch places its devices in one row with the boost capacitor beside the switch device, the NMOS devices on GATE
in a ptap ring, XPASS and XCHARGE in an ntap ring tied to TOP, and VSS shields between its channel tracks. Its wiring
still puts over 20 fF on BOTTOM and PASS, which sets the stress figure at slow (failure note 33).

The specification's rows and the project's rows are listed below. In the column From, all three extracted means
that the bench holds the macro's sampling network and comparator with the core, both arrays and both switches as
extracted; the offset bench holds the extracted core and switches with the plates' capacitance as ideal capacitors.

| Row | Limit | Worst figure | At | From | Status |
|---|---|---|---|---|---|
| comparator_offset (mean and 3 sigma, 20 samples) | within ±1.0 mV | -0.88 to +0.76 mV | fast | extracted core and switch | met |
| comparator_resolve | ≤ 41.7 ns | 5.91 ns | slow | extracted core | met |
| comparator_noise | ≤ 0.3 mV | 0.152 mV | fast | extracted core | met |
| comparator_loop | ≥ 60 deg | 75.8 deg | slow | extracted core | met |
| converter_inl_tt | ≤ 1.0 LSB | 0.464 LSB | tt | all three extracted | met |
| converter_inl | ≤ 2.0 LSB | 0.583 LSB | slow (tt 0.464, fast 0.571) | all three extracted | met |
| power | ≤ 300 uW | 170.5 uW (analog 103.5, logic 67.0) | tt | all three extracted, routed logic | met |
| power_fast (project, stretch) | ≤ 300 uW | 192.7 uW (analog 125.7, logic 67.0) | fast | all three extracted, routed logic | met |
| powerdown_current | ≤ 5 uA | 0.745 uA (DVDD 0.584 uA besides) | fast | all three extracted | met |
| burst_first_second (project) | ≤ 1 LSB | 0 LSB (683 and 683) | all | all three extracted | met |
| burst_sleep_current (project) | ≤ 5 uA | 0.729 uA | fast | all three extracted | met |
| bias_kick (project) | ≤ 2 mV | 1.54 mV | fast | extracted core | met |
| bias_wake (project) | ≤ 300 ns | 199 ns | slow | schematic | met |
| bias_powerdown (project) | ≤ 2 uA | 0.095 uA | fast | schematic | met |
| bootstrap_ron (project) | ≤ 1000 ohm | 410 ohm | slow | extracted switch | met |
| bootstrap_stress (project) | ≥ 0 mV | -50.3 mV | slow | extracted switch | open |
| dac_driver_tau (project) | ≤ 2 ns | 1.05 ns | slow | extracted array and switch | met |
| phase_gen_order (project) | ≥ 1 ns | 1.58 ns | fast | schematic | met |
| phase_gen_eq_width (project) | ≥ 3 ns | 5.17 ns | fast | schematic | met |
| phase_gen_eq_latch_gap (project) | ≥ 0.3 ns | 0.88 ns | fast | schematic | met |
| phase_gen_reset_hold (project) | ≥ 2 ns | 3.85 ns | fast | schematic | met |
| phase_gen_reset_latch_gap (project) | ≥ 5 ns | 12.2 ns | slow | schematic | met |
| phase_gen_pd_toggles (project) | 0 | 0 | all | schematic | met |
| tester_decisions (project) | 0 | 0 wrong of 40 bit cycles | all | all three extracted | met |
| model_sndr (5 samples) | ≥ 56 dB | 60.96 dB | fast | model, parameters from all three extracted | met |
| model_sfdr (5 samples, stretch) | ≥ 68 dB | 79.42 dB | fast | model, parameters from all three extracted | met |
| model_agreement | ≤ 1 LSB | 0 LSB | tt | model and transistors, all three extracted | met |
| logic_failures | 0 | 0 | tt | RTL in Icarus | met |
| logic_checks | ≥ 100 | 121015 | tt | RTL in Icarus | met |
| logic_reset | 0 | 0 unknown outputs | tt | RTL in Icarus | met |
| flow_setup | ≥ 0 ns | 0.693 ns | slow | routed | met |
| flow_hold | ≥ 0 ns | 0.099 ns | fast | routed | met |
| flow_violations | 0 | 0 | | routed | met |
| flow_derate | ≥ 5% | 5% | | routed | met |
| logic_sleep_power (project) | ≤ 3 uW | 3.71 uW | tt | routed | open |

The offset bench samples through the macro's own bootstrapped switches, extracted, into the extracted core, and runs
the three histories of real conversions. Its figures are given below, from 20 samples a corner. Every one of the 60
samples gave a value. Two changes closed the slow corner (failure note 25): the preamplifier runs at twice the current
into loads of about half the resistance, and a new phase, GRST, holds the gain-stage reset for one more RC delay after
the equalizer opens, so that the gain stage integrates only the tail of the preamplifier's return to its stored
offset. The frames cap their time step at 0.15 ns and run on the trapezoidal rule (failure notes 26, 32 and 38), and
five of a sample's six frames go on from ngspice snapshots of the first (failure note 44). The history drift at fast,
0.190 mV, stays above the architecture's budget of 0.1 mV (signoff/pending); it was 0.112 mV with the schematic
switch.

| Corner | 3-sigma band | Samples | Largest sampling error | Largest history drift |
|---|---|---|---|---|
| tt | -0.40 to +0.37 mV | -0.29 to +0.18 mV | 0.057 mV | 0.023 mV |
| slow | -0.52 to +0.51 mV | -0.35 to +0.24 mV | 0.028 mV | 0.014 mV |
| fast | -0.88 to +0.76 mV | -0.42 to +0.38 mV | 0.044 mV | 0.190 mV |

The bench prints the plates' differential 5 ns before each of the ten latch edges of its first frame, where the bottom
plates set a residue that halves from 780 mV and is zero at the tenth edge. What the plates hold before the tenth edge
is the sampling error and what the nine latch edges before it left on the plates: over the 20 samples of each corner
it is -0.05 to +0.04 mV at tt, -0.02 to +0.02 mV at slow and -0.10 to 0.00 mV at fast, where the review had found each
latch edge of the earlier drawing leaving 0.61 to 0.66 mV on the plates (R16).

The converter converts the eight inputs below at every corner. Its figure is the largest distance of an integer code
from the codes' best-fit line, so it holds up to half an LSB of quantization besides the converter's own error. INL
and DNL proper come from the transition search on the model. The offset is taken against the code centre 511.5,
because the codes round down. Most of the gain error of 2.1 % to 2.5 % is the array's gain alpha, 0.9775 at tt in the
model bench's run of the whole sampling network with the drawn array, its wiring and the estimated route between
cells.

| Input (V) | Code at tt | Code at slow | Code at fast |
|---|---|---|---|
| -0.7600 | 14 | 15 | 13 |
| -0.5429 | 156 | 156 | 155 |
| -0.3258 | 298 | 298 | 297 |
| -0.1087 | 440 | 440 | 440 |
| 0.1084 | 582 | 582 | 583 |
| 0.3255 | 725 | 724 | 725 |
| 0.5426 | 867 | 866 | 867 |
| 0.7597 | 1009 | 1008 | 1010 |
| offset, gain error | -0.03 LSB, 2.33% | -0.28 LSB, 2.14% | -0.15 LSB, 2.53% |
| integer codes from the best-fit line | 0.464 LSB | 0.583 LSB | 0.571 LSB |

The mid-scale carry was measured on transistors at tt, with the core, the arrays and the switches extracted and the
other blocks as schematics, by `make midscale` (run of 2026-12-26 with the deck and
circuits of commit 37b07f4, whose logic then differed only in cases of PD's release, folder build/midscale, not part
of CI). Each of three rounds converts four inputs back to back around each
threshold in one transient and narrows the threshold's bracket, to 0.04 LSB after the third round. The threshold from
code 511 to 512 lies at -0.031 mV and that from 512 to 513 at +1.563 mV, so code 512 is 1.02 LSB wide (of 1.5625 mV),
or 1.04 of the converter's own LSB with alpha at 0.9775. The first run of the search stopped in its second round on
the trapezoidal rule, and the deck now runs on Gear (failure note 40).

The real-number model in model/ runs the SAR logic's own RTL in Icarus. Its parameters come from block simulations
at the run's corner and mismatch sample: each array's bit weights and gain alpha from an .ac run of the whole sampling
network (extracted arrays and switches, the comparator's isolation-switch terminal and the estimated route), with
alpha 0.97754 at tt, 0.97930 at slow and 0.97543 at fast, bit-weight errors of -0.04 to -0.13 LSB of the
differential DAC and a largest DNL of 0.16 to 0.39 LSB; the comparator's threshold from a search of shortened offset
frames that stops at 0.1 mV (-0.26 to +0.19 mV); its input-referred noise from .noise (60 to 79 uV at the decision,
with the stored parts of 49 to 130 uV drawn once a conversion). On a -0.5 dBFS coherent sine of 4096 samples, five
samples a corner, the model gives an SNDR of 60.96 to 61.48 dB and an SFDR of 79.42 to 84.78 dB.

model_agreement converts eight inputs at tt on transistors and in the model, each placed 0.39 mV from a transition of
the noiseless model. The transistors' codes were 14, 155, 298, 440, 583, 724, 867 and 1008, and the model gave the
same codes with and without noise. The model agreed on all eight for model offsets from -0.318 mV to +0.382 mV and
for gain changes from -0.050 % to +0.050 %, beside its own offset of +0.032 mV.

Tester mode was run on transistors at every corner. The macro first converts +0.4 V and -0.4 V (codes 773 and 249 at
tt, 773 and 250 at slow, 774 and 249 at fast), and a second run holds each code and the code above it in tester mode.
CMP_OUT gave the right sign in all 40 bit cycles at each corner, high on the converted code and low on the next. A
fifth frame holds +0.4 V against the code 1024 minus the converted code (251 at tt and slow, 250 at fast), at the edge
of the tester range, where the top plates reach 0.950 V and 0.061 V at tt. The largest voltage across two terminals
of a sampling-switch device in that frame is 1.207 V at tt, 1.096 V at slow and 1.327 V at fast, 6.6, 16.0 and 7.2 mV
above VDD, from the edge kicks inside the switch that keep bootstrap_stress open (failure note 33).

The logic now owns the analog blocks' power-down line PDA (PD or its sleep state), takes PD's release through a
two-flop synchroniser, holds READY low until the twelfth edge after PD falls, and runs bursts of BLEN + 1 conversions
after a BURST edge, after which it sleeps with its clock gated by the kit's sg13g2_lgcp_1 (datasheet section 4.2).
In the converter bench READY rose 957.7 to 957.8 ns after PD fell and every slot's START, 1.0 us after PD's release,
was taken at the next edge (SAMPLE 42.1 to 42.2 ns after START). The powerdown bench releases PD with START rising at
once, and SAMPLE rose one clock (83.3 ns) after READY at fast. The burst bench wakes the macro from SLEEP with BLEN
= 1 at +0.262 V: both conversions gave code 683 at every corner, READY rose 958.7 to 958.8 ns after BURST, and after
the burst the analog blocks drew 0.0073 uA at tt, 0.0011 uA at slow and 0.729 uA at fast. With the routed logic's
67.0 uW active, a burst of 16 from SLEEP takes 2.89 nJ at tt (2.59 at slow, 3.27 at fast). The logic's sleep power
with the clock running is 3.71 uW, above the 3 uW budget (signoff/pending, failure note 39).

The planted faults are listed below. Each is a patch in tests/faults/ that signoff applies to a copy of the project,
and each was caught in the run named above.

| Fault | Slip | Caught by |
|---|---|---|
| short_preamp_load | preamplifier loads entered as 1.05 um of rhigh in place of 10.5 um, in netlist and layout alike | comparator_noise, 0.932 mV at fast |
| gate_bar_gap | gate contact bar of every transistor drawn 0.1 um above the active area | DRC of the comparator core (Gat.b) |
| bit_index_off_by_one | SAR logic counts its bit index from 10 instead of 11 | logic_failures, 27410 |
| pd_synchroniser_one_flop | the second flop of PD's synchroniser samples the PD pin in place of the first flop | logic_failures, 417 |
| bit_lines_transposed | bit lines B8 and B7 of the N array transposed where the sampling network instantiates its cdac | model_sndr, 21.30 dB at slow |
| cdac_unit_wrong_bit | one B4 unit's via to its bit line moved onto B3's line in the array's layout script | LVS of the array (B4 15 units, B3 9) |

## 3 Crossing corners

Each block's shortest benches were run once more at the crossings that the specification's ranges allow beyond the
three sign-off corners, by `make crossings` (signoff/adc.toml with the corners of mk/crossings.toml) on commit
1616bb2, with the comparator core, the arrays and the switches extracted as in sign-off. The corners and the worst
figure of each row are given below.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_hot_low | ss | 1.08 V | 105 C | wcs |
| ff_wcs | ff | 1.32 V | 105 C | wcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |

| Row | Worst figure | At | Status |
|---|---|---|---|
| comparator_resolve | 6.09 ns | ss_hot_low | met |
| comparator_noise | 0.165 mV | ff_hot_low | met |
| comparator_loop | 76.7 deg | ss_bcs | met |
| bias_kick | 1.34 mV | ff_hot_low | met |
| bias_wake | 224 ns | ss_hot_low | met |
| bias_powerdown | 0.095 uA | ff_wcs | met |
| powerdown_current | 0.745 uA | ff_wcs | met |
| bootstrap_ron | 860 ohm | ss_hot_low | met |
| bootstrap_stress | -68.9 mV | ss_bcs | missed, as at slow |
| dac_driver_tau | 0.989 ns | ss_hot_low | met |
| phase_gen rows | order 1.66 ns, EQ 5.21 ns, EQ gap 0.88 ns, reset hold 3.89 ns, reset gap 20.5 ns, no toggle | ff_hot_low, ff_wcs, ss_hot_low | met |

No block failed at these corners apart from the stress row, which is pending, so no crossing is kept as a row of its
own. The sampling switch's on-resistance at ss_hot_low, 860 ohm, is the closest to its limit of any crossing figure.

## 4 Run time

Every bench runs ngspice on one thread. The CPU minutes of each bench a corner are given below from the clean-clone CI
of commit d0ef463 on this session's machine, an 8-core AMD EPYC at 2.0 GHz, which runs unchanged decks about 1.8 times
slower than the 2.6 GHz machine of the clean-clone CI of commit 37b07f4 (an offset frame alone took 93 s here). The
offset bench runs 20 samples a corner and the model bench five, and each of their figures is a sample's.

| Bench | Minutes at tt | at slow | at fast |
|---|---|---|---|
| comparator_offset, a sample (extracted core and switch) | 4.9 to 7.0 | 4.5 to 6.1 | 4.9 to 7.1 |
| comparator_resolve | 0.9 | 0.9 | 0.8 |
| comparator_noise, comparator_loop | below 0.1 | below 0.1 | below 0.1 |
| converter (reltol 1e-3) | 34.1 | 35.3 | 31.0 |
| power (reltol 1e-3) | 9.7 | | 9.9 |
| powerdown, with the wake case (reltol 1e-3) | | | 2.2 |
| burst | 10.8 | 10.2 | 10.8 |
| bias | below 0.1 | below 0.1 | below 0.1 |
| bootstrap_switch (ron and stress, phase_gen driving) | 12.3 | 11.5 | 12.8 |
| phase_gen | 1.1 | 1.0 | 1.3 |
| dac_driver | 0.2 | 0.1 | 0.2 |
| tester, two runs | 27.5 | 26.8 | 27.2 |
| model, a sample (block runs and Icarus) | 1.4 to 1.7 | 1.6 to 2.1 | 1.5 to 2.1 |
| model_agreement (block runs, converter deck and model) | 36.1 | | |
| logic bench and reset test, flow bench | below 0.1 | | |

The figures of the decks are wall-clock minutes of single-threaded runs, read from the run folders (deck written to
log closed) while up to eight runs shared the 8 cores, so they slightly overstate the CPU time. model_agreement's is
the CPU time that its script prints. In the CI of commit 42ab32e on this machine an offset sample of six whole frames
took 15.1 to 19.4 minutes. Five of its six frames now go on from ngspice snapshots of the first (failure note 44), and
the model's threshold search goes on from a snapshot in the same way. The converter, power and powerdown decks take
ngspice's default relative tolerance of 1e-3, which cuts a converter slot's Newton iterations by 42 %. With it the
converter gives the codes of the CI of 37b07f4 at tt and slow, and at fast one code more at -0.3258 V (298), for 0.417
LSB from the best-fit line there in place of 0.571. The tester and burst decks keep 1e-4, because at 1e-3 the tester's
fast run read two wrong CMP_OUT signs near the converted codes and at 3e-4 its second run at fast stopped on a time
step too small, and the burst's analog power figures moved by up to 6 % at 1e-3. The time-outs stay at 45 minutes for
the converter and model_agreement and the default 30 for the tester, which leaves 2.5 minutes beside the tester's 27.5
at tt in that run. The offset sample and the converter still miss the architecture's budgets (1.5 CPU minutes an
offset sample on the schematic, 15 a converter corner), and both stand in signoff/pending. The burst bench takes about
11 minutes a corner here, against the architecture's estimate of about 2, because its 3.9 us transient holds a wake,
two conversions and a stretch of sleep.

The clean-clone `.ci/run` of commit d0ef463 passed (exit 0) in 107.1 minutes on this machine's 8 cores (`make test` in
6428 s) and 704 CPU minutes, the user and system time of the whole run. That is inside the 120 minutes after which CI
is cut but over the 90 minutes of the limit. Of the wall time, the specification's rows of signoff/adc.toml took 91.6
minutes and its planted faults 11.6, nearly all of it the 15 model runs that bit_lines_transposed reruns two at a
time. The tester's three runs start last with the project rows, 64 minutes into the rows' phase, and set its end. The
same CI of commit 42ab32e ran 3 h 47 min and 1443 CPU minutes and failed on the time-outs of the converter,
model_agreement and the tester at tt.

## 5 Checks not made here

The specification asks for the kit's latch-up rule LU.b and the wide-line spacings of Metal1 to Metal5 and TopMetal2
to be measured by a script of the project's own as well. The sign-off DRC runs the kit's KLayout deck with its maximal
rule set, which checks both, and the project writes no check that signoff makes, so no such script exists. The
noise figures are .noise estimates, because ngspice has no periodic noise analysis. Of the noise stored on Cof, the
comparator_noise figure counts the noise at the gain-stage inputs and the kT/C of Cof, but not the preamplifier's own
noise sampled onto Cof (datasheet, section 5.3).

Every part of the specification is built. What is not met stands in signoff/pending with its reason: the
project rows bootstrap_stress and logic_sleep_power, the architecture's CPU budgets of the offset sample and the
converter, and the offset history drift at fast.
The power of the logic counts no glitches, because its switching activity comes from a zero-delay Icarus run, and
the model has no settling, tracking bandwidth or comparator memory.

## 6 Building and testing

The table below lists the make targets.

| Target | Does |
|---|---|
| `make` | generates the DAC netlist, compiles the logic for co-simulation and the model's testbenches, draws the comparator core, the DAC array and the sampling switch into build/gds, and runs the logic through the OpenROAD flow into build/flow/sar_logic with its active and sleep power reports and the Liberty views in flow/sar_logic (about 85 s) |
| `make plots` | redraws the three layout pictures in doc/ from the GDS, and the datasheet's plots from a sign-off run folder (PLOT_RUN) and the model's sine record (MODEL_CODES); needs matplotlib |
| `make convert` | converts the eight DC inputs at typical and prints their codes |
| `make crossings` | runs the blocks' shortest benches at the crossing corners of mk/crossings.toml |
| `make midscale` | finds the thresholds of codes 511 to 512 and 512 to 513 on transistors at typical from back-to-back conversions, and prints the width of code 512 (about 30 CPU minutes) |
| `make params` | writes model/params/tt.params, slow.params and fast.params from the model bench's runs in a sign-off run folder (PARAMS_RUN) |
| `make test` | runs the unit tests and `signoff run` on every configuration in signoff/ |

`.ci/run` installs what is missing, sets an empty HOME and runs `make test`.

The sign-off tool `signoff` is required, and so are KLayout, Magic and netgen, which it runs. The logic's flow needs
OpenROAD, OpenSTA and Yosys, and OpenROAD-flow-scripts with its ihp-sg13g2 platform in $FLOW_HOME; flow/run.sh runs
the stock flow there with the project's flow/sar_logic/config.mk and constraint.sdc. It is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, which the run prints with the reason of each row.
