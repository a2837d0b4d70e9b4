* power: three back-to-back conversions after one settling conversion

* ============================================================================
* Include
* ============================================================================

.include circuits/sar_adc.sp
.include circuits/sar_logic.sp

* ============================================================================
* Parameters
* ============================================================================

.param tck    = 83.333n
.param vcm    = 0.55
.param vin    = 0.3255

* ============================================================================
* Sources
* ============================================================================

* the macro's analog supply is measured apart from the bench's own
VDDA     vdda   0  {vdd}
VDDB     vddb   0  {vdd}
VSS      vss    0  0
VDVDD    dvdd   0  {dvdd}
VDVSS    dvss   0  0

IREF     iref   0  10u
XSRC1    iref   iref vddb vddb sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSRC2    isrc   iref vddb vddb sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VIBIAS   isrc   ibias 0

* Pad, ESD and wiring of the IBIAS pin, about 1 pF on a real pin. (ngspice's
* reports of trouble on this node named only the first node of the list
* that no source fixes; the stops had another cause, failure note 26.)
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

* START high from the second clock. The macro leaves reset asleep, so the
* edge at 2.5 clocks wakes it, READY rises at 13.5 and the frames then run
* back to back.
VCLK     clks   0  PULSE(0 {dvdd} {tck/2} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50
VRST     rsts   0  PWL(0 0 {tck} 0 {tck+1n} {dvdd})
RRST     rsts   rst_n 200
VPD      pds    0  0
RPD      pds    pd   200
VSTART   starts 0  PWL(0 0 {2*tck} 0 {2*tck+1n} {dvdd})
RSTART   starts start 200
VTEST    tlow   0  0

* ============================================================================
* DUT
* ============================================================================

XADC     vinp vinn vcm refp refn ibias clk rst_n pd start
+        tlow tlow tlow tlow tlow tlow
+        tlow tlow tlow tlow tlow tlow tlow tlow tlow tlow
+        d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done cmp_out ready
+        vdda vss dvdd dvss sar_adc

* The d_cosim bridges make XSPICE force trtol=1, which stalls the steps at
* each logic edge; xtrtol gives the usual 7 back. A plain operating point
* does not converge with the logic held in reset, so the run starts from
* zero (uic) and settles while reset is held in the first clock. rshunt
* gives each floating MIM node of the array a path to ground for the
* matrix. The trapezoidal rule replaces the configuration's Gear as in the
* converter bench: with Gear the run stopped at tt on a time step too small
* at 5.375 us, at the first bit edge of the fifth frame (failure note 37).
* The relative tolerance is the converter bench's 1e-3 (failure note 44).
.option xtrtol=7 rshunt=1e12 method=trap reltol=1e-3

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save i(vdda) i(vrefp) i(vibias) v(done) v(vdda) v(vddb) v(dvdd)
* The largest step is 0.25 ns: a step of about 1 ns that starts just before
* a logic edge can throw Newton's iterate to thousands of volts, where the
* kit's PSP model returns NaN and the run stops (failure note 26).
tran 0.25n 5.3u 0 0.25n uic
if vecmax(time) lt 5.29u
  echo "transient stopped before its end"
  quit 1
end

* frames start at 14.5, 26.5, 38.5 and 50.5 clocks, and the last three count
meas tran vsup find v(dvdd) at=10n
let vh = 0.5*vsup
meas tran tdone when v(done)=$&vh rise=1
let done_clocks = tdone/83.333e-9
if abs(done_clocks - 26.5) > 0.5
  echo "first DONE at $&done_clocks clocks, 26.5 expected"
  quit 1
end
let t1 = 26.5*83.333e-9
let t2 = 62.5*83.333e-9
meas tran ivdd  avg i(vdda)   from=$&t1 to=$&t2
meas tran iref  avg i(vrefp)  from=$&t1 to=$&t2
meas tran ipin  avg i(vibias) from=$&t1 to=$&t2
let analog_uw = 1e6*(abs(ivdd)*v(vdda)[0] + abs(iref)*0.8 + abs(ipin)*v(vddb)[0])
echo "analog_uw = $&analog_uw"
.endc

.end
