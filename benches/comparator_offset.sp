* comparator_offset: threshold at the tenth decision after autozero

* ============================================================================
* Parameters
* ============================================================================

* clock and frame
.param tck    = 83.333n
.param tstart = 5n
.param tlog   = 0.3n

* DAC-like source
.param ctop   = 6.5p
.param rref   = 50
.param vbot   = 0.4
.param vfs    = 0.78

* run state, changed by the search below
.param hist   = 1
.param vtest  = 0.5m

* history sign of bit cycle k (1: +FS, 2: -FS, 3: alternating)
.func sgn(k) { hist == 1 ? 1 : (hist == 2 ? -1 : (k % 2 == 0 ? 1 : -1)) }

* ============================================================================
* Sources
* ============================================================================

VDD      vdd    0  {vdd}
VSS      vss    0  0

* bias current from the reference pin, with its compliance at VDD
* A PMOS mirror here sent its diode node to NaN in the operating point of some
* slow samples, so the source is a smooth behavioural one. It gives
* 10 uA within 0.1% down to 0.2 V below VDD and lets the open pin of
* power-down float to VDD.
BREF     vdd    ibias  I = 10u*tanh(v(vdd,ibias)/0.05)

VCMS     vcms   0  0.55
RCM      vcms   vcm  1k

VCLK     clks   0  PULSE(0 {vdd} {tstart} 1n 1n {tck/2-1n} {tck})
RCLK     clks   clk  50

* SAMPLE and CONV as the logic gives them, one clock-to-output delay late:
* SAMPLE from clock 0 to the falling edge of clock 1, CONV from clock 2 to
* clock 12
VSAMPLE  samples 0  PWL(0 0 {tstart+tlog} 0 {tstart+tlog+0.2n} {vdd}
+                      {tstart+1.5*tck+tlog} {vdd} {tstart+1.5*tck+tlog+0.2n} 0)
VCONV    convs  0  PWL(0 0 {tstart+2*tck+tlog} 0 {tstart+2*tck+tlog+0.2n} {vdd}
+                      {tstart+12*tck+tlog} {vdd} {tstart+12*tck+tlog+0.2n} 0)
VPD      pds    0  0
RSAMPLE  samples sample 200
RCONV    convs  conv 200
RPD      pds    pd   200

* bottom plates: nine history steps, then the test step at clock 11
VBOTP    bpd    0  PWL(0 {vbot}
+  {tstart+2*tck}  {vbot}               {tstart+2*tck+1n}  {vbot+sgn(2)*vfs/2}
+  {tstart+3*tck}  {vbot+sgn(2)*vfs/2}  {tstart+3*tck+1n}  {vbot+sgn(3)*vfs/2}
+  {tstart+4*tck}  {vbot+sgn(3)*vfs/2}  {tstart+4*tck+1n}  {vbot+sgn(4)*vfs/2}
+  {tstart+5*tck}  {vbot+sgn(4)*vfs/2}  {tstart+5*tck+1n}  {vbot+sgn(5)*vfs/2}
+  {tstart+6*tck}  {vbot+sgn(5)*vfs/2}  {tstart+6*tck+1n}  {vbot+sgn(6)*vfs/2}
+  {tstart+7*tck}  {vbot+sgn(6)*vfs/2}  {tstart+7*tck+1n}  {vbot+sgn(7)*vfs/2}
+  {tstart+8*tck}  {vbot+sgn(7)*vfs/2}  {tstart+8*tck+1n}  {vbot+sgn(8)*vfs/2}
+  {tstart+9*tck}  {vbot+sgn(8)*vfs/2}  {tstart+9*tck+1n}  {vbot+sgn(9)*vfs/2}
+  {tstart+10*tck} {vbot+sgn(9)*vfs/2}  {tstart+10*tck+1n} {vbot+sgn(10)*vfs/2}
+  {tstart+11*tck} {vbot+sgn(10)*vfs/2} {tstart+11*tck+1n} {vbot+vtest/2})
VBOTN    bnd    0  PWL(0 {vbot}
+  {tstart+2*tck}  {vbot}               {tstart+2*tck+1n}  {vbot-sgn(2)*vfs/2}
+  {tstart+3*tck}  {vbot-sgn(2)*vfs/2}  {tstart+3*tck+1n}  {vbot-sgn(3)*vfs/2}
+  {tstart+4*tck}  {vbot-sgn(3)*vfs/2}  {tstart+4*tck+1n}  {vbot-sgn(4)*vfs/2}
+  {tstart+5*tck}  {vbot-sgn(4)*vfs/2}  {tstart+5*tck+1n}  {vbot-sgn(5)*vfs/2}
+  {tstart+6*tck}  {vbot-sgn(5)*vfs/2}  {tstart+6*tck+1n}  {vbot-sgn(6)*vfs/2}
+  {tstart+7*tck}  {vbot-sgn(6)*vfs/2}  {tstart+7*tck+1n}  {vbot-sgn(7)*vfs/2}
+  {tstart+8*tck}  {vbot-sgn(7)*vfs/2}  {tstart+8*tck+1n}  {vbot-sgn(8)*vfs/2}
+  {tstart+9*tck}  {vbot-sgn(8)*vfs/2}  {tstart+9*tck+1n}  {vbot-sgn(9)*vfs/2}
+  {tstart+10*tck} {vbot-sgn(9)*vfs/2}  {tstart+10*tck+1n} {vbot-sgn(10)*vfs/2}
+  {tstart+11*tck} {vbot-sgn(10)*vfs/2} {tstart+11*tck+1n} {vbot-vtest/2})
RBOTP    bpd    botp {rref}
RBOTN    bnd    botn {rref}
CTOPP    topp   botp {ctop}
CTOPN    topn   botn {ctop}

