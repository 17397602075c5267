* rnet_mismatch: both Rfb chains of the resistor network at DC
Vss vss 0 0
Vrange range 0 0
Vinp inp 0 {0.33*vdd}
Vinn inn 0 {0.33*vdd}

* The other ports float, so the only DC path from each output is its Rfb chain.
Ip 0 outn 10u
In 0 outp 10u
Xdut inp inn outp outn v1p v1n yp yn range vss rnet

.control
op
let rp = (v(outn) - v(inp)) / 10u
let rn = (v(outp) - v(inn)) / 10u
let rfb_mismatch_pct = 100 * (rp - rn) / ((rp + rn) / 2)
let rfb_kohm = (rp + rn) / 2000
echo rfb_mismatch_pct = $&rfb_mismatch_pct
echo rfb_kohm = $&rfb_kohm
.endc
.end
