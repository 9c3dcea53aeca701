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
VX0 x0_raw 0 pwl(0 0 3.000e-06 0 3.0010e-06 {vdd})
RX0 x0_raw X0 10k
VX1 x1_raw 0 pwl(0 0 6.000e-06 0 6.0010e-06 {vdd})
RX1 x1_raw X1 10k
VX2 x2_raw 0 pwl(0 0 9.000e-06 0 9.0010e-06 {vdd})
RX2 x2_raw X2 10k
VX3 x3_raw 0 pwl(0 0 1.200e-05 0 1.2001e-05 {vdd})
RX3 x3_raw X3 10k
VX4 x4_raw 0 pwl(0 0 1.500e-05 0 1.5001e-05 {vdd})
RX4 x4_raw X4 10k
VX5 x5_raw 0 pwl(0 0 1.800e-05 0 1.8001e-05 {vdd})
RX5 x5_raw X5 10k
VX6 x6_raw 0 pwl(0 0 2.100e-05 0 2.1001e-05 {vdd})
RX6 x6_raw X6 10k
VX7 x7_raw 0 pwl(0 0 2.400e-05 0 2.4001e-05 {vdd})
RX7 x7_raw X7 10k
VX8 x8_raw 0 pwl(0 0 2.700e-05 0 2.7001e-05 {vdd})
RX8 x8_raw X8 10k
VX9 x9_raw 0 pwl(0 0 3.000e-05 0 3.0001e-05 {vdd})
RX9 x9_raw X9 10k
VX10 x10_raw 0 pwl(0 0 3.300e-05 0 3.3001e-05 {vdd})
RX10 x10_raw X10 10k
VX11 x11_raw 0 pwl(0 0 3.600e-05 0 3.6001e-05 {vdd})
RX11 x11_raw X11 10k
VX12 x12_raw 0 pwl(0 0 3.900e-05 0 3.9001e-05 {vdd})
RX12 x12_raw X12 10k
VX13 x13_raw 0 pwl(0 0 4.200e-05 0 4.2001e-05 {vdd})
RX13 x13_raw X13 10k
VX14 x14_raw 0 pwl(0 0 4.500e-05 0 4.5001e-05 {vdd})
RX14 x14_raw X14 10k
VX15 x15_raw 0 pwl(0 0 4.800e-05 0 4.8001e-05 {vdd})
RX15 x15_raw X15 10k

* every weight written to 1 before the rows turn on: wordlines high for the first 0.5 us,
* BLW high, BLWB low
VWL wl_raw 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
RWL0 WL0 wl_raw 10k
RWL1 WL1 wl_raw 10k
RWL2 WL2 wl_raw 10k
RWL3 WL3 wl_raw 10k
RWL4 WL4 wl_raw 10k
RWL5 WL5 wl_raw 10k
RWL6 WL6 wl_raw 10k
RWL7 WL7 wl_raw 10k
RWL8 WL8 wl_raw 10k
RWL9 WL9 wl_raw 10k
RWL10 WL10 wl_raw 10k
RWL11 WL11 wl_raw 10k
RWL12 WL12 wl_raw 10k
RWL13 WL13 wl_raw 10k
RWL14 WL14 wl_raw 10k
RWL15 WL15 wl_raw 10k
RBLW BLW vdd 10k
RBLWB BLWB 0 10k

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
save i(VBL) v(VBN)
tran 10n 51u 0 50n
shell rm -f dnl.csv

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
