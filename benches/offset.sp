* offset: one OTA with its CMFB in a unity loop
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {0.33*vdd}
Vlatch vlatch 0 {0.44*vdd}
Vpd pd 0 0
Vpd_b pd_b 0 {vdd}
Ibias ibias 0 10u

* Each output feeds the opposite input, so the differential output is the input offset.
Xdut inp inn outp outn vcm vlatch pd pd_b ibias vdd vss ota
Rfbp outp inn 1
Rfbn outn inp 1
Rloadp outp vcm 10k
Rloadn outn vcm 10k

.control
op
let ota_mv = 1000*(v(outp) - v(outn))
let cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo ota_mv = $&ota_mv
echo output_cm_error_mv = $&cm_mv
.endc
.end
