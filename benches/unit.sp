* unit branch current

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

XBIAS ibias en enb vbn vcn vrst vdd 0 cim_bias
XCRST vrst 0 cap_cmim w=51.6u l=51.6u
XCRD vrst 0 cap_cmim w=25.82u l=25.82u

* cell on, bitline held at mid-range
RX vdd xon 5k
RXB xbon 0 5k
XCX xon 0 cparasitic C=10f
VBL bl 0 0.6
XON bl xon xbon xon xbon vbn vcn 0 cim_branch

.control
set num_threads=1
save vbl#branch v(vbn) v(vcn)
op
let i_unit_na = -i(vbl) * 1e9
echo "i_unit_na = $&i_unit_na"
.endc
.end
