* comparator_noise: input-referred noise estimate from .noise

* ============================================================================
* Parameters
* ============================================================================

* DAC-like source
.param ctop   = 6.5p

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

* differential input on the P side, through the DAC's capacitance
VIN      vinp   vcms DC 0 AC 1
* The top plates float in a conversion. Here they are held through 1 GOhm,
* because at ss and 105 C the isolation PMOS junctions leak about 0.4 pA,
* which pulled a 1 TOhm hold up to 0.94 V and left the pair in triode.
CTOPP    topp   vinp {ctop}
CTOPN    topn   vcms {ctop}
RTOPP    topp   vcms 1G
RTOPN    topn   vcms 1G

* phases, set to the autozero state first and then to preamplification
VAZ      az      0  {vdd}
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

* simulation temperature, for kT/C
BTEMP    tsim    0  V=temper

* the kit's MIM of Cof's size in comparator_core, for its kT/C at the corner
VCOF     cofs    0  DC 0 AC 1
XCOF     cofs    0  cap_cmim w=10u l=10u

* The gain-stage inputs float once the feedback opens, so they are held at
* their autozero level through 1 GOhm. Gate leakage of about 1 pA would pull a
* larger resistor far off, and this one's noise lies mostly below 1 kHz,
* under the band that is integrated (from 10 kHz).
VXP      xbp    0  0.4
VXN      xbn    0  0.4
RXP      xbp    xdut.xp 1G
RXN      xbn    xdut.xn 1G

* ============================================================================
* DUT
* ============================================================================

XBIAS    ibias vbn vbp pd vdd vss bias
XDUT     topp topn vcm dec az az_b short short_b iso iso_b eq eq_b grst grst_b
+        latch latch_b vbn vbp pd vdd vss comparator_core
CDEC     dec    0  5f

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1

* Cof at 1 MHz
ac lin 1 1meg 1meg
let cof = abs(i(vcof))/(2*pi*1e6)
set cof = "$&cof"
destroy all

* autozero state
op
let vsup = v(vdd)
let kt = 1.380649e-23*(273.15 + v(tsim))
set vsup = "$&vsup"
set kt = "$&kt"
let vxp = v(xdut.xp)
let vxn = v(xdut.xn)
alter vxp dc = vxp
alter vxn dc = vxn
echo "gain-stage input at autozero: $&vxp V, $&vxn V"

* noise stored on Cof when the feedback opens; each noise run leaves its
* integrated totals, in V rms, as the current plot
noise v(xdut.xp, xdut.xn) vin dec 20 10k 20G
let az_out = onoise_total
set az_out = "$&az_out"

* preamplification state
alter vaz dc = 0
alter vazb dc = $vsup
alter vshort dc = 0
alter vshortb dc = $vsup
alter viso dc = $vsup
alter visob dc = 0
op
let ycm = 0.5*(v(xdut.yp) + v(xdut.yn))
echo "gain-stage output common mode: $&ycm V"

ac lin 1 10k 10k
let preamp_gain = abs(v(xdut.op1, xdut.on1))
let total_gain = abs(v(xdut.yp, xdut.yn))
set preamp_gain = "$&preamp_gain"
set total_gain = "$&total_gain"

noise v(xdut.yp, xdut.yn) vin dec 20 10k 20G
let dec_uv = 1e6*onoise_total/$total_gain

* stored noise and kT/C of both Cof, referred through the preamplifier
let az_uv = 1e6*$az_out/$preamp_gain
let ktc_uv = 1e6*sqrt(2*$kt/$cof)/$preamp_gain
let cof_ff = 1e15*$cof
let noise_mv = 1e-3*sqrt(dec_uv^2 + az_uv^2 + ktc_uv^2)

echo "preamp_gain = $preamp_gain"
echo "total_gain = $total_gain"
echo "decision_noise_uv = $&dec_uv"
echo "autozero_noise_uv = $&az_uv"
echo "cof_ff = $&cof_ff"
echo "cof_ktc_uv = $&ktc_uv"
echo "noise_mv = $&noise_mv"
.endc

.end
