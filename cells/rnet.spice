.subckt rnet inp inn outp outn v1p v1n yp yn range vss

* FILTER RESISTORS
* Every resistor is a series chain of one unit, res_high_po 1.41 x 1.35 um: 588 Ohm at tt,
* of which 220 Ohm is its head. The unit was chosen so that Rfb is 17 units within 0.1% of
* 10.0 kOhm. R2, Rq and the range branches are whole units, so the first bank and the Rq
* branch's count were set for a flat code 3 in both ranges. The layout interdigitates the
* P and N units of each resistor in one array with dummies at the ends.

* FEEDBACK: 10.0 kOhm per side sets 86 dBOhm
Xrfbp1 outn rfbp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35 ; 17 units, 10.0 kOhm
Xrfbp2 rfbp_1 rfbp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp3 rfbp_2 rfbp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp4 rfbp_3 rfbp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp5 rfbp_4 rfbp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp6 rfbp_5 rfbp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp7 rfbp_6 rfbp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp8 rfbp_7 rfbp_8 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp9 rfbp_8 rfbp_9 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp10 rfbp_9 rfbp_10 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp11 rfbp_10 rfbp_11 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp12 rfbp_11 rfbp_12 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp13 rfbp_12 rfbp_13 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp14 rfbp_13 rfbp_14 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp15 rfbp_14 rfbp_15 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp16 rfbp_15 rfbp_16 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp17 rfbp_16 inp vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn1 outp rfbn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn2 rfbn_1 rfbn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn3 rfbn_2 rfbn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn4 rfbn_3 rfbn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn5 rfbn_4 rfbn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn6 rfbn_5 rfbn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn7 rfbn_6 rfbn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn8 rfbn_7 rfbn_8 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn9 rfbn_8 rfbn_9 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn10 rfbn_9 rfbn_10 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn11 rfbn_10 rfbn_11 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn12 rfbn_11 rfbn_12 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn13 rfbn_12 rfbn_13 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn14 rfbn_13 rfbn_14 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn15 rfbn_14 rfbn_15 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn16 rfbn_15 rfbn_16 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn17 rfbn_16 inn vss sky130_fd_pr__res_high_po_1p41 l=1.35

* SECOND INTEGRATOR'S INPUT
Xr2p1 v1p r2p_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35 ; 6 units, 3.53 kOhm
Xr2p2 r2p_1 r2p_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2p3 r2p_2 r2p_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2p4 r2p_3 r2p_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2p5 r2p_4 r2p_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2p6 r2p_5 yp vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2n1 v1n r2n_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2n2 r2n_1 r2n_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2n3 r2n_2 r2n_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2n4 r2n_3 r2n_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2n5 r2n_4 r2n_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2n6 r2n_5 yn vss sky130_fd_pr__res_high_po_1p41 l=1.35

* DAMPING
Xrqp1 outn rqp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35 ; 11 units, 6.47 kOhm, Q set with the banks
Xrqp2 rqp_1 rqp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqp3 rqp_2 rqp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqp4 rqp_3 rqp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqp5 rqp_4 rqp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqp6 rqp_5 rqp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqp7 rqp_6 rqp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqp8 rqp_7 rqp_8 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqp9 rqp_8 rqp_9 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqp10 rqp_9 rqp_10 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqp11 rqp_10 yp vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn1 outp rqn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn2 rqn_1 rqn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn3 rqn_2 rqn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn4 rqn_3 rqn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn5 rqn_4 rqn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn6 rqn_5 rqn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn7 rqn_6 rqn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn8 rqn_7 rqn_8 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn9 rqn_8 rqn_9 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn10 rqn_9 rqn_10 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqn11 rqn_10 yn vss sky130_fd_pr__res_high_po_1p41 l=1.35

* 16 MHZ RANGE
* range at vdd puts a branch across R2 and one across Rq. Each switch sits at its Y end,
* where its source stays at vcm whatever the signal. Halving C2 lowers OTA 2's feedback
* factor, whose excess phase then lowers w0 and raises Q, so R2 falls to a third of its
* value, not a half, and Rq to 0.61.
Xr2bp1 v1p r2bp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35 ; 3 units, 1.76 kOhm
Xr2bp2 r2bp_1 r2bp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2bp3 r2bp_2 r2bp vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2bn1 v1n r2bn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2bn2 r2bn_1 r2bn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xr2bn3 r2bn_2 r2bn vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xs2rp r2bp range yp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; 25 Ohm at ss and -20 C, 1.7% of the branch at low res
Xs2rn r2bn range yn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xrqbp1 outn rqbp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35 ; 17 units, 10.0 kOhm
Xrqbp2 rqbp_1 rqbp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp3 rqbp_2 rqbp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp4 rqbp_3 rqbp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp5 rqbp_4 rqbp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp6 rqbp_5 rqbp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp7 rqbp_6 rqbp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp8 rqbp_7 rqbp_8 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp9 rqbp_8 rqbp_9 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp10 rqbp_9 rqbp_10 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp11 rqbp_10 rqbp_11 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp12 rqbp_11 rqbp_12 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp13 rqbp_12 rqbp_13 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp14 rqbp_13 rqbp_14 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp15 rqbp_14 rqbp_15 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp16 rqbp_15 rqbp_16 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbp17 rqbp_16 rqbp vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn1 outp rqbn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn2 rqbn_1 rqbn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn3 rqbn_2 rqbn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn4 rqbn_3 rqbn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn5 rqbn_4 rqbn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn6 rqbn_5 rqbn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn7 rqbn_6 rqbn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn8 rqbn_7 rqbn_8 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn9 rqbn_8 rqbn_9 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn10 rqbn_9 rqbn_10 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn11 rqbn_10 rqbn_11 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn12 rqbn_11 rqbn_12 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn13 rqbn_12 rqbn_13 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn14 rqbn_13 rqbn_14 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn15 rqbn_14 rqbn_15 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn16 rqbn_15 rqbn_16 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrqbn17 rqbn_16 rqbn vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xsqbp rqbp range yp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 152 Ohm at ss and -20 C, 1.8% of the branch at low res
Xsqbn rqbn range yn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends
