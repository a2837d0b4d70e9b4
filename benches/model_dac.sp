* model_dac: bit gains and top-plate capacitance of both arrays

.include circuits/sar_adc.sp

* ============================================================================
* Parameters
* ============================================================================

.param vcm    = 0.55
.param vrefp  = 0.8
.param vrefn  = 0
.param fac    = 1meg

* ============================================================================
* Sources
* ============================================================================

VDD      vdd    0  {vdd}
VSS      vss    0  0

* bias current from a PMOS source at VDD
IREF     iref   0  10u
XSRC1    iref   iref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSRC2    ibias  iref vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
CPAD     ibias  0  1p

VCMS     vcms   0  {vcm}
RCM      vcms   vcm  1k

* inputs at the common mode through their source resistance
VINS     vins   0  {vcm}
RINP     vins   vinp 200
RINN     vins   vinn 200

* Phases just after the sampling instant: the bootstrapped switches and the
* isolation switches are open. The autozero switches stay closed so that
* the storage nodes behind the isolation switches have a DC level.
VAZ      az      0  {vdd}
VAZB     az_b    0  0
VSHORT   short   0  {vdd}
VSHORTB  short_b 0  0
VTRK     trk     0  0
VTRKB    trk_b   0  {vdd}
VISO     iso     0  0
VISOB    iso_b   0  {vdd}
VEQ      eq      0  0
VEQB     eq_b    0  {vdd}
VGRST    grst    0  0
VGRSTB   grst_b  0  {vdd}
VLATCH   latch   0  0
VLATCHB  latch_b 0  {vdd}
VPD      pd      0  0

* Bottom plates at mid-code, as in sampling: the P array takes the inverted
* code and the N array the code, and both dummies sit at REFN. Each source
* is given an AC magnitude of 1 in turn below.
VBP9     bp9    0  DC {vrefn} AC 0
VBP8     bp8    0  DC {vrefp} AC 0
VBP7     bp7    0  DC {vrefp} AC 0
VBP6     bp6    0  DC {vrefp} AC 0
VBP5     bp5    0  DC {vrefp} AC 0
VBP4     bp4    0  DC {vrefp} AC 0
VBP3     bp3    0  DC {vrefp} AC 0
VBP2     bp2    0  DC {vrefp} AC 0
VBP1     bp1    0  DC {vrefp} AC 0
VBP0     bp0    0  DC {vrefp} AC 0
VBPD     bpd    0  DC {vrefn} AC 0
VBN9     bn9    0  DC {vrefp} AC 0
VBN8     bn8    0  DC {vrefn} AC 0
VBN7     bn7    0  DC {vrefn} AC 0
VBN6     bn6    0  DC {vrefn} AC 0
VBN5     bn5    0  DC {vrefn} AC 0
VBN4     bn4    0  DC {vrefn} AC 0
VBN3     bn3    0  DC {vrefn} AC 0
VBN2     bn2    0  DC {vrefn} AC 0
VBN1     bn1    0  DC {vrefn} AC 0
VBN0     bn0    0  DC {vrefn} AC 0
VBND     bnd    0  DC {vrefn} AC 0

* Top plates held at the common mode for the operating point only. At 1 MHz
* 1 GOhm is 4e4 times the plate's own impedance.
RTOPP    topp   vcm  1G
RTOPN    topn   vcm  1G

* test current into each top plate, for the plate's whole capacitance
ITOPP    0      topp DC 0 AC 0
ITOPN    0      topn DC 0 AC 0

* ============================================================================
* DUT, the macro's own sampling network
* ============================================================================

XBIAS    ibias vbn vbp pd vdd vss bias
XSAMPLE  vinp vinn topp topn trk trk_b
+        bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd
+        bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd vdd vss sar_sampling
XCOMP    topp topn vcm dec az az_b short short_b iso iso_b eq eq_b grst grst_b
+        latch latch_b vbn vbp pd vdd vss comparator_core
CDEC     dec    0  5f

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
set numdgt=10

* each group's bottom plate alone, both arrays at once
foreach group 9 8 7 6 5 4 3 2 1 0 d
  alter vbp$group acmag = 1
  alter vbn$group acmag = 1
  ac lin 1 1meg 1meg
  let gain_p_$group = real(v(topp))
  let gain_n_$group = real(v(topn))
  print gain_p_$group gain_n_$group
  alter vbp$group acmag = 0
  alter vbn$group acmag = 0
  destroy all
end

* whole top-plate capacitance, bottom plates held
alter itopp acmag = 1
alter itopn acmag = 1
ac lin 1 1meg 1meg
let ctop_p_f = 1/(2*pi*1e6*mag(v(topp)))
let ctop_n_f = 1/(2*pi*1e6*mag(v(topn)))
print ctop_p_f ctop_n_f
.endc

.end
