# SAR ADC macro on IHP SG13G2

A 10-bit, 1 MS/s fully differential successive-approximation ADC hard macro for an industrial sensor interface. It
converts a 1.6 Vpp differential input at a 0.55 V common mode against a 0.8 V reference from a 12 MHz clock, in
twelve clocks a conversion, and sleeps between bursts. It uses sg13_lv devices only and runs from 1.08 V to 1.32 V
over -40 C to 105 C.

The comparator carries the design. A resistively loaded NMOS preamplifier stores its own offset on its output
capacitors, and drives a latch whose gain stage amplifies during preamplification and cancels its own offset by
input offset storage. There is no trim. The other blocks are plain: bootstrapped NMOS sampling switches, a
top-plate-sampled binary cap_cmim DAC with conventional switching, inverter DAC drivers and a bias mirrored from a
bench current. The SAR control is SystemVerilog, co-simulated in ngspice through d_cosim.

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

The comparator core is drawn by scripts/draw_comparator.py (figure below) and signed off in its own configuration,
signoff/comparator.toml, with DRC in the kit's KLayout deck, LVS by Magic and netgen, and capacitance extraction.
Every comparator row and the converter are simulated on that extracted core, and the other blocks as schematics
without wire loads. Unless a row says otherwise, the figures below were printed by `.ci/run` on a clean clone of
commit 40dd874 on 2026-12-25, and each is the worst of the corners at which its row is judged (tt, slow and fast
unless noted). That run ended SIGNOFF FAIL on signoff/adc.toml only because three rows that stopped were not yet in
signoff/pending. A second clean-clone `.ci/run` at commit 0c13b3c, with those rows listed, passed in 52 minutes
(SIGNOFF OPEN on adc, SIGNOFF PASS on comparator) and printed the same figures, except that its converter check
wrongly refused the finished slow run (failure note 24), which was corrected afterwards.

![Comparator core layout](doc/comparator_core_layout.png)

The drawn core is summarized in the table below.

| Item | Result |
|---|---|
| size | 69.4 um x 107.8 um, 7482 um2 |
| DRC, kit deck with its maximal rule set | no error |
| LVS | match, 102 devices |
| extracted wiring capacitance | 929 fF |
| comparator_core_loop (own bias, drawn core alone) | 70.8 deg at slow, 83.9 at tt, 88.8 at fast |

The specification's rows and the project's rows are listed below.

| Row | Limit | Worst figure | At | From | Status |
|---|---|---|---|---|---|
| comparator_offset (mean and 3 sigma, 20 samples) | within ±1.0 mV | -1.34 to +1.19 mV at slow | tt, slow, fast | extracted | open |
| comparator_resolve | ≤ 41.7 ns | 7.30 ns | slow | extracted | met |
| comparator_noise | ≤ 0.3 mV | 0.147 mV | fast | extracted | met |
| comparator_loop | ≥ 60 deg | 70.7 deg | slow | extracted | met |
| converter_inl_tt | ≤ 1.0 LSB | no figure, stopped at 17.4 us | tt | extracted | open |
| converter_inl | ≤ 2.0 LSB | 0.429 LSB at slow, no figure at tt and fast | tt, slow, fast | extracted | open |
| power | ≤ 300 uW | analog part only, from a stopped run | tt | schematic | open |
| powerdown_current | ≤ 5 uA | 0.682 uA | fast | schematic | met |
| bias_kick (project) | ≤ 2 mV | 1.95 mV | fast | extracted | met |
| bias_wake (project) | ≤ 300 ns | 199 ns | slow | schematic | met |
| bias_powerdown (project) | ≤ 2 uA | 0.095 uA | fast | schematic | met |
| bootstrap_ron (project) | ≤ 1000 ohm | 236 ohm | slow | schematic | met |
| bootstrap_stress (project) | ≥ 0 mV | -38.2 mV | slow | schematic | open |
| dac_driver_tau (project) | ≤ 2 ns | 0.906 ns | slow | schematic | met |
| phase_gen_order (project) | ≥ 1 ns | 1.73 ns | fast | schematic | met |
| phase_gen_eq_width (project) | ≥ 3 ns | 5.15 ns | fast | schematic | met |
| phase_gen_eq_latch_gap (project) | ≥ 0.3 ns | 0.86 ns | fast | schematic | met |
| phase_gen_pd_toggles (project) | 0 | 0 | all | schematic | met |

The offset bench samples through the macro's own bootstrapped switches and runs the three histories of real
conversions. Its figures on the drawn core are given below, from 20 samples a corner. Four runs stopped with a time
step too small (failure note 22) and are left out of the band. The slow band misses the limit because the
preamplifier's stored offset has not returned from the equalizer pulse by the latch edge (failure note 23).

| Corner | Samples with a value | 3-sigma band | Samples | Largest sampling error | Largest history drift |
|---|---|---|---|---|---|
| tt | 19 | -0.66 to +0.54 mV | -0.39 to +0.24 mV | 0.029 mV | 0.013 mV |
| slow | 18 | -1.34 to +1.19 mV | -0.85 to +0.64 mV | 0.019 mV | 0.020 mV |
| fast | 19 | -0.71 to +0.71 mV | -0.40 to +0.32 mV | 0.024 mV | 0.167 mV |

The converter stopped with a time step too small at tt (17.4 us, during the seventh conversion) and at fast (12.9
us, during the fifth), so neither corner has an error figure. The conversions that finished gave the codes below,
which lie on the codes of the earlier whole run at tt (19, 160, 300, 441, 582, 722, 863, 1003, error 0.452 LSB,
commit 1a4fb59) within 1 LSB. The slow corner ran through, with an error of 0.429 LSB from the best-fit line (offset
-0.40 LSB, gain error 1.27%).

