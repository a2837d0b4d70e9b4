* input_load: charge drawn by VINP and VINN, settling against source resistance

* ============================================================================
* Include
* ============================================================================

.include circuits/sar_adc.sp

* ============================================================================
* Parameters
* ============================================================================

* two sampling phases of 1.5 clocks, four clocks apart
.param tck    = 83.333n
.param tclk   = 5n
.param tstart = {tclk+2*tck}
.param tlog   = 0.3n
.param tframe = {4*tck}
.param tstep  = {tstart+2.5*tck}

* input before and after the step, source resistance of each pin
.param vcm    = 0.55
.param va     = -0.8
.param vb     = 0.8
.param rsrc   = 200

* ============================================================================
* Sources
* ============================================================================

VDD      vdd    0  {vdd}
VSS      vss    0  0
VREFP    refps  0  0.8
RREFP    refps  refp 50
VREFN    refns  0  0
RREFN    refns  refn 50

VCLK     clks   0  PULSE(0 {vdd} {tclk} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50
VSAMPLE  samples 0 PWL(0 0 {tstart+tlog} 0 {tstart+tlog+0.2n} {vdd}
+  {tstart+1.5*tck+tlog} {vdd} {tstart+1.5*tck+tlog+0.2n} 0
+  {tstart+tframe+tlog} 0 {tstart+tframe+tlog+0.2n} {vdd}
+  {tstart+tframe+1.5*tck+tlog} {vdd} {tstart+tframe+1.5*tck+tlog+0.2n} 0)
RSAMPLE  samples sample 200
VCONV    conv   0  0
VPD      pd     0  0

* input pins, each source measured through its own resistance
VINP     vinps  0  PWL(0 {vcm+va/2} {tstep} {vcm+va/2} {tstep+1n} {vcm+vb/2})
VINN     vinns  0  PWL(0 {vcm-va/2} {tstep} {vcm-va/2} {tstep+1n} {vcm-vb/2})
RINP     vinps  vinp {rsrc}
RINN     vinns  vinn {rsrc}

* DAC codes at mid-code, as in the sampling phase
VDHI     dhi    0  {vdd}
VDLO     dlo    0  0

* ============================================================================
* DUT
* ============================================================================

XPHASE   clk sample conv pd az az_b short short_b trk trk_b iso iso_b eq eq_b
+        grst grst_b latch latch_b vdd vss phase_gen

XSAMPLE  vinp vinn topp topn trk trk_b
+        bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+        bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd vdd vss sar_sampling

XDRVP    dhi dlo dlo dlo dlo dlo dlo dlo dlo dlo vdd
+        bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd refp refn vdd vss dac_driver
XDRVN    dlo dhi dhi dhi dhi dhi dhi dhi dhi dhi vdd
+        bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd refp refn vdd vss dac_driver

* the open isolation switches of the comparator, one drain each
CISOP    topp   0  5f
CISON    topn   0  5f

* The run starts from zero (uic), and rshunt gives each floating MIM node a
* path to ground for the matrix, as in the converter deck.
.option method=trap rshunt=1e12

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save v(topp) v(topn) v(trk) v(vinps) v(vinp) v(sample)

* The same step at each source resistance, then the second input alone at
* the same resistance. The difference of the two held plates is the
* settling error, free of the pedestal. Each run is a plot of its own, so
* its figures are kept in variables.
set largest = 0
set settled = 1
set first = 1
foreach rnow 200 500 1000 2000 5000
  alterparam rsrc = $rnow
  alterparam va = -0.8
  reset
  * time step capped at 0.25 ns, failure note 26
  tran 0.1n 900n 0 0.25n uic
  if vecmax(time) lt 899n
    echo "transient stopped before its end"
    quit 1
  end
  let half = 0.5 * vecmax(v(sample))
  meas tran tsample when v(trk)=$&half fall=2
  meas tran trise when v(sample)=$&half rise=2
  let vdiff = v(topp) - v(topn)
  let ipin = (v(vinps) - v(vinp)) / $rnow
  let thold = tsample + 5n
  let tbefore = tsample - 2n
  let tafter = tsample + 20n
  meas tran held find vdiff at=$&thold
  meas tran qtrack integ ipin from=$&trise to=$&tsample
  meas tran qinstant integ ipin from=$&tbefore to=$&tafter
  meas tran ipeak max ipin from=$&trise to=$&tsample
  let track_ns = 1e9 * (tsample - trise)
  set held_step = "$&held"
  set track_pc = "$&qtrack"
  set instant_pc = "$&qinstant"
  set peak_a = "$&ipeak"
  set window_ns = "$&track_ns"

  alterparam va = 0.8
  reset
  tran 0.1n 900n 0 0.25n uic
  if vecmax(time) lt 899n
    echo "transient stopped before its end"
    quit 1
  end
  let half = 0.5 * vecmax(v(sample))
  meas tran tsample when v(trk)=$&half fall=2
  let vdiff = v(topp) - v(topn)
  let ipin = (v(vinps) - v(vinp)) / $rnow
  let thold = tsample + 5n
  let tbefore = tsample - 2n
  let tafter = tsample + 20n
  meas tran held find vdiff at=$&thold
  meas tran qdc integ ipin from=$&tbefore to=$&tafter

  let error_lsb = ($held_step - held) / 1.5625e-3
  let step_pc = 1e12 * $track_pc
  let kick_pc = 1e12 * $instant_pc
  let dc_kick_pc = 1e12 * qdc
  let peak_ma = 1e3 * $peak_a
  echo "source $rnow ohm: error_lsb $&error_lsb step_pc $&step_pc kick_pc $&kick_pc dc_kick_pc $&dc_kick_pc peak_ma $&peak_ma"
  if $first eq 1
    echo "step_charge_pc = $&step_pc"
    echo "step_kick_pc = $&kick_pc"
    echo "dc_kick_pc = $&dc_kick_pc"
    echo "peak_current_ma = $&peak_ma"
    echo "track_ns = $window_ns"
    echo "error_200_lsb = $&error_lsb"
    set first = 0
  end
  if abs(error_lsb) gt 0.5
    set settled = 0
  end
  if $settled eq 1
    set largest = $rnow
  end
end
echo "largest_source_ohm = $largest"
.endc

.end
