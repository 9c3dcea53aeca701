* codes bench: whole column, controller through d_cosim

.include spice/noumac_column.spice
.include spice/cim_control_cosim.spice
.include build/bench/codes_stimulus.spice

VDD vdd 0 {vdd}
XDUT vdd 0 IBIAS EN CLK START
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY noumac_column

.control
set num_threads=1
option reltol=1e-3
save v(vdd) v(CODE5) v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(VALID) v(READY) v(START)
+ v(xdut.vbn) v(xdut.integ) v(xdut.vint)
tran 10n 81.8u 0 20n
let half = v(vdd)[0] / 2
let vdd_now = v(vdd)[0]
compose expected values 11 5 1 0 16
shell rm -f codes.csv
let worst_vbn = 0
let n = 1
while n <= 5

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
  echo "$&k $&vdd_now $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> codes.csv

  * VBN at the start of INTEGRATE against its value before START
  meas tran t_start when v(START)=half rise=$&n
  meas tran ready_at_start find v(READY) at=$&t_start
  let t_before = t_start - 20n
  meas tran vbn_before find v(xdut.vbn) at=$&t_before
  meas tran t_integ when v(xdut.integ)=half rise=$&n
  meas tran vbn_integ find v(xdut.vbn) at=$&t_integ
  let deviation = abs(vbn_integ - vbn_before) * 1e3
  if deviation > worst_vbn
    let worst_vbn = deviation
  end
  if ready_at_start < half
    echo "READY was low at START $&n"
  end
  let n = n + 1
end
echo "vbn_deviation_max_mv = $&worst_vbn"
.endc
.end
