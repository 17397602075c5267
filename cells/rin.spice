.subckt rin ap an bp bn pd vss

* SECTION B'S INPUT
* The same unit and count as section B's Rfb, so B's gain holds at every resistor corner.
Xrinp1 ap rinp_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35 ; 8 units, 4.71 kOhm
Xrinp2 rinp_1 rinp_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinp3 rinp_2 rinp_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinp4 rinp_3 rinp_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinp5 rinp_4 rinp_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinp6 rinp_5 rinp_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinp7 rinp_6 rinp_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinp8 rinp_7 bp vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinn1 an rinn_1 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinn2 rinn_1 rinn_2 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinn3 rinn_2 rinn_3 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinn4 rinn_3 rinn_4 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinn5 rinn_4 rinn_5 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinn6 rinn_5 rinn_6 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinn7 rinn_6 rinn_7 vss sky130_fd_pr__res_high_po_1p41 l=1.35
Xrinn8 rinn_7 bn vss sky130_fd_pr__res_high_po_1p41 l=1.35

* POWER-DOWN HOLD
* Held through Rin alone, section B's v1 rose to 59 mV at ff and 85 C on the OTAs' leakage,
* so B's inputs get the same hold as the clamp gives section A's.
Xhp bp pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds bp at vss
Xhn bn pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds bn at vss

* WIRE LOADS
* Estimated until the cell is drawn.
Cwap ap vss 10f
Cwan an vss 10f
Cwbp bp vss 10f
Cwbn bn vss 10f
Cwpd pd vss 10f

.ends
