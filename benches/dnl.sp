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

* row inputs through 10 kOhm, all low to start; row i turns on at 3 (i + 1) us
VX0 x0_raw 0 pwl(0 0 3.00000e-06 0 3.00025e-06 {0.25*vdd} 3.00050e-06 {0.5*vdd} 3.00075e-06 {0.75*vdd} 3.00100e-06 {vdd} 3.00125e-06 {vdd} 3.00150e-06 {vdd} 3.00175e-06 {vdd} 3.00200e-06 {vdd})
RX0 x0_raw X0 10k
VX1 x1_raw 0 pwl(0 0 6.00000e-06 0 6.00025e-06 {0.25*vdd} 6.00050e-06 {0.5*vdd} 6.00075e-06 {0.75*vdd} 6.00100e-06 {vdd} 6.00125e-06 {vdd} 6.00150e-06 {vdd} 6.00175e-06 {vdd} 6.00200e-06 {vdd})
RX1 x1_raw X1 10k
VX2 x2_raw 0 pwl(0 0 9.00000e-06 0 9.00025e-06 {0.25*vdd} 9.00050e-06 {0.5*vdd} 9.00075e-06 {0.75*vdd} 9.00100e-06 {vdd} 9.00125e-06 {vdd} 9.00150e-06 {vdd} 9.00175e-06 {vdd} 9.00200e-06 {vdd})
RX2 x2_raw X2 10k
VX3 x3_raw 0 pwl(0 0 1.20000e-05 0 1.20003e-05 {0.25*vdd} 1.20005e-05 {0.5*vdd} 1.20008e-05 {0.75*vdd} 1.20010e-05 {vdd} 1.20013e-05 {vdd} 1.20015e-05 {vdd} 1.20018e-05 {vdd} 1.20020e-05 {vdd})
RX3 x3_raw X3 10k
VX4 x4_raw 0 pwl(0 0 1.50000e-05 0 1.50003e-05 {0.25*vdd} 1.50005e-05 {0.5*vdd} 1.50008e-05 {0.75*vdd} 1.50010e-05 {vdd} 1.50013e-05 {vdd} 1.50015e-05 {vdd} 1.50018e-05 {vdd} 1.50020e-05 {vdd})
RX4 x4_raw X4 10k
VX5 x5_raw 0 pwl(0 0 1.80000e-05 0 1.80003e-05 {0.25*vdd} 1.80005e-05 {0.5*vdd} 1.80008e-05 {0.75*vdd} 1.80010e-05 {vdd} 1.80012e-05 {vdd} 1.80015e-05 {vdd} 1.80018e-05 {vdd} 1.80020e-05 {vdd})
RX5 x5_raw X5 10k
VX6 x6_raw 0 pwl(0 0 2.10000e-05 0 2.10003e-05 {0.25*vdd} 2.10005e-05 {0.5*vdd} 2.10008e-05 {0.75*vdd} 2.10010e-05 {vdd} 2.10013e-05 {vdd} 2.10015e-05 {vdd} 2.10018e-05 {vdd} 2.10020e-05 {vdd})
RX6 x6_raw X6 10k
VX7 x7_raw 0 pwl(0 0 2.40000e-05 0 2.40003e-05 {0.25*vdd} 2.40005e-05 {0.5*vdd} 2.40008e-05 {0.75*vdd} 2.40010e-05 {vdd} 2.40012e-05 {vdd} 2.40015e-05 {vdd} 2.40018e-05 {vdd} 2.40020e-05 {vdd})
RX7 x7_raw X7 10k
VX8 x8_raw 0 pwl(0 0 2.70000e-05 0 2.70002e-05 {0.25*vdd} 2.70005e-05 {0.5*vdd} 2.70008e-05 {0.75*vdd} 2.70010e-05 {vdd} 2.70012e-05 {vdd} 2.70015e-05 {vdd} 2.70017e-05 {vdd} 2.70020e-05 {vdd})
RX8 x8_raw X8 10k
VX9 x9_raw 0 pwl(0 0 3.00000e-05 0 3.00003e-05 {0.25*vdd} 3.00005e-05 {0.5*vdd} 3.00008e-05 {0.75*vdd} 3.00010e-05 {vdd} 3.00013e-05 {vdd} 3.00015e-05 {vdd} 3.00018e-05 {vdd} 3.00020e-05 {vdd})
RX9 x9_raw X9 10k
VX10 x10_raw 0 pwl(0 0 3.30000e-05 0 3.30002e-05 {0.25*vdd} 3.30005e-05 {0.5*vdd} 3.30008e-05 {0.75*vdd} 3.30010e-05 {vdd} 3.30013e-05 {vdd} 3.30015e-05 {vdd} 3.30018e-05 {vdd} 3.30020e-05 {vdd})
RX10 x10_raw X10 10k
VX11 x11_raw 0 pwl(0 0 3.60000e-05 0 3.60002e-05 {0.25*vdd} 3.60005e-05 {0.5*vdd} 3.60007e-05 {0.75*vdd} 3.60010e-05 {vdd} 3.60013e-05 {vdd} 3.60015e-05 {vdd} 3.60018e-05 {vdd} 3.60020e-05 {vdd})
RX11 x11_raw X11 10k
VX12 x12_raw 0 pwl(0 0 3.90000e-05 0 3.90002e-05 {0.25*vdd} 3.90005e-05 {0.5*vdd} 3.90007e-05 {0.75*vdd} 3.90010e-05 {vdd} 3.90012e-05 {vdd} 3.90015e-05 {vdd} 3.90017e-05 {vdd} 3.90020e-05 {vdd})
RX12 x12_raw X12 10k
VX13 x13_raw 0 pwl(0 0 4.20000e-05 0 4.20003e-05 {0.25*vdd} 4.20005e-05 {0.5*vdd} 4.20008e-05 {0.75*vdd} 4.20010e-05 {vdd} 4.20013e-05 {vdd} 4.20015e-05 {vdd} 4.20018e-05 {vdd} 4.20020e-05 {vdd})
RX13 x13_raw X13 10k
VX14 x14_raw 0 pwl(0 0 4.50000e-05 0 4.50002e-05 {0.25*vdd} 4.50005e-05 {0.5*vdd} 4.50008e-05 {0.75*vdd} 4.50010e-05 {vdd} 4.50013e-05 {vdd} 4.50015e-05 {vdd} 4.50018e-05 {vdd} 4.50020e-05 {vdd})
RX14 x14_raw X14 10k
VX15 x15_raw 0 pwl(0 0 4.80000e-05 0 4.80002e-05 {0.25*vdd} 4.80005e-05 {0.5*vdd} 4.80007e-05 {0.75*vdd} 4.80010e-05 {vdd} 4.80013e-05 {vdd} 4.80015e-05 {vdd} 4.80018e-05 {vdd} 4.80020e-05 {vdd})
RX15 x15_raw X15 10k

