* bootstrap_ron: on-resistance of the switch alone over the input range

* ============================================================================
* Parameters
* ============================================================================

* one frame a level, hold first so that the boost capacitor is charged
.param frame  = 200n
.param hold   = 60n
.param edge   = 1n

* test current, long after turn-on and well before turn-off
.param itest  = 10u
.param tquiet = 100n
.param tload  = 110n
.param tdrop  = 180n

* ============================================================================
* Sources
* ============================================================================

VDD       vdd      0        {vdd}
VSS       vss      0        0

VEN       en       0        PULSE(0 {vdd} {hold} {edge} {edge} {frame-hold-2*edge} {frame})
VENB      en_b     0        PULSE({vdd} 0 {hold} {edge} {edge} {frame-hold-2*edge} {frame})

* 0.15 V to 0.95 V in 0.1 V steps, changed in the hold phase
VIN       in       0        PWL(0 0.15
+  {1*frame+10n} 0.15 {1*frame+10n+edge} 0.25
+  {2*frame+10n} 0.25 {2*frame+10n+edge} 0.35
+  {3*frame+10n} 0.35 {3*frame+10n+edge} 0.45
+  {4*frame+10n} 0.45 {4*frame+10n+edge} 0.55
+  {5*frame+10n} 0.55 {5*frame+10n+edge} 0.65
+  {6*frame+10n} 0.65 {6*frame+10n+edge} 0.75
+  {7*frame+10n} 0.75 {7*frame+10n+edge} 0.85
+  {8*frame+10n} 0.85 {8*frame+10n+edge} 0.95)

* DAC top plate and test current
CTOP      out      0        6.5p
ITEST     out      0        PULSE(0 {itest} {tload} {edge} {edge} {tdrop-tload} {frame})
.ic v(out)=0.15

* ============================================================================
* DUT
* ============================================================================

XDUT      in out en en_b vdd vss bootstrap_switch

* ============================================================================
* Control
* ============================================================================

.save v(in) v(out)

.csparam frame  = {frame}
.csparam itest  = {itest}
.csparam tquiet = {tquiet}
.csparam tdrop  = {tdrop}

.control
set num_threads=1
tran 0.2n 1.8u 0 0.5n

let channel = v(in) - v(out)
let largest = 0
let level = 0
while level < 9
  let start = level * frame
  let at = start + tquiet
  meas tran quiet find channel at=$&at
  let at = start + tdrop
  meas tran loaded find channel at=$&at
  let ohms = (loaded - quiet) / itest
  if ohms > largest
    let largest = ohms
  end
  let level = level + 1
end
let ron_ohm = largest

echo "ron_ohm = $&ron_ohm"
.endc

.end
