* Unit branch output resistance on the drawn core

.param vsup={vdd}

* supplies and enables
VDD vdd 0 {vsup}
REN vdd en 5k
RENB enb 0 5k

* bench reference
IB 0 ibias 400n
RB ibias 0 100Meg

* row 0 on by its input and weight bit, rows 1 to 15 off by both
VON ondrive 0 {vsup}
VONB onbdrive 0 0
RX0 ondrive xon 5k
RXB0 onbdrive xbon 5k
RQ0 ondrive qon 5k
RQB0 onbdrive qbon 5k
RXOFF xoff 0 5k
RXBOFF vdd xboff 5k

* reference parked, integrator held in reset, 4 pF
RDISCH disch 0 5k
VINT vint 0 0.55
XCRST vrst 0 cap_cmim w=51.6u l=51.6u
XCRD vrst 0 cap_cmim w=25.82u l=25.82u

* bitline held by the probe
VBL bl 0 dc 0.35 ac 0

* port order of cim_core: BL VINT X XB Q QB IBIAS EN ENB VBN VCN VRST DISCH VDD VSS
XCORE bl vint
+ xon xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff
+ xbon xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff
+ qon xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff
+ qbon xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff
+ ibias en enb vbn vcn vrst disch vdd 0 cim_core

.control
set num_threads=1
save v(vdd) v(vbn) v(vcn) v(vrst) vbl#branch

* bias point with the bitline at 0.35 V
op
echo "vbn_v = $&v(vbn)"
echo "vcn_v = $&v(vcn)"
echo "vrst_v = $&v(vrst)"
let i_bl_na = -i(vbl) * 1e9
echo "i_bl_na = $&i_bl_na"
let supply_v = v(vdd)
set supply = "$&supply_v"

* bitline conductance at each point with row 0 on, then with row 0 off like the others
alter VBL ac=1
echo "vbl_v,g_row_on_s,g_rows_off_s" > rout_core.csv
foreach point 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
  alter VBL dc=$point
  alter VON dc=$supply
  alter VONB dc=0
  ac lin 1 1 1
  let g_on = real(-i(vbl))
  set g_on_text = "$&g_on"
  destroy $curplot
  alter VON dc=0
  alter VONB dc=$supply
  ac lin 1 1 1
  let g_off = real(-i(vbl))
  echo "$point,$g_on_text,$&g_off" >> rout_core.csv
  destroy $curplot
end
.endc
.end
