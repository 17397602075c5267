.subckt bias ibias vcm vlatch bias1 bias2 pd vdd vss

* INPUT DIODE
Xd1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, 10 uA at Vdsat near 0.18 V
Xd2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit

* OTA SINKS
* The sinks' gates reach the diode through a resistor, so that pd can hold them at vss while
* the diode keeps sinking most of the reference. The resistor carries no current in operation.
Xrs ibias sinkg vss sky130_fd_pr__res_high_po_0p35 l=107 ; 107 kOhm, takes 6 uA of the reference in power-down
Xo1 bias1 sinkg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, long L for output resistance
Xo2 bias2 sinkg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, long L for output resistance
Xpo sinkg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; power-down pull-down

* COMMON-MODE AND ANTI-LATCH DIVIDER
* One chain gives vcm = 0.33 vdd and the OTAs' anti-latch bias vlatch = 0.44 vdd. The header
* is a long standard PMOS, which leaks picoamperes at ff and 85 C where a short one leaks
* tens of nanoamperes per micron.
Xph vtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; divider header
Xrt1 vtop vt vss sky130_fd_pr__res_high_po_0p69 l=60.2 ; upper leg
Xrt2 vt vlatch vss sky130_fd_pr__res_high_po_0p69 l=60.2 ; upper leg
Xrm vlatch vcm vss sky130_fd_pr__res_high_po_0p69 l=23.26 ; 0.11 vdd between vlatch and vcm
Xrb vcm vss vss sky130_fd_pr__res_high_po_0p69 l=72 ; 34.5 kOhm

* DECOUPLING
Xcd1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF, bottom plate on vss
Xcd2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF
Xcd3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF
Xcd4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF

.ends
