* mirror, integrator and reference steering on the drawn core

VDD vdd 0 {vdd}

* column slice on the drawn core: bias, 16 branches and reference from cim_core, then the integrator
.subckt slice ctl_integ ctl_disch ctl_reset cell_on VINT BL VBN VCN VRST vdd
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XCREF IBIAS 0 cparasitic C=20f
XEB enb vdd vdd 0 sg13g2_inv_1
XEN en enb vdd 0 sg13g2_inv_1

* drive X and Q of every row from cell_on
XXB xb cell_on vdd 0 sg13g2_inv_1
XXX x xb vdd 0 sg13g2_inv_1
XQB qb cell_on vdd 0 sg13g2_inv_1
XQQ q qb vdd 0 sg13g2_inv_1

* buffer the controls as the isolation gates would
XII1 integ_n ctl_integ vdd 0 sg13g2_inv_1
XII2 integ integ_n vdd 0 sg13g2_inv_1
XID1 disch_n ctl_disch vdd 0 sg13g2_inv_1
XID2 disch disch_n vdd 0 sg13g2_inv_1
XIR1 reset_n ctl_reset vdd 0 sg13g2_inv_1
XIR2 reset reset_n vdd 0 sg13g2_inv_1

XCORE BL VINT x x x x x x x x x x x x x x x x
+ xb xb xb xb xb xb xb xb xb xb xb xb xb xb xb xb
+ q q q q q q q q q q q q q q q q
+ qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb qb
+ IBIAS en enb VBN VCN VRST disch vdd 0 cim_core
XINT BL VINT integ reset VBN VCN VRST vdd 0 cim_integrator

* wire loads between the blocks, as in the front end
XWBL BL 0 cparasitic C=10f
XWVINT VINT 0 cparasitic C=10f
XWVRST VRST 0 cparasitic C=10f

* load VINT with a comparator input gate
XCMP vdd VINT vdd vdd sg13_lv_pmos w=2u l=1u
XCVW VINT 0 cparasitic C=10f
.ends

* mirror rig with a bench current out of BL and the output held at 0.55 V
.subckt mirror_rig VBN VCN VRST vdd ibl=3.2u
XR1 integ 0 vdd 0 sg13g2_inv_1
XR2 reset vdd vdd 0 sg13g2_inv_1
XINT BL out integ reset VBN VCN VRST vdd 0 cim_integrator

* read the input and output currents
VIN BL bl_src 0
IBL bl_src 0 {ibl}
RBL bl_src 0 100meg
XCBL BL 0 cparasitic C=50f
VOUT out 0 0.55
.ends

* run k = 16 and k = 0 through one sequence, each discharged for as long as it needs
* At k = 0 INTEG falls on the DISCHARGE edge, as the controller drives it.
VON16 on16 0 {vdd}
VON0 on0 0 0
VI16 ci16 0 pwl(0 0 1.1u 0 1.101u {vdd} 4.3u {vdd} 4.301u 0)
VI0 ci0 0 pwl(0 0 1.1u 0 1.101u {vdd} 4.6u {vdd} 4.601u 0)
VD16 cd16 0 pwl(0 0 4.6u 0 4.601u {vdd} 8.1u {vdd} 8.101u 0)
VD0 cd0 0 pwl(0 0 4.6u 0 4.601u {vdd} 4.9u {vdd} 4.901u 0)
VR16 cr16 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0 8.4u 0 8.401u {vdd})
VR0 cr0 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0 5.2u 0 5.201u {vdd})
XK16 ci16 cd16 cr16 on16 vint16 bl16 vbn16 vcn16 vrst16 vdd slice
XK0 ci0 cd0 cr0 on0 vint0 bl0 vbn0 vcn0 vrst0 vdd slice

* start the operating point near the bias levels, with KLU
* Gmin and source stepping both fail on the two extracted cores with the sparse solver, and the
* transient operating point that ngspice falls back on leaves the bias still waking.
.option klu
.nodeset v(vbn16)=0.285 v(vcn16)=0.37 v(vrst16)=0.4 v(vint16)=0.4 v(bl16)=0.58
.nodeset v(vbn0)=0.285 v(vcn0)=0.37 v(vrst0)=0.4 v(vint0)=0.4 v(bl0)=0.9

