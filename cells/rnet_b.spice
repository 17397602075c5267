.subckt rnet_b inp inn outp outn v1p v1n yp yn range vss

* FILTER RESISTORS
* Every resistor is a series chain of rnet's unit, res_high_po 1.41 um wide and 1.35 um
* long (589 Ohm at tt, of which 278 Ohm is its two heads). Where a value falls between
* whole units it is made of the next whole number of shorter units. Each keeps its heads,
* so a shorter unit is worth more than its share of length.

* FEEDBACK
Xrfbp1 outn rfbp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35 ; 8 units, 4.71 kOhm, equal to Rin for 0 dB at every resistor corner
Xrfbp2 rfbp_1 rfbp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp3 rfbp_2 rfbp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp4 rfbp_3 rfbp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp5 rfbp_4 rfbp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp6 rfbp_5 rfbp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp7 rfbp_6 rfbp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbp8 rfbp_7 inp vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn1 outp rfbn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn2 rfbn_1 rfbn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn3 rfbn_2 rfbn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn4 rfbn_3 rfbn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn5 rfbn_4 rfbn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn6 rfbn_5 rfbn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn7 rfbn_6 rfbn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrfbn8 rfbn_7 inn vss sky130_fd_pr__res_high_po_1p41 l=1.35

* SECOND INTEGRATOR'S INPUT
Xr2p1 v1p r2p_1 vss sky130_fd_pr__res_high_po_1p41 l=1.235 ; 12 units of 1.235 um, 6.75 kOhm, long to keep R2 C2 / Q up for OTA 2's loop
Xr2p2 r2p_1 r2p_2 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p3 r2p_2 r2p_3 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p4 r2p_3 r2p_4 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p5 r2p_4 r2p_5 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p6 r2p_5 r2p_6 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p7 r2p_6 r2p_7 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p8 r2p_7 r2p_8 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p9 r2p_8 r2p_9 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p10 r2p_9 r2p_10 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p11 r2p_10 r2p_11 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2p12 r2p_11 yp vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n1 v1n r2n_1 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n2 r2n_1 r2n_2 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n3 r2n_2 r2n_3 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n4 r2n_3 r2n_4 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n5 r2n_4 r2n_5 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n6 r2n_5 r2n_6 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n7 r2n_6 r2n_7 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n8 r2n_7 r2n_8 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n9 r2n_8 r2n_9 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n10 r2n_9 r2n_10 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n11 r2n_10 r2n_11 vss sky130_fd_pr__res_high_po_1p41 l=1.235
Xr2n12 r2n_11 yn vss sky130_fd_pr__res_high_po_1p41 l=1.235

* DAMPING
Xrqp1 outn rqp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.33 ; 22 units of 1.33 um, 12.85 kOhm, Q near 1.4 with the banks
Xrqp2 rqp_1 rqp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp3 rqp_2 rqp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp4 rqp_3 rqp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp5 rqp_4 rqp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp6 rqp_5 rqp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp7 rqp_6 rqp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp8 rqp_7 rqp_8 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp9 rqp_8 rqp_9 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp10 rqp_9 rqp_10 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp11 rqp_10 rqp_11 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp12 rqp_11 rqp_12 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp13 rqp_12 rqp_13 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp14 rqp_13 rqp_14 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp15 rqp_14 rqp_15 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp16 rqp_15 rqp_16 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp17 rqp_16 rqp_17 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp18 rqp_17 rqp_18 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp19 rqp_18 rqp_19 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp20 rqp_19 rqp_20 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp21 rqp_20 rqp_21 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqp22 rqp_21 yp vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn1 outp rqn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn2 rqn_1 rqn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn3 rqn_2 rqn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn4 rqn_3 rqn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn5 rqn_4 rqn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn6 rqn_5 rqn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn7 rqn_6 rqn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn8 rqn_7 rqn_8 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn9 rqn_8 rqn_9 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn10 rqn_9 rqn_10 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn11 rqn_10 rqn_11 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn12 rqn_11 rqn_12 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn13 rqn_12 rqn_13 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn14 rqn_13 rqn_14 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn15 rqn_14 rqn_15 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn16 rqn_15 rqn_16 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn17 rqn_16 rqn_17 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn18 rqn_17 rqn_18 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn19 rqn_18 rqn_19 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn20 rqn_19 rqn_20 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn21 rqn_20 rqn_21 vss sky130_fd_pr__res_high_po_1p41 l=1.33
Xrqn22 rqn_21 yn vss sky130_fd_pr__res_high_po_1p41 l=1.33

