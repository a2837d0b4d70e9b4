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

RESULTS_TABLE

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
