* column mismatch bench: k = 16 and k = 1, controller through d_cosim

.include spice/noumac_column.spice
.include spice/cim_control_cosim.spice
.include build/bench/column_mismatch_stimulus.spice

VDD vdd 0 {vdd}
XDUT vdd 0 IBIAS EN CLK START
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY noumac_column

.control
set num_threads=1
option reltol=1e-3
save v(vdd) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VALID) v(READY) v(START)
+ v(xdut.xfront.vbn) v(xdut.integ) v(xdut.disch) v(xdut.cmp) v(xdut.xfront.vint) v(xdut.xfront.vrst)
+ v(xdut.xfront.q0) v(xdut.xfront.q1) v(xdut.xfront.q2) v(xdut.xfront.q3) v(xdut.xfront.q4)
+ v(xdut.xfront.q5) v(xdut.xfront.q6) v(xdut.xfront.q7) v(xdut.xfront.q8) v(xdut.xfront.q9)
+ v(xdut.xfront.q10) v(xdut.xfront.q11) v(xdut.xfront.q12) v(xdut.xfront.q13) v(xdut.xfront.q14)
+ v(xdut.xfront.q15)
tran 10n 32.6u 0 5n
let half = v(vdd)[0] / 2
let vdd_now = v(vdd)[0]
compose expected values 16 1
shell rm -f codes.csv weights.csv

* weights written before the reads: 0xFFFF
compose written values 65535 65535 65535

* read the cells after the wake, at the first START edge
meas tran t_first when v(START)=half rise=1
let pattern = written[0]
set line = "0 $&pattern $&vdd_now"
let row = 0
while row < 16
  meas tran q_level find v(xdut.xfront.q$&row) at=$&t_first
  set line = "$line $&q_level"
  let row = row + 1
end
echo "$line" >> weights.csv

let worst_vbn = 0
let n = 1
while n <= 2

  * read the code one clock after VALID rises
  meas tran t_valid when v(VALID)=half rise=$&n
  let t_read = t_valid + 100n
  meas tran b5 find v(CODE5) at=$&t_read
  meas tran b4 find v(CODE4) at=$&t_read
  meas tran b3 find v(CODE3) at=$&t_read
  meas tran b2 find v(CODE2) at=$&t_read
  meas tran b1 find v(CODE1) at=$&t_read
  meas tran b0 find v(CODE0) at=$&t_read
  let k = expected[n - 1]

  * crossing of VINT through VRST and the comparator's switching after the DISCHARGE edge
  meas tran t_disch when v(xdut.disch)=half rise=$&n
  meas tran cmp_at_edge find v(xdut.cmp) at=$&t_disch
  let t_cross = -1
  let t_switch = -1
  if cmp_at_edge > half
    let t_from = t_disch - 200n
    meas tran t_vint_cross when v(xdut.xfront.vint)=v(xdut.xfront.vrst) fall=1 from=$&t_from
    meas tran t_cmp_fall when v(xdut.cmp)=half fall=1 from=$&t_disch
    let t_cross = t_vint_cross
    let t_switch = t_cmp_fall
  end
  echo "$&k $&vdd_now $&b5 $&b4 $&b3 $&b2 $&b1 $&b0 $&t_disch $&t_cross $&t_switch" >> codes.csv

  * read the cells back with the code
  let pattern = written[n]
  set line = "$&n $&pattern $&vdd_now"
  let row = 0
  while row < 16
    meas tran q_level find v(xdut.xfront.q$&row) at=$&t_read
    set line = "$line $&q_level"
    let row = row + 1
  end
  echo "$line" >> weights.csv

  * VBN drift across INTEGRATE, which moves every cell's charge
  meas tran t_start when v(START)=half rise=$&n
  meas tran ready_at_start find v(READY) at=$&t_start
  meas tran t_integ when v(xdut.integ)=half rise=$&n
  meas tran vbn_integ find v(xdut.xfront.vbn) at=$&t_integ
  let t_integ_end = t_integ + 3.2u
  meas tran vbn_integ_end find v(xdut.xfront.vbn) at=$&t_integ_end
  let deviation = abs(vbn_integ - vbn_integ_end) * 1e3
  if deviation > worst_vbn
    let worst_vbn = deviation
  end
  if ready_at_start < half
    echo "READY was low at START $&n"
  end
  let n = n + 1
end
echo "vbn_integrate_drift_mv = $&worst_vbn"
.endc
.end
