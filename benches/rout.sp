* unit branch output resistance and bias figures

.param vsup={vdd}

* supplies and enables
VDD vdd 0 {vsup}
REN vdd en 5k
XCEN en 0 cparasitic C=20f
RENB enb 0 5k
XCENB enb 0 cparasitic C=20f

* bench reference
IB 0 ibias 400n
RB ibias 0 100Meg
XCB ibias 0 cparasitic C=50f

VSENSE vdd vdd_bias 0
XBIAS ibias en enb vbn vcn vrst vdd_bias 0 cim_bias

* integrator held in reset, 4 pF, with its 1 pF on VRST
XCRST vrst 0 cap_cmim w=51.6u l=51.6u
XCRD vrst 0 cap_cmim w=25.82u l=25.82u

* cell on, bitline held
RX vdd xon 5k
RXB xbon 0 5k
VBL bl 0 dc 0.35 ac 0
XON bl xon xbon xon xbon vbn vcn 0 cim_branch
XCX xon 0 cparasitic C=10f

* cell off by its weight bit, bitline at the top of its range
RQB vdd qboff 5k
VOFF bloff 0 0.9
XOFF bloff xon xbon 0 qboff vbn vcn 0 cim_branch

* VRST output resistance probe
IRST 0 vrst dc 0 ac 0

* standby copy: EN low, reference off
VDDS vdds 0 {vsup}
RENS ens 0 5k
RENBS vdds enbs 5k
RBS ibiass 0 100Meg
VSENSES vdds vdd_standby 0
XBIASS ibiass ens enbs vbns vcns vrsts vdd_standby 0 cim_bias
XCRSTS vrsts 0 cap_cmim w=51.6u l=51.6u
XCRDS vrsts 0 cap_cmim w=25.82u l=25.82u

* wake copy: EN and the reference rise at 1 us
VDDW vddw 0 {vsup}
VENW enw_drive 0 pulse(0 {vsup} 1u 1n 1n 1 2)
RENW enw_drive enw 5k
VENBW enbw_drive 0 pulse({vsup} 0 1u 1n 1n 1 2)
RENBW enbw_drive enbw 5k
IBW 0 ibiasw pulse(0 400n 1u 1n 1n 1 2)
RBW ibiasw 0 100Meg
XBIASW ibiasw enw enbw vbnw vcnw vrstw vddw 0 cim_bias
XCRSTW vrstw 0 cap_cmim w=51.6u l=51.6u
XCRDW vrstw 0 cap_cmim w=25.82u l=25.82u
XLOADW vbnw vcnw vpark refload
VPARK vpark 0 0.55

* start-up copy: VDD ramps with EN tied high and the reference on
VDDU vddu 0 pwl(0 0 5u {vsup})
RENU vddu enu 5k
RENBU enbu 0 5k
IBU 0 ibiasu 400n
RBU ibiasu 0 100Meg
XBIASU ibiasu enu enbu vbnu vcnu vrstu vddu 0 cim_bias
XCRSTU vrstu 0 cap_cmim w=51.6u l=51.6u
XCRDU vrstu 0 cap_cmim w=25.82u l=25.82u

* reference array stand-in: 16 units of 4 M1 units and 4 cascode units in series
.subckt refunit vbn vcn drain
XT1 drain vcn m1 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XB1 m1 vcn c1 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XT2 c1 vcn m2 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XB2 m2 vcn c2 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XT3 c2 vcn m3 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XB3 m3 vcn c3 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XT4 c3 vcn m4 0 sg13_lv_nmos w=10u l=1u ng=1 m=1
XB4 m4 vcn s 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XS1 s vbn s1 0 sg13_lv_nmos w=0.6u l=10u ng=1 m=1
XS2 s1 vbn s2 0 sg13_lv_nmos w=0.6u l=10u ng=1 m=1
XS3 s2 vbn s3 0 sg13_lv_nmos w=0.6u l=10u ng=1 m=1
XS4 s3 vbn 0 0 sg13_lv_nmos w=0.6u l=10u ng=1 m=1
.ends
.subckt refload vbn vcn drain
XU1 vbn vcn drain refunit
XU2 vbn vcn drain refunit
XU3 vbn vcn drain refunit
XU4 vbn vcn drain refunit
XU5 vbn vcn drain refunit
XU6 vbn vcn drain refunit
XU7 vbn vcn drain refunit
XU8 vbn vcn drain refunit
XU9 vbn vcn drain refunit
XU10 vbn vcn drain refunit
XU11 vbn vcn drain refunit
XU12 vbn vcn drain refunit
XU13 vbn vcn drain refunit
XU14 vbn vcn drain refunit
XU15 vbn vcn drain refunit
XU16 vbn vcn drain refunit
XCW vbn 0 cparasitic C=100f
XCC vcn 0 cparasitic C=100f
.ends

