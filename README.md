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

The figures below come from the schematic, with estimated wire loads, and none from an extracted layout. Unless a
row says otherwise, they were printed by `signoff run signoff/adc.toml` on 2026-12-25 at commit 1a4fb59. Each
figure is the worst of the corners that the row is judged at (tt, slow and fast unless noted).

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| comparator_offset (3 sigma of 20 samples) | within ±1.0 mV | ±0.59 mV at tt, -14.7 to +16.1 mV at slow | tt, slow, fast | open |
| comparator_resolve | ≤ 41.7 ns | 1.85 ns | slow | met |
| comparator_noise | ≤ 0.3 mV | 0.237 mV | fast | met |
| comparator_loop | ≥ 60 deg | 68.3 deg | slow | met |
| converter_inl_tt | ≤ 1.0 LSB | 0.452 LSB | tt | met |
| converter_inl | ≤ 2.0 LSB | 0.452 LSB at tt, 0.310 LSB at slow | tt, slow | open, no figure at fast |
| power | ≤ 300 uW | not measured | tt | open |
| powerdown_current | ≤ 5 uA | 0.689 uA | fast | met |
| bootstrap_ron (project) | ≤ 1000 ohm | 236 ohm | slow | met |
| bootstrap_stress (project) | ≥ 0 mV | -66.4 mV | slow | open |
| dac_driver_tau (project, signoff sim) | ≤ 2 ns | 0.906 ns | slow | met |
| phase_gen_order (project) | ≥ 1 ns | 1.73 ns | fast | met |
| phase_gen_eq_width (project) | ≥ 3 ns | 5.15 ns | fast | met |
| phase_gen_eq_latch_gap (project) | ≥ 0.3 ns | 0.86 ns | fast | met |
| phase_gen_pd_toggles (project) | 0 | 0 | all | met |

The comparator_offset bench was changed after that run (Design failures, sections 11 to 13), and its figures come
from `signoff sim signoff/adc.toml comparator_offset` on the same day. At tt the 20 samples lie between -0.30 mV and
+0.39 mV, a 3-sigma spread of ±0.59 mV, which meets the limit. At slow the run was stopped after its first three
samples, which gave +1.39 mV, +3.98 mV and -3.96 mV, so the offset storage leaves several millivolts at 1.08 V and
-40 C. At fast, the bench before the change gave a 3-sigma spread of -2.45 mV to +1.98 mV in the sign-off run. In the
final run of the changed bench (`.ci/run` on a clean clone at commit 97eb593) every one of the 60 samples printed a
figure, and the 3-sigma spreads were -0.59 to +0.59 mV at tt, -14.7 to +16.1 mV at slow and -2.4 to +2.2 mV at fast.
signoff counted six of those runs, which had stopped at a clock edge and been repeated, as giving no figure.

The converter bench converts eight DC inputs, each 1 us after power-down release. Its codes are listed below. At
fast, ngspice stopped with a time step too small 0.3 ns into a rising clock edge during the fourth conversion, so
that corner has no figure.

| Input (V) | Code at tt | Code at slow | Code at fast |
|---|---|---|---|
| -0.7600 | 19 | 20 | 19 |
| -0.5429 | 160 | 160 | 160 |
| -0.3258 | 300 | 301 | 300 |
| -0.1087 | 441 | 441 | none |
| 0.1084 | 582 | 582 | none |
| 0.3255 | 722 | 722 | none |
| 0.5426 | 863 | 863 | none |
| 0.7597 | 1003 | 1003 | none |

Every bench runs ngspice on one thread. The CPU time of each, taken from the same runs, is given below. The converter
needs about 20 minutes a corner, above the 15 CPU minutes that the architecture allows it. The sign-off run at
1a4fb59 took 50 minutes on 8 cores, and `.ci/run` at 97eb593, with the changed offset bench, took 77 minutes.

| Bench | CPU minutes at tt | at slow | at fast |
|---|---|---|---|
| comparator_offset (20 samples, changed bench, signoff sim) | 88.6 | about 10 a sample | not timed |
| comparator_resolve | 0.3 | 0.3 | 0.3 |
| comparator_noise, comparator_loop | below 0.1 | below 0.1 | below 0.1 |
| converter | 20.3 | 19.8 | 7.9, stopped |
| powerdown | | | 0.3 |
| power | 2.5 | | |
| bootstrap_switch | 0.2 | 0.2 | 0.2 |
| phase_gen | 0.4 | 0.4 | 0.4 |
| dac_driver (signoff sim) | 0.1 | | |

The following parts of the specification are not built or not checked yet, and stand in signoff/pending with
their reasons: the drawn and extracted comparator core (so no figure above is extracted), the real-number model
and its SNDR, SFDR and agreement rows, the logic's self-checking bench and reset test, its OpenROAD flow, the power
row, the transistor run of tester mode, the planted faults and the datasheet.

## 3 Building and testing

The table below lists the make targets.

| Target | Does |
|---|---|
| `make` | generates the DAC netlist and compiles the logic for co-simulation |
| `make convert` | converts the eight DC inputs at typical and prints their codes |
| `make test` | runs the unit tests and `signoff run` on every configuration in signoff/ |

`.ci/run` installs what is missing, sets an empty HOME and runs `make test`.

The sign-off tool `signoff` is required; it is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which the run
prints with the reason of each row.
