bootstrap_switch Ron and terminal stress

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

* sampling frame
.param period = 166n
.param on     = 124n
.param edge   = 1n
.param hold   = 300n

* test current through the closed switch
.param itest  = 10u

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

Vsupply    vdd     0       {vdd}
Ven        en_src  0       PULSE(0 {vdd} {hold} {edge} {edge} {on} {period})
Venb       enb_src 0       PULSE({vdd} 0 {hold} {edge} {edge} {on} {period})
Ren        en_src  en      200
Renb       enb_src en_b    200

* input 0.95 V for two frames, then 0.85 V down to 0.15 V, stepped while EN is low
Vin        in_src  0       PWL(0 0.95 {hold+2*period-20n} 0.95 {hold+2*period-19n} 0.85
+                              {hold+3*period-20n} 0.85 {hold+3*period-19n} 0.75
+                              {hold+4*period-20n} 0.75 {hold+4*period-19n} 0.65
+                              {hold+5*period-20n} 0.65 {hold+5*period-19n} 0.55
+                              {hold+6*period-20n} 0.55 {hold+6*period-19n} 0.45
+                              {hold+7*period-20n} 0.45 {hold+7*period-19n} 0.35
+                              {hold+8*period-20n} 0.35 {hold+8*period-19n} 0.25
+                              {hold+9*period-20n} 0.25 {hold+9*period-19n} 0.15)
Rin        in_src  in      200

* sampling capacitor and test current
Cload      out     0       6.5p
.ic v(out)=0.95
Itest      out     0       PULSE(0 {itest} {hold} {edge} {edge} {on} {period})

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------

Xdut       in out en en_b vdd 0 bootstrap_switch

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------

.save v(vdd) v(in) v(out) v(en) v(en_b)
+     v(xdut.gate) v(xdut.boost_top) v(xdut.boost_bottom) v(xdut.pass_gate) v(xdut.cascode)

.csparam hold   = {hold}
.csparam period = {period}
.csparam on     = {on}
.csparam itest  = {itest}

.control
set num_threads=1
tran 0.1n 1960n

* Ron at the end of each frame, 0.95 V down to 0.15 V
let channel = v(in) - v(out)
let largest = 0
let frame = 1
while frame < 10
  let at = hold + frame * period + on - 1n
  meas tran drop find channel at=$&at
  let largest = ((largest + drop) + abs(largest - drop)) / 2
  let frame = frame + 1
end
let ron_ohm = largest / itest

* terminal stress while the input is at 0.95 V
let window = time lt (hold + 2 * period - 20n)
define span(a, b) vecmax(abs(a - b) * window)
define larger(a, b) ((a) + (b) + abs((a) - (b))) / 2
define trio(d, g, s) larger(larger(span(d, g), span(d, s)), span(g, s))
define well(d, g, s, b) larger(larger(trio(d, g, s), span(d, b)), larger(span(g, b), span(s, b)))
let gate   = v(xdut.gate)
let top    = v(xdut.boost_top)
let bottom = v(xdut.boost_bottom)
let pass   = v(xdut.pass_gate)
let node   = v(xdut.cascode)
let ground = 0 * time
let worst = trio(v(in), gate, v(out))
let worst = larger(worst, well(top, gate, v(vdd), top))
let worst = larger(worst, trio(bottom, v(en_b), ground))
let worst = larger(worst, well(gate, pass, top, top))
let worst = larger(worst, trio(v(in), gate, bottom))
let worst = larger(worst, trio(pass, v(en), bottom))
let worst = larger(worst, trio(pass, gate, bottom))
let worst = larger(worst, well(pass, v(en), v(vdd), v(vdd)))
let worst = larger(worst, trio(gate, v(vdd), node))
let worst = larger(worst, trio(node, v(en_b), bottom))
let stress_margin_mv = 1000 * (vecmax(v(vdd)) - worst)

echo "ron_ohm = $&ron_ohm"
echo "stress_margin_mv = $&stress_margin_mv"
.endc

.end
