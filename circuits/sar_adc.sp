* ----------------------------------------------------------------------------
* sar_adc.sp   top level of the SAR ADC macro
* ----------------------------------------------------------------------------

.subckt sar_adc VINP VINN VCM REFP REFN IBIAS CLK RST_N PD START
+ BURST BLEN3 BLEN2 BLEN1 BLEN0 TEST_EN TC9 TC8 TC7 TC6 TC5 TC4 TC3 TC2 TC1 TC0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMP_OUT
+ READY VDD VSS DVDD DVSS

* ============================================================================
* Control
* ============================================================================

* PDA is PD or the logic's sleep state, so PD still acts without a clock
XLOGIC   CLK RST_N PD START BURST BLEN3 BLEN2 BLEN1 BLEN0 TEST_EN
+        TC9 TC8 TC7 TC6 TC5 TC4 TC3 TC2 TC1 TC0 DEC
+        DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMP_OUT
+        READY PDA SAMPLE CONV DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+        DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 DVDD DVSS sar_logic

XPHASE   CLK SAMPLE CONV PDA AZ AZ_B SHORT SHORT_B TRK TRK_B ISO ISO_B EQ EQ_B
+        GRST GRST_B LATCH LATCH_B VDD VSS phase_gen

XBIAS    IBIAS VBN VBP PDA VDD VSS bias

* ============================================================================
* Sampling network and DAC drivers
* ============================================================================

XSAMPLE  VINP VINN TOPP TOPN TRK TRK_B
+        BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD
+        BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VDD VSS sar_sampling

* P array follows the inverted code through the inverting drivers
XDRVP    DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VDD
+        BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD REFP REFN VDD VSS dac_driver
XDRVN    DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VDD
+        BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND REFP REFN VDD VSS dac_driver

* ============================================================================
* Comparator
* ============================================================================

XCOMP    TOPP TOPN VCM DEC AZ AZ_B SHORT SHORT_B ISO ISO_B EQ EQ_B GRST GRST_B
+        LATCH LATCH_B VBN VBP PDA VDD VSS comparator_core

.ends sar_adc

* ============================================================================
* Sampling network
* ============================================================================

* The switches, the arrays and the wires between them. The model's DAC bench
* instantiates this level too, so that its alpha sees the same wires.

.subckt sar_sampling VINP VINN TOPP TOPN TRK TRK_B
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VDD VSS

XSWP     VINP TOPP TRK TRK_B VDD VSS bootstrap_switch
XSWN     VINN TOPN TRK TRK_B VDD VSS bootstrap_switch

XDACP    TOPP BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD VSS cdac
XDACN    TOPN BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VSS cdac

* Wires between cells, estimated until the top level is drawn. Each top
* plate runs about 150 um on TopMetal1 from its array to its switch and to
* the comparator, and each bit line about 80 um on Metal2 from its driver.
CRTP     TOPP VSS 20f
CRTN     TOPN VSS 20f

CRBP9    BP9  VSS 10f
CRBP8    BP8  VSS 10f
CRBP7    BP7  VSS 10f
CRBP6    BP6  VSS 10f
CRBP5    BP5  VSS 10f
CRBP4    BP4  VSS 10f
CRBP3    BP3  VSS 10f
CRBP2    BP2  VSS 10f
CRBP1    BP1  VSS 10f
CRBP0    BP0  VSS 10f
CRBPD    BPD  VSS 10f
CRBN9    BN9  VSS 10f
CRBN8    BN8  VSS 10f
CRBN7    BN7  VSS 10f
CRBN6    BN6  VSS 10f
CRBN5    BN5  VSS 10f
CRBN4    BN4  VSS 10f
CRBN3    BN3  VSS 10f
CRBN2    BN2  VSS 10f
CRBN1    BN1  VSS 10f
CRBN0    BN0  VSS 10f
CRBND    BND  VSS 10f

.ends sar_sampling
