* comparator_loop: gain stage in its autozero loop, phase margin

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

* top plates, isolated in the autozero state
CTOPP    topp   vcms 6.5p
CTOPN    topn   vcms 6.5p
RTOPP    topp   vcms 1G
RTOPN    topn   vcms 1G

* autozero state, except that the core's own T-switches are held open
VAZ      az      0  0
VAZB     az_b    0  0
VSHORT   short   0  {vdd}
VSHORTB  short_b 0  0
VISO     iso     0  0
VISOB    iso_b   0  {vdd}
VEQ      eq      0  0
VEQB     eq_b    0  {vdd}
VGRST    grst    0  0
VGRSTB   grst_b  0  {vdd}
VLATCH   latch   0  0
VLATCHB  latch_b 0  {vdd}
VPD      pd      0  0
VON      on      0  {vdd}

* ============================================================================
* DUT
* ============================================================================

XBIAS    ibias vbn vbp pd vdd vss bias
XDUT     topp topn vcm dec az az_b short short_b iso iso_b eq eq_b grst grst_b
+        latch latch_b vbn vbp pd vdd vss comparator_core
CDEC     dec    0  5f

* ============================================================================
* Loop break
* ============================================================================

* Copies of the core's closed T-switches carry the feedback, so that the
* P-side loop can be cut between switch and gain-stage input. Tian's probe
* (series source VI, shunt current II) gives the loop gain with both sides'
* loading kept.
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
echo "autozero point: X $&xp V, Y $&yn V"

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