* input at zero differential, tracked by the top plates in the sampling phase
RINP     vcms   inp  200
RINN     vcms   inn  200
XTRPN    inp  trk   topp vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTRPP    inp  trk_b topp vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XTRNN    inn  trk   topn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTRNP    inn  trk_b topn vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ============================================================================
* DUT
* ============================================================================

XBIAS    ibias vbn vbp pd vdd vss bias
XPHASE   clk sample conv pd az az_b short short_b trk trk_b iso iso_b eq eq_b
+        latch latch_b vdd vss phase_gen
XDUT     topp topn vcm dec az az_b short short_b iso iso_b eq eq_b latch latch_b
+        vbn vbp pd vdd vss comparator_core
CDEC     dec    0  5f

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1

* About one clock edge in a thousand stops ngspice with a time step too small.
* A run that stops early is repeated with a smaller step cap, which takes
* another path through the same edge.
save v(xdut.yp) v(xdut.yn) v(dec) v(vdd)

* latch edge of clock 11, and the decision read before the next rising edge
let tl = 5e-9 + 11.5*83.333e-9 + 0.5e-9
let tr = 5e-9 + 12*83.333e-9 - 1e-9
set tlatch = "$&tl"
set tread  = "$&tr"
set step   = 1e-4
set worst  = 0

foreach h 1 2 3
  alterparam hist = $h

  * gain-stage output at the latch edge and the real decision, input zero
  alterparam vtest = 0
  reset
  tran 0.5n 1.007u
  if vecmax(time) < 1e-6
    tran 0.5n 1.007u 0 0.45n
  end
  if vecmax(time) < 1e-6
    tran 0.5n 1.007u 0 0.4n
  end
  meas tran ypz find v(xdut.yp) at=$tlatch
  meas tran ynz find v(xdut.yn) at=$tlatch
  meas tran dz  find v(dec) at=$tread
  meas tran vsup find v(vdd) at=1n
  let dyz = ypz - ynz
  let hz = 0
  if dz > 0.5*vsup
    let hz = 1
  end
  set dyz = "$&dyz"
  set hz  = "$&hz"

  * slope from one run at +0.5 mV, taken once since history moves only the offset
  if $h = 1
    alterparam vtest = 0.5e-3
    reset
    tran 0.5n 1.007u
    if vecmax(time) < 1e-6
      tran 0.5n 1.007u 0 0.45n
    end
    if vecmax(time) < 1e-6
      tran 0.5n 1.007u 0 0.4n
    end
    meas tran ypg find v(xdut.yp) at=$tlatch
    meas tran yng find v(xdut.yn) at=$tlatch
    let slope = (ypg - yng - $dyz)/0.5e-3
    set slope = "$&slope"
  end

  * interpolated threshold, then a real decision beyond it on the far side of zero
  let vest = -$dyz/$slope
  set vest = "$&vest"
  if $hz = 1
    let vb = vest - $step
    if vest > 0
      let vb = -$step
    end
  else
    let vb = vest + $step
    if vest < 0
      let vb = $step
    end
  end
  set vb = "$&vb"
  set found = 0
  set tries = 0
  while $found = 0
    alterparam vtest = $vb
    reset
    tran 0.5n 1.007u
    if vecmax(time) < 1e-6
      tran 0.5n 1.007u 0 0.45n
    end
    if vecmax(time) < 1e-6
      tran 0.5n 1.007u 0 0.4n
    end
    meas tran db find v(dec) at=$tread
    meas tran vsup find v(vdd) at=1n
    let hb = 0
    if db > 0.5*vsup
      let hb = 1
    end
    if hb = $hz
      let vnext = $vb + 2*$step
      if $hz = 1
        let vnext = $vb - 2*$step
      end
      set vb = "$&vnext"
      let tries = $tries + 1
      set tries = "$&tries"
      if $tries > 5
        echo "history $h: no opposite decision after six widenings"
        quit 1
      end
    else
      set found = 1
    end
  end

  * halve a wide bracket, left by a gain stage saturated at zero input
  set near = 0
  set halvings = 0
  let width = abs($vb)
  while width > 2*$step
    let vmid = ($near + $vb)/2
    set vmid = "$&vmid"
    alterparam vtest = $vmid
    reset
    tran 0.5n 1.007u
    if vecmax(time) < 1e-6
      tran 0.5n 1.007u 0 0.45n
    end
    if vecmax(time) < 1e-6
      tran 0.5n 1.007u 0 0.4n
    end
    meas tran dm find v(dec) at=$tread
    meas tran vsup find v(vdd) at=1n
    let hm = 0
    if dm > 0.5*vsup
      let hm = 1
    end
    if hm = $hz
      set near = "$vmid"
    else
      set vb = "$vmid"
    end
    let width = abs($vb - $near)
    let halvings = $halvings + 1
    set halvings = "$&halvings"
    if $halvings > 11
      echo "history $h: bracket still wider than 0.2 mV after twelve halvings"
      quit 1
    end
  end

  * vb is the bound of the bracket farthest from zero
  echo "history $h: estimate $vest V, decisions differ between $near and $vb V"
  let bound = $vb
  if abs(bound) > abs($worst)
    set worst = "$vb"
  end
end

let offset_mv = 1e3*$worst
echo "offset_mv = $&offset_mv"
.endc

.end
