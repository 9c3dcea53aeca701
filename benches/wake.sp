* wake bench: EN rises with VDDL discharged, controller in transistors

.include spice/noumac_column.spice
.include build/control/cim_control.spice
.include build/bench/wake_stimulus.spice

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
save v(vdd) v(EN) v(CLK) v(xdut.rstn) v(xdut.vddl)
tran 10n 1.4u 0 20n
let half = v(vdd)[0] / 2
let vdd_now = v(vdd)[0]

* VDDL starts discharged by the header's pull-down, from the operating point with EN low
let vddl_start_mv = v(xdut.vddl)[0] * 1e3
echo "vddl_start_mv = $&vddl_start_mv"

* VDDL at the clock edge whose sampling releases the controller's reset; the same edge's
* switching current then droops VDDL through the header, printed on its own
meas tran t_en when v(EN)=half rise=1
meas tran t_release when v(xdut.rstn)=half rise=1
meas tran t_edge when v(CLK)=half rise=last from=0 to=$&t_release
meas tran vddl_edge find v(xdut.vddl) at=$&t_edge
let t_after = t_edge + 10n
meas tran vddl_dip min v(xdut.vddl) from=$&t_edge to=$&t_after
let vddl_at_release_pct = vddl_edge / vdd_now * 100
let vddl_edge_droop_mv = (vddl_edge - vddl_dip) * 1e3
let release_ns = (t_edge - t_en) * 1e9
echo "vddl_at_release_pct = $&vddl_at_release_pct"
echo "vddl_edge_droop_mv = $&vddl_edge_droop_mv"
echo "release_ns = $&release_ns"

.endc
.end
