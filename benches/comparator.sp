* comparator bench: trip step after auto-zero, delay on a 10 mV-per-clock ramp, enabled and disabled current

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* bias from the column's own generator, VRST with the integrator's 1 pF
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
XBIAS IBIAS EN ENB VBN VCN VRST vdd 0 cim_bias
XCRD VRST 0 cap_cmim w=25.82u l=25.82u
VEN en_raw 0 {vdd}
REN en_raw EN 10k
VENB enb_raw 0 0
RENB enb_raw ENB 10k

* enable and auto-zero through kit buffers, as the controller drives them
VCE cmpen_raw 0 pwl(0 0 0.2u 0 0.201u {vdd} 11.4u {vdd} 11.401u 0)
XCE CMPEN cmpen_raw vdd 0 sg13g2_buf_1
VAZ az_raw 0 pwl(0 0 0.4u 0 0.401u {vdd} 1.4u {vdd} 1.401u 0)
XAZ AZ az_raw vdd 0 sg13g2_buf_1

* hold VINT on VRST while zeroing, then above it until each ramp starts
* The source follows VRST through 10 kOhm, because the enable edge moves VRST by up to
* 20 mV and a fixed level could start a ramp below the trip point.
VLIFT lift 0 pwl(0 0 1.45u 0 1.46u 50m 3.5u 50m 3.51u 10m)
BTRACK track 0 V = v(VRST) + v(lift)
SHOLD track VINT hold 0 hold_switch
VHOLD hold 0 pwl(0 1 2u 1 2.001u 0 3u 0 3.001u 1 4u 1 4.001u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10k roff=1e13

* VINT: 4 pF discharged at 10 mV a clock from 2 us, then at 2 mV/us from 4 us
XCINT VINT 0 cap_cmim w=51.6u l=51.6u
IDIS VINT 0 pwl(0 0 2u 0 2.001u 400n 3u 400n 3.001u 0 4u 0 4.001u 8n)

XDUT VINT VRST OUT CMPEN AZ VBN VCN vddc 0 cim_comparator
XLOAD out_load OUT vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(VINT) v(VRST) v(OUT) v(vdd) i(VDDC) v(xdut.hold) v(xdut.x)
tran 1n 11.8u

* static trip point on the slow ramp, VINT less VRST when the output falls
let half = v(vdd)[0] / 2
let above = v(VINT) - v(VRST)
meas tran t_slow when v(OUT)=half fall=1 td=4u
meas tran trip_v find above at=$&t_slow
let trip_step_mv = trip_v * 1e3
echo "trip_step_mv = $&trip_step_mv"

* delay from the trip point and from VRST to the output's fall on the fast ramp
meas tran vrst_start find v(VRST) at=2u
meas tran vint_start find v(VINT) at=2u
meas tran t_trip when above=$&trip_v fall=1 td=2u
meas tran t_cross when above=0 fall=1 td=2u
meas tran t_out when v(OUT)=half fall=1 td=2u
let delay_ns = (t_out - t_trip) * 1e9
let crossing_delay_ns = (t_out - t_cross) * 1e9
let start_step_mv = (vint_start - vrst_start) * 1e3
let vrst_mv = vrst_start * 1e3
echo "delay_ns = $&delay_ns"
echo "crossing_delay_ns = $&crossing_delay_ns"
echo "start_step_mv = $&start_step_mv"
echo "vrst_mv = $&vrst_mv"

* held level's drift, scaled to the 6.5 us from the end of zeroing to the end of DISCHARGE
* It is read across the storage capacitor at two instants with VINT held 50 mV above VRST.
let held = v(xdut.x) - v(xdut.hold)
meas tran held_start find held at=1.95u
meas tran held_end find held at=3.45u
let held_drift_mv = (held_end - held_start) * 1e3 * 6.5 / 1.5
echo "held_drift_mv = $&held_drift_mv"

* supply current and output in each window
shell rm -f comparator.csv
let vdd_now = v(vdd)[0]
compose window_start values 0.05u 0.5u 1.6u 2.75u 11.6u
compose window_stop values 0.2u 1.4u 1.95u 3u 11.8u
compose window_enabled values 0 1 1 1 0
let n = 0
while n < 5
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
