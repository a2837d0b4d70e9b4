* bootstrap_switch: Ron over the input range and terminal stress

* ============================================================================
* Parameters
* ============================================================================

* Conversion frame of twelve clocks. SAMPLE rises at the start of a frame
* (first) and falls on the falling edge of clock 1, so the track phase
* lasts about 1.5 clocks plus the phase generator's two RC steps.
.param period = 1u
.param tck    = {period/12}
.param first  = 100n
.param track  = {1.5*tck}
.param tlog   = 0.3n
.param edge   = 1n

* Ron test current, off again well before the end of the track phase
.param itest  = 10u
.param tquiet = 38n
.param tload  = 40n
.param tdrop  = 110n

* input level, changed in the middle of the hold phase
.param change = 500n

* ============================================================================
* Sources
* ============================================================================

VDD       vdd      0        {vdd}
VSS       vss      0        0

* clock, and SAMPLE and CONV as the logic gives them one clock-to-output
* delay late: SAMPLE from clock 0 to the falling edge of clock 1, CONV from
* clock 2 to clock 12
VCLK      clks     0        PULSE(0 {vdd} {first} {edge} {edge} {tck/2-edge} {tck})
RCLK      clks     clk      50
VSAMPLE   samples  0        PULSE(0 {vdd} {first+tlog} 0.2n 0.2n {1.5*tck-0.2n} {period})
VCONV     convs    0        PULSE(0 {vdd} {first+2*tck+tlog} 0.2n 0.2n {10*tck-0.2n} {period})
VPD       pds      0        0
RSAMPLE   samples  sample   200
RCONV     convs    conv     200
RPD       pds      pd       200

* input: 0.95 V for two frames, 0.85 V down to 0.15 V, then 0.15 V again
VIN       in_src   0        PWL(0 0.95
+  {first+1*period+change} 0.95 {first+1*period+change+edge} 0.85
+  {first+2*period+change} 0.85 {first+2*period+change+edge} 0.75
+  {first+3*period+change} 0.75 {first+3*period+change+edge} 0.65
+  {first+4*period+change} 0.65 {first+4*period+change+edge} 0.55
+  {first+5*period+change} 0.55 {first+5*period+change+edge} 0.45
+  {first+6*period+change} 0.45 {first+6*period+change+edge} 0.35
+  {first+7*period+change} 0.35 {first+7*period+change+edge} 0.25
+  {first+8*period+change} 0.25 {first+8*period+change+edge} 0.15)
RIN       in_src   in       200

* the other input of the pair, around the 0.55 V common mode
BINN      inn_src  0        V = 1.1 - v(in_src)
RINN      inn_src  inn      200

* DAC top plate and test current
CTOP      out      0        6.5p
CTOPN     outn     0        6.5p
ITEST     out      0        PULSE(0 {itest} {first+tload} {edge} {edge} {tdrop-tload} {period})
.ic v(out)=0.95 v(outn)=0.15

* ============================================================================
* DUT
* ============================================================================

* the macro's phase generator and the pair of switches on TRK and TRK_B
XPHASE    clk sample conv pd az az_b short short_b en en_b iso iso_b equal equal_b
+         grst grst_b latch latch_b vdd vss phase_gen
XDUT      in  out  en en_b vdd vss bootstrap_switch
XPAIR     inn outn en en_b vdd vss bootstrap_switch

* ============================================================================
* Control
* ============================================================================

.save v(vdd) v(in) v(out) v(en) v(en_b) v(xphase.trkn) v(xdut.gate) v(xdut.top) v(xdut.bottom)
+     v(xdut.pass) v(xdut.release) v(xdut.cascode) v(xdut.hold)

.csparam period = {period}
.csparam first  = {first}
.csparam change = {change}
.csparam itest  = {itest}
.csparam tquiet = {tquiet}
.csparam tdrop  = {tdrop}
.csparam track  = {track}

.control
set num_threads=1
tran 0.2n 11u 0 0.25n

* ============================================================================
* Ron, two-point difference in frames 2 to 10 (0.95 V down to 0.15 V)
* ============================================================================

let channel = v(in) - v(out)
let largest = 0
let frame = 1
while frame < 10
  let start = first + frame * period
  let at = start + tquiet
  meas tran quiet find channel at=$&at
  let at = start + tdrop
  meas tran loaded find channel at=$&at
  let ohms = (loaded - quiet) / itest
  if ohms > largest
    let largest = ohms
  end
  let frame = frame + 1
end
let ron_ohm = largest

* ============================================================================
* Turn-off and pedestal, frames 2 (0.95 V) and 10 (0.15 V)
* ============================================================================

let drive = v(xdut.gate) - v(in)
let half = vecmax(v(vdd)) / 2
let turnoff_ns = 0
let pedestal_mv = 0
foreach frame 1 9
  let after = first + $frame * period + track - 10n
  meas tran delay trig v(en) val=$&half fall=1 td=$&after targ drive val=0 fall=1 td=$&after
  let at = after + 8n
  meas tran before find v(out) at=$&at
  let at = after + 30n
  meas tran settled find v(out) at=$&at
  let step = 1000 * (settled - before)
  if 1e9 * delay > turnoff_ns
    let turnoff_ns = 1e9 * delay
  end
  if abs(step) > abs(pedestal_mv)
    let pedestal_mv = step
  end
