* Model parameters at DC

VDD vdd 0 {vdd}

* bench reference and enables
IREF vdd IBIAS 400n
RREF IBIAS 0 100meg
REN vdd en 5k
RENB enb 0 5k

* row 0 on by its input and weight bit, rows 1 to 15 off by both
VON ondrive 0 {vdd}
VONB onbdrive 0 0
RX0 ondrive xon 5k
RXB0 onbdrive xbon 5k
RQ0 ondrive qon 5k
RQB0 onbdrive qbon 5k
RXOFF xoff 0 5k
RXBOFF vdd xboff 5k

* bitline of the core held by the probe, reference onto VINT
VBL bl 0 dc 0.6 ac 0
VDISCH disch 0 0

* port order of cim_core: BL VINT X XB Q QB IBIAS EN ENB VBN VCN VRST DISCH VDD VSS
XCORE bl vint
+ xon xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff
+ xbon xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff
+ qon xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff xoff
+ qbon xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff xboff
+ IBIAS en enb vbn vcn vrst disch vdd 0 cim_core

* mirror fed by a bench current, integrator steered onto VINT, reset open
VINTEG integ 0 {vdd}
VRSTI rsti 0 0
IBL blm_source 0 1.6u
VIN blm blm_source 0
XINT blm vint integ rsti vbn vcn vrst vdd 0 cim_integrator

* current of a decade a volt for the mirror's low end, 0.1 fA while the other sweeps run
VDECADE decade 0 -3
BLOW blm_source 0 I = 1e-13 * pow(10, v(decade))

* comparator input and wire loads on VINT, as in the front end
XCMP vint vrst cmp_out 0 0 vbn vcn vdd 0 cim_comparator
XWBL blm 0 cparasitic C=10f
XWVINT vint 0 cparasitic C=10f
XWVRST vrst 0 cparasitic C=10f

* VINT held by the probe
VVINT vint 0 dc 0.55 ac 0

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
set appendwrite

* bias point
op
setplot const
let supply = op1.v(vdd)
setplot op1
let vrst_v = v(vrst)
let vbn_v = v(vbn)
let vcn_v = v(vcn)
echo "vrst_v = $&vrst_v"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
destroy $curplot

* bitline current with row 0 on, then with every row off
* A 10 mV step resolves Rout from the DC current alone, because each point of the sweep
* starts from the last and its slope agrees with .ac to 0.1% where the curve is smooth.
shell rm -f model_row_on.txt model_rows_off.txt
dc VBL 0.2 $&supply 0.01
let current = -i(vbl)
wrdata model_row_on.txt current
destroy $curplot
alter VON dc=0
alter VONB dc=$&supply
dc VBL 0.2 $&supply 0.01
let current = -i(vbl)
wrdata model_rows_off.txt current
destroy $curplot
alter VON dc=$&supply
alter VONB dc=0
alter VBL dc=0.6

* mirror input voltage and output current against the input current, at each VINT
shell rm -f model_mirror.txt
dc IBL 0 4u 0.1u VVINT 0.34 0.82 0.08
let vint = v(vint)
let input = i(vin)
let bitline = v(blm)
let output = i(vvint)
wrdata model_mirror.txt vint input bitline output
destroy $curplot

* low end of the mirror's input, a decade a volt, for the off cells' leakage at k = 0
shell rm -f model_mirror_low.txt
alter VVINT dc=0.5
alter IBL dc=0
dc VDECADE -2 5.5 0.25
let vint = v(vint)
let input = i(vin)
let bitline = v(blm)
let output = i(vvint)
wrdata model_mirror_low.txt vint input bitline output
destroy $curplot
alter VDECADE dc=-3

* VINT capacitance at 1 MHz, mirror steered on at 1.6 uA
alter IBL dc=1.6u
alter VVINT ac=1
shell rm -f model_capacitance.csv
echo "vint_v,c_f" > model_capacitance.csv
foreach level 0.30 0.57 0.84
  alter VVINT dc=$level
  ac lin 1 1meg 1meg
  let c_vint = -imag(i(vvint)) / (2 * pi * 1e6)
  echo "$level,$&c_vint" >> model_capacitance.csv
  destroy $curplot
end
alter VVINT ac=0

* reference current out of VINT, mirror parked
alter IBL dc=0
alter VINTEG dc=0
alter VDISCH dc=$&supply
shell rm -f model_reference.txt
dc VVINT 0.3 0.84 0.02
let current = -i(vvint)
wrdata model_reference.txt current
.endc
.end
