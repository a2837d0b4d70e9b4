* comparator_offset: threshold at the tenth decision after autozero

* ============================================================================
* Parameters
* ============================================================================

* clock and frame
.param tck    = 83.333n
.param tstart = 5n
.param tlog   = 0.3n

* DAC-like source
.param ctop   = 6.5p
.param rref   = 50
.param vbot   = 0.4
.param vfs    = 0.78

* run state, changed by the search below
.param hist   = 1
.param vtest  = 0.5m

* history sign of bit cycle k (1: +FS, 2: -FS, 3: alternating)
.func sgn(k) { hist == 1 ? 1 : (hist == 2 ? -1 : (k % 2 == 0 ? 1 : -1)) }

* ============================================================================
* Sources
* ============================================================================

VDD      vdd    0  {vdd}
VSS      vss    0  0

* bias current from a PMOS source at VDD
IREF     iref   0  10u
XSRC1    iref   iref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSRC2    ibias  iref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

VCMS     vcms   0  0.55
RCM      vcms   vcm  1k

VCLK     clk    0  PULSE(0 {vdd} {tstart} 1n 1n {tck/2-1n} {tck})
VSAMPLE  sample 0  PWL(0 0 {tstart+tlog} 0 {tstart+tlog+0.2n} {vdd}
+                      {tstart+2*tck+tlog} {vdd} {tstart+2*tck+tlog+0.2n} 0)
VCONV    conv   0  PWL(0 0 {tstart+2*tck+tlog} 0 {tstart+2*tck+tlog+0.2n} {vdd}
+                      {tstart+12*tck+tlog} {vdd} {tstart+12*tck+tlog+0.2n} 0)
VPD      pd     0  0

* bottom plates: nine history steps, then the test step at clock 11
VBOTP    bpd    0  PWL(0 {vbot}
+  {tstart+2*tck}  {vbot}               {tstart+2*tck+1n}  {vbot+sgn(2)*vfs/2}
+  {tstart+3*tck}  {vbot+sgn(2)*vfs/2}  {tstart+3*tck+1n}  {vbot+sgn(3)*vfs/2}
+  {tstart+4*tck}  {vbot+sgn(3)*vfs/2}  {tstart+4*tck+1n}  {vbot+sgn(4)*vfs/2}
+  {tstart+5*tck}  {vbot+sgn(4)*vfs/2}  {tstart+5*tck+1n}  {vbot+sgn(5)*vfs/2}
+  {tstart+6*tck}  {vbot+sgn(5)*vfs/2}  {tstart+6*tck+1n}  {vbot+sgn(6)*vfs/2}
+  {tstart+7*tck}  {vbot+sgn(6)*vfs/2}  {tstart+7*tck+1n}  {vbot+sgn(7)*vfs/2}
+  {tstart+8*tck}  {vbot+sgn(7)*vfs/2}  {tstart+8*tck+1n}  {vbot+sgn(8)*vfs/2}
+  {tstart+9*tck}  {vbot+sgn(8)*vfs/2}  {tstart+9*tck+1n}  {vbot+sgn(9)*vfs/2}
+  {tstart+10*tck} {vbot+sgn(9)*vfs/2}  {tstart+10*tck+1n} {vbot+sgn(10)*vfs/2}
+  {tstart+11*tck} {vbot+sgn(10)*vfs/2} {tstart+11*tck+1n} {vbot+vtest/2})
VBOTN    bnd    0  PWL(0 {vbot}
+  {tstart+2*tck}  {vbot}               {tstart+2*tck+1n}  {vbot-sgn(2)*vfs/2}
+  {tstart+3*tck}  {vbot-sgn(2)*vfs/2}  {tstart+3*tck+1n}  {vbot-sgn(3)*vfs/2}
+  {tstart+4*tck}  {vbot-sgn(3)*vfs/2}  {tstart+4*tck+1n}  {vbot-sgn(4)*vfs/2}
+  {tstart+5*tck}  {vbot-sgn(4)*vfs/2}  {tstart+5*tck+1n}  {vbot-sgn(5)*vfs/2}
+  {tstart+6*tck}  {vbot-sgn(5)*vfs/2}  {tstart+6*tck+1n}  {vbot-sgn(6)*vfs/2}
+  {tstart+7*tck}  {vbot-sgn(6)*vfs/2}  {tstart+7*tck+1n}  {vbot-sgn(7)*vfs/2}
+  {tstart+8*tck}  {vbot-sgn(7)*vfs/2}  {tstart+8*tck+1n}  {vbot-sgn(8)*vfs/2}
+  {tstart+9*tck}  {vbot-sgn(8)*vfs/2}  {tstart+9*tck+1n}  {vbot-sgn(9)*vfs/2}
+  {tstart+10*tck} {vbot-sgn(9)*vfs/2}  {tstart+10*tck+1n} {vbot-sgn(10)*vfs/2}
+  {tstart+11*tck} {vbot-sgn(10)*vfs/2} {tstart+11*tck+1n} {vbot-vtest/2})
RBOTP    bpd    botp {rref}
RBOTN    bnd    botn {rref}
CTOPP    topp   botp {ctop}
CTOPN    topn   botn {ctop}