* bias three mirror rigs at 0.2, 1.6 and 3.2 uA
IREFM vdd ibiasm 400n
RREFM ibiasm 0 100meg
XCREFM ibiasm 0 cparasitic C=20f
XENBM enbm vdd vdd 0 sg13g2_inv_1
XENM enm enbm vdd 0 sg13g2_inv_1
XBIASM ibiasm enm enbm vbnm vcnm vrstm vdd 0 cim_bias
XM32 vbnm vcnm vrstm vdd mirror_rig ibl=3.2u
XM16 vbnm vcnm vrstm vdd mirror_rig ibl=1.6u
XM02 vbnm vcnm vrstm vdd mirror_rig ibl=0.2u
.control
set num_threads=1

* Nets inside the core go by the extracted netlist's names, where xref/gate_int is xref_gate_int.
save v(vdd) v(bl16) v(xk16.xint.park) v(xk16.xcore.xref_park) v(xk16.xcore.xref_sum) v(vint16) v(vint0) v(vcn16) v(vbn16) v(vrst16) v(vrst0) v(xk16.xint.gate_int) v(xk16.xint.gate_park) v(xk16.xcore.xref_gate_int) v(xk16.xcore.xref_gate_park) v(xk0.xint.gate_int) v(xk0.xcore.xref_gate_int) v(xk16.xint.reset_gate) v(xk0.xint.reset_gate) i(v.xm32.vin) i(v.xm32.vout) i(v.xm16.vin) i(v.xm16.vout) i(v.xm02.vin) i(v.xm02.vout)
tran 1n 9.4u 0 5n

* sample VINT around each steering and reset edge, timed by the switch's own gate
* Closing the reset is left out, because it sets VINT to VRST rather than disturbing it.
shell rm -f steps.csv
let half = v(vdd)[0] / 2
let vcn_half = v(vcn16)[0] / 2
foreach k 16 0
  meas tran t_reset_off when v(xk{$k}.xint.reset_gate)=half fall=1
  meas tran t_integ_on when v(xk{$k}.xint.gate_int)=half fall=1
  meas tran t_integ_off when v(xk{$k}.xint.gate_int)=half rise=1
  meas tran t_disch_on when v(xk{$k}.xcore.xref_gate_int)=vcn_half rise=1
  meas tran t_disch_off when v(xk{$k}.xcore.xref_gate_int)=vcn_half fall=1
  compose edge_time values $&t_reset_off $&t_integ_on $&t_integ_off $&t_disch_on $&t_disch_off
  let wave = v(vint{$k})
  let n = 0
  while n < 5
    let edge = n + 1
    let t_edge = edge_time[n]
    let t_b1 = t_edge - 40n
    let t_b2 = t_edge - 10n
    let t_a1 = t_edge + 15n
    let t_a2 = t_edge + 45n
    meas tran b1 find wave at=$&t_b1
    meas tran b2 find wave at=$&t_b2
    meas tran a1 find wave at=$&t_a1
    meas tran a2 find wave at=$&t_a2
    echo "$k $&edge $&t_edge $&t_b1 $&b1 $&t_b2 $&b2 $&t_a1 $&a1 $&t_a2 $&a2" >> steps.csv
    let n = n + 1
  end
end

* report the bias levels
meas tran vrst_k16 find v(vrst16) at=1.0u
meas tran vbn_k16 find v(vbn16) at=1.0u
meas tran vcn_k16 find v(vcn16) at=1.0u
let vrst_mv = vrst_k16 * 1e3
let vbn_mv = vbn_k16 * 1e3
let vcn_mv = vcn_k16 * 1e3
echo "vrst_mv = $&vrst_mv"
echo "vbn_mv = $&vbn_mv"
echo "vcn_mv = $&vcn_mv"

* VRST's departure after the DISCHARGE edge of k = 0
* The comparator already reads crossed there, and a kick on VRST would turn it back.
meas tran t_edge0 when v(xk0.xcore.xref_gate_int)=vcn_half rise=1
let t_before = t_edge0 - 10n
let t_after = t_edge0 + 200n
meas tran vrst_before find v(vrst0) at=$&t_before
meas tran vrst_low min v(vrst0) from=$&t_edge0 to=$&t_after
meas tran vrst_high max v(vrst0) from=$&t_edge0 to=$&t_after
let vrst_kick_mv = (vrst_before - vrst_low) * 1e3
if (vrst_high - vrst_before) * 1e3 > vrst_kick_mv
  let vrst_kick_mv = (vrst_high - vrst_before) * 1e3
