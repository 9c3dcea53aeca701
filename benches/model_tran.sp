* Model parameters in time

VDD vdd 0 {vdd}

* bench reference and enables
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XWREF IBIAS 0 cparasitic C=50f
REN vdd en 5k
RENB enb 0 5k

* every row off, so the bitline carries the off cells' leakage alone
RXOFF xoff 0 5k
RXBOFF vdd xboff 5k

* port order of cim_core: BL VINT X XB Q QB IBIAS EN ENB VBN VCN VRST DISCH VDD VSS
XCORE bl vint
+ xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff
+ xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff
+ xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff
+ xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff
+ IBIAS en enb vbn vcn vrst disch vdd 0 cim_core

* reset released and mirror steered on at 0.5 us for 32 clocks, through kit inverters
VRSTI rsti_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
XIRST rsti rsti_n vdd 0 sg13g2_inv_1
VINTEG integ_n 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3.7u 0 3.701u {vdd})
XIINT integ integ_n vdd 0 sg13g2_inv_1
XINT bl vint integ rsti vbn vcn vrst vdd 0 cim_integrator

* reference steered onto VINT as INTEGRATE ends, as the controller does at DISCHARGE
VDISCH disch_n 0 pwl(0 {vdd} 3.7u {vdd} 3.701u 0)
XIDIS disch disch_n vdd 0 sg13g2_inv_1

* comparator on VINT, enabled and zeroed while the reset holds VINT on VRST, as the controller does
VCMPEN cmpen_n 0 0
XICMP cmpen cmpen_n vdd 0 sg13g2_inv_1
VAZ az_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
XIAZ az az_n vdd 0 sg13g2_inv_1
XCMP vint vrst cmp cmpen az vbn vcn vdd 0 cim_comparator
XLCMP cmp_load cmp vdd 0 sg13g2_inv_1

* wire loads between the blocks
XWBL bl 0 cparasitic C=10f
XWVINT vint 0 cparasitic C=10f
XWVRST vrst 0 cparasitic C=10f

* comparator zeroed on VRST, then on a 2 mV/us ramp from 7 mV above it, for its static trip point
VSTATIC static_in vrst pwl(0 0 0.5u 0 0.55u 7m 0.6u 7m 4.1u -0.2m)
XCMPS static_in vrst static_out vdd az vbn vcn vdd 0 cim_comparator
XLCMPS static_load static_out vdd 0 sg13g2_inv_1

* comparator zeroed on VRST, then on a 10 mV-per-clock ramp through VRST
VRAMP ramp_in vrst pwl(0 0 0.5u 0 0.55u 30m 1u 30m 1.6u -30m)
VRAMPEN rampen_n 0 0
XIRAMP rampen rampen_n vdd 0 sg13g2_inv_1
XCMPR ramp_in vrst ramp_out rampen az vbn vcn vdd 0 cim_comparator
XLCMPR ramp_load ramp_out vdd 0 sg13g2_inv_1

.control
set num_threads=1
option numdgt=10

* half the supply, kept in the constant plot
op
setplot const
let half = op1.v(vdd) / 2
setplot op1
destroy $curplot

save v(vdd) v(vint) v(vrst) v(integ) v(disch) v(ramp_in) v(ramp_out) v(cmp) v(static_in) v(static_out)
tran 1n 4.1u 0 5n

* static trip point after zeroing, VINT less VRST where the output crosses half the supply
let static = v(static_in) - v(vrst)
meas tran t_static when v(static_out)=half fall=1 td=0.6u
meas tran trip_v find static at=$&t_static
let comparator_offset_mv = trip_v * 1e3
echo "comparator_offset_mv = $&comparator_offset_mv"
set trip_text = "$&trip_v"

* delay from the ramp reaching the trip point to the output's fall
let ramp = v(ramp_in) - v(vrst)
meas tran t_trip when ramp=$trip_text fall=1 td=1u
meas tran t_zero when ramp=0 fall=1 td=1u
meas tran t_out when v(ramp_out)=half fall=1 td=1u
let comparator_delay_ns = (t_out - t_trip) * 1e9
let comparator_total_ns = (t_out - t_zero) * 1e9
echo "comparator_delay_ns = $&comparator_delay_ns"
echo "comparator_total_ns = $&comparator_total_ns"

* VINT and VRST at the end of integration with every row off
* Both are read 10 ns before the steering edges at 3.7 us, because VRST moves within a few ns
* of them.
meas tran t_start when v(integ)=half rise=1
meas tran t_end when v(integ)=half fall=1
let t_sample = 3.69u
meas tran vint_end find v(vint) at=$&t_sample
meas tran vrst_end find v(vrst) at=$&t_sample
let integrate_us = (t_end - t_start) * 1e6
let pedestal_mv = (vint_end - vrst_end) * 1e3
echo "integrate_us = $&integrate_us"
echo "vint_end_v = $&vint_end"
echo "vrst_end_v = $&vrst_end"
echo "pedestal_mv = $&pedestal_mv"

* comparator output at the end of integration, 8 clocks after its enable
meas tran cmp_end find v(cmp) at=$&t_sample
echo "comparator_k0_out_v = $&cmp_end"

* VRST against its level before the DISCHARGE edge, every 5 ns
* The steering edge reaches VRST through the integrator's parking followers while the reset
* is open, so the comparator's other input moves for about 100 ns after the edge.
let t_edge = 3.7u
meas tran vrst_edge find v(vrst) at=$&t_sample
shell rm -f model_vrst_kick.csv
echo "t_ns,vrst_step_v" > model_vrst_kick.csv
let step = 0
while step <= 300
  let t_kick = t_edge + step * 1n
  meas tran vrst_kick find v(vrst) at=$&t_kick
  let kick = vrst_kick - vrst_edge
  echo "$&step,$&kick" >> model_vrst_kick.csv
  let step = step + 5
end
let t_first = t_edge + 50n
meas tran cmp_first find v(cmp) at=$&t_first
echo "comparator_k0_first_sample_v = $&cmp_first"

* VRST before the comparator's enable, which moves it
meas tran vrst_before find v(vrst) at=2.85u
meas tran vint_before find v(vint) at=2.85u
let vrst_enable_step_mv = (vrst_end - vrst_before) * 1e3
let vint_enable_step_mv = (vint_end - vint_before) * 1e3
echo "vrst_enable_step_mv = $&vrst_enable_step_mv"
echo "vint_enable_step_mv = $&vint_enable_step_mv"
.endc
.end
