* vcm_load: current that the comparator draws from VCM in a frame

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
save v(vcms) v(vcm) v(sample)
* time step capped at 0.25 ns, failure note 26
tran 0.2n 0.54u 0 0.25n
if vecmax(time) lt 0.539u
  echo "transient stopped before its end"
  quit 1
end

* VCM's current through its 1 kohm, in the sampling phase and over the
* frame's first 6.5 clocks, after a first frame that settles the storages
let ivcm = (v(vcms) - v(vcm)) / 1k
let tframe_a = 5n
let tsample_b = 5n + 1.5*83.333n
let tframe_b = 5n + 6.5*83.333n
meas tran qsample integ ivcm from=$&tframe_a to=$&tsample_b
meas tran qframe integ ivcm from=$&tframe_a to=$&tframe_b
meas tran ipeak max ivcm from=$&tframe_a to=$&tframe_b
meas tran imin min ivcm from=$&tframe_a to=$&tframe_b
let vcm_sample_charge_pc = 1e12 * qsample
let vcm_frame_charge_pc = 1e12 * qframe
let vcm_peak_ua = 1e6 * max(abs(ipeak), abs(imin))
echo "vcm_sample_charge_pc = $&vcm_sample_charge_pc"
echo "vcm_frame_charge_pc = $&vcm_frame_charge_pc"
echo "vcm_peak_ua = $&vcm_peak_ua"
.endc

.end
