* phase_gen: phase order, EQ pulse, non-overlap and power-down

* ----------------------------------------------------------------------------
* phase_gen.sp   phase generator testbench, two frames and power-down
* ----------------------------------------------------------------------------

* ============================================================================
* Parameters
* ============================================================================

* clock edge n rises at tstart + n*tck; frame A is clocks 1 to 12, frame B
* follows it at once and is cut by PD in its sampling phase
.param tck    = 83.333n
.param tstart = 5n
.param tlog   = 0.3n
.param tedge  = 0.2n
.param rlog   = 1k           $ logic output buffer

* ============================================================================
* Sources
* ============================================================================

VDD      vdd    0  {vdd}
VSS      vss    0  0

VCLK     clks   0  PULSE(0 {vdd} {tstart} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50

* SAMPLE from clock 0 to the falling edge of clock 1, as the logic drives it
VSAMPLE  samples 0 PWL(0 0
+  {tstart+1*tck+tlog}         0      {tstart+1*tck+tlog+tedge}         {vdd}
+  {tstart+2.5*tck+tlog}       {vdd}  {tstart+2.5*tck+tlog+tedge}       0
+  {tstart+13*tck+tlog}        0      {tstart+13*tck+tlog+tedge}        {vdd}
+  {tstart+14.5*tck+tlog}      {vdd}  {tstart+14.5*tck+tlog+tedge}      0)
RSAMPLE  samples sample {rlog}

* CONV from clock 2 to the edge after clock 11
VCONV    convs  0  PWL(0 0
+  {tstart+3*tck+tlog}         0      {tstart+3*tck+tlog+tedge}         {vdd}
+  {tstart+13*tck+tlog}        {vdd}  {tstart+13*tck+tlog+tedge}        0)
RCONV    convs  conv {rlog}

* PD clears the hold latch before frame A, then rises in the sampling phase
* of frame B, so SAMPLE still falls with PD high
VPD      pds    0  PWL(0 {vdd}
+  {tstart+20n}                {vdd}  {tstart+20n+tedge}                0
+  {tstart+14*tck+20n}         0      {tstart+14*tck+20n+tedge}         {vdd})
RPD      pds    pd   {rlog}

* ============================================================================
* DUT and loads
* ============================================================================

XDUT     clk sample conv pd az az_b short short_b trk trk_b iso iso_b equal equal_b
+        grst grst_b latch latch_b vdd vss phase_gen

* comparator switch gates and the two bootstrapped switches, with wiring
CLAZ     az      0  10f
CLAZB    az_b    0  10f
CLSH     short   0  10f
CLSHB    short_b 0  15f
CLTRK    trk     0  30f
CLTRKB   trk_b   0  30f
CLISO    iso     0  40f
CLISOB   iso_b   0  50f
CLEQ     equal   0  20f
CLEQB    equal_b 0  30f
CLGR     grst    0  10f
CLGRB    grst_b  0  15f
CLLAT    latch   0  20f
CLLATB   latch_b 0  20f

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
save v(az) v(az_b) v(short) v(short_b) v(trk) v(trk_b) v(iso) v(iso_b)
+    v(equal) v(equal_b) v(grst) v(grst_b) v(latch) v(latch_b) v(vdd) i(vdd)

let tck    = 83.333e-9
let tstart = 5e-9
let tend   = tstart + 17*tck
* The largest step is 0.25 ns: a step of about 1 ns that starts just before
* a logic edge can throw Newton's iterate to thousands of volts, where the
* kit's PSP model returns NaN and the run stops (failure note 26).
tran 0.25n $&tend 0 0.25n

meas tran vsup find v(vdd) at=1n
let vh = 0.5*vsup

* end-of-sampling order
let tfall = tstart + 2.5*tck
meas tran taz  when v(az)=$&vh    fall=1 from=$&tfall
meas tran tsh  when v(short)=$&vh fall=1 from=$&tfall
meas tran ttrk when v(trk)=$&vh   fall=1 from=$&tfall
meas tran tiso when v(iso)=$&vh   rise=1 from=$&tfall
let phase_gen_order_ns = 1e9*min(tsh - taz, min(ttrk - tsh, tiso - ttrk))

* EQ pulses of clocks 6 and 7, one from each edge of the toggle, and their
* distance from LATCH
let tbit = tstart + 6*tck - 2n
meas tran tlf  when v(latch)=$&vh fall=1 from=$&tbit
meas tran ter  when v(equal)=$&vh rise=1 from=$&tbit
meas tran tef  when v(equal)=$&vh fall=1 from=$&tbit
meas tran tlr  when v(latch)=$&vh rise=1 from=$&tbit
let tbit = tstart + 7*tck - 2n
meas tran tlf2 when v(latch)=$&vh fall=1 from=$&tbit
meas tran ter2 when v(equal)=$&vh rise=1 from=$&tbit
meas tran tef2 when v(equal)=$&vh fall=1 from=$&tbit
meas tran tlr2 when v(latch)=$&vh rise=1 from=$&tbit
let width1 = tef - ter
let width2 = tef2 - ter2
let eq_width_ns     = 1e9*min(width1, width2)
let eq_width_max_ns = 1e9*max(width1, width2)
let gap1 = min(ter - tlf, tlr - tef)
let gap2 = min(ter2 - tlf2, tlr2 - tef2)
let eq_latch_gap_ns = 1e9*min(gap1, gap2)

* gain-stage reset of the same two bit cycles: it must close no later than
* EQ, stay closed after EQ opens, and open well before LATCH
meas tran trr  when v(grst)=$&vh rise=1 from=$&tlf
meas tran trf  when v(grst)=$&vh fall=1 from=$&tlf
meas tran trr2 when v(grst)=$&vh rise=1 from=$&tlf2
meas tran trf2 when v(grst)=$&vh fall=1 from=$&tlf2
let lead1 = ter - trr
let lead2 = ter2 - trr2
let reset_lead_ns  = 1e9*min(lead1, lead2)
let hold1 = trf - tef
let hold2 = trf2 - tef2
let reset_hold_ns  = 1e9*min(hold1, hold2)
let rgap1 = tlr - trf
let rgap2 = tlr2 - trf2
let reset_latch_gap_ns = 1e9*min(rgap1, rgap2)

* largest EQ after the clock edge that ends frame A while CONV falls
let tend_a = tstart + 13*tck
let tend_b = tend_a + 20n
meas tran eq_runt_v max v(equal) from=$&tend_a to=$&tend_b

* output edges in power-down, counted as total swing over VDD
let tpd_a = tstart + 14*tck + 80n
let swing = 0
foreach node az az_b short short_b trk trk_b iso iso_b equal equal_b grst grst_b latch latch_b
  let slope = abs(deriv(v($node)))
  meas tran tv integ slope from=$&tpd_a to=$&tend
  let swing = swing + tv
end
let pd_toggles = floor(swing/vsup + 0.5)

* supply current in power-down with the clock running
let tidd_a = tstart + 15*tck
meas tran ipd avg i(vdd) from=$&tidd_a to=$&tend
let idd_pd_na = -1e9*ipd

echo "phase_gen_order_ns = $&phase_gen_order_ns"
echo "eq_width_ns = $&eq_width_ns"
echo "eq_width_max_ns = $&eq_width_max_ns"
echo "eq_latch_gap_ns = $&eq_latch_gap_ns"
echo "reset_lead_ns = $&reset_lead_ns"
echo "reset_hold_ns = $&reset_hold_ns"
echo "reset_latch_gap_ns = $&reset_latch_gap_ns"
echo "pd_toggles = $&pd_toggles"
echo "idd_pd_na = $&idd_pd_na"
.endc

.end
