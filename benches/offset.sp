* offset bench: comparator trip point after auto-zero, on a slow ramp

VDD vdd 0 {vdd}

* bias from the column's own generator, VRST with the integrator's 1 pF
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XBIAS IBIAS EN ENB VBN VCN VRST vdd 0 cim_bias
XCRD VRST 0 cap_cmim w=25.82u l=25.82u
VEN en_raw 0 {vdd}
REN en_raw EN 10k
VENB enb_raw 0 0
RENB enb_raw ENB 10k

* enable, then zero from 0.4 to 1.4 us through kit buffers
VCE cmpen_raw 0 pwl(0 0 0.2u 0 0.201u {vdd})
XCE CMPEN cmpen_raw vdd 0 sg13g2_buf_1
VAZ az_raw 0 pwl(0 0 0.4u 0 0.401u {vdd} 1.4u {vdd} 1.401u 0)
XAZ AZ az_raw vdd 0 sg13g2_buf_1

* VINT on VRST while zeroing, 12 mV above it from 1.45 us, released at 2 us
VLIFT lift 0 pwl(0 0 1.45u 0 1.46u 12m)
BTRACK track 0 V = v(VRST) + v(lift)
SHOLD track VINT hold 0 hold_switch
VHOLD hold 0 pwl(0 1 2u 1 2.001u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10k roff=1e13

* 4 pF discharged at 2 mV/us, so the output lags the trip point by well under 0.5 mV
XCINT VINT 0 cap_cmim w=51.6u l=51.6u
IDIS VINT 0 pwl(0 0 2u 0 2.001u 8n)

XDUT VINT VRST OUT CMPEN AZ VBN VCN vdd 0 cim_comparator
XLOAD out_load OUT vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(VINT) v(VRST) v(OUT) v(vdd)
tran 2n 12u

* trip point, VINT less VRST when the output falls
let half = v(vdd)[0] / 2
let above = v(VINT) - v(VRST)
meas tran t_trip when v(OUT)=half fall=1 td=2u
meas tran trip_v find above at=$&t_trip
let trip_step_mv = trip_v * 1e3
echo "trip_step_mv = $&trip_step_mv"
.endc
.end
