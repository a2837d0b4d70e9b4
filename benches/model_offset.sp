* model_offset: one decision frame of the comparator's threshold search

* The circuit of one frame. benches/model.py runs the first frame from zero
* and the others from its snapshot before the test value (benches/deck.py).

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

* first residue 20 ns after SAMPLE falls, as in the offset bench
.param tfirst = {tstart+1.5*tck+20n}

* Test value between the bottom plates, set for each frame by the search.
* Three residues from 0.78 V, halving, come before it in place of nine, so
* that a frame takes half a conversion.
.param vtest  = 0
.func res(k) { 0.78/pow(2, k-1) }

* ============================================================================
* Sources
* ============================================================================

VDD      vdd    0  {vdd}
VSS      vss    0  0

* bias current with its compliance at VDD, as in the offset bench
BREF     vdd    ibias  I = 10u*tanh(v(vdd,ibias)/0.05)
CPAD     ibias  0  1p

VCMS     vcms   0  0.55
RCM      vcms   vcm  1k

VCLK     clks   0  PULSE(0 {vdd} {tstart} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50

* SAMPLE from clock 0 to the falling edge of clock 1, CONV from clock 2 to
* past the end of the frame
VSAMPLE  samples 0  PWL(0 0 {tstart+tlog} 0 {tstart+tlog+0.2n} {vdd}
+                      {tstart+1.5*tck+tlog} {vdd} {tstart+1.5*tck+tlog+0.2n} 0)
VCONV    convs  0  PWL(0 0 {tstart+2*tck+tlog} 0 {tstart+2*tck+tlog+0.2n} {vdd})
VPD      pds    0  0
RSAMPLE  samples sample 200
RCONV    convs  conv 200
RPD      pds    pd   200

* input at zero differential, sampled through the macro's own switches
VINS     vins   0  0.55
RINP     vins   inp  200
RINN     vins   inn  200

* bottom plates: first residue after sampling, residues 2 and 3 at clocks 3
* and 4, and the test value at clock 5
VBOTP    bpd    0  PWL(0 {vbot}
+  {tfirst}        {vbot}               {tfirst+1n}        {vbot+res(1)/2}
+  {tstart+3*tck}  {vbot+res(1)/2}      {tstart+3*tck+1n}  {vbot+res(2)/2}
+  {tstart+4*tck}  {vbot+res(2)/2}      {tstart+4*tck+1n}  {vbot+res(3)/2}
+  {tstart+5*tck}  {vbot+res(3)/2}      {tstart+5*tck+1n}  {vbot+vtest/2})
VBOTN    bnd    0  PWL(0 {vbot}
+  {tfirst}        {vbot}               {tfirst+1n}        {vbot-res(1)/2}
+  {tstart+3*tck}  {vbot-res(1)/2}      {tstart+3*tck+1n}  {vbot-res(2)/2}
+  {tstart+4*tck}  {vbot-res(2)/2}      {tstart+4*tck+1n}  {vbot-res(3)/2}
+  {tstart+5*tck}  {vbot-res(3)/2}      {tstart+5*tck+1n}  {vbot-vtest/2})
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

.end
