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

* The first residue is put on by the bottom plates 20 ns after SAMPLE falls,
* once the bootstrapped switches are open and the isolation switches closed,
* and the bench input stays at zero. Sampled at the input, 0.78 V leaves the
* plates' own parasitic (about 10 fF) charged to the input, which moved the
* tenth residue by -1.25 mV at tt. That is a gain term of the converter, not
* an offset.
.param tfirst = {tstart+1.5*tck+20n}

* run state, changed by the control below
.param hist   = 1
.param vtest  = 0

* residue of bit cycle k (1: all high from 0.78 V, 2: all low from -0.78 V,
* 3: alternating from 0.26 V), halving every cycle
.param rfirst = {hist == 3 ? 0.26 : 0.78}
.func sgn(k) { hist == 1 ? 1 : (hist == 2 ? -1 : (k % 2 == 1 ? 1 : -1)) }
.func res(k) { sgn(k)*rfirst/pow(2, k-1) }

* ============================================================================
* Sources
* ============================================================================

VDD      vdd    0  {vdd}
VSS      vss    0  0

* bias current from the reference pin, with its compliance at VDD
* A PMOS mirror here sent its diode node to NaN in the operating point of some
* slow samples, so the source is a smooth behavioural one. It gives
* 10 uA within 0.1% down to 0.2 V below VDD and lets the open pin of
* power-down float to VDD.
BREF     vdd    ibias  I = 10u*tanh(v(vdd,ibias)/0.05)

* pad, ESD and wiring of the IBIAS pin, as in the other benches that feed it
CPAD     ibias  0  1p

VCMS     vcms   0  0.55
RCM      vcms   vcm  1k

