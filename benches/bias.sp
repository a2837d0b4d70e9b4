* bias: wake-up after power-down and power-down current

* ============================================================================
* Parameters
* ============================================================================

* power-down, released, then asserted again
.param edge    = 1n
.param release = 1u
.param again   = 3u
.param finish  = 4u

* comparator node voltages that the loads see
.param vtail   = 0.35
.param vload   = 0.6

* pad, ESD and wiring of the IBIAS pin
.param cpad    = 1p

* ============================================================================
* Sources
* ============================================================================

* the bias cell's supply is measured apart from the bench's own
VDDA      vdda     0        {vdd}
VDDB      vddb     0        {vdd}

* bias current from a PMOS source at VDD, its output current measured
IREF      iref     0        10u
XSRC1     iref     iref vddb vddb sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSRC2     isrc     iref vddb vddb sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VIBIAS    isrc     ibias    0

* Pad, ESD and wiring of the IBIAS pin, about 1 pF on a real pin. (ngspice's
* reports of trouble on this node named only the first node of the list
* that no source fixes; the stops had another cause, failure note 26.)
CPAD      ibias    0        {cpad}

VPD       pd_src   0        PWL(0 {vdd} {release} {vdd} {release+edge} 0 {again} 0 {again+edge} {vdd})
RPD       pd_src   pd       200

* ============================================================================
* Comparator loads
* ============================================================================

* preamplifier tail and its switch
XPDB      pd_b     pd       vddb 0 sg13g2_inv_1
VTAIL     tail     0        {vtail}
XTAIL     tail     vbn      tails 0 sg13_lv_nmos w=6u l=2u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XTAILS    tails    pd_b     0     0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gain-stage loads
VLOAD     load     0        {vload}
XLOADP    load     vbp      vddb vddb sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLOADN    load     vbp      vddb vddb sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ============================================================================
* DUT
* ============================================================================

XDUT      ibias vbn vbp pd vdda 0 bias

* ============================================================================
* Control
* ============================================================================

.save v(vdda) v(vbn) v(vbp) v(ibias) i(vdda) i(vibias) i(vtail) i(vload)

.csparam release = {release}
.csparam again   = {again}
.csparam finish  = {finish}

.control
set num_threads=1
tran 0.5n 4u

* ============================================================================
* Operating point before power-down returns
* ============================================================================

let at = again - 10n
meas tran vbn_v find v(vbn) at=$&at
meas tran vbp_v find v(vbp) at=$&at
meas tran pin_v find v(ibias) at=$&at
meas tran supply find i(vdda) at=$&at
meas tran source find i(vibias) at=$&at
meas tran tail find i(vtail) at=$&at
meas tran loads find i(vload) at=$&at
let tail_ua = -1e6 * tail
let load_ua = 0.5e6 * loads
let supply_ua = -1e6 * supply + 1e6 * source

* ============================================================================
* Wake-up, last time outside 1% of the final gate-source voltage
* ============================================================================

let span = (time gt release) * (time lt again)
let vsg = v(vdda) - v(vbp)
let final_vsg = vecmax(v(vdda)) - vbp_v
let outside = abs(v(vbn) - vbn_v) gt 0.01 * vbn_v
let wake_vbn_ns = 1e9 * (vecmax(time * outside * span) - release)
let outside = abs(vsg - final_vsg) gt 0.01 * final_vsg
let wake_vbp_ns = 1e9 * (vecmax(time * outside * span) - release)
let outside = abs(i(vtail) - tail) gt 0.01 * abs(tail)
let wake_tail_ns = 1e9 * (vecmax(time * outside * span) - release)
let wake_ns = wake_vbn_ns
if wake_vbp_ns > wake_ns
  let wake_ns = wake_vbp_ns
end
if wake_tail_ns > wake_ns
  let wake_ns = wake_tail_ns
end

* ============================================================================
* Power-down current, supply and bias source, after the second assertion
* ============================================================================

let begin = again + 0.5u
meas tran supply_pd avg i(vdda) from=$&begin to=$&finish
meas tran source_pd avg i(vibias) from=$&begin to=$&finish
let pd_current_ua = 1e6 * (abs(supply_pd) + abs(source_pd))

echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "pin_v = $&pin_v"
echo "supply_ua = $&supply_ua"
echo "tail_ua = $&tail_ua"
echo "load_ua = $&load_ua"
echo "wake_vbn_ns = $&wake_vbn_ns"
echo "wake_vbp_ns = $&wake_vbp_ns"
echo "wake_tail_ns = $&wake_tail_ns"
echo "wake_ns = $&wake_ns"
echo "pd_current_ua = $&pd_current_ua"
.endc

.end
