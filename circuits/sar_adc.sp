* ----------------------------------------------------------------------------
* sar_adc.sp   top level of the SAR ADC macro
* ----------------------------------------------------------------------------

.subckt sar_adc VINP VINN VCM REFP REFN IBIAS CLK RST_N PD START TEST_EN
+ TC9 TC8 TC7 TC6 TC5 TC4 TC3 TC2 TC1 TC0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMP_OUT
+ VDD VSS DVDD DVSS

* ============================================================================
* Control
* ============================================================================

XLOGIC   CLK RST_N PD START TEST_EN TC9 TC8 TC7 TC6 TC5 TC4 TC3 TC2 TC1 TC0 DEC
+        DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMP_OUT
+        SAMPLE CONV DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+        DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 DVDD DVSS sar_logic

XPHASE   CLK SAMPLE CONV PD AZ AZ_B SHORT SHORT_B TRK TRK_B ISO ISO_B EQ EQ_B
+        GRST GRST_B LATCH LATCH_B VDD VSS phase_gen

XBIAS    IBIAS VBN VBP PD VDD VSS bias

* ============================================================================
* Sampling and DAC
* ============================================================================

XSWP     VINP TOPP TRK TRK_B VDD VSS bootstrap_switch
XSWN     VINN TOPN TRK TRK_B VDD VSS bootstrap_switch

* P array follows the inverted code through the inverting drivers
XDRVP    DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VDD
+        BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD REFP REFN VDD VSS dac_driver
XDRVN    DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VDD
+        BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND REFP REFN VDD VSS dac_driver

XDACP    TOPP BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD VSS cdac
XDACN    TOPN BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VSS cdac

* ============================================================================
* Comparator
* ============================================================================

XCOMP    TOPP TOPN VCM DEC AZ AZ_B SHORT SHORT_B ISO ISO_B EQ EQ_B GRST GRST_B
+        LATCH LATCH_B VBN VBP PD VDD VSS comparator_core

.ends sar_adc
