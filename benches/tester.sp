* tester: comparator decisions in tester mode at +0.4 V and -0.4 V

* ============================================================================
* Include
* ============================================================================

.include circuits/sar_adc.sp
.include circuits/sar_logic.sp

* ============================================================================
* Parameters
* ============================================================================

* Clock and START at a falling edge. The macro leaves reset asleep, so the
* next rising edge wakes it, and the first frame starts twelve clocks after
* that edge, at the edge after READY.
.param tck    = 83.333n
.param tframe = {12*tck}
.param tgo    = {2*tck}
.param twake  = {12*tck}
.param tfirst = {tgo+tck/2+twake}

* TEST_CODE and the input change in the middle of the frame before
.param tcode  = {tck/2}
.param tinput = {6*tck}

* run state, changed by the control below: tester mode, and the input and
* TEST_CODE of each of five frames
.param testen = 0
.param vin0 = 0.4  vin1 = -0.4 vin2 = -0.4 vin3 = -0.4 vin4 = 0.4
.param code0 = 512 code1 = 512 code2 = 512 code3 = 512 code4 = 512
.param vcm    = 0.55

.func vin(f)   {f == 0 ? vin0 : (f == 1 ? vin1 : (f == 2 ? vin2 : (f == 3 ? vin3 : vin4)))}
.func code(f)  {f == 0 ? code0 : (f == 1 ? code1 : (f == 2 ? code2 : (f == 3 ? code3 : code4)))}
.func bit(f, i) {dvdd*(floor(code(f)/pow(2, i)) - 2*floor(code(f)/pow(2, i+1)))}
.func tin(f)   {tfirst + (f-1)*tframe + tinput}
.func tcd(f)   {tfirst + f*tframe + tcode}

* ============================================================================
* Sources
* ============================================================================

VDD      vdd    0  {vdd}
VSS      vss    0  0
VDVDD    dvdd   0  {dvdd}
VDVSS    dvss   0  0

* bias current from a PMOS source at VDD
IREF     iref   0  10u
XSRC1    iref   iref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSRC2    ibias  iref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
CPAD     ibias  0  1p

* references and common mode
VREFP    refps  0  0.8
RREFP    refps  refp 50
VREFN    refns  0  0
RREFN    refns  refn 50
VCMS     vcms   0  {vcm}
RCM      vcms   vcm  1k

