* dac_driver: bottom-plate settling into the capacitor array

* ============================================================================
* Parameters
* ============================================================================

* code steps of bit 9, then of bit 0
.param edge   = 1n
.param msb_on = 20n
.param msb_off = 70n
.param lsb_on = 120n
.param lsb_off = 170n

* top plate sampled at the common mode first
.param track  = 10n
.param vcm    = 0.55

* ============================================================================
* Sources
* ============================================================================

VDD       vdd      0        {vdd}
VREFP     refp_src 0        0.8
RREFP     refp_src refp     50
VREFN     refn_src 0        0
RREFN     refn_src refn     50

* code inputs through kit buffers, bit 9 and bit 0 stepping, the rest at mid-code
VMSB      msb_src  0        PWL(0 {vdd} {msb_on} {vdd} {msb_on+edge} 0 {msb_off} 0 {msb_off+edge} {vdd})
VLSB      lsb_src  0        PWL(0 {vdd} {lsb_on} {vdd} {lsb_on+edge} 0 {lsb_off} 0 {lsb_off+edge} {vdd})
XBUF9     d9       msb_src  vdd 0 sg13g2_buf_4
XBUF0     d0       lsb_src  vdd 0 sg13g2_buf_1

* top plate tracks the common mode, then floats as in a conversion
VTRACK    trk_src  0        PWL(0 {vdd} {track} {vdd} {track+edge} 0)
XTRACKB   en_b     trk_src  vdd 0 sg13g2_inv_2
XTRACK    en       en_b     vdd 0 sg13g2_inv_2
VCM       vcm_src  0        {vcm}
RCM       vcm_src  vcm      200

* ============================================================================
* DUT
* ============================================================================

XDUT      d9 vdd vdd vdd vdd vdd vdd vdd vdd d0 vdd
+         b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd refp refn vdd 0 dac_driver
XDAC      top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 cdac
XSWITCH   vcm top en en_b vdd 0 bootstrap_switch

* ============================================================================
* Control
* ============================================================================

.save v(b9) v(b0) v(top) v(refp) v(refp_src)

.csparam msb_on  = {msb_on}
.csparam msb_off = {msb_off}
.csparam lsb_on  = {lsb_on}
.csparam lsb_off = {lsb_off}

.control
set num_threads=1
tran 0.05n 200n

* An exponential passes 50% and 90% of its step 1.609 tau apart.
let low  = 0.5 * vecmax(v(refp))
let high = 0.9 * vecmax(v(refp))
let drop = 0.1 * vecmax(v(refp))
let span = ln(5)

meas tran rise50 when v(b9)=$&low rise=1 td=$&msb_on
meas tran rise90 when v(b9)=$&high rise=1 td=$&msb_on
meas tran fall50 when v(b9)=$&low fall=1 td=$&msb_off
meas tran fall90 when v(b9)=$&drop fall=1 td=$&msb_off
let tau_msb_rise_ns = 1e9 * (rise90 - rise50) / span
let tau_msb_fall_ns = 1e9 * (fall90 - fall50) / span

meas tran lrise50 when v(b0)=$&low rise=1 td=$&lsb_on
meas tran lrise90 when v(b0)=$&high rise=1 td=$&lsb_on
meas tran lfall50 when v(b0)=$&low fall=1 td=$&lsb_off
meas tran lfall90 when v(b0)=$&drop fall=1 td=$&lsb_off
let tau_lsb_rise_ns = 1e9 * (lrise90 - lrise50) / span
let tau_lsb_fall_ns = 1e9 * (lfall90 - lfall50) / span

* top-plate step of bit 9, which gives the array gain
let at = msb_off - 2n
meas tran top_high find v(top) at=$&at
let at = msb_on - 2n
meas tran top_low find v(top) at=$&at
let msb_step_mv = 1000 * (top_high - top_low)

* slowest of the four edges
let tau_ns = tau_msb_rise_ns
if tau_msb_fall_ns > tau_ns
  let tau_ns = tau_msb_fall_ns
end
if tau_lsb_rise_ns > tau_ns
  let tau_ns = tau_lsb_rise_ns
end
if tau_lsb_fall_ns > tau_ns
  let tau_ns = tau_lsb_fall_ns
end

echo "tau_ns = $&tau_ns"
echo "tau_msb_rise_ns = $&tau_msb_rise_ns"
echo "tau_msb_fall_ns = $&tau_msb_fall_ns"
echo "tau_lsb_rise_ns = $&tau_lsb_rise_ns"
echo "tau_lsb_fall_ns = $&tau_lsb_fall_ns"
echo "msb_step_mv = $&msb_step_mv"

* REFP's current and charge for bit 9's bottom plates rising
let irefp = (v(refp_src) - v(refp)) / 50
meas tran refp_peak max irefp from=$&msb_on to=$&msb_off
meas tran refp_charge integ irefp from=$&msb_on to=$&msb_off
let refp_peak_ma = 1e3 * refp_peak
let msb_charge_pc = 1e12 * refp_charge
echo "refp_peak_ma = $&refp_peak_ma"
echo "msb_charge_pc = $&msb_charge_pc"
.endc

.end
