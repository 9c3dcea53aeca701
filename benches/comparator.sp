* comparator bench: delay on a 10 mV-per-clock ramp, idle and enabled current

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* bias from the column's own generator
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XBIAS IBIAS EN ENB VBN VCN VRST vdd 0 cim_bias
VEN en_raw 0 {vdd}
REN en_raw EN 10k
VENB enb_raw 0 0
RENB enb_raw ENB 10k

* enable through a kit buffer, high from 0.5 us
VCE cmpen_raw 0 pwl(0 0 0.5u 0 0.501u {vdd})
XCE CMPEN cmpen_raw vdd 0 sg13g2_buf_1

* VINT: 4 pF discharged by the 400 nA reference from 1 us, 10 mV a clock
XCINT VINT 0 cap_cmim w=51.6u l=51.6u
IDIS VINT 0 pwl(0 0 1u 0 1.001u 400n)
.ic v(VINT)=0.45

XDUT VINT VRST OUT CMPEN VBN VCN vddc 0 cim_comparator
XLOAD out_load OUT vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(VINT) v(VRST) v(OUT) v(vdd) i(VDDC)
tran 1n 2u
meas tran i_idle avg i(VDDC) from=0.3u to=0.5u
meas tran i_on avg i(VDDC) from=0.9u to=1u
meas tran t_cross when v(VINT)=v(VRST) fall=1
let half = v(vdd)[0] / 2
meas tran t_out when v(OUT)=half fall=1
meas tran vint_trip find v(VINT) at=$&t_out
meas tran vrst_trip find v(VRST) at=$&t_out
let delay_ns = (t_out - t_cross) * 1e9
let idle_na = -i_idle * 1e9
let enabled_ua = -i_on * 1e6
let trip_offset_mv = (vint_trip - vrst_trip) * 1e3
echo "delay_ns = $&delay_ns"
echo "idle_na = $&idle_na"
echo "enabled_ua = $&enabled_ua"
echo "trip_offset_mv = $&trip_offset_mv"
.endc
.end
