* converter: eight DC inputs, each converted 1 us after power-down release

* ============================================================================
* Include
* ============================================================================

.include circuits/sar_adc.sp
.include circuits/sar_logic.sp

* ============================================================================
* Parameters
* ============================================================================

* clock and frame
.param tck    = 83.333n
.param tslot  = {33*tck}

* power-down, then START 1 us after release
.param tpd    = {2*tck}
.param tpdlen = {6*tck}
.param twake  = {12*tck}
.param tstlen = {2*tck}

* input k of 8
.param vcm    = 0.55
.func vin(k) {-0.76 + k*0.2171}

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

* Pad, ESD and wiring of the IBIAS pin, about 1 pF on a real pin. (ngspice's
* reports of trouble on this node named only the first node of the list
* that no source fixes; the stops had another cause, failure note 26.)
CPAD     ibias  0  1p

* references and common mode
VREFP    refps  0  0.8
RREFP    refps  refp 50
VREFN    refns  0  0
RREFN    refns  refn 50
VCMS     vcms   0  {vcm}
RCM      vcms   vcm  1k

* clock, and reset released before the first slot
VCLK     clks   0  PULSE(0 {dvdd} {tck/2} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50
VRST     rsts   0  PWL(0 0 {tck} 0 {tck+1n} {dvdd})
RRST     rsts   rst_n 200

* input, stepped at the start of each slot while the macro sleeps
VINP     vinps  0  PWL(0 {vcm+vin(0)/2}
+  {1*tslot} {vcm+vin(0)/2} {1*tslot+1n} {vcm+vin(1)/2}
+  {2*tslot} {vcm+vin(1)/2} {2*tslot+1n} {vcm+vin(2)/2}
+  {3*tslot} {vcm+vin(2)/2} {3*tslot+1n} {vcm+vin(3)/2}
+  {4*tslot} {vcm+vin(3)/2} {4*tslot+1n} {vcm+vin(4)/2}
+  {5*tslot} {vcm+vin(4)/2} {5*tslot+1n} {vcm+vin(5)/2}
+  {6*tslot} {vcm+vin(5)/2} {6*tslot+1n} {vcm+vin(6)/2}
+  {7*tslot} {vcm+vin(6)/2} {7*tslot+1n} {vcm+vin(7)/2})
VINN     vinns  0  PWL(0 {vcm-vin(0)/2}
+  {1*tslot} {vcm-vin(0)/2} {1*tslot+1n} {vcm-vin(1)/2}
+  {2*tslot} {vcm-vin(1)/2} {2*tslot+1n} {vcm-vin(2)/2}
+  {3*tslot} {vcm-vin(2)/2} {3*tslot+1n} {vcm-vin(3)/2}
+  {4*tslot} {vcm-vin(3)/2} {4*tslot+1n} {vcm-vin(4)/2}
+  {5*tslot} {vcm-vin(4)/2} {5*tslot+1n} {vcm-vin(5)/2}
+  {6*tslot} {vcm-vin(5)/2} {6*tslot+1n} {vcm-vin(6)/2}
+  {7*tslot} {vcm-vin(6)/2} {7*tslot+1n} {vcm-vin(7)/2})
RINP     vinps  vinp 200
RINN     vinns  vinn 200

* power-down and START in every slot, both changing at falling clock edges
VPD      pds    0  PULSE(0 {dvdd} {tpd} 1n 1n {tpdlen} {tslot})
RPD      pds    pd   200
VSTART   starts 0  PULSE(0 {dvdd} {tpd+tpdlen+twake} 1n 1n {tstlen} {tslot})
RSTART   starts start 200

* tester mode off
VTEST    tlow   0  0

* ============================================================================
* DUT
* ============================================================================

XADC     vinp vinn vcm refp refn ibias clk rst_n pd start
+        tlow tlow tlow tlow tlow tlow
+        tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow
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

* The d_cosim bridges make XSPICE force trtol=1, which stalls the steps at
* each logic edge; xtrtol gives the usual 7 back. A plain operating point
* does not converge with the logic held in reset, so the run starts from
* zero (uic) and settles while reset is held in the first clock. rshunt
* gives each floating MIM node of the array a path to ground for the
* matrix. The trapezoidal rule replaces the configuration's Gear: with Gear
* and the 0.25 ns cap, model_agreement's inputs stopped at 3.54 us at tt on
* a time step too small, and trap ran them through with the same eight
* codes as Gear at a 0.2 ns cap, in 19 % less CPU time (failure note 37).
* The relative tolerance is ngspice's default of 1e-3 in place of the
* configuration's 1e-4, which the offset, noise, tester and burst benches
* keep. Here it cuts the Newton iterations a time point from
* 4.1 to 2.9 and the CPU time by 40 %, the time-step cap unchanged; in the
* offset frame it moves the gain stage's input-referred differential by
* about 9 uV, under a hundredth of an LSB (failure note 44).
.option xtrtol=7 rshunt=1e12 method=trap reltol=1e-3

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvdd)
+    v(pd) v(start) v(ready) v(xadc.sample)
* The largest step is 0.25 ns: a step of about 1 ns that starts just before
* a logic edge can throw Newton's iterate to thousands of volts, where the
* kit's PSP model returns NaN and the run stops (failure note 26).
tran 0.25n 22.1u 0 0.25n uic
* the last point lies a rounding error below 22.1u, so the test stops short of it
if vecmax(time) lt 22.09u
  echo "transient stopped before its end"
  quit 1
end

meas tran vsup find v(dvdd) at=10n
let vh = 0.5*vsup
shell rm -f codes.txt

* each DONE, then DOUT half a clock later
let k = 0
while k < 8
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
  let vin = -0.76 + k*0.2171
  echo "$&vin $&code" >> codes.txt
  echo "input $&vin V: code $&code"
  let k = k + 1
end

* wake of each slot, READY after PD's fall and SAMPLE after START
let ready_worst = 0
let sample_worst = 0
let k = 0
while k < 8
  let n = k + 1
  meas tran tpdfall when v(pd)=$&vh fall=$&n
  meas tran tready when v(ready)=$&vh rise=$&n
  meas tran tstart when v(start)=$&vh rise=$&n
  meas tran tsample when v(xadc.sample)=$&vh rise=1 td=$&tstart
  let ready_ns = 1e9*(tready - tpdfall)
  let sample_ns = 1e9*(tsample - tstart)
  let ready_sample_ns = 1e9*(tsample - tready)
  echo "slot $&k: PD falls at $&tpdfall s, READY $&ready_ns ns later, SAMPLE $&ready_sample_ns ns after READY and $&sample_ns ns after START"
  if ready_ns > ready_worst
    let ready_worst = ready_ns
  end
  if sample_ns > sample_worst
    let sample_worst = sample_ns
  end
  let k = k + 1
end
echo "ready_after_pd_ns = $&ready_worst"
echo "start_sample_ns = $&sample_worst"
.endc

.end
