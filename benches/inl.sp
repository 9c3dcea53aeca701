* inl bench: whole column, k = 0 to 16, controller through d_cosim

.include spice/noumac_column.spice
.include spice/cim_control_cosim.spice
.include build/bench/inl_stimulus.spice

VDD vdd 0 {vdd}
XDUT vdd 0 IBIAS EN CLK START
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WD CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY noumac_column

.control
set num_threads=1
option reltol=1e-3
save v(vdd) v(VALID) v(xdut.integ) v(xdut.vint)
tran 10n 229.6u 0 20n
let half = v(vdd)[0] / 2
shell rm -f inl.csv
let n = 1
while n <= 17

  * sample VINT just before the mirror is steered off
  meas tran t_end when v(xdut.integ)=half fall=$&n
  let t_sample = t_end - 2n
  meas tran vint_end find v(xdut.vint) at=$&t_sample
  let k = n - 1
  echo "$&k $&vint_end" >> inl.csv
  let n = n + 1
end
.endc
.end