end
echo "vrst_kick_mv = $&vrst_kick_mv"

* report the bitline, the parked nodes and the reference sum node at full scale
meas tran bl_full find v(bl16) at=2.6u
let bl_k16_mv = bl_full * 1e3
echo "bl_k16_mv = $&bl_k16_mv"
meas tran park_ref find v(xk16.xcore.xref_park) at=2.6u
meas tran park_int find v(xk16.xint.park) at=6.6u
meas tran sum_ref find v(xk16.xcore.xref_sum) at=6.6u
let park_reference_mv = park_ref * 1e3
let park_mirror_mv = park_int * 1e3
let sum_reference_mv = sum_ref * 1e3
echo "park_reference_mv = $&park_reference_mv"
echo "park_mirror_mv = $&park_mirror_mv"
echo "sum_reference_mv = $&sum_reference_mv"

* read VINT at the end of integration
meas tran vend16 find v(vint16) at=4.5u
meas tran vend0 find v(vint0) at=4.5u
let vint_end_k16_mv = vend16 * 1e3
let vint_end_k0_mv = vend0 * 1e3
let swing_k16_mv = (vend16 - vend0) * 1e3
echo "vint_end_k16_mv = $&vint_end_k16_mv"
echo "vint_end_k0_mv = $&vint_end_k0_mv"
echo "swing_k16_mv = $&swing_k16_mv"

* time the discharge to the VRST crossing in codes of 100 ns
meas tran tcross16 when v(vint16)=v(vrst16) fall=1 td=4.61u
let discharge_codes_k16 = (tcross16 - 4.6u) / 100n
echo "discharge_codes_k16 = $&discharge_codes_k16"

* check reset settling after the k = 16 discharge
meas tran vint_r3 find v(vint16) at=8.7u
meas tran vrst_r3 find v(vrst16) at=8.7u
meas tran vint_r10 find v(vint16) at=9.4u
meas tran vrst_r10 find v(vrst16) at=9.4u
let reset_error_3clk_mv = (vint_r3 - vrst_r3) * 1e3
let reset_error_10clk_mv = (vint_r10 - vrst_r10) * 1e3
echo "reset_error_3clk_mv = $&reset_error_3clk_mv"
echo "reset_error_10clk_mv = $&reset_error_10clk_mv"

* mirror currents in and out at three bitline currents
shell rm -f mirror.csv
foreach rig 02 16 32
  meas tran current_in avg i(v.xm{$rig}.vin) from=1u to=1.8u
  meas tran current_out avg i(v.xm{$rig}.vout) from=1u to=1.8u
  let current = $rig * 0.1u
  echo "$&current $&current_in $&current_out" >> mirror.csv
end

* measure the break-before-make gaps
meas tran tpo when v(xk16.xint.gate_park)=half rise=1
meas tran tio when v(xk16.xint.gate_int)=half fall=1
meas tran tif when v(xk16.xint.gate_int)=half rise=1
meas tran tpf when v(xk16.xint.gate_park)=half fall=1
let gap_integ_on_ns = (tio - tpo) * 1e9
let gap_integ_off_ns = (tpf - tif) * 1e9
echo "gap_integ_on_ns = $&gap_integ_on_ns"
echo "gap_integ_off_ns = $&gap_integ_off_ns"
meas tran tdpo when v(xk16.xcore.xref_gate_park)=vcn_half fall=1
meas tran tdio when v(xk16.xcore.xref_gate_int)=vcn_half rise=1
meas tran tdif when v(xk16.xcore.xref_gate_int)=vcn_half fall=1
meas tran tdpf when v(xk16.xcore.xref_gate_park)=vcn_half rise=1
let gap_disch_on_ns = (tdio - tdpo) * 1e9
let gap_disch_off_ns = (tdpf - tdif) * 1e9
echo "gap_disch_on_ns = $&gap_disch_on_ns"
echo "gap_disch_off_ns = $&gap_disch_off_ns"
.endc
.end
