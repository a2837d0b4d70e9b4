* burst: a burst of two from sleep, its codes and the supply currents

* ============================================================================
* Include
* ============================================================================

.include circuits/sar_adc.sp
.include circuits/sar_logic.sp

* ============================================================================
* Parameters
* ============================================================================

* The input converts to code 683 (binary 1010101011), away from the
* carries of the upper bits.
.param tck    = 83.333n
.param vcm    = 0.55
.param vin    = 0.262

* BURST rises at a falling clock edge and is held for two clocks
.param tburst = {2*tck}
.param thigh  = {2*tck}

* ============================================================================
* Sources
* ============================================================================

* the macro's analog supply is measured apart from the bench's own
VDDA     vdda   0  {vdd}
VDDB     vddb   0  {vdd}
VSS      vss    0  0
VDVDD    dvdd   0  {dvdd}
VDVSS    dvss   0  0

* bias current from a PMOS source at VDD, its output current measured
IREF     iref   0  10u
XSRC1    iref   iref vddb vddb sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSRC2    isrc   iref vddb vddb sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VIBIAS   isrc   ibias 0

* Pad, ESD and wiring of the IBIAS pin, about 1 pF on a real pin
CPAD     ibias  0  1p

VREFP    refps  0  0.8
RREFP    refps  refp 50
VREFN    refns  0  0
RREFN    refns  refn 50
VCMS     vcms   0  {vcm}
RCM      vcms   vcm  1k

VINP     vinps  0  {vcm+vin/2}
VINN     vinns  0  {vcm-vin/2}
RINP     vinps  vinp 200
RINN     vinns  vinn 200

* clock, reset released in the first clock, START low
VCLK     clks   0  PULSE(0 {dvdd} {tck/2} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50
VRST     rsts   0  PWL(0 0 {tck} 0 {tck+1n} {dvdd})
RRST     rsts   rst_n 200
VPD      pds    0  0
RPD      pds    pd   200
VSTART   starts 0  0
RSTART   starts start 200

* BLEN = 1 asks for two conversions
VBURST   bursts 0  PWL(0 0 {tburst} 0 {tburst+1n} {dvdd} {tburst+thigh} {dvdd} {tburst+thigh+1n} 0)
RBURST   bursts burst 200
VBLEN0   blen0s 0  {dvdd}
RBLEN0   blen0s blen0 200
VTEST    tlow   0  0

* ============================================================================
* DUT
* ============================================================================

XADC     vinp vinn vcm refp refn ibias clk rst_n pd start
+        burst tlow tlow tlow blen0 tlow
+        tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow
+        d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done cmp_out ready
+        vdda vss dvdd dvss sar_adc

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
CREADY   ready  0  10f

* as in the converter bench: XSPICE's trtol back to 7, a start from zero
* with reset held, a path to ground for each floating MIM node, and the
* trapezoidal rule
.option xtrtol=7 rshunt=1e12 method=trap

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save i(vdda) i(vrefp) i(vibias) i(vdvdd) v(vdda) v(dvdd)
+    v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+    v(burst) v(ready) v(xadc.pda)
* The largest step is 0.25 ns, as in the converter bench (failure note 26).
tran 0.25n 3.9u 0 0.25n uic
if vecmax(time) lt 3.89u
  echo "transient stopped before its end"
  quit 1
end

meas tran vsup find v(dvdd) at=10n
let vh = 0.5*vsup
let tck = 83.333e-9
shell rm -f burst.txt

* ----------------------------------------------------------------------------
* States
* ----------------------------------------------------------------------------

* BURST is seen at 2.5 clocks, READY rises at 13.5, the frames start at
* 14.5 and 26.5, and the macro is back in SLEEP at 39.5
meas tran tburst when v(burst)=$&vh rise=1
meas tran tready when v(ready)=$&vh rise=1 td=$&tburst
meas tran tdone1 when v(done)=$&vh rise=1
meas tran tdone2 when v(done)=$&vh rise=2
meas tran tsleep when v(xadc.pda)=$&vh rise=1 td=$&tdone2
let ready_clocks = tready/tck
let done1_clocks = tdone1/tck
let done2_clocks = tdone2/tck
let sleep_clocks = tsleep/tck
if abs(ready_clocks - 13.5) > 0.5
  echo "READY at $&ready_clocks clocks, 13.5 expected"
  quit 1
end
if abs(done1_clocks - 26.5) > 0.5
  echo "first DONE at $&done1_clocks clocks, 26.5 expected"
  quit 1
end
if abs(done2_clocks - 38.5) > 0.5
  echo "second DONE at $&done2_clocks clocks, 38.5 expected"
  quit 1
end
if abs(sleep_clocks - 39.5) > 0.5
  echo "PDA back high at $&sleep_clocks clocks, 39.5 expected"
  quit 1
end
let ready_ns = 1e9*(tready - tburst)
echo "ready_ns = $&ready_ns"
echo "ready_ns = $&ready_ns" >> burst.txt

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------

* each DONE, then DOUT half a clock later
let k = 0
while k < 2
  let n = k + 1
  meas tran tdone when v(done)=$&vh rise=$&n
  let tread = tdone + 40e-9
  let code = 0
  let weight = 512
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran level find v($bit) at=$&tread
    if level > vh
      let code = code + weight
    end
    let weight = weight/2
  end
  if k eq 0
    echo "code_first = $&code"
    echo "code_first = $&code" >> burst.txt
  else
    echo "code_second = $&code"
    echo "code_second = $&code" >> burst.txt
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Currents
* ----------------------------------------------------------------------------

* Windows in clocks: the wake from the edge that sees BURST to the first
* SAMPLE, each frame, the clock from the last frame's end to SLEEP, and
* sleep from 3.6 us to the end, once the IBIAS pin has risen and the bias
* lines have fallen.
let vdd_v = v(vdda)[0]
echo "vdd_v = $&vdd_v" >> burst.txt
compose starts values 2.5 14.5 26.5 38.5 43.2
compose stops  values 14.5 26.5 38.5 39.5 46.8
let k = 0
foreach state wake first second tail sleep
  let tfrom = starts[k]*tck
  let tto = stops[k]*tck
  meas tran ivdd  avg i(vdda)   from=$&tfrom to=$&tto
  meas tran iref  avg i(vrefp)  from=$&tfrom to=$&tto
  meas tran ipin  avg i(vibias) from=$&tfrom to=$&tto
  meas tran idig  avg i(vdvdd)  from=$&tfrom to=$&tto
  let vdd_ua = 1e6*abs(ivdd)
  let ref_ua = 1e6*abs(iref)
  let pin_ua = 1e6*abs(ipin)
  let dvdd_ua = 1e6*abs(idig)
  let span_ns = 1e9*(tto - tfrom)
  echo "{$state}_vdd_ua = $&vdd_ua"
  echo "{$state}_ref_ua = $&ref_ua"
  echo "{$state}_pin_ua = $&pin_ua"
  echo "{$state}_dvdd_ua = $&dvdd_ua"
  echo "{$state}_vdd_ua = $&vdd_ua" >> burst.txt
  echo "{$state}_ref_ua = $&ref_ua" >> burst.txt
  echo "{$state}_pin_ua = $&pin_ua" >> burst.txt
  echo "{$state}_dvdd_ua = $&dvdd_ua" >> burst.txt
  echo "{$state}_ns = $&span_ns" >> burst.txt
  let k = k + 1
end
.endc

.end
