* comparator_resolve: decision time for 0.4 mV after a full-scale residue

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

* test input after the full-scale residue
.param vsmall = 0.4m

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

VCLK     clks   0  PULSE(0 {vdd} {tstart} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50

* SAMPLE and CONV as the logic gives them, one clock-to-output delay late
VSAMPLE  samples 0  PWL(0 0 {tstart+tlog} 0 {tstart+tlog+0.2n} {vdd}
+                      {tstart+1.5*tck+tlog} {vdd} {tstart+1.5*tck+tlog+0.2n} 0)
VCONV    convs  0  PWL(0 0 {tstart+1.5*tck+tlog} 0 {tstart+1.5*tck+tlog+0.2n} {vdd}
+                      {tstart+7*tck+tlog} {vdd} {tstart+7*tck+tlog+0.2n} 0)
VPD      pds    0  0
RSAMPLE  samples sample 200
RCONV    convs  conv 200
RPD      pds    pd   200

* bottom plates: +FS in clock 2, -0.4 mV in clock 3, -FS in clock 4, +0.4 mV in clock 5
VBOTP    bpd    0  PWL(0 {vbot}
+  {tstart+2*tck} {vbot}              {tstart+2*tck+1n} {vbot+vfs/2}
+  {tstart+3*tck} {vbot+vfs/2}        {tstart+3*tck+1n} {vbot-vsmall/2}
+  {tstart+4*tck} {vbot-vsmall/2}     {tstart+4*tck+1n} {vbot-vfs/2}
+  {tstart+5*tck} {vbot-vfs/2}        {tstart+5*tck+1n} {vbot+vsmall/2})
VBOTN    bnd    0  PWL(0 {vbot}
+  {tstart+2*tck} {vbot}              {tstart+2*tck+1n} {vbot-vfs/2}
+  {tstart+3*tck} {vbot-vfs/2}        {tstart+3*tck+1n} {vbot+vsmall/2}
+  {tstart+4*tck} {vbot+vsmall/2}     {tstart+4*tck+1n} {vbot+vfs/2}
+  {tstart+5*tck} {vbot+vfs/2}        {tstart+5*tck+1n} {vbot-vsmall/2})
RBOTP    bpd    botp {rref}
RBOTN    bnd    botn {rref}
CTOPP    topp   botp {ctop}
CTOPN    topn   botn {ctop}

* input at zero differential, tracked by the top plates in the sampling phase
RINP     vcms   inp  200
RINN     vcms   inn  200
XTRPN    inp  trk   topp vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTRPP    inp  trk_b topp vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XTRNN    inn  trk   topn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTRNP    inn  trk_b topn vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ============================================================================
* DUT
* ============================================================================

XBIAS    ibias vbn vbp pd vdd vss bias
XPHASE   clk sample conv pd az az_b short short_b trk trk_b iso iso_b eq eq_b
+        grst grst_b latch latch_b vdd vss phase_gen
XDUT     topp topn vcm dec az az_b short short_b iso iso_b eq eq_b grst grst_b
+        latch latch_b vbn vbp pd vdd vss comparator_core
CDEC     dec    0  5f

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save v(clk) v(dec) v(vdd) v(latch) v(vbn) v(vbp)
* The largest step is 0.25 ns: a step of about 1 ns that starts just before
* a logic edge can throw Newton's iterate to thousands of volts, where the
* kit's PSP model returns NaN and the run stops (failure note 26).
tran 0.2n 0.54u 0 0.25n

meas tran vsup find v(vdd) at=1n
let vh = 0.5*vsup

* decisions read before the rising edges of clocks 4 and 6
meas tran dneg find v(dec) at=339e-9
meas tran dpos find v(dec) at=505e-9
if dneg > vh
  echo "wrong sign: -0.4 mV after +FS decided high"
  quit 1
end
if dpos < vh
  echo "wrong sign: +0.4 mV after -FS decided low"
  quit 1
end

* latch edge to the output crossing, clocks 3 and 5
meas tran tln  when v(clk)=$&vh fall=1 from=255n to=300n
meas tran tdn  when v(dec)=$&vh fall=1 from=255n to=339n
meas tran tlp  when v(clk)=$&vh fall=1 from=421n to=470n
meas tran tdp  when v(dec)=$&vh rise=1 from=421n to=505n
let tneg = 1e9*(tdn - tln)
let tpos = 1e9*(tdp - tlp)
echo "decision time after +FS: $&tneg ns, after -FS: $&tpos ns"
let resolve_ns = tneg
if tpos > tneg
  let resolve_ns = tpos
end
echo "resolve_ns = $&resolve_ns"

* ============================================================================
* Bias kick, largest excursion in each latch phase
* ============================================================================

let kick = 0
let n = 1
while n < 6
  meas tran tlatch when v(latch)=$&vh rise=$&n
  let before = tlatch - 1n
  let after = tlatch + 40n
  foreach line vbn vbp
    meas tran rest find v($line) at=$&before
    meas tran high max v($line) from=$&tlatch to=$&after
    meas tran low min v($line) from=$&tlatch to=$&after
    let swing = high - rest
    if rest - low > swing
      let swing = rest - low
    end
    if swing > kick
      let kick = swing
    end
  end
  let n = n + 1
end
let bias_kick_mv = 1e3*kick
echo "bias_kick_mv = $&bias_kick_mv"
.endc

.end