end

* ============================================================================
* Terminal stress over a whole frame at 0.95 V and at 0.15 V
* ============================================================================

* Gate to substrate of an NMOS is left out, because the inverted channel
* carries the source voltage under the gate oxide while the gate is boosted.

let begin = first + change
let finish = first + period + change
let window = (time ge begin) * (time le finish)
let begin = first + 9 * period + change
let finish = first + 10 * period + change
let window = window + (time ge begin) * (time le finish)

define span(a, b) vecmax(abs((a) - (b)) * window)
define larger(a, b) ((a) + (b) + abs((a) - (b))) / 2
define trio(d, g, s) larger(larger(span(d, g), span(d, s)), span(g, s))
define well(d, g, s, b) larger(larger(trio(d, g, s), span(d, b)), larger(span(g, b), span(s, b)))
define above(a, b) vecmax(((a) - (b)) * window)

let supply  = v(vdd)
let ground  = 0 * time
let gate    = v(xdut.gate)
let top     = v(xdut.top)
let bottom  = v(xdut.bottom)
let pass    = v(xdut.pass)
let release = v(xdut.release)
let node    = v(xdut.cascode)
let hold    = v(xdut.hold)

* boosted nodes
let vmax_switch    = trio(v(in), gate, v(out))
let vmax_boost     = span(top, bottom)
let vmax_charge    = well(top, gate, supply, top)
let vmax_input     = trio(v(in), gate, bottom)
let vmax_pass      = well(gate, pass, top, top)
let vmax_follow    = trio(pass, gate, bottom)
let vmax_cascode   = trio(gate, supply, node)

* the rest
let vmax_bottom    = trio(bottom, hold, ground)
let vmax_start     = trio(pass, v(en), bottom)
let vmax_release1  = well(pass, v(en), release, supply)
let vmax_release2  = well(release, bottom, supply, supply)
let vmax_track     = span(pass, bottom)
let vmax_pulldown  = trio(node, pass, bottom)
let vmax_pullup    = well(node, v(en_b), supply, supply)
let vmax_steady    = span(node, ground)
let vmax_holdp     = well(hold, v(en), supply, supply)
let vmax_holdn     = trio(hold, v(en), ground)
let vmax_delay     = span(hold, ground)

let boosted = larger(larger(vmax_switch, vmax_boost), larger(vmax_charge, vmax_input))
let boosted = larger(boosted, larger(larger(vmax_pass, vmax_follow), vmax_cascode))
let worst = larger(boosted, larger(vmax_bottom, vmax_start))
let worst = larger(worst, larger(vmax_release1, vmax_release2))
let worst = larger(worst, larger(vmax_track, vmax_pulldown))
let worst = larger(worst, larger(vmax_pullup, vmax_steady))
let worst = larger(worst, larger(larger(vmax_holdp, vmax_holdn), vmax_delay))
let boost_margin_mv  = 1000 * (vecmin(supply) - boosted)
let stress_margin_mv = 1000 * (vecmin(supply) - worst)

* p+ above its n-well, or n+ below the substrate
let bias = larger(above(supply, top), above(gate, top))
let bias = larger(bias, larger(above(pass, supply), above(release, supply)))
let bias = larger(bias, larger(above(node, supply), above(hold, supply)))
let bias = larger(bias, larger(above(ground, v(in)), above(ground, v(out))))
let bias = larger(bias, larger(above(ground, gate), above(ground, bottom)))
let bias = larger(bias, larger(above(ground, pass), above(ground, node)))
let bias = larger(bias, above(ground, hold))
let well_forward_mv = 1000 * bias

* ============================================================================
* Figures
* ============================================================================

echo "vmax_switch = $&vmax_switch"
echo "vmax_boost = $&vmax_boost"
echo "vmax_charge = $&vmax_charge"
echo "vmax_input = $&vmax_input"
echo "vmax_pass = $&vmax_pass"
echo "vmax_follow = $&vmax_follow"
echo "vmax_cascode = $&vmax_cascode"
echo "vmax_bottom = $&vmax_bottom"
echo "vmax_start = $&vmax_start"
echo "vmax_release1 = $&vmax_release1"
echo "vmax_release2 = $&vmax_release2"
echo "vmax_track = $&vmax_track"
echo "vmax_pulldown = $&vmax_pulldown"
echo "vmax_pullup = $&vmax_pullup"
echo "vmax_steady = $&vmax_steady"
echo "vmax_holdp = $&vmax_holdp"
echo "vmax_holdn = $&vmax_holdn"
echo "vmax_delay = $&vmax_delay"
echo "ron_ohm = $&ron_ohm"
echo "turnoff_ns = $&turnoff_ns"
echo "pedestal_mv = $&pedestal_mv"
echo "well_forward_mv = $&well_forward_mv"
echo "boost_margin_mv = $&boost_margin_mv"
echo "stress_margin_mv = $&stress_margin_mv"
.endc

.end
