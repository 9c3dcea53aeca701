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
save i(VDD) v(xdut.vddl) v(xdut.xfront.q0) v(xdut.xfront.q1)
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
.endc
.end
