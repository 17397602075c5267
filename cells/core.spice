.subckt core inp inn outp outn v1p v1n yp yn vlatch trim0 trim1 trim2 range_b pd pd_b ibias vdd vss

* INTEGRATORS
Xota1 inp inn v1p v1n vcm vlatch pd pd_b ibias1 vdd vss ota
Xota2 yp yn outp outn vcm vlatch pd pd_b ibias2 vdd vss ota

* BIAS
Xbias ibias vcm vlatch ibias1 ibias2 pd vdd vss bias

* INTEGRATING CAPACITORS
Xc1 v1p v1n inp inn trim0 trim1 trim2 vss c1bank
Xc2 outp outn yp yn trim0 trim1 trim2 range_b vdd vss c2bank

* WIRE LOADS
* Estimated wiring between blocks only: each drawn leaf brings its own from its extraction.
Cwinp inp vss 50f
Cwinn inn vss 50f
Cwyp yp vss 50f
Cwyn yn vss 50f
Cwv1p v1p vss 20f
Cwv1n v1n vss 20f
Cwoutp outp vss 20f
Cwoutn outn vss 20f
Cwvcm vcm vss 20f
Cwvlatch vlatch vss 50f
Cwpd pd vss 50f
Cwpd_b pd_b vss 30f
Cwib1 ibias1 vss 20f
Cwib2 ibias2 vss 20f
Cwib ibias vss 20f
Cwt0 trim0 vss 20f
Cwt1 trim1 vss 20f
Cwt2 trim2 vss 20f
Cwrange_b range_b vss 20f
.ends
