* powerdown: supply currents in power-down, then the wake with START held

* ============================================================================
* Include
* ============================================================================

.include circuits/sar_adc.sp
.include circuits/sar_logic.sp

* ============================================================================
* Parameters
* ============================================================================

.param tck      = 83.333n
.param vcm      = 0.55
.param trelease = {13*tck}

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

* full-scale input, so that no switch rests at zero bias
VINP     vinps  0  {vcm+0.38}
VINN     vinns  0  {vcm-0.38}
RINP     vinps  vinp 200
RINN     vinns  vinn 200

* Clock running, reset released and PD high up to the release, where START
* rises with PD's fall and is held, both at a falling clock edge.
VCLK     clks   0  PULSE(0 {dvdd} {tck/2} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50
VRST     rsts   0  PWL(0 0 {tck} 0 {tck+1n} {dvdd})
RRST     rsts   rst_n 200
VPD      pds    0  PWL(0 {dvdd} {trelease} {dvdd} {trelease+1n} 0)
RPD      pds    pd   200
VSTART   starts 0  PWL(0 0 {trelease} 0 {trelease+1n} {dvdd})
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
* matrix. The wake and the first frame run on the trapezoidal rule of the
* converter bench (failure note 37).
* The relative tolerance is the converter bench's 1e-3 (failure note 44).
.option xtrtol=7 rshunt=1e12 method=trap reltol=1e-3

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save i(vdda) i(vrefp) i(vibias) i(vdvdd) v(dvdd) v(pd) v(ready) v(xadc.sample)
* The largest step is 0.25 ns: a step of about 1 ns that starts just before
* a logic edge can throw Newton's iterate to thousands of volts, where the
* kit's PSP model returns NaN and the run stops (failure note 26).
tran 0.25n 2.2u 0 0.25n uic
if vecmax(time) lt 2.19u
  echo "transient stopped before its end"
  quit 1
end

* power-down, the last half microsecond before the release
meas tran ivdd  avg i(vdda)   from=0.5u to=1u
meas tran iref  avg i(vrefp)  from=0.5u to=1u
meas tran ipin  avg i(vibias) from=0.5u to=1u
meas tran idig  avg i(vdvdd)  from=0.5u to=1u
let idd_ua = 1e6*(abs(ivdd) + abs(iref) + abs(ipin))
let vdd_na = 1e9*abs(ivdd)
let ref_na = 1e9*abs(iref)
let pin_na = 1e9*abs(ipin)
echo "vdd_na = $&vdd_na"
echo "ref_na = $&ref_na"
echo "pin_na = $&pin_na"
echo "idd_ua = $&idd_ua"

* DVDD's current belongs to the logic's power-down current and is left out
* of idd_ua. The logic core runs in Icarus and draws nothing here, so this
* is the leakage of the kit's output drivers and DAC inverters alone.
let idvdd_ua = 1e6*abs(idig)
echo "idvdd_ua = $&idvdd_ua"

* wake after the release, and the frame that the held START begins at READY
meas tran vsup find v(dvdd) at=10n
let vh = 0.5*vsup
meas tran tpdfall when v(pd)=$&vh fall=1
meas tran tready  when v(ready)=$&vh rise=1 td=$&tpdfall
meas tran tsample when v(xadc.sample)=$&vh rise=1 td=$&tpdfall
let ready_ns = 1e9*(tready - tpdfall)
let ready_sample_ns = 1e9*(tsample - tready)
echo "ready_ns = $&ready_ns"
echo "ready_sample_ns = $&ready_sample_ns"
.endc

.end
