.subckt bias ibias vcm bias1 bias2 vdd vss

* INPUT DIODE
Xd1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, 10 uA at Vdsat near 0.18 V
Xd2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit

* OTA SINKS
Xo1 bias1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, long L for output resistance
Xo2 bias2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, long L for output resistance

* COMMON-MODE DIVIDER
* The top leg is two segments against one at the bottom, and their lengths differ slightly so that
* body and head resistance together give 0.33 of vdd rather than a third.
Xrt1 vdd vt vss sky130_fd_pr__res_high_po_0p69 l=73.107 ; 35.0 kOhm, 17 uA total at tt
Xrt2 vt vcm vss sky130_fd_pr__res_high_po_0p69 l=73.107 ; 35.0 kOhm
Xrb vcm vss vss sky130_fd_pr__res_high_po_0p69 l=72 ; 34.5 kOhm

* DECOUPLING
Xcd1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF, bottom plate on vss
Xcd2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF
Xcd3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF
Xcd4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF

.ends
