* ----------------------------------------------------------------------------
* phase_gen.sp   comparator phases from CLK, SAMPLE and CONV
* ----------------------------------------------------------------------------

.subckt phase_gen CLK SAMPLE CONV PD AZ AZ_B SHORT SHORT_B TRK TRK_B ISO ISO_B
+ EQ EQ_B GRST GRST_B LATCH LATCH_B VDD VSS

* ============================================================================
* Power-down gating
* ============================================================================

* CLK and CONV are gated at the input, so nothing toggles in power-down
XPDB     pdb    PD            VDD VSS sg13g2_inv_1
XCLKGB   clkgb  CLK    pdb    VDD VSS sg13g2_nand2_1
XCLKG    clkg   clkgb         VDD VSS sg13g2_inv_1
XCONVGB  convgb CONV   pdb    VDD VSS sg13g2_nand2_1
XCONVG   convg  convgb        VDD VSS sg13g2_inv_1

* The two delay gates of the EQ lead leak about 20 nA each at the fast
* corner, so they run from a supply that this inverter switches off in
* power-down. Their outputs then sink to VSS, the state that PD forces
* downstream anyway.
XVDL     vdl    PD            VDD VSS sg13g2_inv_4

* ============================================================================
* Hold state, from the end of sampling to the end of the bit cycles
* ============================================================================

* set by SAMPLE, cleared by CONV or PD (reset wins)
XCLR     clear  CONV   PD     VDD VSS sg13g2_or2_1
XHLDQ    held   clear  heldb  VDD VSS sg13g2_nor2_1
XHLDQB   heldb  SAMPLE held   VDD VSS sg13g2_nor2_1

* SAMPLE enters the NOR directly, so hold drops before the latch sets again
XHOLDZ   holdz  held   CONV   VDD VSS sg13g2_nor2_1
XHOLD    hold   SAMPLE PD     holdz VDD VSS sg13g2_nor3_1

* ============================================================================
* End-of-sampling order: AZ, SHORT, TRK, then ISO
* ============================================================================

* An RC step and a buffer a step: rhigh of 22 squares (about 30 kohm) into
* a 64 um2 MIM capacitor (about 96 fF) gives near 3 ns at typical and keeps
* each gap above 1.5 ns at the fast corner. It replaces a chain of delay
* gates, which leak in power-down and slow the converter bench tenfold.
XRH1     hold   hr1    VSS    rhigh w=0.5u l=11u
XCH1     hr1    VSS           cap_cmim w=8u l=8u
XBH1     hold1  hr1           VDD VSS sg13g2_buf_1

XRH2     hold1  hr2    VSS    rhigh w=0.5u l=11u
XCH2     hr2    VSS           cap_cmim w=8u l=8u
XBH2     hold2  hr2           VDD VSS sg13g2_buf_1

XRH3     hold2  hr3    VSS    rhigh w=0.5u l=11u
XCH3     hr3    VSS           cap_cmim w=8u l=8u
XBH3     hold3  hr3           VDD VSS sg13g2_buf_1

* falls on hold, rises on hold3, so AZ and SHORT close last at the next sampling
XAZN     azn    hold   hold3  VDD VSS sg13g2_nor2_1
XSHN     shn    hold1  hold3  VDD VSS sg13g2_nor2_1

* tracks while held and hold2 low, so TRK closes after ISO has opened
XTRKN    trkn   hold2  held   VDD VSS sg13g2_nor2b_1

* opens on hold at once, closes on hold3
XISOB    isobn  hold   hold3  VDD VSS sg13g2_nand2_1

* ============================================================================
* Bit cycles: EQ after each CLK rise, LATCH while CLK is low
* ============================================================================

* A toggle flip-flop turns each CLK rise into one edge, so the long delay
* line ripples once a clock rather than twice, which halves its share of
* simulation time. EQ is high while the delayed edge and the edge delayed
* again differ.
XTOG     tog    togb   clkg   togb   pdb   VDD VSS sg13g2_dfrbp_1

