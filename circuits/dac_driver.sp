* ----------------------------------------------------------------------------
* dac_driver.sp   bottom-plate inverters between REFP and REFN
* ----------------------------------------------------------------------------

.subckt dac_driver D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DD
+ B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BD REFP REFN VDD VSS

* Every PMOS n-well is tied to VDD, not REFP, so no junction can be forward
* biased whatever the order in which REFP and VDD come up. The body effect
* this costs at slow is paid for in PMOS width.

* ============================================================================
* Binary-scaled drivers, bit 9 sized for tau < 2 ns at slow into 3.2 pF
* (NMOS at an eighth of the PMOS width, its gate swings VDD above REFN)
* ============================================================================

XP9      B9   D9   REFP  VDD  sg13_lv_pmos w=48u  l=0.13u ng=8 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XN9      B9   D9   REFN  VSS  sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

XP8      B8   D8   REFP  VDD  sg13_lv_pmos w=24u  l=0.13u ng=4 as=8.16p  ad=8.16p  ps=48.68u pd=48.68u
XN8      B8   D8   REFN  VSS  sg13_lv_nmos w=3u   l=0.13u      as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

XP7      B7   D7   REFP  VDD  sg13_lv_pmos w=12u  l=0.13u ng=2 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XN7      B7   D7   REFN  VSS  sg13_lv_nmos w=1.5u l=0.13u      as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

XP6      B6   D6   REFP  VDD  sg13_lv_pmos w=6u   l=0.13u      as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
XN6      B6   D6   REFN  VSS  sg13_lv_nmos w=0.75u l=0.13u     as=0.26p  ad=0.26p  ps=2.18u  pd=2.18u

XP5      B5   D5   REFP  VDD  sg13_lv_pmos w=3u   l=0.13u      as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XN5      B5   D5   REFN  VSS  sg13_lv_nmos w=0.4u l=0.13u      as=0.14p  ad=0.14p  ps=1.48u  pd=1.48u

XP4      B4   D4   REFP  VDD  sg13_lv_pmos w=1.5u l=0.13u      as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XN4      B4   D4   REFN  VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u

* ============================================================================
* Minimum-size drivers, faster than the scaling needs
* ============================================================================

XP3      B3   D3   REFP  VDD  sg13_lv_pmos w=0.8u l=0.13u      as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u
XN3      B3   D3   REFN  VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u

XP2      B2   D2   REFP  VDD  sg13_lv_pmos w=0.8u l=0.13u      as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u
XN2      B2   D2   REFN  VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u

XP1      B1   D1   REFP  VDD  sg13_lv_pmos w=0.8u l=0.13u      as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u
XN1      B1   D1   REFN  VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u

XP0      B0   D0   REFP  VDD  sg13_lv_pmos w=0.8u l=0.13u      as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u
XN0      B0   D0   REFN  VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u

XPD      BD   DD   REFP  VDD  sg13_lv_pmos w=0.8u l=0.13u      as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u
XND      BD   DD   REFN  VSS  sg13_lv_nmos w=0.3u l=0.13u      as=0.10p  ad=0.10p  ps=1.28u  pd=1.28u

* ============================================================================
* Estimated wire loads
* ============================================================================

* reference rails along the driver row
CWREFP   REFP VSS  20f
CWREFN   REFN VSS  20f

.ends dac_driver
