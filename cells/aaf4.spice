.subckt aaf4 inp inn outp outn trim0 trim1 trim2 range range_b pd pd_b ibias_a ibias_b vdd vss

* SECTION A, LOW Q
Xa inp inn aoutp aoutn trim0 trim1 trim2 range range_b pd pd_b ibias_a vdd vss biquad_a

* SECTION B'S INPUT RESISTORS AND HOLD
Xrin aoutp aoutn binp binn pd vss rin

* SECTION B, HIGH Q
Xb binp binn outp outn trim0 trim1 trim2 range range_b pd pd_b ibias_b vdd vss biquad_b

* WIRE LOADS
* Estimated wiring between the sections, which run side by side.
Cwaoutp aoutp vss 30f
Cwaoutn aoutn vss 30f
Cwbinp binp vss 20f
Cwbinn binn vss 20f
Cwtrim0 trim0 vss 40f
Cwtrim1 trim1 vss 40f
Cwtrim2 trim2 vss 40f
Cwrange range vss 40f
Cwrange_b range_b vss 40f
Cwpd pd vss 40f
Cwpd_b pd_b vss 40f
.ends
