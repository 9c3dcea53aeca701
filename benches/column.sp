* column bench: wake and one full-scale conversion, controller through d_cosim

.include spice/noumac_column.spice
.include spice/cim_control_cosim.spice
.include build/bench/column_stimulus.spice

VDD vdd 0 {vdd}
XDUT vdd 0 IBIAS EN CLK START
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY noumac_column

.control
set num_threads=1
option reltol=1e-3
save v(vdd) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VALID) v(START) i(VDD)
+ v(xdut.xfront.q0) v(xdut.xfront.q1) v(xdut.xfront.q2) v(xdut.xfront.q3) v(xdut.xfront.q4)
+ v(xdut.xfront.q5) v(xdut.xfront.q6) v(xdut.xfront.q7) v(xdut.xfront.q8) v(xdut.xfront.q9)
+ v(xdut.xfront.q10) v(xdut.xfront.q11) v(xdut.xfront.q12) v(xdut.xfront.q13) v(xdut.xfront.q14)
+ v(xdut.xfront.q15)

* pause every 2 us of simulated time to report progress
let mark = 2
let mark_s = mark * 1e-6
stop when time > $&mark_s

* steps of at most 5 ns: with 20 ns, ngspice once moved a weight cell to its other state where the
* comparator switched (doc/notes/weight-cell-flip.rst)
tran 10n 23.4u 0 5n
while mark < 22
  echo "progress_us = $&mark"
  delete all
  let mark = mark + 2
  let mark_s = mark * 1e-6
  stop when time > $&mark_s
  resume
end
delete all
resume

* supply current from the START edge to VALID, bench reference included
let half = v(vdd)[0] / 2
meas tran t_start when v(START)=half rise=1
meas tran t_valid when v(VALID)=half rise=1
meas tran idd avg i(VDD) from=$&t_start to=$&t_valid
let idd_avg_ua = -idd * 1e6
let conversion_us = (t_valid - t_start) * 1e6
echo "idd_avg_ua = $&idd_avg_ua"
echo "conversion_us = $&conversion_us"

* code one clock after VALID
let t_read = t_valid + 100n
meas tran b5 find v(CODE5) at=$&t_read
meas tran b4 find v(CODE4) at=$&t_read
meas tran b3 find v(CODE3) at=$&t_read
meas tran b2 find v(CODE2) at=$&t_read
meas tran b1 find v(CODE1) at=$&t_read
meas tran b0 find v(CODE0) at=$&t_read
let vdd_now = v(vdd)[0]
shell rm -f codes.csv
echo "16 $&vdd_now $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> codes.csv

* read the cells back with the code, every one written to 1
shell rm -f weights.csv
set line = "1 65535 $&vdd_now"
let row = 0
while row < 16
  meas tran q_level find v(xdut.xfront.q$&row) at=$&t_read
  set line = "$line $&q_level"
  let row = row + 1
end
echo "$line" >> weights.csv
.endc
.end
