* ----------------------------------------------------------------------------
* comparator_core.sp   preamplifier, offset-cancelled latch and decision
* ----------------------------------------------------------------------------
*
* Junction areas follow one rule for every device here: the drain and source
* diffusions are 0.34 um long, so as = ad = 0.34u * W and ps = pd = 2 * (W + 0.34u).

.subckt comparator_core INP INN VCM DEC AZ AZ_B SHORT SHORT_B ISO ISO_B EQ EQ_B
+ GRST GRST_B LATCH LATCH_B VBN VBP PD VDD VSS

* ============================================================================
* Input isolation and autozero short
* ============================================================================

* isolation. The NMOS gate area is kept small because its gate tunnelling
* current (about 2.5 nA/um2 at fast with the plate at 0.16 V) discharges a
* low top plate and follows the residue's sign.
XISON    INP  ISO  GP   VSS  sg13_lv_nmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u  pd=3.08u
XISOP    INP  ISO_B GP VDD  sg13_lv_pmos w=8u   l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XISNN    INN  ISO  GN   VSS  sg13_lv_nmos w=1.2u l=0.3u as=0.41p ad=0.41p ps=3.08u  pd=3.08u
XISNP    INN  ISO_B GN VDD  sg13_lv_pmos w=8u   l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

XSHPN    GP   SHORT VCM   VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSHPP    GP   SHORT_B VCM VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSHNN    GN   SHORT VCM   VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSHNP    GN   SHORT_B VCM VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ============================================================================
* Preamplifier
* ============================================================================

* Pair in moderate inversion, VGS about 0.37 V at slow leaves 0.18 V for the
* tail. 24 um rather than 20 raises gm/Id enough to hold a gain of 4 at fast.
XM1      ON1  GP   TAIL  VSS  sg13_lv_nmos w=24u  l=1u   ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM2      OP1  GN   TAIL  VSS  sg13_lv_nmos w=24u  l=1u   ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* Tail, 3 bias units (30 uA), and its power-down switch. Twice the first
* cut's current into loads of about half the length speeds the output's
* return after the equalizer for a little less gain (failure note 25).
XMT      TAIL VBN  TAILS VSS  sg13_lv_nmos w=12u  l=2u   ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMTS     TAILS PD_B VSS  VSS  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Loads, about 29 kOhm at typical for a gain of about 7 (9.5 at slow, 4.2
* at fast). On the drawn core at slow (wcs, -40 C) they drop 0.62 V, which
* leaves the pair about 0.28 V of VDS.
XRL1     VDD  ON1  VSS  rhigh w=0.5u l=10.5u
XRL2     VDD  OP1  VSS  rhigh w=0.5u l=10.5u

* Swing clamp. A saturated preamplifier pulls one gain-stage input down by
* its output step, and the open NMOS of that side's feedback T-switch then
* leaks from VCM into Cof (0.5 nA with the input at 0.1 V at fast), on the
* side of the residue's sign. The clamp is wide so that its low VGS limits
* the step. At 2u the leak gave 0.07 mV of history drift at fast, at 12u
* less than 0.01 mV.
XCLA     OP1  OP1  ON1   VSS  sg13_lv_nmos w=12u  l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XCLB     ON1  ON1  OP1   VSS  sg13_lv_nmos w=12u  l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* output equalizer, first part of every preamplification phase
XEQN     OP1  EQ   ON1    VSS  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XEQP     OP1  EQ_B ON1  VDD  sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ============================================================================
* Output offset storage
* ============================================================================

* top plate on the floating gain-stage side, where its parasitic is smaller
XCOFP    XP   OP1  cap_cmim w=10u l=10u
XCOFN    XN   ON1  cap_cmim w=10u l=10u

* ============================================================================
* Gain stage with input offset storage
* ============================================================================

