* ----------------------------------------------------------------------------
* sar_logic.sp   SAR logic in Icarus through d_cosim, kit drivers
* ----------------------------------------------------------------------------

* make logic writes the d_cosim model line with the absolute path of
* build/sar_logic.vvp, because ngspice expands no $ROOT in sim_args.
* The include path is taken relative to this file.
.include ../build/sar_logic_cosim.sp

.subckt sar_logic CLK RST_N PD START BURST BLEN3 BLEN2 BLEN1 BLEN0 TEST_EN
+ TC9 TC8 TC7 TC6 TC5 TC4 TC3 TC2 TC1 TC0 DEC
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DONE CMP_OUT READY PDA SAMPLE CONV
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DVDD DVSS

* ============================================================================
* Bridges
* ============================================================================

* The inputs see one sg13g2_buf_1 delay at typical, the clock and input
* wiring of the placed logic. The clock-to-Q time is the d_cosim delay.
.model sar_logic_in  adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=0.1n fall_delay=0.1n
.model sar_logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=0.1n t_fall=0.1n

AIN  [CLK RST_N PD START BURST BLEN3 BLEN2 BLEN1 BLEN0 TEST_EN
+     TC9 TC8 TC7 TC6 TC5 TC4 TC3 TC2 TC1 TC0 DEC]
+    [d_clk d_rst_n d_pd d_start d_burst d_blen3 d_blen2 d_blen1 d_blen0
+     d_test_en d_tc9 d_tc8 d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0
+     d_dec] sar_logic_in

ALOGIC [d_clk d_rst_n d_pd d_start d_burst d_blen3 d_blen2 d_blen1 d_blen0
+       d_test_en d_tc9 d_tc8 d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0
+       d_dec]
+      [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2
+       d_dout1 d_dout0 d_done d_cmp_out d_ready d_pda d_sample d_conv d_dp9
+       d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0] sar_logic_cosim

AOUT [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2
+     d_dout1 d_dout0 d_done d_cmp_out d_ready d_pda d_sample d_conv d_dp9
+     d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0]
+    [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+     cmp_out ready pda sample conv dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0]
+    sar_logic_out

* ============================================================================
* Input pins
* ============================================================================

* one flip-flop or gate input with its wire
CICLK    CLK     DVSS  5f
CIRST    RST_N   DVSS  5f
CIPD     PD      DVSS  5f
CISTART  START   DVSS  3f
CIBURST  BURST   DVSS  3f
CIBLEN3  BLEN3   DVSS  3f
CIBLEN2  BLEN2   DVSS  3f
CIBLEN1  BLEN1   DVSS  3f
CIBLEN0  BLEN0   DVSS  3f
CITEST   TEST_EN DVSS  3f
CITC9    TC9     DVSS  3f
CITC8    TC8     DVSS  3f
CITC7    TC7     DVSS  3f
CITC6    TC6     DVSS  3f
CITC5    TC5     DVSS  3f
CITC4    TC4     DVSS  3f
CITC3    TC3     DVSS  3f
CITC2    TC2     DVSS  3f
CITC1    TC1     DVSS  3f
CITC0    TC0     DVSS  3f
CIDEC    DEC     DVSS  3f

* ============================================================================
* Output drivers
* ============================================================================

XBDOUT9  DOUT9   dout9   DVDD DVSS sg13g2_buf_2
XBDOUT8  DOUT8   dout8   DVDD DVSS sg13g2_buf_2
XBDOUT7  DOUT7   dout7   DVDD DVSS sg13g2_buf_2
XBDOUT6  DOUT6   dout6   DVDD DVSS sg13g2_buf_2
XBDOUT5  DOUT5   dout5   DVDD DVSS sg13g2_buf_2
XBDOUT4  DOUT4   dout4   DVDD DVSS sg13g2_buf_2
XBDOUT3  DOUT3   dout3   DVDD DVSS sg13g2_buf_2
XBDOUT2  DOUT2   dout2   DVDD DVSS sg13g2_buf_2
XBDOUT1  DOUT1   dout1   DVDD DVSS sg13g2_buf_2
XBDOUT0  DOUT0   dout0   DVDD DVSS sg13g2_buf_2
XBDONE   DONE    done    DVDD DVSS sg13g2_buf_2
XBCMP    CMP_OUT cmp_out DVDD DVSS sg13g2_buf_2
XBREADY  READY   ready   DVDD DVSS sg13g2_buf_2
XBPDA    PDA     pda     DVDD DVSS sg13g2_buf_2
XBSAMPLE SAMPLE  sample  DVDD DVSS sg13g2_buf_2
XBCONV   CONV    conv    DVDD DVSS sg13g2_buf_2

* DACN is the inverse of DACP, so it is made here from the same bridge node
XBDP9    DP9     dp9     DVDD DVSS sg13g2_buf_2
XBDP8    DP8     dp8     DVDD DVSS sg13g2_buf_2
XBDP7    DP7     dp7     DVDD DVSS sg13g2_buf_2
XBDP6    DP6     dp6     DVDD DVSS sg13g2_buf_2
XBDP5    DP5     dp5     DVDD DVSS sg13g2_buf_2
XBDP4    DP4     dp4     DVDD DVSS sg13g2_buf_2
XBDP3    DP3     dp3     DVDD DVSS sg13g2_buf_2
XBDP2    DP2     dp2     DVDD DVSS sg13g2_buf_2
XBDP1    DP1     dp1     DVDD DVSS sg13g2_buf_2
XBDP0    DP0     dp0     DVDD DVSS sg13g2_buf_2
XBDN9    DN9     dp9     DVDD DVSS sg13g2_inv_2
XBDN8    DN8     dp8     DVDD DVSS sg13g2_inv_2
XBDN7    DN7     dp7     DVDD DVSS sg13g2_inv_2
XBDN6    DN6     dp6     DVDD DVSS sg13g2_inv_2
XBDN5    DN5     dp5     DVDD DVSS sg13g2_inv_2
XBDN4    DN4     dp4     DVDD DVSS sg13g2_inv_2
XBDN3    DN3     dp3     DVDD DVSS sg13g2_inv_2
XBDN2    DN2     dp2     DVDD DVSS sg13g2_inv_2
XBDN1    DN1     dp1     DVDD DVSS sg13g2_inv_2
XBDN0    DN0     dp0     DVDD DVSS sg13g2_inv_2

.ends sar_logic
