* ----------------------------------------------------------------------------
* bootstrap_switch.sp   bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------

.subckt bootstrap_switch IN OUT EN EN_B VDD VSS

* ============================================================================
* Switch and boost capacitor
* ============================================================================

* W for Ron < 1 kOhm at slow with margin for the 0.95 V input
XSWITCH   IN       GATE     OUT      VSS   sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* about ten times the gate node capacitance
XBOOST    TOP      BOTTOM   cap_cmim w=15u l=15u

* ============================================================================
* Boost
* ============================================================================

* recharge in hold, n-well on the boosted node
XCHARGE   TOP      GATE     VDD      TOP   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* XBOTTOM carries the boost capacitor's current while GATE charges at
* turn-on. At 4u BOTTOM dipped 20 mV below VSS at the fast corner.
XBOTTOM   BOTTOM   HOLD     VSS      VSS   sg13_lv_nmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Long and narrow, because GATE stays boosted for about 1 ns after BOTTOM
* falls at turn-off, and meanwhile this device drains IN and, through the
* still open switch, the top plate. At 0.5u/0.13u that took 1.6 to 4.4 mV
* from the plate, varying with the input; at 0.3u/2u it is 1.2 to 1.4 mV.
XINPUT    IN       GATE     BOTTOM   VSS   sg13_lv_nmos w=0.3u l=2u    as=0.10p ad=0.10p ps=1.28u  pd=1.28u

XPASS     GATE     PASS     TOP      TOP   sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* long, so that PASS and then GATE move slowly enough for XBOTTOM to hold BOTTOM
XSTART    PASS     EN       BOTTOM   VSS   sg13_lv_nmos w=0.3u l=0.4u  as=0.10p ad=0.10p ps=1.28u  pd=1.28u

* weak, so that the release below wins at once when BOTTOM is low
XFOLLOW   PASS     GATE     BOTTOM   VSS   sg13_lv_nmos w=0.3u l=2u    as=0.10p ad=0.10p ps=1.28u  pd=1.28u

* PASS is released only once BOTTOM has fallen below VDD - |Vtp|, so at a
* high input GATE follows BOTTOM down through XPASS and never leads it by
* more than the boost voltage. XTRACK keeps PASS on BOTTOM against the EN edges.
XRELEASE1 PASS     EN       RELEASE  VDD   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRELEASE2 RELEASE  BOTTOM   VDD      VDD   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XTRACK    PASS     BOTTOM   cap_cmim w=4u l=4u

* At turn-off with a low input, PASS is released at once and its rise reaches
* BOTTOM through XTRACK and XPASS before HOLD has turned XBOTTOM on. BOTTOM
* alone (about 50 fF) then rose 0.17 V and lifted GATE to VDD + 0.06 V above
* IN and OUT. XDAMP takes most of that charge.
XDAMP     BOTTOM   VSS      cap_cmim w=8u l=8u

* ============================================================================
* Gate pull-down through a cascode
* ============================================================================

* CASCODE sits at VDD in track and is pulled to BOTTOM, not VSS, once PASS
* has turned XPASS off. The cascode then never sees more than the boost
* voltage, and the pull-down cannot discharge the boost capacitor.
XCASCODE  GATE     VDD      CASCODE  VSS   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPULLDOWN CASCODE  PASS     BOTTOM   VSS   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPULLUP   CASCODE  EN_B     VDD      VDD   sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* Holds CASCODE while it floats between the EN_B edge and PASS rising. At
* turn-off GATE first rises with BOTTOM, and 16 um2 let CASCODE follow it
* to 17 mV above VDD.
XSTEADY   CASCODE  VSS      cap_cmim w=6u l=6u

* ============================================================================
* Hold timing
* ============================================================================

* HOLD falls slowly at turn-on, so BOTTOM stays grounded while GATE charges
* from the boost capacitor, and rises at once at turn-off. XDELAY also damps
* the coupling from the EN and BOTTOM edges. XHOLDN keeps its small gate
* area, because its channel charge pushed HOLD below VSS as EN fell.
XHOLDP    HOLD     EN       VDD      VDD   sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XHOLDN    HOLD     EN       VSS      VSS   sg13_lv_nmos w=0.3u l=0.5u  as=0.10p ad=0.10p ps=1.28u  pd=1.28u
XDELAY    HOLD     VSS      cap_cmim w=8u l=8u

.ends bootstrap_switch
