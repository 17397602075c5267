* ota in the form of a flat extraction
.subckt ota inp inn outp outn vcm ibias vdd vss
X0 gp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.9 pd=13.6 as=1.9 ps=13.6 w=6.5 l=2.5
X1 gn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.9 pd=13.6 as=1.9 ps=13.6 w=6.5 l=2.5
X2 vss cmfb gp vss sky130_fd_pr__nfet_01v8_lvt ad=1.9 pd=13.6 as=1.9 ps=13.6 w=6.5 l=2.5
X3 vss cmfb gn vss sky130_fd_pr__nfet_01v8_lvt ad=1.9 pd=13.6 as=1.9 ps=13.6 w=6.5 l=2.5
X4 cmfb cmref vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X5 cmfb cms ctail ctail sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1
X6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.9 pd=13.6 as=1.9 ps=13.6 w=6.5 l=2.5
X7 cmfb cmz vss sky130_fd_pr__res_high_po_0p35 l=2.8
C0 gp vss 12.3f
C5 cmfb vss 1.1f
C6 cmfb gp 0.4f
.ends