* clock, reset released in the first clock, START held from tgo
VCLK     clks   0  PULSE(0 {dvdd} {tck/2} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50
VRST     rsts   0  PWL(0 0 {tck} 0 {tck+1n} {dvdd})
RRST     rsts   rst_n 200
VPD      pds    0  0
RPD      pds    pd   200
VSTART   starts 0  PWL(0 0 {tgo} 0 {tgo+1n} {dvdd})
RSTART   starts start 200
VBURST   tlow   0  0

* input of each frame, set in the hold phase of the frame before
VINP     vinps  0  PWL(0 {vcm+vin(0)/2}
+  {tin(1)} {vcm+vin(0)/2} {tin(1)+1n} {vcm+vin(1)/2}
+  {tin(2)} {vcm+vin(1)/2} {tin(2)+1n} {vcm+vin(2)/2}
+  {tin(3)} {vcm+vin(2)/2} {tin(3)+1n} {vcm+vin(3)/2}
+  {tin(4)} {vcm+vin(3)/2} {tin(4)+1n} {vcm+vin(4)/2})
VINN     vinns  0  PWL(0 {vcm-vin(0)/2}
+  {tin(1)} {vcm-vin(0)/2} {tin(1)+1n} {vcm-vin(1)/2}
+  {tin(2)} {vcm-vin(1)/2} {tin(2)+1n} {vcm-vin(2)/2}
+  {tin(3)} {vcm-vin(2)/2} {tin(3)+1n} {vcm-vin(3)/2}
+  {tin(4)} {vcm-vin(3)/2} {tin(4)+1n} {vcm-vin(4)/2})
RINP     vinps  vinp 200
RINN     vinns  vinn 200

* tester pins, TEST_CODE changed in clock 0 of each frame
VTEN     tens   0  {testen*dvdd}
RTEN     tens   ten  200
VTC9     tc9s   0  PWL(0 {bit(0,9)} {tcd(1)} {bit(0,9)} {tcd(1)+1n} {bit(1,9)} {tcd(2)} {bit(1,9)}
+  {tcd(2)+1n} {bit(2,9)} {tcd(3)} {bit(2,9)} {tcd(3)+1n} {bit(3,9)} {tcd(4)} {bit(3,9)} {tcd(4)+1n} {bit(4,9)})
VTC8     tc8s   0  PWL(0 {bit(0,8)} {tcd(1)} {bit(0,8)} {tcd(1)+1n} {bit(1,8)} {tcd(2)} {bit(1,8)}
+  {tcd(2)+1n} {bit(2,8)} {tcd(3)} {bit(2,8)} {tcd(3)+1n} {bit(3,8)} {tcd(4)} {bit(3,8)} {tcd(4)+1n} {bit(4,8)})
VTC7     tc7s   0  PWL(0 {bit(0,7)} {tcd(1)} {bit(0,7)} {tcd(1)+1n} {bit(1,7)} {tcd(2)} {bit(1,7)}
+  {tcd(2)+1n} {bit(2,7)} {tcd(3)} {bit(2,7)} {tcd(3)+1n} {bit(3,7)} {tcd(4)} {bit(3,7)} {tcd(4)+1n} {bit(4,7)})
VTC6     tc6s   0  PWL(0 {bit(0,6)} {tcd(1)} {bit(0,6)} {tcd(1)+1n} {bit(1,6)} {tcd(2)} {bit(1,6)}
+  {tcd(2)+1n} {bit(2,6)} {tcd(3)} {bit(2,6)} {tcd(3)+1n} {bit(3,6)} {tcd(4)} {bit(3,6)} {tcd(4)+1n} {bit(4,6)})
VTC5     tc5s   0  PWL(0 {bit(0,5)} {tcd(1)} {bit(0,5)} {tcd(1)+1n} {bit(1,5)} {tcd(2)} {bit(1,5)}
+  {tcd(2)+1n} {bit(2,5)} {tcd(3)} {bit(2,5)} {tcd(3)+1n} {bit(3,5)} {tcd(4)} {bit(3,5)} {tcd(4)+1n} {bit(4,5)})
VTC4     tc4s   0  PWL(0 {bit(0,4)} {tcd(1)} {bit(0,4)} {tcd(1)+1n} {bit(1,4)} {tcd(2)} {bit(1,4)}
+  {tcd(2)+1n} {bit(2,4)} {tcd(3)} {bit(2,4)} {tcd(3)+1n} {bit(3,4)} {tcd(4)} {bit(3,4)} {tcd(4)+1n} {bit(4,4)})
VTC3     tc3s   0  PWL(0 {bit(0,3)} {tcd(1)} {bit(0,3)} {tcd(1)+1n} {bit(1,3)} {tcd(2)} {bit(1,3)}
+  {tcd(2)+1n} {bit(2,3)} {tcd(3)} {bit(2,3)} {tcd(3)+1n} {bit(3,3)} {tcd(4)} {bit(3,3)} {tcd(4)+1n} {bit(4,3)})
VTC2     tc2s   0  PWL(0 {bit(0,2)} {tcd(1)} {bit(0,2)} {tcd(1)+1n} {bit(1,2)} {tcd(2)} {bit(1,2)}
+  {tcd(2)+1n} {bit(2,2)} {tcd(3)} {bit(2,2)} {tcd(3)+1n} {bit(3,2)} {tcd(4)} {bit(3,2)} {tcd(4)+1n} {bit(4,2)})
VTC1     tc1s   0  PWL(0 {bit(0,1)} {tcd(1)} {bit(0,1)} {tcd(1)+1n} {bit(1,1)} {tcd(2)} {bit(1,1)}
+  {tcd(2)+1n} {bit(2,1)} {tcd(3)} {bit(2,1)} {tcd(3)+1n} {bit(3,1)} {tcd(4)} {bit(3,1)} {tcd(4)+1n} {bit(4,1)})
VTC0     tc0s   0  PWL(0 {bit(0,0)} {tcd(1)} {bit(0,0)} {tcd(1)+1n} {bit(1,0)} {tcd(2)} {bit(1,0)}
+  {tcd(2)+1n} {bit(2,0)} {tcd(3)} {bit(2,0)} {tcd(3)+1n} {bit(3,0)} {tcd(4)} {bit(3,0)} {tcd(4)+1n} {bit(4,0)})
RTC9     tc9s   tc9  200
RTC8     tc8s   tc8  200
RTC7     tc7s   tc7  200
RTC6     tc6s   tc6  200
RTC5     tc5s   tc5  200
RTC4     tc4s   tc4  200
RTC3     tc3s   tc3  200
RTC2     tc2s   tc2  200
RTC1     tc1s   tc1  200
RTC0     tc0s   tc0  200

* ============================================================================
* DUT
* ============================================================================

XADC     vinp vinn vcm refp refn ibias clk rst_n pd start
+        tlow tlow tlow tlow tlow ten
+        tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+        d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done cmp_out ready
+        vdd vss dvdd dvss sar_adc

* output loads
CD9      d9     0  10f
CD8      d8     0  10f
CD7      d7     0  10f
CD6      d6     0  10f
CD5      d5     0  10f
CD4      d4     0  10f
CD3      d3     0  10f
CD2      d2     0  10f
CD1      d1     0  10f
CD0      d0     0  10f
CDONE    done   0  10f
CCMP     cmp_out 0 10f

* as in the converter bench: XSPICE's trtol back to 7, a start from zero
* with reset held, a path to ground for each floating MIM node, and the
* trapezoidal rule in place of Gear (failure note 37)
.option xtrtol=7 rshunt=1e12 method=trap

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvdd)
+    v(cmp_out) v(vdd) v(vinp) v(vinn) v(xadc.topp) v(xadc.topn) v(xadc.sample)
+    v(xadc.trk) v(xadc.trk_b)
+    v(xadc.xsample.xswp.gate) v(xadc.xsample.xswp.top) v(xadc.xsample.xswp.bottom) v(xadc.xsample.xswp.pass)
+    v(xadc.xsample.xswp.release) v(xadc.xsample.xswp.cascode) v(xadc.xsample.xswp.hold)
+    v(xadc.xsample.xswn.gate) v(xadc.xsample.xswn.top) v(xadc.xsample.xswn.bottom) v(xadc.xsample.xswn.pass)
+    v(xadc.xsample.xswn.release) v(xadc.xsample.xswn.cascode) v(xadc.xsample.xswn.hold)

