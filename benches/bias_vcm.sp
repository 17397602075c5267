* bias_vcm: common-mode and anti-latch levels of the bias cell alone
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Ibias vdd ibias 20u

* Sinks held in saturation, vcm loaded by a small capacitor only
Vb1 bias1 vdd 0
Vb2 bias2 vdd 0
Cvcm vcm 0 100f
Xdut ibias vcm vlatch bias1 bias2 pd vdd vss bias

.control
op
let vcm_error = 100*(v(vcm)/v(vdd) - 0.33)/0.33
let latch_ratio = v(vlatch)/v(vdd)
echo vcm_error_pct = $&vcm_error
echo vlatch_ratio = $&latch_ratio
.endc
.end
