* dnl bench: settled column current as rows turn on one at a time

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* bench reference
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XWREF IBIAS 0 cparasitic C=50f

* enable through the glue's inverters
VHI hi 0 {vdd}
XIEN ENB hi vdd 0 sg13g2_inv_1
XIENB EN ENB vdd 0 sg13g2_inv_1

.include build/bench/dnl_stimulus.spice

* weights, branches, reference parked and bias
XARR X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7 XB8 XB9 XB10 XB11 XB12 XB13 XB14 XB15
+ BLW BLWB vdd vddl 0 cim_array
XCORE BL VINT X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7 XB8 XB9 XB10 XB11 XB12 XB13 XB14 XB15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15
+ IBIAS EN ENB VBN VCN VRST DISCH vdd 0 cim_core
VDISCH disch_raw 0 0
RDISCH disch_raw DISCH 10k

* mirror input as the load, the current sensed between it and the core
VBL BLM BL 0
XINT BLM VINT INTEG RSTI VBN VCN VRST vdd 0 cim_integrator
VINTEG integ_raw 0 0
RINTEG integ_raw INTEG 10k
VRSTI rsti_raw 0 {vdd}
RRSTI rsti_raw RSTI 10k

.include spice/cim_array.spice
.include spice/cim_core.spice

.control
set num_threads=1
option reltol=1e-4
save i(VBL) v(VBN) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 10n 51u 0 50n
shell rm -f dnl.csv

* every weight read back before the first row turns on
let q_min = 10
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_row find v(q$row) at=2.9u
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
