* VBN step bench: all 16 cells switched on at once, no clock

.include spice/noumac_front.spice

VDD vdd 0 {vdd}

* bench reference
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XWREF IBIAS 0 cparasitic C=50f

* enable and the SETTLE phase's controls, each through a kit inverter
VHI hi 0 {vdd}
VLO lo 0 0
XIEN ENB hi vdd 0 sg13g2_inv_1
XIENB EN ENB vdd 0 sg13g2_inv_1
XIINT INTEG hi vdd 0 sg13g2_inv_1
XIRST RSTI lo vdd 0 sg13g2_inv_1
XIDIS DISCH hi vdd 0 sg13g2_inv_1
XICMP CMPEN hi vdd 0 sg13g2_inv_1
XIAZ AZ hi vdd 0 sg13g2_inv_1

* every weight written to 1 at 0.1 us, all rows at once
VWD wd_raw 0 {vdd}
RWD wd_raw WD 2k
VWL wl_raw 0 pwl(0 0 0.1u 0 0.101u {vdd} 0.18u {vdd} 0.181u 0)
RWL wl_raw WL 2k
XWWL WL 0 cparasitic C=20f

* all rows on at 10 us, once the bias has woken, through the input drivers' 2 kOhm
VX x_raw 0 pwl(0 0 10u 0 10.001u {vdd})
RX0 x_raw X0 2k
RX1 x_raw X1 2k
RX2 x_raw X2 2k
RX3 x_raw X3 2k
RX4 x_raw X4 2k
RX5 x_raw X5 2k
RX6 x_raw X6 2k
RX7 x_raw X7 2k
RX8 x_raw X8 2k
RX9 x_raw X9 2k
RX10 x_raw X10 2k
RX11 x_raw X11 2k
RX12 x_raw X12 2k
RX13 x_raw X13 2k
RX14 x_raw X14 2k
RX15 x_raw X15 2k

XFRONT X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL
+ WD IBIAS EN ENB INTEG RSTI DISCH CMPEN AZ CMP vdd vdd 0 noumac_front

.control
set num_threads=1

* operating point by a transient ramp of the sources, as the column benches take it; gmin and
* source stepping failed on the unwritten weights at ss_cold. The bias then wakes as after EN,
* so the rows switch on only at 10 us.
optran 0 0 0 1n 200n 0
save v(xfront.vbn) v(xfront.vcn) v(xfront.q0) v(xfront.q15)
tran 5n 19u 0 20n

* weights written
meas tran q0 find v(xfront.q0) at=9.9u
meas tran q15 find v(xfront.q15) at=9.9u
let q_min_v = min(q0, q15)
echo "q_min_v = $&q_min_v"

* dip, overshoot and settling against the final value
meas tran vbn_before find v(xfront.vbn) at=9.99u
meas tran vbn_final find v(xfront.vbn) at=19u
meas tran vbn_low min v(xfront.vbn) from=10u to=19u
meas tran vbn_high max v(xfront.vbn) from=10u to=19u
let dip_mv = (vbn_final - vbn_low) * 1e3
let overshoot_mv = (vbn_high - vbn_final) * 1e3
let shift_mv = (vbn_final - vbn_before) * 1e3
echo "vbn_dip_mv = $&dip_mv"
echo "vbn_overshoot_mv = $&overshoot_mv"
let overshoot_pct = overshoot_mv / dip_mv * 100
echo "vbn_overshoot_pct = $&overshoot_pct"
echo "vbn_shift_mv = $&shift_mv"
let outside = time * (time gt 10u) * (abs(v(xfront.vbn) - vbn_final) gt 0.2m)
let settle_clocks = (vecmax(outside) - 10u) / 100n
echo "vbn_settle_clocks = $&settle_clocks"
.endc
.end
