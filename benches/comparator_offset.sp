* comparator_offset: threshold at the tenth decision after autozero

* The circuit of one frame: sampling at zero input, nine residues of a
* history, then a test value at the tenth decision. benches/comparator_offset.py
* runs it in frames and searches the threshold; the frames that share a
* start go on from ngspice snapshots (benches/deck.py).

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

* Temperature anchor of the snapshots. snload sets every device up at 27 C
* before it restores a saved transient, and an altermod of this model, a
* resistor with both ends on VSS, makes ngspice set them up again at the
* run's temperature (benches/deck.py).
RTEMP    vss    vss    1k  rtemp
.model   rtemp  r(tc1=0)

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

.end
