.subckt biquad inp inn outp outn trim0 trim1 trim2 range pd ibias vdd vss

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
Xc2p outn yp trim0 trim1 trim2 vss capbank cfix=1.469p
Xc2n outp yn trim0 trim1 trim2 vss capbank cfix=1.469p

* FEEDBACK AND DAMPING
Xrfbp outn inp vss sky130_fd_pr__res_high_po_1p41 l=42.2 ; 10.0 kOhm, sets 86 dBOhm
Xrfbn outp inn vss sky130_fd_pr__res_high_po_1p41 l=42.2
Xr2p v1p yp vss sky130_fd_pr__res_high_po_1p41 l=13.5 ; 3.39 kOhm
Xr2n v1n yn vss sky130_fd_pr__res_high_po_1p41 l=13.5
Xrqp outn yp vss sky130_fd_pr__res_high_po_1p41 l=26.5 ; 6.38 kOhm, Q tuned with the OTAs
Xrqn outp yn vss sky130_fd_pr__res_high_po_1p41 l=26.5

* 16 MHZ RANGE
* range at vdd puts a branch across R2 and one across Rq. Each switch sits at its Y end,
* where the source stays at vcm whatever the signal. The OTAs' excess phase grows with the
* cutoff and the branches lower OTA 2's feedback factor, so R2 falls to an eighth and Rq to
* under a third, not the quarter and half of ideal OTAs. Both were tuned for a flat code 3
* at 16.0 MHz, tt.
Xr2fp v1p r2fp vss sky130_fd_pr__res_high_po_5p73 l=7.4 ; 0.49 kOhm, wide so the heads stay a small share
Xr2fn v1n r2fn vss sky130_fd_pr__res_high_po_5p73 l=7.4
Xs2fp r2fp range yp vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58 ; 7.5 Ohm at ss and -20 C, 1.8% of the branch at low res
Xs2fn r2fn range yn vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
Xrqfp outn rqfp vss sky130_fd_pr__res_high_po_1p41 l=7.48 ; 2.0 kOhm, Q tuned with the OTAs
Xrqfn outp rqfn vss sky130_fd_pr__res_high_po_1p41 l=7.48
Xsqfp rqfp range yp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 31 Ohm at ss and -20 C, 1.9% of the branch at low res
Xsqfn rqfn range yn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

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
Cwr2fp r2fp vss 20f
Cwr2fn r2fn vss 20f
Cwrqfp rqfp vss 20f
Cwrqfn rqfn vss 20f
.ends