* The largest step is 0.25 ns, as in the converter bench (failure note 26).
set tmax = 0.25n

* ----------------------------------------------------------------------------
* Stage 1, normal conversions of +0.4 V and -0.4 V
* ----------------------------------------------------------------------------

* The logic runs in Icarus through d_cosim, which does not restart with a
* second transient in one ngspice session, so each stage is a run of its
* own and the runner sets the stage and the converted codes.
if $stage eq 1
  alterparam testen = 0
  reset
  tran 0.25n 3.32u 0 $tmax uic
  if vecmax(time) lt 3.31u
    echo "transient stopped before its end"
    quit 1
  end
  meas tran vsup find v(dvdd) at=10n
  let vh = 0.5*vsup
  meas tran tdone when v(done)=$&vh rise=1
  let done_clocks = tdone/83.333e-9
  if abs(done_clocks - 26.5) > 0.5
    echo "first DONE at $&done_clocks clocks, 26.5 expected"
    quit 1
  end
  let k = 0
  while k < 2
    let n = k + 1
    meas tran tdone when v(done)=$&vh rise=$&n
    let tread = tdone + 40e-9
    let code = 0
    let weight = 512
    foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
      meas tran level find v($bit) at=$&tread
      if level gt vh
        let code = code + weight
      end
      let weight = weight/2
    end
    if k eq 0
      echo "code_pos = $&code"
    else
      echo "code_neg = $&code"
    end
    let k = k + 1
  end
  quit 0
end

* ----------------------------------------------------------------------------
* Stage 2, tester frames: each converted code and the next one up, then the
* edge of the tester range, where the plates reach 0.4 V from the common mode
* ----------------------------------------------------------------------------

let edge = 1024 - $cpos
set edge = "$&edge"
let above_pos = $cpos + 1
set above_pos = "$&above_pos"
let above_neg = $cneg + 1
set above_neg = "$&above_neg"
alterparam testen = 1
alterparam vin0 = 0.4
alterparam vin1 = 0.4
alterparam vin2 = -0.4
alterparam vin3 = -0.4
alterparam vin4 = 0.4
alterparam code0 = $cpos
alterparam code1 = $above_pos
alterparam code2 = $cneg
alterparam code3 = $above_neg
alterparam code4 = $edge
reset
tran 0.25n 6.27u 0 $tmax uic
if vecmax(time) lt 6.26u
  echo "transient stopped before its end"
  quit 1
end
meas tran vsup find v(dvdd) at=10n
let vh = 0.5*vsup
meas tran tsample when v(xadc.sample)=$&vh rise=1
let sample_clocks = tsample/83.333e-9
if abs(sample_clocks - 14.5) > 0.5
  echo "first SAMPLE at $&sample_clocks clocks, 14.5 expected"
  quit 1
end

