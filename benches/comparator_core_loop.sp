* comparator_core_loop: gain stage of the core in its autozero loop, own bias

* ============================================================================
* Sources
* ============================================================================

VDD      vdd    0  {vdd}
VSS      vss    0  0

* bias stand-in, one 10 uA unit: NMOS diode for VBN, mirrored into a PMOS
* diode for VBP
IREF     vdd    vbn  10u
XDIODE   vbn    vbn  vss  vss  sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIRROR  vbp    vbn  vss  vss  sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOAD    vbp    vbp  vdd  vdd  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

VCMS     vcms   0  0.55
RCM      vcms   vcm  1k

* top plates, isolated in the autozero state
CTOPP    topp   vcms 6.5p
CTOPN    topn   vcms 6.5p
RTOPP    topp   vcms 1G
RTOPN    topn   vcms 1G

* autozero state through series resistors, except that the core's own
* T-switches are held open
VAZ      azs      0  0
VAZB     az_bs    0  0
VSHORT   shorts   0  {vdd}
VSHORTB  short_bs 0  0
VISO     isos     0  0
VISOB    iso_bs   0  {vdd}
VEQ      eqs      0  0
VEQB     eq_bs    0  {vdd}
VGRST    grsts    0  0
VGRSTB   grst_bs  0  {vdd}
VLATCH   latchs   0  0
VLATCHB  latch_bs 0  {vdd}
VPD      pds      0  0
VON      on       0  {vdd}
RAZ      azs      az      200
RAZB     az_bs    az_b    200
RSHORT   shorts   short   200
RSHORTB  short_bs short_b 200
RISO     isos     iso     200
RISOB    iso_bs   iso_b   200
REQ      eqs      eq      200
REQB     eq_bs    eq_b    200
RGRST    grsts    grst    200
RGRSTB   grst_bs  grst_b  200
RLATCH   latchs   latch   200
RLATCHB  latch_bs latch_b 200
RPD      pds      pd      200

* ============================================================================
* DUT
* ============================================================================

XDUT     topp topn vcm dec az az_b short short_b iso iso_b eq eq_b grst grst_b
+        latch latch_b vbn vbp pd vdd vss comparator_core
CDEC     dec    0  5f

* ============================================================================
* Loop break
* ============================================================================

* Copies of the core's T-switches carry the feedback, so that the P-side
* loop can be cut between switch and gain-stage input. Tian's probe (series
* source VI, shunt current II) gives the loop gain with both sides' loading
* kept.
XFP1     fb   on   tp    vss  sg13_lv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFP2     tp   on   xdut.yn vss sg13_lv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VI       xdut.xp fb DC 0 AC 1
II       0    xdut.xp DC 0 AC 0

XFN1     xdut.xn on tn vss  sg13_lv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN2     tn   on   xdut.yp vss sg13_lv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1

op
let xp = v(xdut.xp)
let yn = v(xdut.yn)
let bias_n = v(vbn)
let bias_p = v(vbp)
echo "operating point: VBN $&bias_n V, VBP $&bias_p V, X $&xp V, Y $&yn V"

ac dec 40 10k 100G
let ia = i(vi)
let vb = v(xdut.xp)
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 10k 100G
let ic = i(vi)
let vd = v(xdut.xp)
let loop = -1/(1 - 1/(2*(ac1.ia*vd - ac1.vb*ic) + ac1.vb + ic))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac dc_gain_db find loop_db at=10k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