.control
set num_threads=1
save v(vbn) v(vcn) v(vrst) v(xon.source_drain) vbl#branch voff#branch vsense#branch vsenses#branch
+ v(vbns) v(vcns) v(vrsts) v(vbnw) v(vcnw) v(vrstw) v(vbnu) v(vcnu) v(vrstu)

* bias point with the bitline at 0.35 V
op
echo "vbn_v = $&v(vbn)"
echo "vcn_v = $&v(vcn)"
echo "vrst_v = $&v(vrst)"
echo "vds1_v = $&v(xon.source_drain)"
let i_off_na = -i(voff) * 1e9
echo "i_off_na = $&i_off_na"
set vbn_op = "$&v(vbn)"
set vcn_op = "$&v(vcn)"
set vrst_op = "$&v(vrst)"

* local Rout at each bitline point
alter VBL ac=1
echo "vbl_v,rout_ohm" > rout.csv
foreach point 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
  alter VBL dc=$point
  ac lin 1 1 1
  let rout = 1 / real(-i(vbl))
  echo "$point,$&rout" >> rout.csv
  destroy $curplot
end
alter VBL ac=0
alter VBL dc=0.35

* VRST output resistance
alter IRST ac=1
ac lin 1 1 1
let rvrst_kohm = real(v(vrst)) / 1e3
echo "vrst_rout_kohm = $&rvrst_kohm"
destroy $curplot
alter IRST ac=0

* supply, standby, wake and start-up
tran 10n 20u
meas tran idd_bias_a avg i(vsense) from=15u to=20u
meas tran idd_standby_a avg i(vsenses) from=15u to=20u
let idd_bias_ua = idd_bias_a * 1e6
let idd_standby_na = idd_standby_a * 1e9
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_bias_standby_na = $&idd_standby_na"
meas tran vbn_standby find v(vbns) at=20u
meas tran vcn_standby find v(vcns) at=20u
meas tran vrst_standby find v(vrsts) at=20u
let standby_max_mv = max(max(abs(vbn_standby), abs(vcn_standby)), abs(vrst_standby)) * 1e3
echo "standby_bias_max_mv = $&standby_max_mv"

* settle after EN to 0.05 % of the running value
let vrst_out = time * (abs(v(vrstw) - $vrst_op) gt (0.0005 * $vrst_op))
let wake_vrst_us = (vecmax(vrst_out) - 1u) * 1e6
echo "wake_vrst_us = $&wake_vrst_us"
let vbn_out = time * (abs(v(vbnw) - $vbn_op) gt (0.0005 * $vbn_op))
let wake_vbn_us = (vecmax(vbn_out) - 1u) * 1e6
echo "wake_vbn_us = $&wake_vbn_us"
let vcn_out = time * (abs(v(vcnw) - $vcn_op) gt (0.0005 * $vcn_op))
let wake_vcn_us = (vecmax(vcn_out) - 1u) * 1e6
echo "wake_vcn_us = $&wake_vcn_us"
let wake_bias_us = max(max(wake_vrst_us, wake_vbn_us), wake_vcn_us)
echo "wake_bias_us = $&wake_bias_us"

* start-up from a VDD ramp ends on the running point
meas tran vbn_up find v(vbnu) at=20u
meas tran vcn_up find v(vcnu) at=20u
meas tran vrst_up find v(vrstu) at=20u
let startup_error_mv = max(max(abs(vbn_up - $vbn_op), abs(vcn_up - $vcn_op)), abs(vrst_up - $vrst_op)) * 1e3
echo "startup_error_mv = $&startup_error_mv"
.endc
.end
