.subckt clamp inp inn vcatch pd vdd vss

* DIFFERENTIAL CLAMP
* Diode-connected LVT NMOS units, one set each way. A transmit burst is differential, so it
* flows from one input to the other here instead of through the rails.
Xup1 inp inp inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit, conducts when inp is above inn
Xup2 inp inp inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit
Xup3 inp inp inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit
Xup4 inp inp inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit
Xdn1 inn inn inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit, conducts when inn is above inp
Xdn2 inn inn inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit
Xdn3 inn inn inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit
Xdn4 inn inn inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit

* COMMON-MODE CATCH
* When a burst drives the first integrator's outputs low together, C1 pulls both inputs
* down after them. An LVT NMOS from vdd with its gate at 0.44 vdd catches each input above
* vss. In operation it sits 0.11 vdd under its gate, far below threshold, and its length
* keeps the leakage at ff and 85 C near 6 nA.
Xkp1 vdd vcatch inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit
Xkp2 vdd vcatch inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit
Xkn1 vdd vcatch inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit
Xkn2 vdd vcatch inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit

* RAIL BACKSTOP
* For common-mode current only. These small diodes would drop about 0.9 V at 1 mA.
* rs_int is set to zero, as the kit's own ESD diode wrappers do, because the default of
* 600 pOhm leaves a node that ngspice solves with hundreds of nA of false current.
Xbpp inp vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8 rs_int=0 ; 2 x 2 um, p+ in the vdd well
Xbpn inn vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8 rs_int=0
Xbnp vss inp sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8 rs_int=0 ; 2 x 2 um, n+ in the substrate
Xbnn vss inn sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8 rs_int=0

* POWER-DOWN HOLD
* Standard devices, which leak about 50 pA/um at ff and 85 C when open
Xhp inp pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds inp at vss
Xhn inn pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds inn at vss

.ends