* every weight written to 1 before the rows turn on, one row at a time as the column does:
* WL i high from 0.1 (i + 1) us for 80 ns, BLW high and BLWB low through a write driver's 1 kOhm;
* each 1 ns edge is drawn in four pieces and held with four more points, so that ngspice steps
* through the cell's flip in short steps (doc/notes/controller-timestep.rst)
VWL0 wl0_raw 0 pwl(0 0 1.00000e-07 0 1.00250e-07 {0.25*vdd} 1.00500e-07 {0.5*vdd} 1.00750e-07 {0.75*vdd} 1.01000e-07 {vdd} 1.01250e-07 {vdd} 1.01500e-07 {vdd} 1.01750e-07 {vdd} 1.02000e-07 {vdd} 1.80000e-07 {vdd} 1.80250e-07 {0.75*vdd} 1.80500e-07 {0.5*vdd} 1.80750e-07 {0.25*vdd} 1.81000e-07 0 1.81250e-07 0 1.81500e-07 0 1.81750e-07 0 1.82000e-07 0)
RWL0 wl0_raw WL0 2k
VWL1 wl1_raw 0 pwl(0 0 2.00000e-07 0 2.00250e-07 {0.25*vdd} 2.00500e-07 {0.5*vdd} 2.00750e-07 {0.75*vdd} 2.01000e-07 {vdd} 2.01250e-07 {vdd} 2.01500e-07 {vdd} 2.01750e-07 {vdd} 2.02000e-07 {vdd} 2.80000e-07 {vdd} 2.80250e-07 {0.75*vdd} 2.80500e-07 {0.5*vdd} 2.80750e-07 {0.25*vdd} 2.81000e-07 0 2.81250e-07 0 2.81500e-07 0 2.81750e-07 0 2.82000e-07 0)
RWL1 wl1_raw WL1 2k
VWL2 wl2_raw 0 pwl(0 0 3.00000e-07 0 3.00250e-07 {0.25*vdd} 3.00500e-07 {0.5*vdd} 3.00750e-07 {0.75*vdd} 3.01000e-07 {vdd} 3.01250e-07 {vdd} 3.01500e-07 {vdd} 3.01750e-07 {vdd} 3.02000e-07 {vdd} 3.80000e-07 {vdd} 3.80250e-07 {0.75*vdd} 3.80500e-07 {0.5*vdd} 3.80750e-07 {0.25*vdd} 3.81000e-07 0 3.81250e-07 0 3.81500e-07 0 3.81750e-07 0 3.82000e-07 0)
RWL2 wl2_raw WL2 2k
VWL3 wl3_raw 0 pwl(0 0 4.00000e-07 0 4.00250e-07 {0.25*vdd} 4.00500e-07 {0.5*vdd} 4.00750e-07 {0.75*vdd} 4.01000e-07 {vdd} 4.01250e-07 {vdd} 4.01500e-07 {vdd} 4.01750e-07 {vdd} 4.02000e-07 {vdd} 4.80000e-07 {vdd} 4.80250e-07 {0.75*vdd} 4.80500e-07 {0.5*vdd} 4.80750e-07 {0.25*vdd} 4.81000e-07 0 4.81250e-07 0 4.81500e-07 0 4.81750e-07 0 4.82000e-07 0)
RWL3 wl3_raw WL3 2k
VWL4 wl4_raw 0 pwl(0 0 5.00000e-07 0 5.00250e-07 {0.25*vdd} 5.00500e-07 {0.5*vdd} 5.00750e-07 {0.75*vdd} 5.01000e-07 {vdd} 5.01250e-07 {vdd} 5.01500e-07 {vdd} 5.01750e-07 {vdd} 5.02000e-07 {vdd} 5.80000e-07 {vdd} 5.80250e-07 {0.75*vdd} 5.80500e-07 {0.5*vdd} 5.80750e-07 {0.25*vdd} 5.81000e-07 0 5.81250e-07 0 5.81500e-07 0 5.81750e-07 0 5.82000e-07 0)
RWL4 wl4_raw WL4 2k
VWL5 wl5_raw 0 pwl(0 0 6.00000e-07 0 6.00250e-07 {0.25*vdd} 6.00500e-07 {0.5*vdd} 6.00750e-07 {0.75*vdd} 6.01000e-07 {vdd} 6.01250e-07 {vdd} 6.01500e-07 {vdd} 6.01750e-07 {vdd} 6.02000e-07 {vdd} 6.80000e-07 {vdd} 6.80250e-07 {0.75*vdd} 6.80500e-07 {0.5*vdd} 6.80750e-07 {0.25*vdd} 6.81000e-07 0 6.81250e-07 0 6.81500e-07 0 6.81750e-07 0 6.82000e-07 0)
RWL5 wl5_raw WL5 2k
VWL6 wl6_raw 0 pwl(0 0 7.00000e-07 0 7.00250e-07 {0.25*vdd} 7.00500e-07 {0.5*vdd} 7.00750e-07 {0.75*vdd} 7.01000e-07 {vdd} 7.01250e-07 {vdd} 7.01500e-07 {vdd} 7.01750e-07 {vdd} 7.02000e-07 {vdd} 7.80000e-07 {vdd} 7.80250e-07 {0.75*vdd} 7.80500e-07 {0.5*vdd} 7.80750e-07 {0.25*vdd} 7.81000e-07 0 7.81250e-07 0 7.81500e-07 0 7.81750e-07 0 7.82000e-07 0)
RWL6 wl6_raw WL6 2k
VWL7 wl7_raw 0 pwl(0 0 8.00000e-07 0 8.00250e-07 {0.25*vdd} 8.00500e-07 {0.5*vdd} 8.00750e-07 {0.75*vdd} 8.01000e-07 {vdd} 8.01250e-07 {vdd} 8.01500e-07 {vdd} 8.01750e-07 {vdd} 8.02000e-07 {vdd} 8.80000e-07 {vdd} 8.80250e-07 {0.75*vdd} 8.80500e-07 {0.5*vdd} 8.80750e-07 {0.25*vdd} 8.81000e-07 0 8.81250e-07 0 8.81500e-07 0 8.81750e-07 0 8.82000e-07 0)
RWL7 wl7_raw WL7 2k
VWL8 wl8_raw 0 pwl(0 0 9.00000e-07 0 9.00250e-07 {0.25*vdd} 9.00500e-07 {0.5*vdd} 9.00750e-07 {0.75*vdd} 9.01000e-07 {vdd} 9.01250e-07 {vdd} 9.01500e-07 {vdd} 9.01750e-07 {vdd} 9.02000e-07 {vdd} 9.80000e-07 {vdd} 9.80250e-07 {0.75*vdd} 9.80500e-07 {0.5*vdd} 9.80750e-07 {0.25*vdd} 9.81000e-07 0 9.81250e-07 0 9.81500e-07 0 9.81750e-07 0 9.82000e-07 0)
RWL8 wl8_raw WL8 2k
VWL9 wl9_raw 0 pwl(0 0 1.00000e-06 0 1.00025e-06 {0.25*vdd} 1.00050e-06 {0.5*vdd} 1.00075e-06 {0.75*vdd} 1.00100e-06 {vdd} 1.00125e-06 {vdd} 1.00150e-06 {vdd} 1.00175e-06 {vdd} 1.00200e-06 {vdd} 1.08000e-06 {vdd} 1.08025e-06 {0.75*vdd} 1.08050e-06 {0.5*vdd} 1.08075e-06 {0.25*vdd} 1.08100e-06 0 1.08125e-06 0 1.08150e-06 0 1.08175e-06 0 1.08200e-06 0)
RWL9 wl9_raw WL9 2k
VWL10 wl10_raw 0 pwl(0 0 1.10000e-06 0 1.10025e-06 {0.25*vdd} 1.10050e-06 {0.5*vdd} 1.10075e-06 {0.75*vdd} 1.10100e-06 {vdd} 1.10125e-06 {vdd} 1.10150e-06 {vdd} 1.10175e-06 {vdd} 1.10200e-06 {vdd} 1.18000e-06 {vdd} 1.18025e-06 {0.75*vdd} 1.18050e-06 {0.5*vdd} 1.18075e-06 {0.25*vdd} 1.18100e-06 0 1.18125e-06 0 1.18150e-06 0 1.18175e-06 0 1.18200e-06 0)
RWL10 wl10_raw WL10 2k
VWL11 wl11_raw 0 pwl(0 0 1.20000e-06 0 1.20025e-06 {0.25*vdd} 1.20050e-06 {0.5*vdd} 1.20075e-06 {0.75*vdd} 1.20100e-06 {vdd} 1.20125e-06 {vdd} 1.20150e-06 {vdd} 1.20175e-06 {vdd} 1.20200e-06 {vdd} 1.28000e-06 {vdd} 1.28025e-06 {0.75*vdd} 1.28050e-06 {0.5*vdd} 1.28075e-06 {0.25*vdd} 1.28100e-06 0 1.28125e-06 0 1.28150e-06 0 1.28175e-06 0 1.28200e-06 0)
RWL11 wl11_raw WL11 2k
VWL12 wl12_raw 0 pwl(0 0 1.30000e-06 0 1.30025e-06 {0.25*vdd} 1.30050e-06 {0.5*vdd} 1.30075e-06 {0.75*vdd} 1.30100e-06 {vdd} 1.30125e-06 {vdd} 1.30150e-06 {vdd} 1.30175e-06 {vdd} 1.30200e-06 {vdd} 1.38000e-06 {vdd} 1.38025e-06 {0.75*vdd} 1.38050e-06 {0.5*vdd} 1.38075e-06 {0.25*vdd} 1.38100e-06 0 1.38125e-06 0 1.38150e-06 0 1.38175e-06 0 1.38200e-06 0)
RWL12 wl12_raw WL12 2k
VWL13 wl13_raw 0 pwl(0 0 1.40000e-06 0 1.40025e-06 {0.25*vdd} 1.40050e-06 {0.5*vdd} 1.40075e-06 {0.75*vdd} 1.40100e-06 {vdd} 1.40125e-06 {vdd} 1.40150e-06 {vdd} 1.40175e-06 {vdd} 1.40200e-06 {vdd} 1.48000e-06 {vdd} 1.48025e-06 {0.75*vdd} 1.48050e-06 {0.5*vdd} 1.48075e-06 {0.25*vdd} 1.48100e-06 0 1.48125e-06 0 1.48150e-06 0 1.48175e-06 0 1.48200e-06 0)
RWL13 wl13_raw WL13 2k
VWL14 wl14_raw 0 pwl(0 0 1.50000e-06 0 1.50025e-06 {0.25*vdd} 1.50050e-06 {0.5*vdd} 1.50075e-06 {0.75*vdd} 1.50100e-06 {vdd} 1.50125e-06 {vdd} 1.50150e-06 {vdd} 1.50175e-06 {vdd} 1.50200e-06 {vdd} 1.58000e-06 {vdd} 1.58025e-06 {0.75*vdd} 1.58050e-06 {0.5*vdd} 1.58075e-06 {0.25*vdd} 1.58100e-06 0 1.58125e-06 0 1.58150e-06 0 1.58175e-06 0 1.58200e-06 0)
RWL14 wl14_raw WL14 2k
VWL15 wl15_raw 0 pwl(0 0 1.60000e-06 0 1.60025e-06 {0.25*vdd} 1.60050e-06 {0.5*vdd} 1.60075e-06 {0.75*vdd} 1.60100e-06 {vdd} 1.60125e-06 {vdd} 1.60150e-06 {vdd} 1.60175e-06 {vdd} 1.60200e-06 {vdd} 1.68000e-06 {vdd} 1.68025e-06 {0.75*vdd} 1.68050e-06 {0.5*vdd} 1.68075e-06 {0.25*vdd} 1.68100e-06 0 1.68125e-06 0 1.68150e-06 0 1.68175e-06 0 1.68200e-06 0)
RWL15 wl15_raw WL15 2k
RBLW BLW vdd 1k
RBLWB BLWB 0 1k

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
