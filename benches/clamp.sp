* clamp: input capacitance and leakage of the input clamp alone
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0

* Antiphase drive with 10 mV across the clamp, for the differential capacitance and leakage
Vdmp dmp 0 dc {0.33*vdd+0.005} ac 0.5
Vdmn dmn 0 dc {0.33*vdd-0.005} ac -0.5
Vcatch vcatch 0 {0.44*vdd}
Xdm dmp dmn vcatch pd vdd vss clamp

* In-phase drive at vcm, for the common-mode capacitance
Vcmp cmp 0 dc {0.33*vdd} ac 1
Vcmn cmn 0 dc {0.33*vdd} ac 1
Xcm cmp cmn vcatch pd vdd vss clamp

.control
op
let across_na = 1e9*(i(vdmn) - i(vdmp))/2
let input_na = -1e9*i(vdmp)
echo leak_na = $&across_na
echo input_leak_na = $&input_na
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let dm_ff = 1e15*imag(-i(vdmp))/(0.5*omega)
let cm_ff = 1e15*imag(-i(vcmp))/omega
echo cap_dm_ff = $&dm_ff
echo cap_cm_ff = $&cm_ff
.endc
.end
