* ----------------------------------------------------------------------------
* bias.sp   NMOS and PMOS bias from the IBIAS pin
* ----------------------------------------------------------------------------

.subckt bias IBIAS VBN VBP PD VDD VSS

* ============================================================================
* Pin switch and NMOS diode
* ============================================================================

* The pin rests near VBN + 0.1 V, where a lone NMOS has almost no drive at
* slow, so the pin switch is a transmission gate.
XPINN    IBIAS PD_B  VBN   VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XPINP    IBIAS PD    VBN   VDD  sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* one unit at 10 uA
XDIODE   VBN   VBN   VSS   VSS  sg13_lv_nmos w=4u   l=2u    ng=2 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ============================================================================
* PMOS bias leg
* ============================================================================

* one unit into a diode that matches the gain-stage loads
XLOAD    VBP   VBP   VDD   VDD  sg13_lv_pmos w=4u   l=1u    ng=2 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMIRROR  VBP   VBN   LEG   VSS  sg13_lv_nmos w=4u   l=2u    ng=2 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XLEG     LEG   PD_B  VSS   VSS  sg13_lv_nmos w=4u   l=0.13u      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ============================================================================
* Power-down
* ============================================================================

XPDP     PD_B  PD    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPDN     PD_B  PD    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

XCLAMPN  VBN   PD    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XCLAMPP  VBP   PD_B  VDD   VDD  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ============================================================================
* Decoupling
* ============================================================================

* Against the latch kickback. VBP takes most, because the gain-stage loads
* kick it hardest, but it slews from VDD on the 10 uA leg after release, so
* its 2.4 pF is sized for the 0.3 us wake-up at slow (about 0.2 us now).
XDECN    VBN   VSS   cap_cmim w=18u l=18u
XDECP    VBP   VDD   cap_cmim w=40u l=40u

* ============================================================================
* Estimated wire loads
* ============================================================================

CWPIN    IBIAS VSS   50f
CWVBN    VBN   VSS   20f
CWVBP    VBP   VSS   20f

.ends bias