VCLK     clks   0  PULSE(0 {vdd} {tstart} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50

* SAMPLE and CONV as the logic gives them, one clock-to-output delay late:
* SAMPLE from clock 0 to the falling edge of clock 1, CONV from clock 2 to
* clock 12
VSAMPLE  samples 0  PWL(0 0 {tstart+tlog} 0 {tstart+tlog+0.2n} {vdd}
+                      {tstart+1.5*tck+tlog} {vdd} {tstart+1.5*tck+tlog+0.2n} 0)
VCONV    convs  0  PWL(0 0 {tstart+2*tck+tlog} 0 {tstart+2*tck+tlog+0.2n} {vdd}
+                      {tstart+12*tck+tlog} {vdd} {tstart+12*tck+tlog+0.2n} 0)
VPD      pds    0  0
RSAMPLE  samples sample 200
RCONV    convs  conv 200
RPD      pds    pd   200

* input at zero differential, sampled through the macro's own switches
VINS     vins   0  0.55
RINP     vins   inp  200
RINN     vins   inn  200

* bottom plates: first residue after sampling, residues 2 to 9 at clocks 3
* to 10, and the test value at clock 11
VBOTP    bpd    0  PWL(0 {vbot}
+  {tfirst}        {vbot}               {tfirst+1n}        {vbot+res(1)/2}
+  {tstart+3*tck}  {vbot+res(1)/2}      {tstart+3*tck+1n}  {vbot+res(2)/2}
+  {tstart+4*tck}  {vbot+res(2)/2}      {tstart+4*tck+1n}  {vbot+res(3)/2}
+  {tstart+5*tck}  {vbot+res(3)/2}      {tstart+5*tck+1n}  {vbot+res(4)/2}
+  {tstart+6*tck}  {vbot+res(4)/2}      {tstart+6*tck+1n}  {vbot+res(5)/2}
+  {tstart+7*tck}  {vbot+res(5)/2}      {tstart+7*tck+1n}  {vbot+res(6)/2}
+  {tstart+8*tck}  {vbot+res(6)/2}      {tstart+8*tck+1n}  {vbot+res(7)/2}
+  {tstart+9*tck}  {vbot+res(7)/2}      {tstart+9*tck+1n}  {vbot+res(8)/2}
+  {tstart+10*tck} {vbot+res(8)/2}      {tstart+10*tck+1n} {vbot+res(9)/2}
+  {tstart+11*tck} {vbot+res(9)/2}      {tstart+11*tck+1n} {vbot+vtest/2})
VBOTN    bnd    0  PWL(0 {vbot}
+  {tfirst}        {vbot}               {tfirst+1n}        {vbot-res(1)/2}
+  {tstart+3*tck}  {vbot-res(1)/2}      {tstart+3*tck+1n}  {vbot-res(2)/2}
+  {tstart+4*tck}  {vbot-res(2)/2}      {tstart+4*tck+1n}  {vbot-res(3)/2}
+  {tstart+5*tck}  {vbot-res(3)/2}      {tstart+5*tck+1n}  {vbot-res(4)/2}
+  {tstart+6*tck}  {vbot-res(4)/2}      {tstart+6*tck+1n}  {vbot-res(5)/2}
+  {tstart+7*tck}  {vbot-res(5)/2}      {tstart+7*tck+1n}  {vbot-res(6)/2}
+  {tstart+8*tck}  {vbot-res(6)/2}      {tstart+8*tck+1n}  {vbot-res(7)/2}
+  {tstart+9*tck}  {vbot-res(7)/2}      {tstart+9*tck+1n}  {vbot-res(8)/2}
+  {tstart+10*tck} {vbot-res(8)/2}      {tstart+10*tck+1n} {vbot-res(9)/2}
+  {tstart+11*tck} {vbot-res(9)/2}      {tstart+11*tck+1n} {vbot-vtest/2})
RBOTP    bpd    botp {rref}
RBOTN    bnd    botn {rref}
CTOPP    topp   botp {ctop}
CTOPN    topn   botn {ctop}

* ============================================================================
* DUT
* ============================================================================

XBIAS    ibias vbn vbp pd vdd vss bias
XPHASE   clk sample conv pd az az_b short short_b trk trk_b iso iso_b eq eq_b
+        grst grst_b latch latch_b vdd vss phase_gen
XSWP     inp topp trk trk_b vdd vss bootstrap_switch
XSWN     inn topn trk trk_b vdd vss bootstrap_switch
XDUT     topp topn vcm dec az az_b short short_b iso iso_b eq eq_b grst grst_b
+        latch latch_b vbn vbp pd vdd vss comparator_core
CDEC     dec    0  5f

* The trapezoidal rule replaces the configuration's Gear. With Gear and the
* 0.15 ns cap, fast sample 5 stopped on a time step too small at 922 ns,
* half a nanosecond into the clock edge that steps the bottom plates to the
* test value; trap ran it through, and on fast samples 1 to 4 its
* thresholds lay within 2 uV of Gear's (failure note 38).
.option method=trap

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save v(topp) v(topn) v(bpd) v(bnd) v(xdut.yp) v(xdut.yn) v(iso) v(latch) v(dec) v(vdd)

* frame ends: estimates stop just after the tenth latch edge, decisions
* are read before clock 12 as the logic reads them
set tlfrom = 943n
set tstopl = 968n
set tread  = 1004n
set tstopd = 1005n

* Largest time step. A step of about 1 ns that starts just before a logic
* edge inside phase_gen or the comparator can throw Newton's iterate to
* thousands of volts, where the kit's PSP model returns NaN, and ngspice
* never recovers from a NaN iterate (failure note 26). On the redrawn core
* one tt sample still stopped at 0.25 ns and another at 0.2 ns (failure
* note 32).
set tmax   = 0.15n

* test value of the slope frame at the bottom plates, then the half-width
* of the confirming bracket between the plates and its widening limit
set vslope = 0.5m
set half   = 0.05m
set widen  = 6

* ----------------------------------------------------------------------------
* Slope and estimate of the all-high history
* ----------------------------------------------------------------------------

alterparam hist = 1
alterparam vtest = 0
reset
tran 1n $tstopl 0 $tmax
if vecmax(time) lt $tstopl
  echo "frame stopped before its end"
  quit 1
end
let dy = v(xdut.yp) - v(xdut.yn)
let dp = v(topp) - v(topn)
meas tran vsup find v(vdd) at=1n
let vh = 0.5*vsup
meas tran tiso  when v(iso)=vh rise=1 td=100n
meas tran dsamp find dp at=tiso
meas tran tlat  when v(latch)=vh rise=1 td=$tlfrom
meas tran dy1   find dy at=tlat
meas tran dp1   find dp at=tlat
let sample_error_mv = 1e3*dsamp
echo "sample_error_mv = $&sample_error_mv"
* plates' differential 5 ns before each of the ten latch edges, beside the
* residue that the bottom-plate sources set then (all high, zero at the
* tenth): what is left at the tenth is the sampling error and the kicks of
* the nine latch edges before it (R16)
let db = v(bpd) - v(bnd)
let k = 1
while k le 10
  set kk = "$&k"
  meas tran tle when v(latch)=vh rise=$kk td=100n
  let tpre = tle - 5n
  set tpre = "$&tpre"
  meas tran dpre find dp at=$tpre
  meas tran dbot find db at=$tpre
  let dpre_mv = 1e3*dpre
  let dbot_mv = 1e3*dbot
  echo "# latch edge $kk: plates $&dpre_mv mV 5 ns before it, bottom-plate residue $&dbot_mv mV"
  let k = k + 1
end
set vh  = "$&vh"
set dy1 = "$&dy1"
set dp1 = "$&dp1"
destroy all

alterparam vtest = $vslope
reset
tran 1n $tstopl 0 $tmax
if vecmax(time) lt $tstopl
  echo "frame stopped before its end"
  quit 1
end
let dy = v(xdut.yp) - v(xdut.yn)
let dp = v(topp) - v(topn)
meas tran tlat  when v(latch)=$vh rise=1 td=$tlfrom
meas tran dy2   find dy at=tlat
meas tran dp2   find dp at=tlat
let slope = (dy2 - $dy1)/(dp2 - $dp1)
let alpha = (dp2 - $dp1)/$vslope
let est = -$dy1/slope
echo "gain-stage slope at the latch edge: $&slope V/V, plate gain $&alpha"
let estimate_high_mv = 1e3*est
echo "estimate_high_mv = $&estimate_high_mv"
set slope = "$&slope"
set alpha = "$&alpha"
set est1  = "$&est"
destroy all

* ----------------------------------------------------------------------------
* Estimates of the all-low and alternating histories
* ----------------------------------------------------------------------------

alterparam hist = 2
alterparam vtest = 0
reset
tran 1n $tstopl 0 $tmax
if vecmax(time) lt $tstopl
  echo "frame stopped before its end"
  quit 1
end
let dy = v(xdut.yp) - v(xdut.yn)
let dp = v(topp) - v(topn)
meas tran tlat  when v(latch)=$vh rise=1 td=$tlfrom
meas tran dy3   find dy at=tlat
let est = -dy3/$slope
let estimate_low_mv = 1e3*est
echo "estimate_low_mv = $&estimate_low_mv"
set est2 = "$&est"
destroy all

alterparam hist = 3
reset
tran 1n $tstopl 0 $tmax
if vecmax(time) lt $tstopl
  echo "frame stopped before its end"
  quit 1
end
let dy = v(xdut.yp) - v(xdut.yn)
let dp = v(topp) - v(topn)
meas tran tlat  when v(latch)=$vh rise=1 td=$tlfrom
meas tran dy4   find dy at=tlat
let est = -dy4/$slope
let estimate_alternating_mv = 1e3*est
echo "estimate_alternating_mv = $&estimate_alternating_mv"
set est3 = "$&est"
destroy all

let emax = $est1
let emin = $est1
if $est2 gt emax
  let emax = $est2
end
if $est2 lt emin
  let emin = $est2
end
if $est3 gt emax
  let emax = $est3
end
if $est3 lt emin
  let emin = $est3
end
let drift_mv = 1e3*(emax - emin)
echo "drift_mv = $&drift_mv"

* ----------------------------------------------------------------------------
* Decisions on each side of the estimate farthest from zero
* ----------------------------------------------------------------------------

set hfar = 1
set efar = $est1
if abs($est2) gt abs($efar)
  set hfar = 2
  set efar = $est2
end
if abs($est3) gt abs($efar)
  set hfar = 3
  set efar = $est3
end
alterparam hist = $hfar

let lo = $efar - $half
let hi = $efar + $half
set lo = "$&lo"
set hi = "$&hi"

* low side of the bracket
let vsrc = $lo/$alpha
set vsrc = "$&vsrc"
alterparam vtest = $vsrc
reset
tran 1n $tstopd 0 $tmax
if vecmax(time) lt $tstopd
  echo "frame stopped before its end"
  quit 1
end
meas tran dlo find v(dec) at=$tread
let declo = dlo gt $vh
set declo = "$&declo"
destroy all

* high side of the bracket
let vsrc = $hi/$alpha
set vsrc = "$&vsrc"
alterparam vtest = $vsrc
reset
tran 1n $tstopd 0 $tmax
if vecmax(time) lt $tstopd
  echo "frame stopped before its end"
  quit 1
end
meas tran dhi find v(dec) at=$tread
let dechi = dhi gt $vh
set dechi = "$&dechi"
destroy all

if $declo = 1
  if $dechi = 0
    echo "history $hfar: decisions fall as the input rises"
    quit 1
  end
end

* widen away from zero while both decisions agree, doubling each time
set step = $half
set count = 0
while $declo = $dechi
  let count = $count + 1
  set count = "$&count"
  if $count gt $widen
    echo "history $hfar: both decisions still agree after $widen widenings"
    quit 1
  end
  let step = 2*$step
  set step = "$&step"
  if $declo = 1
    set hi = $lo
    let lo = $lo - $step
    set lo = "$&lo"
    let vsrc = $lo/$alpha
  else
    set lo = $hi
    let hi = $hi + $step
    set hi = "$&hi"
    let vsrc = $hi/$alpha
  end
  set vsrc = "$&vsrc"
  alterparam vtest = $vsrc
  reset
  tran 1n $tstopd 0 $tmax
  if vecmax(time) lt $tstopd
    echo "frame stopped before its end"
    quit 1
  end
  meas tran dnew find v(dec) at=$tread
  let decnew = dnew gt $vh
  if $declo = 1
    set declo = "$&decnew"
  else
    set dechi = "$&decnew"
  end
  destroy all
end

echo "history $hfar: estimate $efar V, decisions differ between $lo and $hi V"
let bound = $hi
if abs($lo) gt abs($hi)
  let bound = $lo
end
let offset_mv = 1e3*bound
echo "offset_mv = $&offset_mv"
.endc

.end