* top plates rest at VCM, as after sampling a zero input
RTOPP    topp   vcms 10meg
RTOPN    topn   vcms 10meg

* ============================================================================
* DUT
* ============================================================================

XBIAS    ibias vbn vbp pd vdd vss bias
XPHASE   clk sample conv pd az az_b short short_b trk trk_b iso iso_b eq eq_b
+        latch latch_b vdd vss phase_gen
XDUT     topp topn vcm dec az az_b short short_b iso iso_b eq eq_b latch latch_b
+        vbn vbp pd vdd vss comparator_core
CDEC     dec    0  5f

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save v(xdut.yp) v(xdut.yn) v(topp) v(topn) v(dec) v(vdd)

let tck    = 83.333e-9
let tlatch = 5e-9 + 11.5*tck
let tread  = 5e-9 + 12*tck - 1e-9
let step   = 0.1e-3
let worst  = 0

foreach h 1 2 3
  alterparam hist = $h

  * interpolation between +-0.5 mV of the gain stage's output at the latch edge
  alterparam vtest = 0.5e-3
  reset
  tran 0.2n 1.007u
  meas tran ypa find v(xdut.yp) at=$&tlatch
  meas tran yna find v(xdut.yn) at=$&tlatch
  meas tran tpa find v(topp) at=$&tlatch
  meas tran tna find v(topn) at=$&tlatch
  meas tran vsup find v(vdd) at=1n
  let vhalf = 0.5*vsup
  let dya  = ypa - yna
  let topa = tpa - tna

  alterparam vtest = -0.5e-3
  reset
  tran 0.2n 1.007u
  meas tran ypb find v(xdut.yp) at=$&tlatch
  meas tran ynb find v(xdut.yn) at=$&tlatch
  meas tran tpb find v(topp) at=$&tlatch
  meas tran tnb find v(topn) at=$&tlatch
  let dyb  = ypb - ynb
  let topb = tpb - tnb

  let vest = -0.5e-3 + (0 - dyb)*(1e-3)/(dya - dyb)

  * bracket with real decisions, widening until they differ
  let vlo   = vest - step
  let vhi   = vest + step
  let found = 0
  let tries = 0
  while found eq 0
    alterparam vtest = $&vlo
    reset
    tran 0.2n 1.007u
    meas tran dlo find v(dec) at=$&tread
    meas tran tplo find v(topp) at=$&tlatch
    meas tran tnlo find v(topn) at=$&tlatch
    alterparam vtest = $&vhi
    reset
    tran 0.2n 1.007u
    meas tran dhi find v(dec) at=$&tread
    meas tran tphi find v(topp) at=$&tlatch
    meas tran tnhi find v(topn) at=$&tlatch
    if dlo < vhalf
      if dhi > vhalf
        let found = 1
      end
    end
    if found eq 0
      if dlo > vhalf
        let vlo = vlo - 2*step
      end
      if dhi < vhalf
        let vhi = vhi + 2*step
      end
      let tries = tries + 1
      if tries > 5
        echo "no bracket after six widenings"
        quit 1
      end
    end
  end

  * bound farthest from zero, at the top plates
  let blo = tplo - tnlo
  let bhi = tphi - tnhi
  let bound = blo
  if abs(bhi) > abs(blo)
    let bound = bhi
  end
  let bound_mv = 1e3*bound
  echo "history $h: threshold between $&blo and $&bhi V"
  if abs(bound) > abs(worst)
    let worst = bound
  end
end

let offset_mv = 1e3*worst
echo "offset_mv = $&offset_mv"
.endc

.end
