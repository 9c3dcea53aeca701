* matching bench: two cells, reference, mirror and comparator on one bias

VDD vdd 0 {vdd}

* bench reference and enables
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XCREF IBIAS 0 cparasitic C=50f
REN vdd en 5k
RENB enb 0 5k
XBIAS IBIAS en enb VBN VCN VRST vdd 0 cim_bias

* two cells on, each bitline held at 0.6 V
RX vdd xon 5k
RXB xbon 0 5k
VBLA bla 0 0.6
VBLB blb 0 0.6
XCA bla xon xbon xon xbon VBN VCN 0 cim_branch
XCB blb xon xbon xon xbon VBN VCN 0 cim_branch

* reference steered out of a node held at 0.55 V
RDISCH vdd disch 5k
VREF refout 0 0.55
XREF refout disch VBN VCN vdd 0 cim_reference

* mirror at 1.6 uA in, output held at 0.55 V, reset open
RINTEG vdd integ 5k
RRSTI rsti 0 5k
IBL blm_source 0 1.6u
VIN blm blm_source 0
VOUT mirror_out 0 0.55
XINT blm mirror_out integ rsti VBN VCN VRST vdd 0 cim_integrator
XCW VRST 0 cparasitic C=10f

* comparator enabled, zeroed on VRST until 1 us, then on a 2 mV/us ramp from 12 mV above it
RCMPEN vdd cmpen 5k
VAZ az_raw 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
RAZ az_raw az 5k
VSTEP step 0 pwl(0 0 1.05u 0 1.06u 12m 1.5u 12m 11.5u -8m)
ESTEP cmp_in step VRST 0 1
XCMP cmp_in VRST cmp_out cmpen az VBN VCN vdd 0 cim_comparator
XLOAD cmp_load cmp_out vdd 0 sg13g2_inv_1

.control
set num_threads=1
option numdgt=10

* currents at the operating point
op
let i_cell_a_na = -i(vbla) * 1e9
let i_cell_b_na = -i(vblb) * 1e9
let i_reference_na = -i(vref) * 1e9
let mirror_ratio = i(vin) / i(vout)
let half = v(vdd) / 2
echo "i_cell_a_na = $&i_cell_a_na"
echo "i_cell_b_na = $&i_cell_b_na"
echo "i_reference_na = $&i_reference_na"
echo "mirror_ratio = $&mirror_ratio"
setplot const
let half = op1.v(vdd) / 2
setplot op1
destroy $curplot

* trip point of the comparator after zeroing, VINT less VRST when the output falls
save v(cmp_out) v(step)
tran 2n 11.5u
meas tran t_trip when v(cmp_out)=$&half fall=1 td=1.5u
meas tran trip_v find v(step) at=$&t_trip
let comparator_offset_mv = trip_v * 1e3
echo "comparator_offset_mv = $&comparator_offset_mv"
.endc
.end
