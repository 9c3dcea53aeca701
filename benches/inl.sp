* inl bench: front end, k = 0 to 16, no clock

.include spice/noumac_front.spice
.include build/bench/inl_stimulus.spice

VDD vdd 0 {vdd}

* bench reference
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XWREF IBIAS 0 cparasitic C=50f

* enable through the glue's inverters
VHI hi 0 {vdd}
XIEN ENB hi vdd 0 sg13g2_inv_1
XIENB EN ENB vdd 0 sg13g2_inv_1

* comparator never zeroed, as it is off
XIAZ AZ hi vdd 0 sg13g2_inv_1

XFRONT X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL
+ WD IBIAS EN ENB INTEG RSTI DISCH CMPEN AZ CMP vdd vdd 0 noumac_front

.control
set num_threads=1
save v(vdd) v(INTEG) v(xfront.vint)
+ v(xfront.q0) v(xfront.q1) v(xfront.q2) v(xfront.q3) v(xfront.q4) v(xfront.q5) v(xfront.q6)
+ v(xfront.q7) v(xfront.q8) v(xfront.q9) v(xfront.q10) v(xfront.q11) v(xfront.q12) v(xfront.q13)
+ v(xfront.q14) v(xfront.q15)
tran 10n 143u 0 50n
let half = v(vdd)[0] / 2
let vdd_now = v(vdd)[0]
let written = 65535
shell rm -f inl.csv weights.csv

* weights written
meas tran q0 find v(xfront.q0) at=0.5u
meas tran q15 find v(xfront.q15) at=0.5u
let q_min_v = min(q0, q15)
echo "q_min_v = $&q_min_v"
set line = "0 $&written $&vdd_now"
let row = 0
while row < 16
  meas tran q_level find v(xfront.q$&row) at=0.5u
  set line = "$line $&q_level"
  let row = row + 1
end
echo "$line" >> weights.csv

let n = 1
while n <= 17

  * VINT just before the mirror is steered off
  meas tran t_end when v(INTEG)=half fall=$&n
  let t_sample = t_end - 2n
  meas tran vint_end find v(xfront.vint) at=$&t_sample
  let k = n - 1
  echo "$&k $&vint_end" >> inl.csv

  * read the cells back once the reset closes and the rows are off
  let t_read = t_end + 0.2u
  set line = "$&n $&written $&vdd_now"
  let row = 0
  while row < 16
    meas tran q_level find v(xfront.q$&row) at=$&t_read
    set line = "$line $&q_level"
    let row = row + 1
  end
  echo "$line" >> weights.csv
  let n = n + 1
end
.endc
.end
