* standby bench: whole column, controller in transistors, EN low

.include spice/noumac_column.spice
.include build/control/cim_control.spice
.include build/bench/standby_stimulus.spice

VDD vdd 0 {vdd}
XDUT vdd 0 IBIAS EN CLK START
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY noumac_column

.control
set num_threads=1

* operating point by a transient ramp of the sources in 50 ps steps, without gmin or source
* stepping, which failed on the unpowered controller at ss_cold
optran 0 0 0 1n 200n 0
option reltol=1e-3
save v(vdd) i(VDD) v(xdut.vddl)
+ v(xdut.xfront.q0) v(xdut.xfront.q1) v(xdut.xfront.q2) v(xdut.xfront.q3) v(xdut.xfront.q4)
+ v(xdut.xfront.q5) v(xdut.xfront.q6) v(xdut.xfront.q7) v(xdut.xfront.q8) v(xdut.xfront.q9)
+ v(xdut.xfront.q10) v(xdut.xfront.q11) v(xdut.xfront.q12) v(xdut.xfront.q13) v(xdut.xfront.q14)
+ v(xdut.xfront.q15)
tran 10n 31.4u 0 20n

* current after the switched domain has settled, weights held
meas tran idd avg i(VDD) from=25u to=31u
meas tran vddl_end find v(xdut.vddl) at=31u
meas tran q0_end find v(xdut.xfront.q0) at=31u
meas tran q1_end find v(xdut.xfront.q1) at=31u
let idd_standby_na = -idd * 1e9
echo "idd_standby_na = $&idd_standby_na"
let vddl_standby_mv = vddl_end * 1e3
echo "vddl_standby_mv = $&vddl_standby_mv"
echo "q_row0_v = $&q0_end"
echo "q_row1_v = $&q1_end"

* read the cells back at the end of standby, 0xB5ED written
let vdd_now = v(vdd)[0]
shell rm -f weights.csv
set line = "0 46573 $&vdd_now"
let row = 0
while row < 16
  meas tran q_level find v(xdut.xfront.q$&row) at=31u
  set line = "$line $&q_level"
  let row = row + 1
end
echo "$line" >> weights.csv
.endc
.end
