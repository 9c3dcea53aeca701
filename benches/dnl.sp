* dnl bench: DC column current as rows turn on one at a time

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

* row inputs through 10 kOhm, all low to start
VX0 x0_raw 0 0
RX0 x0_raw X0 10k
VX1 x1_raw 0 0
RX1 x1_raw X1 10k
VX2 x2_raw 0 0
RX2 x2_raw X2 10k
VX3 x3_raw 0 0
RX3 x3_raw X3 10k
VX4 x4_raw 0 0
RX4 x4_raw X4 10k
VX5 x5_raw 0 0
RX5 x5_raw X5 10k
VX6 x6_raw 0 0
RX6 x6_raw X6 10k
VX7 x7_raw 0 0
RX7 x7_raw X7 10k
VX8 x8_raw 0 0
RX8 x8_raw X8 10k
VX9 x9_raw 0 0
RX9 x9_raw X9 10k
VX10 x10_raw 0 0
RX10 x10_raw X10 10k
VX11 x11_raw 0 0
RX11 x11_raw X11 10k
VX12 x12_raw 0 0
RX12 x12_raw X12 10k
VX13 x13_raw 0 0
RX13 x13_raw X13 10k
VX14 x14_raw 0 0
RX14 x14_raw X14 10k
VX15 x15_raw 0 0
RX15 x15_raw X15 10k

* wordlines and write lines idle
RWL0 WL0 0 10k
RWL1 WL1 0 10k
RWL2 WL2 0 10k
RWL3 WL3 0 10k
RWL4 WL4 0 10k
RWL5 WL5 0 10k
RWL6 WL6 0 10k
RWL7 WL7 0 10k
RWL8 WL8 0 10k
RWL9 WL9 0 10k
RWL10 WL10 0 10k
RWL11 WL11 0 10k
RWL12 WL12 0 10k
RWL13 WL13 0 10k
RWL14 WL14 0 10k
RWL15 WL15 0 10k
RBLW BLW 0 10k
RBLWB BLWB 0 10k

* weights and branches, every weight at 1
XARR X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL BLW BLWB VBN VCN vdd vddl 0 cim_array
.nodeset v(xarr.q0)={vdd} v(xarr.q1)={vdd} v(xarr.q2)={vdd} v(xarr.q3)={vdd} v(xarr.q4)={vdd} v(xarr.q5)={vdd} v(xarr.q6)={vdd} v(xarr.q7)={vdd} v(xarr.q8)={vdd} v(xarr.q9)={vdd} v(xarr.q10)={vdd} v(xarr.q11)={vdd} v(xarr.q12)={vdd} v(xarr.q13)={vdd} v(xarr.q14)={vdd} v(xarr.q15)={vdd}
.nodeset v(xarr.qb0)=0 v(xarr.qb1)=0 v(xarr.qb2)=0 v(xarr.qb3)=0 v(xarr.qb4)=0 v(xarr.qb5)=0 v(xarr.qb6)=0 v(xarr.qb7)=0 v(xarr.qb8)=0 v(xarr.qb9)=0 v(xarr.qb10)=0 v(xarr.qb11)=0 v(xarr.qb12)=0 v(xarr.qb13)=0 v(xarr.qb14)=0 v(xarr.qb15)=0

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
option reltol=1e-6 abstol=1e-15
shell rm -f dnl.csv

* every row off
op
let current = i(VBL)
let supply = v(vdd)
set supply_text = "$&supply"
echo "0 $&current" >> dnl.csv

* turn the rows on one at a time; each op starts a new plot, so loop on a shell variable
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vx$row dc = $supply_text
  op
  let current = i(VBL)
  let k = $row + 1
  echo "$&k $&current" >> dnl.csv
end
.endc
.end
