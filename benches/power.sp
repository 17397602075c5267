* power: idle supply current, trim code 3
.include $ROOT/cells/biquad.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias dc 20u

* TRANSDUCER
Iin inn inp dc 0
Cinp inp 0 10p
Cinn inn 0 10p

* TRIM CODE 3
Vtrim0 trim0_drive 0 {vdd}
Vtrim1 trim1_drive 0 {vdd}
Vtrim2 trim2_drive 0 0
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k

* NEXT STAGE
Vnext vnext 0 {0.33*vdd}
Rloadp outp vnext 10k
Rloadn outn vnext 10k
Cloadp outp 0 1p
Cloadn outn 0 1p

Xdut inp inn outp outn trim0 trim1 trim2 ibias vdd vss biquad

.control
tran 1n 2u
meas tran idle avg i(vdd) from=1u to=2u
let supply_mw = -idle*vdd*1000
echo supply_mw = $&supply_mw
.endc
.end
