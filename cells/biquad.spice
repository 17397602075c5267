.subckt biquad inp inn outp outn trim0 trim1 trim2 range range_b pd ibias vdd vss

* INTEGRATORS
Xota1 inp inn v1p v1n vcm vlatch pd ibias1 vdd vss ota
Xota2 yp yn outp outn vcm vlatch pd ibias2 vdd vss ota

* BIAS
Xbias ibias vcm vlatch ibias1 ibias2 pd vdd vss bias

* INPUT PROTECTION
Xclamp inp inn vlatch pd vdd vss clamp

* INTEGRATING CAPACITORS
* Values tuned with the OTAs for a flat code 3 at 8.0 MHz, tt.
Xc1p v1n inp trim0 trim1 trim2 vss capbank cfix=4.435p
Xc1n v1p inn trim0 trim1 trim2 vss capbank cfix=4.435p

* SECOND INTEGRATING CAPACITORS
* Each C2 is two half banks, so that every code keeps its ratio in both ranges. The
* second half joins Y through an NMOS closed by range_b in the 8 MHz range. In the
* 16 MHz range a PMOS opened by range_b at 0 V holds its bottom node at vdd, so that it
* does not float on the output swing. The hold takes range_b, not range: with both pins
* high a hold closed by range would join Y to its rail through two switches, and an NMOS
* hold to vss pulled Y to 0.09 V. The PMOS source sits at vdd, so it has the full supply
* for Vsg, unlike a PMOS on Y.
Xc2ap outn yp trim0 trim1 trim2 vss capbank cfix=0.7345p
Xc2an outp yn trim0 trim1 trim2 vss capbank cfix=0.7345p
Xc2bp outn c2bp trim0 trim1 trim2 vss capbank cfix=0.7345p
Xc2bn outp c2bn trim0 trim1 trim2 vss capbank cfix=0.7345p
Xs2bp c2bp range_b yp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 152 Ohm at ss and -20 C, 0.9% of the half bank at code 7 and 8 MHz
Xs2bn c2bn range_b yn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xh2bp c2bp range_b vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; 123 Ohm at ss and -20 C, 1.5% of the half bank at code 7 and 16 MHz; l=0.35 leaks picoamperes where 0.15 leaks 10 nA/um at ff and 85 C
Xh2bn c2bn range_b vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58

* FEEDBACK AND DAMPING
Xrfbp outn inp vss sky130_fd_pr__res_high_po_1p41 l=42.2 ; 10.0 kOhm, sets 86 dBOhm
Xrfbn outp inn vss sky130_fd_pr__res_high_po_1p41 l=42.2
Xr2p v1p yp vss sky130_fd_pr__res_high_po_1p41 l=13.5 ; 3.39 kOhm
Xr2n v1n yn vss sky130_fd_pr__res_high_po_1p41 l=13.5
Xrqp outn yp vss sky130_fd_pr__res_high_po_1p41 l=26.5 ; 6.38 kOhm, Q tuned with the OTAs
Xrqn outp yn vss sky130_fd_pr__res_high_po_1p41 l=26.5

* 16 MHZ RANGE
* range at vdd puts a branch across R2 and one across Rq. Each switch sits at its Y end,
* where its source stays at vcm whatever the signal. With ideal OTAs R2 would halve with C2
* and Rq would stay. Halving C2 lowers OTA 2's feedback factor, whose excess phase then
* lowers w0 and raises Q, so R2 falls to 0.35 of its value and Rq to 0.63. Both branches
* were tuned for a flat code 3 at 16.0 MHz, tt.
Xr2bp v1p r2bp vss sky130_fd_pr__res_high_po_1p41 l=6.58 ; 1.81 kOhm with the switch at tt
Xr2bn v1n r2bn vss sky130_fd_pr__res_high_po_1p41 l=6.58
Xs2rp r2bp range yp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; 25 Ohm at ss and -20 C, 1.7% of the branch at low res
Xs2rn r2bn range yn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xrqbp outn rqbp vss sky130_fd_pr__res_high_po_1p41 l=45.2 ; 10.8 kOhm with the switch at tt
Xrqbn outp rqbn vss sky130_fd_pr__res_high_po_1p41 l=45.2
Xsqbp rqbp range yp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 152 Ohm at ss and -20 C, 1.7% of the branch at low res
Xsqbn rqbn range yn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WIRE LOADS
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
Cwib1 ibias1 vss 20f
Cwib2 ibias2 vss 20f
Cwib ibias vss 20f
Cwt0 trim0 vss 20f
Cwt1 trim1 vss 20f
Cwt2 trim2 vss 20f
Cwrange range vss 20f
Cwrange_b range_b vss 20f
Cwr2bp r2bp vss 20f
Cwr2bn r2bn vss 20f
Cwrqbp rqbp vss 20f
Cwrqbn rqbn vss 20f
Cwc2bp c2bp vss 20f
Cwc2bn c2bn vss 20f
.ends