* CMP_OUT of each bit cycle, half a clock after the rising edge that takes it;
* the converted code lies below the input and the next code above it
let tck = 83.333e-9
let first = 14.5*tck
let wrong_bits = 0
let frame = 0
while frame < 4
  let expect = (frame eq 0) + (frame eq 2)
  let cycle = 3
  while cycle < 13
    let tread = first + frame*12*tck + cycle*tck + 40e-9
    meas tran level find v(cmp_out) at=$&tread
    let got = level gt vh
    if got ne expect
      let wrong_bits = wrong_bits + 1
      echo "frame $&frame, bit cycle $&cycle: CMP_OUT $&got, expected $&expect"
    end
    let cycle = cycle + 1
  end
  let frame = frame + 1
end
echo "wrong_bits = $&wrong_bits"

* plates and the largest terminal voltage of both sampling switches in the
* edge frame, from its sampling phase to the next frame
let begin = first + 4*12*tck
let window = (time ge begin)
define span(a, b) vecmax(abs((a) - (b)) * window)
define larger(a, b) ((a) + (b) + abs((a) - (b))) / 2
define trio(d, g, s) larger(larger(span(d, g), span(d, s)), span(g, s))
define well(d, g, s, b) larger(larger(trio(d, g, s), span(d, b)), larger(span(g, b), span(s, b)))
let supply = v(vdd)
let ground = 0 * time
let en     = v(xadc.trk)
let en_b   = v(xadc.trk_b)
let worst  = 0

* switch on the P side
let input  = v(vinp)
let output = v(xadc.topp)
let gate   = v(xadc.xsample.xswp.gate)
let top    = v(xadc.xsample.xswp.top)
let bottom = v(xadc.xsample.xswp.bottom)
let pass   = v(xadc.xsample.xswp.pass)
let rel    = v(xadc.xsample.xswp.release)
let node   = v(xadc.xsample.xswp.cascode)
let hold   = v(xadc.xsample.xswp.hold)
let worst = larger(worst, trio(input, gate, output))
let worst = larger(worst, larger(span(top, bottom), well(top, gate, supply, top)))
let worst = larger(worst, larger(trio(input, gate, bottom), well(gate, pass, top, top)))
let worst = larger(worst, larger(trio(pass, gate, bottom), trio(gate, supply, node)))
let worst = larger(worst, larger(trio(bottom, hold, ground), trio(pass, en, bottom)))
let worst = larger(worst, larger(well(pass, en, rel, supply), well(rel, bottom, supply, supply)))
let worst = larger(worst, larger(span(pass, bottom), trio(node, pass, bottom)))
let worst = larger(worst, larger(well(node, en_b, supply, supply), span(node, ground)))
let worst = larger(worst, larger(well(hold, en, supply, supply), trio(hold, en, ground)))

* switch on the N side
let input  = v(vinn)
let output = v(xadc.topn)
let gate   = v(xadc.xsample.xswn.gate)
let top    = v(xadc.xsample.xswn.top)
let bottom = v(xadc.xsample.xswn.bottom)
let pass   = v(xadc.xsample.xswn.pass)
let rel    = v(xadc.xsample.xswn.release)
let node   = v(xadc.xsample.xswn.cascode)
let hold   = v(xadc.xsample.xswn.hold)
let worst = larger(worst, trio(input, gate, output))
let worst = larger(worst, larger(span(top, bottom), well(top, gate, supply, top)))
let worst = larger(worst, larger(trio(input, gate, bottom), well(gate, pass, top, top)))
let worst = larger(worst, larger(trio(pass, gate, bottom), trio(gate, supply, node)))
let worst = larger(worst, larger(trio(bottom, hold, ground), trio(pass, en, bottom)))
let worst = larger(worst, larger(well(pass, en, rel, supply), well(rel, bottom, supply, supply)))
let worst = larger(worst, larger(span(pass, bottom), trio(node, pass, bottom)))
let worst = larger(worst, larger(well(node, en_b, supply, supply), span(node, ground)))
let worst = larger(worst, larger(well(hold, en, supply, supply), trio(hold, en, ground)))

let edge_vmax = worst
let edge_margin_mv = 1000*(vecmin(supply) - worst)
let edge_topp_max = vecmax(v(xadc.topp) * window)
let edge_topn_min = vecmin(v(xadc.topn) * window + 9 * (1 - window))
echo "edge_code = $edge"
echo "edge_vmax = $&edge_vmax"
echo "edge_margin_mv = $&edge_margin_mv"
echo "edge_topp_max = $&edge_topp_max"
echo "edge_topn_min = $&edge_topn_min"
.endc

.end
