* midscale: back-to-back conversions at four inputs near mid-scale

* ============================================================================
* Include
* ============================================================================

.include circuits/sar_adc.sp
.include circuits/sar_logic.sp

* ============================================================================
* Parameters
* ============================================================================

* START is raised in the second clock and held, so the macro wakes from
* reset and the first frame starts at the 14th rising edge
.param tck    = 83.333n
.param tframe = {12*tck}
.param tfirst = {tck/2 + 14*tck}

* input k of 4, changed in the middle of the frame before its own
.param vcm    = 0.55
.param vfirst = 0
.param vstep  = 0.4m
.func vin(k)  {vfirst + k*vstep}
.func tin(k)  {tfirst + (k-1)*tframe + tframe/2}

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

* clock, reset released in the first clock, START held from the second
VCLK     clks   0  PULSE(0 {dvdd} {tck/2} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50
VRST     rsts   0  PWL(0 0 {tck} 0 {tck+1n} {dvdd})
RRST     rsts   rst_n 200
VPD      pds    0  0
RPD      pds    pd   200
VSTART   starts 0  PWL(0 0 {2*tck} 0 {2*tck+1n} {dvdd})
RSTART   starts start 200
VTEST    tlow   0  0

VINP     vinps  0  PWL(0 {vcm+vin(0)/2}
+  {tin(1)} {vcm+vin(0)/2} {tin(1)+1n} {vcm+vin(1)/2}
+  {tin(2)} {vcm+vin(1)/2} {tin(2)+1n} {vcm+vin(2)/2}
+  {tin(3)} {vcm+vin(2)/2} {tin(3)+1n} {vcm+vin(3)/2})
VINN     vinns  0  PWL(0 {vcm-vin(0)/2}
+  {tin(1)} {vcm-vin(0)/2} {tin(1)+1n} {vcm-vin(1)/2}
+  {tin(2)} {vcm-vin(1)/2} {tin(2)+1n} {vcm-vin(2)/2}
+  {tin(3)} {vcm-vin(2)/2} {tin(3)+1n} {vcm-vin(3)/2})
RINP     vinps  vinp 200
RINN     vinns  vinn 200

* the first input and the step, read back by the control block
VFIRST   vfirsts 0 {vfirst}
VSTEP    vsteps  0 {vstep}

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
CREADY   ready  0  10f

* as in the converter deck: XSPICE trtol and floating MIM nodes
.option xtrtol=7 rshunt=1e12

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save v(vfirsts) v(vsteps) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvdd)
* time step capped at 0.25 ns, failure note 26
tran 0.25n 5.3u 0 0.25n uic
if vecmax(time) lt 5.29u
  echo "transient stopped before its end"
  quit 1
end

meas tran vsup find v(dvdd) at=10n
meas tran first find v(vfirsts) at=10n
meas tran step find v(vsteps) at=10n
let vh = 0.5*vsup
shell rm -f codes.txt

* each DONE, then DOUT half a clock later
let k = 0
while k < 4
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
  let vin = first + k*step
  echo "$&vin $&code" >> codes.txt
  echo "input $&vin V: code $&code"
  let k = k + 1
end
.endc

.end
