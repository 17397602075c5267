.subckt rnet_a inp inn outp outn v1p v1n yp yn range vss

* FILTER RESISTORS
* Every resistor is a series chain of rnet's unit, res_high_po 1.41 um wide and 1.35 um
* long (589 Ohm at tt, of which 278 Ohm is its two heads). Where a value falls between
* whole units it is made of the next whole number of shorter units. Each keeps its heads,
* so a shorter unit is worth more than its share of length.

* FEEDBACK
Xrfbp1 outn rfbp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35 ; 17 units, 10.01 kOhm, sets the chain's 86 dBOhm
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
Xr2p1 v1p r2p_1 vss sky130_fd_pr__res_high_po_1p41 l=1.1 ; 7 units of 1.1 um, 3.72 kOhm
Xr2p2 r2p_1 r2p_2 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2p3 r2p_2 r2p_3 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2p4 r2p_3 r2p_4 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2p5 r2p_4 r2p_5 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2p6 r2p_5 r2p_6 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2p7 r2p_6 yp vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2n1 v1n r2n_1 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2n2 r2n_1 r2n_2 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2n3 r2n_2 r2n_3 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2n4 r2n_3 r2n_4 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2n5 r2n_4 r2n_5 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2n6 r2n_5 r2n_6 vss sky130_fd_pr__res_high_po_1p41 l=1.1
Xr2n7 r2n_6 yn vss sky130_fd_pr__res_high_po_1p41 l=1.1

* DAMPING
Xrqp1 outn rqp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.305 ; 8 units of 1.305 um, 4.63 kOhm, Q near 0.5 with the banks
Xrqp2 rqp_1 rqp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqp3 rqp_2 rqp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqp4 rqp_3 rqp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqp5 rqp_4 rqp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqp6 rqp_5 rqp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqp7 rqp_6 rqp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqp8 rqp_7 yp vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqn1 outp rqn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqn2 rqn_1 rqn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqn3 rqn_2 rqn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqn4 rqn_3 rqn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqn5 rqn_4 rqn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqn6 rqn_5 rqn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqn7 rqn_6 rqn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.305
Xrqn8 rqn_7 yn vss sky130_fd_pr__res_high_po_1p41 l=1.305

* 16 MHZ RANGE
Xr2bp1 v1p r2bp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.285 ; 4 units of 1.285 um, 2.30 kOhm
Xr2bp2 r2bp_1 r2bp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.285
Xr2bp3 r2bp_2 r2bp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.285
Xr2bp4 r2bp_3 r2bp vss sky130_fd_pr__res_high_po_1p41 l=1.285
Xr2bn1 v1n r2bn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.285
Xr2bn2 r2bn_1 r2bn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.285
Xr2bn3 r2bn_2 r2bn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.285
Xr2bn4 r2bn_3 r2bn vss sky130_fd_pr__res_high_po_1p41 l=1.285
Xs2rp r2bp range yp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; as in rnet
Xs2rn r2bn range yn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xrqbp1 outn rqbp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.255 ; 20 units of 1.255 um, 11.34 kOhm
Xrqbp2 rqbp_1 rqbp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp3 rqbp_2 rqbp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp4 rqbp_3 rqbp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp5 rqbp_4 rqbp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp6 rqbp_5 rqbp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp7 rqbp_6 rqbp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp8 rqbp_7 rqbp_8 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp9 rqbp_8 rqbp_9 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp10 rqbp_9 rqbp_10 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp11 rqbp_10 rqbp_11 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp12 rqbp_11 rqbp_12 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp13 rqbp_12 rqbp_13 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp14 rqbp_13 rqbp_14 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp15 rqbp_14 rqbp_15 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp16 rqbp_15 rqbp_16 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp17 rqbp_16 rqbp_17 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp18 rqbp_17 rqbp_18 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp19 rqbp_18 rqbp_19 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbp20 rqbp_19 rqbp vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn1 outp rqbn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn2 rqbn_1 rqbn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn3 rqbn_2 rqbn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn4 rqbn_3 rqbn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn5 rqbn_4 rqbn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn6 rqbn_5 rqbn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn7 rqbn_6 rqbn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn8 rqbn_7 rqbn_8 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn9 rqbn_8 rqbn_9 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn10 rqbn_9 rqbn_10 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn11 rqbn_10 rqbn_11 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn12 rqbn_11 rqbn_12 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn13 rqbn_12 rqbn_13 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn14 rqbn_13 rqbn_14 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn15 rqbn_14 rqbn_15 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn16 rqbn_15 rqbn_16 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn17 rqbn_16 rqbn_17 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn18 rqbn_17 rqbn_18 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn19 rqbn_18 rqbn_19 vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xrqbn20 rqbn_19 rqbn vss sky130_fd_pr__res_high_po_1p41 l=1.255
Xsqbp rqbp range yp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as in rnet
Xsqbn rqbn range yn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WIRE LOADS
* Estimated until the cell is drawn: the routes from the array to its ports.
Cwinp inp vss 10f
Cwinn inn vss 10f
Cwoutp outp vss 10f
Cwoutn outn vss 10f
Cwv1p v1p vss 10f
Cwv1n v1n vss 10f
Cwyp yp vss 10f
Cwyn yn vss 10f
Cwrange range vss 5f

.ends