* 16 MHZ RANGE
Xr2bp1 v1p r2bp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.32 ; 9 units of 1.32 um, 5.24 kOhm
Xr2bp2 r2bp_1 r2bp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bp3 r2bp_2 r2bp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bp4 r2bp_3 r2bp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bp5 r2bp_4 r2bp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bp6 r2bp_5 r2bp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bp7 r2bp_6 r2bp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bp8 r2bp_7 r2bp_8 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bp9 r2bp_8 r2bp vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bn1 v1n r2bn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bn2 r2bn_1 r2bn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bn3 r2bn_2 r2bn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bn4 r2bn_3 r2bn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bn5 r2bn_4 r2bn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bn6 r2bn_5 r2bn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bn7 r2bn_6 r2bn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bn8 r2bn_7 r2bn_8 vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xr2bn9 r2bn_8 r2bn vss sky130_fd_pr__res_high_po_1p41 l=1.32
Xs2rp r2bp range yp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; as in rnet
Xs2rn r2bn range yn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xrqbp1 outn rqbp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.335 ; 60 units of 1.335 um, 35.12 kOhm
Xrqbp2 rqbp_1 rqbp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp3 rqbp_2 rqbp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp4 rqbp_3 rqbp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp5 rqbp_4 rqbp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp6 rqbp_5 rqbp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp7 rqbp_6 rqbp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp8 rqbp_7 rqbp_8 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp9 rqbp_8 rqbp_9 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp10 rqbp_9 rqbp_10 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp11 rqbp_10 rqbp_11 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp12 rqbp_11 rqbp_12 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp13 rqbp_12 rqbp_13 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp14 rqbp_13 rqbp_14 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp15 rqbp_14 rqbp_15 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp16 rqbp_15 rqbp_16 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp17 rqbp_16 rqbp_17 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp18 rqbp_17 rqbp_18 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp19 rqbp_18 rqbp_19 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp20 rqbp_19 rqbp_20 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp21 rqbp_20 rqbp_21 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp22 rqbp_21 rqbp_22 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp23 rqbp_22 rqbp_23 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp24 rqbp_23 rqbp_24 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp25 rqbp_24 rqbp_25 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp26 rqbp_25 rqbp_26 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp27 rqbp_26 rqbp_27 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp28 rqbp_27 rqbp_28 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp29 rqbp_28 rqbp_29 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp30 rqbp_29 rqbp_30 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp31 rqbp_30 rqbp_31 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp32 rqbp_31 rqbp_32 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp33 rqbp_32 rqbp_33 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp34 rqbp_33 rqbp_34 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp35 rqbp_34 rqbp_35 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp36 rqbp_35 rqbp_36 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp37 rqbp_36 rqbp_37 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp38 rqbp_37 rqbp_38 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp39 rqbp_38 rqbp_39 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp40 rqbp_39 rqbp_40 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp41 rqbp_40 rqbp_41 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp42 rqbp_41 rqbp_42 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp43 rqbp_42 rqbp_43 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp44 rqbp_43 rqbp_44 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp45 rqbp_44 rqbp_45 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp46 rqbp_45 rqbp_46 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp47 rqbp_46 rqbp_47 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp48 rqbp_47 rqbp_48 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp49 rqbp_48 rqbp_49 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp50 rqbp_49 rqbp_50 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp51 rqbp_50 rqbp_51 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp52 rqbp_51 rqbp_52 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp53 rqbp_52 rqbp_53 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp54 rqbp_53 rqbp_54 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp55 rqbp_54 rqbp_55 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp56 rqbp_55 rqbp_56 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp57 rqbp_56 rqbp_57 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp58 rqbp_57 rqbp_58 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp59 rqbp_58 rqbp_59 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbp60 rqbp_59 rqbp vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn1 outp rqbn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn2 rqbn_1 rqbn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn3 rqbn_2 rqbn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn4 rqbn_3 rqbn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn5 rqbn_4 rqbn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn6 rqbn_5 rqbn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn7 rqbn_6 rqbn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn8 rqbn_7 rqbn_8 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn9 rqbn_8 rqbn_9 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn10 rqbn_9 rqbn_10 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn11 rqbn_10 rqbn_11 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn12 rqbn_11 rqbn_12 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn13 rqbn_12 rqbn_13 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn14 rqbn_13 rqbn_14 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn15 rqbn_14 rqbn_15 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn16 rqbn_15 rqbn_16 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn17 rqbn_16 rqbn_17 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn18 rqbn_17 rqbn_18 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn19 rqbn_18 rqbn_19 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn20 rqbn_19 rqbn_20 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn21 rqbn_20 rqbn_21 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn22 rqbn_21 rqbn_22 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn23 rqbn_22 rqbn_23 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn24 rqbn_23 rqbn_24 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn25 rqbn_24 rqbn_25 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn26 rqbn_25 rqbn_26 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn27 rqbn_26 rqbn_27 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn28 rqbn_27 rqbn_28 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn29 rqbn_28 rqbn_29 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn30 rqbn_29 rqbn_30 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn31 rqbn_30 rqbn_31 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn32 rqbn_31 rqbn_32 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn33 rqbn_32 rqbn_33 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn34 rqbn_33 rqbn_34 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn35 rqbn_34 rqbn_35 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn36 rqbn_35 rqbn_36 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn37 rqbn_36 rqbn_37 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn38 rqbn_37 rqbn_38 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn39 rqbn_38 rqbn_39 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn40 rqbn_39 rqbn_40 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn41 rqbn_40 rqbn_41 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn42 rqbn_41 rqbn_42 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn43 rqbn_42 rqbn_43 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn44 rqbn_43 rqbn_44 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn45 rqbn_44 rqbn_45 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn46 rqbn_45 rqbn_46 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn47 rqbn_46 rqbn_47 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn48 rqbn_47 rqbn_48 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn49 rqbn_48 rqbn_49 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn50 rqbn_49 rqbn_50 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn51 rqbn_50 rqbn_51 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn52 rqbn_51 rqbn_52 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn53 rqbn_52 rqbn_53 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn54 rqbn_53 rqbn_54 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn55 rqbn_54 rqbn_55 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn56 rqbn_55 rqbn_56 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn57 rqbn_56 rqbn_57 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn58 rqbn_57 rqbn_58 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn59 rqbn_58 rqbn_59 vss sky130_fd_pr__res_high_po_1p41 l=1.335
Xrqbn60 rqbn_59 rqbn vss sky130_fd_pr__res_high_po_1p41 l=1.335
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
