* noise bench: front end at the integration and discharge operating points

.param vsup={vdd}
.option sparse

* supplies and enables
VDD vdd 0 {vsup}
VHI hi 0 {vsup}
REN hi en 5k
RENB enb 0 5k

* bench reference
IREF vdd ibias 400n
RREF ibias 0 100meg
XWREF ibias 0 cparasitic C=50f

* all sixteen rows on by input and weight bit
RX hi xon 5k
RXB xbon 0 5k
RQ hi qon 5k
RQB qbon 0 5k

* steering at INTEGRATE, comparator enabled
VINTEG integ_drive 0 {vsup}
VDISCH disch_drive 0 0
RINTEG integ_drive integ 5k
RDISCH disch_drive disch 5k
RRSTI rsti 0 5k
RCMPEN hi cmpen 5k
RAZ az 0 5k

* VINT held inside its range, its current read through a 1 V/A transresistance
VHOLD vint_hold 0 dc 0.57 ac 1
VSENSE vint vint_hold 0
HSENSE isense 0 VSENSE 1

* port order of cim_core: BL VINT X XB Q QB IBIAS EN ENB VBN VCN VRST DISCH VDD VSS
XCORE bl vint
+ xon xon xon xon xon xon xon xon xon xon xon xon xon xon xon xon
+ xbon xbon xbon xbon xbon xbon xbon xbon xbon xbon xbon xbon xbon xbon xbon xbon
+ qon qon qon qon qon qon qon qon qon qon qon qon qon qon qon qon
+ qbon qbon qbon qbon qbon qbon qbon qbon qbon qbon qbon qbon qbon qbon qbon qbon
+ ibias en enb vbn vcn vrst disch vdd 0 cim_core
XINT bl vint integ rsti vbn vcn vrst vdd 0 cim_integrator
XCMP vint vrst cmp cmpen az vbn vcn vdd 0 cim_comparator

* kit poly resistor alone, to show that it makes noise
IRPPD 0 rppd_node dc 1u ac 1
XRPPD rppd_node 0 0 rppd w=0.5e-6 l=2e-6 b=0

* wire loads between the blocks
XWBL bl 0 cparasitic C=10f
XWVRST vrst 0 cparasitic C=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point, VINT then held 170 mV above VRST
op
let rppd_ohm = v(rppd_node) / 1u
echo "rppd_ohm = $&rppd_ohm"
let supply_v = v(hi)
set supply = "$&supply_v"
let hold_v = v(vrst) + 0.17
alter VHOLD dc=$&hold_v
op
echo "vrst_v = $&v(vrst)"
echo "vint_hold_v = $&v(vint)"
let low_v = v(vrst) - 0.02
let high_v = v(vrst) + 0.02
set balance_low = "$&low_v"
set balance_high = "$&high_v"
let integrate_na = i(vsense) * 1e9
echo "integrate_current_na = $&integrate_na"

* integrator capacitance from the held node's admittance
* The source drives VINT through VSENSE backwards, so the current reads negative.
ac lin 1 100k 100k
let c_int = -imag(i(vsense)) / (2 * pi * 100k)
echo "c_int_f = $&c_int"
destroy $curplot

* lone resistor's noise at 1 and 10 MHz
noise v(rppd_node) IRPPD dec 1 1meg 10meg
setplot previous
wrdata rppd_noise.txt onoise_spectrum
destroy all

* mirror output noise into VINT
noise v(isense) VHOLD dec 20 1 1g
setplot previous
wrdata integrate_noise.txt onoise_spectrum
destroy all

* reference into VINT, mirror parked
alter VINTEG dc=0
alter VDISCH dc=$supply
op
let discharge_na = i(vsense) * 1e9
echo "discharge_current_na = $&discharge_na"
noise v(isense) VHOLD dec 20 1 1g
setplot previous
wrdata discharge_noise.txt onoise_spectrum
destroy all

* comparator first stage, balanced by a VINT just off VRST
dc VHOLD $balance_low $balance_high 0.1m
let split = v(xcmp.x) - v(xcmp.xa)
meas dc balance_v when split=0
set balance = "$&balance_v"
alter VHOLD dc=$balance
op
let balance_mv = 1000 * (v(vint) - v(vrst))
echo "comparator_balance_mv = $&balance_mv"
noise v(xcmp.x, xcmp.xa) VHOLD dec 20 1 1g
setplot previous
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
