* VRST at the DISCHARGE edge with the comparator on it, k = 0

VDD vdd 0 {vdd}

* bench reference and enables
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XCREF IBIAS 0 cparasitic C=20f
XEB enb vdd vdd 0 sg13g2_inv_1
XEN en enb vdd 0 sg13g2_inv_1

* every row off
VOFF row_off 0 0
XXB xb row_off vdd 0 sg13g2_inv_1
XXX x xb vdd 0 sg13g2_inv_1
XQB qb row_off vdd 0 sg13g2_inv_1
XQQ q qb vdd 0 sg13g2_inv_1

* controls through kit inverters, timed as the controller times them
* The comparator is enabled 32 clocks before INTEGRATE and zeroes over the last 16 of them,
* the reset opens at 3.4 us, INTEGRATE runs 32 clocks, and INTEG falls on the DISCHARGE edge
* at 6.7 us.
VRS ctl_reset 0 pwl(0 {vdd} 3.4u {vdd} 3.401u 0 7.3u 0 7.301u {vdd})
VIG ctl_integ 0 pwl(0 0 3.5u 0 3.501u {vdd} 6.7u {vdd} 6.701u 0)
VDS ctl_disch 0 pwl(0 0 6.7u 0 6.701u {vdd} 7.3u {vdd} 7.301u 0)
VCE ctl_cmpen 0 pwl(0 0 0.2u 0 0.201u {vdd} 7.3u {vdd} 7.301u 0)
VAZ ctl_az 0 pwl(0 0 1.8u 0 1.801u {vdd} 3.4u {vdd} 3.401u 0)
XIR1 reset_n ctl_reset vdd 0 sg13g2_inv_1
XIR2 reset reset_n vdd 0 sg13g2_inv_1
XII1 integ_n ctl_integ vdd 0 sg13g2_inv_1
XII2 integ integ_n vdd 0 sg13g2_inv_1
XID1 disch_n ctl_disch vdd 0 sg13g2_inv_1
XID2 disch disch_n vdd 0 sg13g2_inv_1
XIC1 cmpen_n ctl_cmpen vdd 0 sg13g2_inv_1
XIC2 cmpen cmpen_n vdd 0 sg13g2_inv_1
XIA1 az_n ctl_az vdd 0 sg13g2_inv_1
XIA2 az az_n vdd 0 sg13g2_inv_1

* drawn core, integrator and comparator as in the front end
XCORE BL VINT x x x x x x x x x x x x x x x x
+ xb xb xb xb xb xb xb xb xb xb xb xb xb xb xb xb
+ q q q q q q q q q q q q q q q q
+ qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb
+ IBIAS en enb VBN VCN VRST disch vdd 0 cim_core
XINT BL VINT integ reset VBN VCN VRST vdd 0 cim_integrator
XCMP VINT VRST CMP cmpen az VBN VCN vdd 0 cim_comparator
XWBL BL 0 cparasitic C=10f
XWVINT VINT 0 cparasitic C=10f
XWVRST VRST 0 cparasitic C=10f

* load the comparator with the synchronizer's input
XSYNC sync_in CMP vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(VRST) v(VINT) v(CMP) v(disch)
tran 1n 7.4u

* VRST's departure within 200 ns of the DISCHARGE edge
let half = v(vdd)[0] / 2
meas tran t_edge when v(disch)=half rise=1
let t_before = t_edge - 10n
let t_after = t_edge + 200n
meas tran vrst_before find v(VRST) at=$&t_before
meas tran vint_before find v(VINT) at=$&t_before
meas tran vrst_low min v(VRST) from=$&t_edge to=$&t_after
meas tran vrst_high max v(VRST) from=$&t_edge to=$&t_after
let vrst_dip_mv = (vrst_before - vrst_low) * 1e3
let vrst_rise_mv = (vrst_high - vrst_before) * 1e3
let vrst_move_mv = vrst_dip_mv
if vrst_rise_mv > vrst_move_mv
  let vrst_move_mv = vrst_rise_mv
end
let vint_above_mv = (vint_before - vrst_before) * 1e3
let vrst_level_mv = vrst_before * 1e3
echo "vrst_level_mv = $&vrst_level_mv"
echo "vint_above_vrst_mv = $&vint_above_mv"
echo "vrst_dip_mv = $&vrst_dip_mv"
echo "vrst_rise_mv = $&vrst_rise_mv"
echo "vrst_move_mv = $&vrst_move_mv"

* VRST's drift from the end of zeroing to the DISCHARGE edge
meas tran vrst_enable find v(VRST) at=3.39u
let vrst_enable_mv = (vrst_before - vrst_enable) * 1e3
echo "vrst_zeroed_drift_mv = $&vrst_enable_mv"
.endc
.end