* common-source pair, one bias unit per side
XM5      YN   XP   SA    VSS  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6      YP   XN   SA    VSS  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSA     SA   PD_B VSS   VSS  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Half the width and length of a first cut at 8u/2u, which kicked VBP by
* 5.7 mV at fast through its gate overlap at each latch and reset edge.
XM7      YN   VBP  VDD   VDD  sg13_lv_pmos w=4u   l=1u   ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8      YP   VBP  VDD   VDD  sg13_lv_pmos w=4u   l=1u   ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Feedback T-switches, middle node held at VCM while open. The series
* devices are 1u wide because their resistance sets the second pole of the
* autozero loop. At 0.5u the drawn core kept only 59.6 deg at slow.
XFP1     XP   AZ   TP    VSS  sg13_lv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFP2     TP   AZ   YN    VSS  sg13_lv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFP3     TP   AZ_B VCM  VSS  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFN1     XN   AZ   TN    VSS  sg13_lv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN2     TN   AZ   YP    VSS  sg13_lv_nmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN3     TN   AZ_B VCM  VSS  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reset, closed with the equalizer and held for a while after it opens.
* The gain stage integrates its input over the rest of the bit cycle, so
* the preamplifier's return from the short to its stored offset would
* otherwise leave a part of the preamplifier's own offset in every
* decision (failure note 25).
XRSN     YP   GRST   YN  VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSP     YP   GRST_B YN  VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ============================================================================
* Regeneration in the latch phase
* ============================================================================

* Twice the minimum length and width, because the latch pairs' own mismatch
* is stored by neither offset storage and reaches the input divided only by
* the gain before the latch, about 75 at fast.
XMLN1    YP   YN   SLN   VSS  sg13_lv_nmos w=2u   l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLN2    YN   YP   SLN   VSS  sg13_lv_nmos w=2u   l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLNS    SLN  LATCH VSS  VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLP1    YP   YN   SLP   VDD  sg13_lv_pmos w=4u   l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLP2    YN   YP   SLP   VDD  sg13_lv_pmos w=4u   l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLPS    SLP  LATCH_B VDD VDD sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ============================================================================
* Decision latch
* ============================================================================

* Set needs one output above a high threshold and the other below a low one,
* so that outputs resting at their common mode never set or reset the latch.

* high-threshold detectors, HPB and HNB precharged high outside the latch phase
XHPP     HPB  YP   VDD   VDD  sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XHPN     HPB  YP   HPF   VSS  sg13_lv_nmos w=0.3u l=0.5u  as=0.10p ad=0.10p ps=1.28u pd=1.28u
XHPF     HPF  LATCH VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XHPR     HPB  LATCH VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XHNP     HNB  YN   VDD   VDD  sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XHNN     HNB  YN   HNF   VSS  sg13_lv_nmos w=0.3u l=0.5u  as=0.10p ad=0.10p ps=1.28u pd=1.28u
XHNF     HNF  LATCH VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XHNR     HNB  LATCH VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XIPP     HP   HPB  VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XIPN     HP   HPB  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XINP     HN   HNB  VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XINN     HN   HNB  VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* low-threshold detectors, LP and LN discharged outside the latch phase
XLPP     LP   YP   LPH   VDD  sg13_lv_pmos w=0.3u l=0.5u  as=0.10p ad=0.10p ps=1.28u pd=1.28u
XLPH     LPH  LATCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XLPN     LP   YP   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPR     LP   LATCH_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XLNP     LN   YN   LNH   VDD  sg13_lv_pmos w=0.3u l=0.5u  as=0.10p ad=0.10p ps=1.28u pd=1.28u
XLNH     LNH  LATCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XLNN     LN   YN   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLNR     LN   LATCH_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* set when YP is high and YN low, reset for the opposite
XS1P     SETB LATCH VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS2P     SETB HP   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS3P     SETB LN   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XS1N     SETB LATCH S1   VSS  sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
XS2N     S1   HP   S2    VSS  sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
XS3N     S2   LN   VSS   VSS  sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u

XR1P     RSTB LATCH VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XR2P     RSTB HN   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XR3P     RSTB LP   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XR1N     RSTB LATCH R1   VSS  sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
XR2N     R1   HN   R2    VSS  sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
XR3N     R2   LP   VSS   VSS  sg13_lv_nmos w=0.9u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u

* NAND set-reset latch
XQ1P     Q    SETB VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XQ2P     Q    QB   VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XQ1N     Q    SETB Q1    VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XQ2N     Q1   QB   VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XQB1P    QB   RSTB VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XQB2P    QB   Q    VDD   VDD  sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XQB1N    QB   RSTB QB1   VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XQB2N    QB1  Q    VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

* output driver
XDOP     DEC  QB   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDON     DEC  QB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ============================================================================
* Power-down
* ============================================================================

XPDP     PD_B PD   VDD   VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDN     PD_B PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator_core
