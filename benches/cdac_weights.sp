* cdac_weights: bit weights and gain of the array alone

* ============================================================================
* Sources
* ============================================================================

* The top plate is driven and every bit line is held at AC ground, which
* leaves in each bit source only the current of that bit's coupling to TOP.
VTOP      top      0        dc 0 ac 1
VB9       b9       0        dc 0
VB8       b8       0        dc 0
VB7       b7       0        dc 0
VB6       b6       0        dc 0
VB5       b5       0        dc 0
VB4       b4       0        dc 0
VB3       b3       0        dc 0
VB2       b2       0        dc 0
VB1       b1       0        dc 0
VB0       b0       0        dc 0
VBD       bd       0        dc 0

* ============================================================================
* DUT
* ============================================================================

XDAC      top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 cdac

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1
ac lin 1 1meg 1meg

* capacitances, pF
let scale = 1e12 / (2 * pi * 1e6)
let ctop_pf = mag(i(vtop)) * scale
let cbit_pf = vector(11)
let cbit_pf[0]  = mag(i(vb9)) * scale
let cbit_pf[1]  = mag(i(vb8)) * scale
let cbit_pf[2]  = mag(i(vb7)) * scale
let cbit_pf[3]  = mag(i(vb6)) * scale
let cbit_pf[4]  = mag(i(vb5)) * scale
let cbit_pf[5]  = mag(i(vb4)) * scale
let cbit_pf[6]  = mag(i(vb3)) * scale
let cbit_pf[7]  = mag(i(vb2)) * scale
let cbit_pf[8]  = mag(i(vb1)) * scale
let cbit_pf[9]  = mag(i(vb0)) * scale
let cbit_pf[10] = mag(i(vbd)) * scale
let carray_pf = mean(cbit_pf) * length(cbit_pf)
let cvss_ff = 1000 * (ctop_pf - carray_pf)

* gain and weights
let nominal = vector(11)
let nominal[0]  = 512
let nominal[1]  = 256
let nominal[2]  = 128
let nominal[3]  = 64
let nominal[4]  = 32
let nominal[5]  = 16
let nominal[6]  = 8
let nominal[7]  = 4
let nominal[8]  = 2
let nominal[9]  = 1
let nominal[10] = 1
let alpha = carray_pf / ctop_pf

* Weights are scaled so that all eleven add up to 1024 units, which keeps
* the gain error out of them (it shows in alpha). A unit of one array is
* half an LSB of the differential DAC, hence the factor 0.5.
let weight = 1024 * cbit_pf / carray_pf
let error_lsb = 0.5 * (weight - nominal)
let bit_error_lsb = vecmax(abs(error_lsb))

* figures
echo "bit_error_lsb = $&bit_error_lsb"
echo "alpha = $&alpha"
echo "ctop_pf = $&ctop_pf"
echo "carray_pf = $&carray_pf"
echo "cvss_ff = $&cvss_ff"
let index = 0
foreach bit b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd
  let value = 1000 * cbit_pf[index]
  echo "coupling_ff_$bit = $&value"
  let value = error_lsb[index]
  echo "error_lsb_$bit = $&value"
  let index = index + 1
end
.endc

.end