| Input (V) | Code at tt | Code at slow | Code at fast |
|---|---|---|---|
| -0.7600 | 18 | 19 | 18 |
| -0.5429 | 159 | 160 | 159 |
| -0.3258 | 300 | 300 | 300 |
| -0.1087 | 441 | 441 | 441 |
| 0.1084 | 582 | 582 | none |
| 0.3255 | 723 | 723 | none |
| 0.5426 | none | 863 | none |
| 0.7597 | none | 1004 | none |

The planted faults are listed below. Each is a patch in tests/faults/ that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| short_preamp_load | preamplifier loads entered as 1.95 um of rhigh in place of 19.5 um, in netlist and layout alike | comparator_noise, 0.90 mV at fast |
| gate_bar_gap | gate contact bar of every transistor drawn 0.1 um above the active area | DRC (M1.b) |

## 3 Crossing corners

Each block's shortest benches were run once more at the crossings that the specification's ranges allow beyond the
three sign-off corners, by `make crossings` (signoff/adc.toml with the corners of mk/crossings.toml, drawn
comparator core) at commit 40dd874. The corners and the worst figure of each row are given below.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_hot_low | ss | 1.08 V | 105 C | wcs |
| ff_wcs | ff | 1.32 V | 105 C | wcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |

| Row | Worst figure | At | Status |
|---|---|---|---|
| comparator_resolve | 7.81 ns | ss_hot_low | met |
| comparator_noise | 0.161 mV | ff_hot_low | met |
| comparator_loop | 71.3 deg | ss_bcs | met |
| bias_kick | 1.59 mV | ff_hot_low | met |
| bias_wake | 224 ns | ss_hot_low | met |
| bias_powerdown | 0.095 uA | ff_wcs | met |
| powerdown_current | 0.682 uA | ff_wcs | met |
| bootstrap_ron | 253 ohm | ss_bcs | met |
| bootstrap_stress | -38.2 mV | ss_bcs | missed, as at slow |
| dac_driver_tau | 0.846 ns | ss_hot_low | met |
| phase_gen rows | order 1.87 ns, EQ 5.18 ns, gap 0.86 ns, no toggle | ff_hot_low, ff_wcs | met |

The first of these runs found the noise bench's own top-plate hold failing at ss_hot_low (failure note 14), which
was mended in the bench. No block failed there otherwise, so no crossing is kept as a row of its own.

## 4 Run time

Every bench runs ngspice on one thread. The CPU minutes of each bench a corner are given below, from the clean-clone
run at commit 40dd874 unless noted. The offset bench runs 20 samples a corner, and its figure is a sample's.

| Bench | Minutes at tt | at slow | at fast |
|---|---|---|---|
| comparator_offset, a sample (drawn core) | 4.4 | 4.8 | 4.4 |
| comparator_resolve (drawn core) | 0.5 | 0.5 | 0.5 |
| comparator_noise, comparator_loop (drawn core) | below 0.1 | below 0.1 | below 0.1 |
| converter (drawn core) | 20.1 to its stop at 17.4 us | 24.9 | 12.8 to its stop at 12.9 us |
| power | 2.2 to its stop at 1.25 us | | |
| powerdown | | | 0.5 |
| bias | below 0.1 | below 0.1 | below 0.1 |
| bootstrap_switch | 0.2 | 0.2 | 0.2 |
| phase_gen | 0.4 | 0.4 | 0.4 |
| dac_driver | 0.1 | 0.1 | 0.1 |

These are wall-clock minutes of single-threaded runs, read from the run folders, while eight ran side by side on 8
cores and other simulations shared the machine, so they overstate the CPU time. On the schematic, with the machine
less loaded, an offset sample took 2.5 to 3.3 CPU minutes (failure note 21), against the architecture's 1.5, and the
converter 17 minutes at slow and 15 at fast, against 15. Both budgets stand in signoff/pending. The whole of that
`.ci/run` took 59 minutes (335 CPU minutes), above the aim of 30 minutes and inside the 120 at which CI is cut.

## 5 Checks not made here

The specification asks for the kit's latch-up rule LU.b and the wide-line spacings of Metal1 to Metal5 and TopMetal2
to be measured by a script of the project's own as well. The sign-off DRC runs the kit's KLayout deck with its maximal
rule set, which checks both, and the project writes no check that signoff makes, so no such script exists. The
noise figures are .noise estimates, because ngspice has no periodic noise analysis.

The parts of the specification that are not built yet stand in signoff/pending with their reasons: the real-number
model and its SNDR, SFDR and agreement rows, the logic's self-checking bench and reset test, its OpenROAD flow, the
power row, the transistor run of tester mode, the model's and the logic's planted faults, and the datasheet.

## 6 Building and testing

The table below lists the make targets.

| Target | Does |
|---|---|
| `make` | generates the DAC netlist, compiles the logic for co-simulation and draws the comparator core into build/gds |
| `make plots` | redraws doc/comparator_core_layout.png from the GDS |
| `make convert` | converts the eight DC inputs at typical and prints their codes |
| `make crossings` | runs the blocks' shortest benches at the crossing corners of mk/crossings.toml |
| `make test` | runs the unit tests and `signoff run` on every configuration in signoff/ |

`.ci/run` installs what is missing, sets an empty HOME and runs `make test`.

The sign-off tool `signoff` is required, and so are KLayout, Magic and netgen, which it runs. It is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, which the run prints with the reason of each row.
