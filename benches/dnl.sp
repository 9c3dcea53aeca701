* dnl bench: settled column current as rows turn on one at a time

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* bench reference
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XWREF IBIAS 0 cparasitic C=50f

* bias, enabled
VEN en_raw 0 {vdd}
REN en_raw EN 10k
VENB enb_raw 0 0
RENB enb_raw ENB 10k
XBIAS IBIAS EN ENB VBN VCN VRST vdd 0 cim_bias

.include build/bench/dnl_stimulus.spice

* weights and branches
XARR X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL BLW BLWB VBN VCN vdd vddl 0 cim_array

* mirror input as the load, the current sensed between it and the array
VBL BLM BL 0
XINT BLM VINT INTEG RSTI VBN VCN VRST vdd 0 cim_integrator
VINTEG integ_raw 0 0
RINTEG integ_raw INTEG 10k
VRSTI rsti_raw 0 {vdd}
RRSTI rsti_raw RSTI 10k

.include spice/cim_array.spice

.control
set num_threads=1
option reltol=1e-4
save i(VBL) v(VBN) v(xarr.q0) v(xarr.q1) v(xarr.q2) v(xarr.q3) v(xarr.q4) v(xarr.q5) v(xarr.q6) v(xarr.q7) v(xarr.q8) v(xarr.q9) v(xarr.q10) v(xarr.q11) v(xarr.q12) v(xarr.q13) v(xarr.q14) v(xarr.q15)
tran 10n 51u 0 50n
shell rm -f dnl.csv

* every weight read back before the first row turns on
let q_min = 10
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_row find v(xarr.q$row) at=2.9u
  if q_row < q_min
    let q_min = q_row
  end
end
echo "q_min_v = $&q_min"

* column current at the end of each 3 us step, after it has settled; k rows on
let k = 0
while k <= 16
  let t_read = (k + 1) * 3u - 20n
  meas tran i_k find i(VBL) at=$&t_read
  echo "$&k $&i_k" >> dnl.csv
  let k = k + 1
end

* settling: the last step's current 1 us before its end against at its end
meas tran i_mid find i(VBL) at=49.98u
meas tran i_end find i(VBL) at=50.98u
let settle_ppm = abs(i_end - i_mid) / i_end * 1e6
echo "settle_ppm = $&settle_ppm"
.endc
.end