* lead of two delay gates, so that CONV falling just after the CLK rise
* that ends a frame has already closed the EQ gate and no runt is formed
XDL1     tgl1   tog           vdl VSS sg13g2_dlygate4sd3_1
XDL2     tgll   tgl1          vdl VSS sg13g2_dlygate4sd3_1

* pulse width, about 9 ns at typical: rhigh of 75 squares (about 100 kohm)
* into a 64 um2 MIM capacitor, then a buffer
XRW      tgll   tw1    VSS    rhigh w=0.5u l=37.5u
XCW      tw1    VSS           cap_cmim w=8u l=8u
XBW      tglw   tw1           VDD VSS sg13g2_buf_1

XEQX     eqx    tgll   tglw   VDD VSS sg13g2_xor2_1
XEQB     eqbn   convg  eqx    VDD VSS sg13g2_nand2_1

* The gain-stage reset closes with EQ and opens one more RC delay later,
* about three quarters of the pulse width (56 squares into the same MIM
* capacitor), while the preamplifier returns from the short to its stored
* offset. At slow that return has a time constant of about 6 ns, and the
* gain stage integrates whatever it sees once released (failure note 25).
XRR      tglw   tr1    VSS    rhigh w=0.5u l=28u
XCR      tr1    VSS           cap_cmim w=8u l=8u
XBR      tglr   tr1           VDD VSS sg13g2_buf_1

XRSX     rsx    tgll   tglr   VDD VSS sg13g2_xor2_1
XRSB     rsbn   convg  rsx    VDD VSS sg13g2_nand2_1
XLATN    latn   clkg   convgb VDD VSS sg13g2_nor2_1

* ============================================================================
* Output pairs
* ============================================================================

* each pair is one inverter apart, a skew of a few tens of picoseconds
XAZI     azi    azn           VDD VSS sg13g2_inv_1
XAZ      AZ     azi           VDD VSS sg13g2_inv_1
XAZB     AZ_B   azn           VDD VSS sg13g2_inv_1

XSHI     shi    shn           VDD VSS sg13g2_inv_1
XSH      SHORT  shi           VDD VSS sg13g2_inv_1
XSHB     SHORT_B shn          VDD VSS sg13g2_inv_1

XTRKI    trki   trkn          VDD VSS sg13g2_inv_1
XTRK     TRK    trki          VDD VSS sg13g2_inv_1
XTRKB    TRK_B  trkn          VDD VSS sg13g2_inv_1

* Loaded with MIM capacitors to slow their edges. The inverters' own
* gate-drain coupling otherwise kicked TRK and TRK_B up to 65 mV past the
* rails at the slow corner, and the sampling switches take both lines
* straight onto their boosted devices.
XCTRK    TRK    VSS           cap_cmim w=8u l=8u
XCTRKB   TRK_B  VSS           cap_cmim w=8u l=8u

XISOI    isoi   isobn         VDD VSS sg13g2_inv_1
XISO     ISO    isobn         VDD VSS sg13g2_inv_2
XISOBO   ISO_B  isoi          VDD VSS sg13g2_inv_2

XEQI     eqi    eqbn          VDD VSS sg13g2_inv_1
XEQ      EQ     eqbn          VDD VSS sg13g2_inv_1
XEQBO    EQ_B   eqi           VDD VSS sg13g2_inv_1

XGRI     grsi   rsbn          VDD VSS sg13g2_inv_1
XGR      GRST   rsbn          VDD VSS sg13g2_inv_1
XGRB     GRST_B grsi          VDD VSS sg13g2_inv_1

XLATI    lati   latn          VDD VSS sg13g2_inv_1
XLAT     LATCH  lati          VDD VSS sg13g2_inv_1
XLATB    LATCH_B latn         VDD VSS sg13g2_inv_1

* ============================================================================
* Estimated wire loads
* ============================================================================

CWCLK    clkg   VSS  2f
CWHOLD   hold   VSS  2f
CWCONV   convg  VSS  2f

.ends phase_gen
