.subckt biquad_a inp inn outp outn trim0 trim1 trim2 range range_b pd pd_b ibias vdd vss

* INTEGRATORS, BIAS AND CAPACITOR BANKS
Xcore inp inn outp outn v1p v1n yp yn vlatch trim0 trim1 trim2 range_b pd pd_b ibias vdd vss core

* INPUT PROTECTION
Xclamp inp inn vlatch pd vdd vss clamp

* FEEDBACK, SECOND INTEGRATOR'S INPUT AND DAMPING, WITH THE 16 MHZ BRANCHES
Xr inp inn outp outn v1p v1n yp yn range vss rnet_a

* WIRE LOADS
Cwrange range vss 20f
.ends
