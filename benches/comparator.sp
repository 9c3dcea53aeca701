* comparator bench: delay on a 10 mV-per-clock ramp, enabled and disabled current

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* bias from the column's own generator, VRST with the integrator's 0.5 pF
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XBIAS IBIAS EN ENB VBN VCN VRST vdd 0 cim_bias
XCRD VRST 0 cap_cmim w=18.26u l=18.26u
VEN en_raw 0 {vdd}
REN en_raw EN 10k
VENB enb_raw 0 0
RENB enb_raw ENB 10k

* enable through a kit buffer, 8 clocks before the ramp, off again after the crossing
VCE cmpen_raw 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.9u {vdd} 1.901u 0)
XCE CMPEN cmpen_raw vdd 0 sg13g2_buf_1

* hold VINT 50 mV above VRST until the ramp starts
* The source follows VRST through 10 kOhm, because the enable edge moves VRST by up to
* 20 mV and a fixed start level could begin the ramp below the trip point.
BTRACK track 0 V = v(VRST) + 50m
SHOLD track VINT hold 0 hold_switch
VHOLD hold 0 pwl(0 1 1u 1 1.001u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10k roff=1e13

* VINT: 4 pF discharged by the 400 nA reference from 1 us, 10 mV a clock
XCINT VINT 0 cap_cmim w=51.6u l=51.6u
IDIS VINT 0 pwl(0 0 1u 0 1.001u 400n)

XDUT VINT VRST OUT CMPEN VBN VCN vddc 0 cim_comparator
XLOAD out_load OUT vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(VINT) v(VRST) v(OUT) v(vdd) i(VDDC)
tran 1n 2.2u

* delay from the crossing to the output's fall
meas tran vrst_start find v(VRST) at=1u
meas tran vint_start find v(VINT) at=1u
meas tran t_cross when v(VINT)=v(VRST) fall=1 td=1u
let half = v(vdd)[0] / 2
meas tran t_out when v(OUT)=half fall=1 td=1u
meas tran vint_trip find v(VINT) at=$&t_out
meas tran vrst_trip find v(VRST) at=$&t_out
let delay_ns = (t_out - t_cross) * 1e9
let start_step_mv = (vint_start - vrst_start) * 1e3
let trip_offset_mv = (vint_trip - vrst_trip) * 1e3
let vrst_mv = vrst_start * 1e3
echo "delay_ns = $&delay_ns"
echo "start_step_mv = $&start_step_mv"
echo "trip_offset_mv = $&trip_offset_mv"
echo "vrst_mv = $&vrst_mv"

* supply current and output in each window
shell rm -f comparator.csv
let vdd_now = v(vdd)[0]
compose window_start values 0.05u 0.5u 1.65u 2.05u
compose window_stop values 0.2u 1u 1.9u 2.2u
compose window_enabled values 0 1 1 0
let n = 0
while n < 4
  let from = window_start[n]
  let to = window_stop[n]
  let enabled = window_enabled[n]
  meas tran window_current avg i(VDDC) from=$&from to=$&to
  meas tran window_low min v(OUT) from=$&from to=$&to
  meas tran window_high max v(OUT) from=$&from to=$&to
  let supply = -window_current
  echo "$&enabled $&supply $&window_low $&window_high $&vdd_now" >> comparator.csv
  let n = n + 1
end
.endc
.end
