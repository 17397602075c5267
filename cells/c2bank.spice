.subckt c2bank outp outn yp yn trim0 trim1 trim2 range_b vdd vss

* SECOND INTEGRATOR'S CAPACITORS
* Each side is two half banks of 17 equal MIM units: ten fixed, and 1, 2 and 4 switched by
* trim0 to trim2, so that every code keeps its ratio in both ranges. Code 3 of a half gives
* 0.948 pF, the value of the parameterised half bank that this cell replaces. A unit is
* 72.9 fF: 2.0 fF/um^2 over its side plus 0.15 um. Bottom plates and trim switches face Y.
* The layout draws all four half banks in one common-centroid array.
*
* The second half joins Y through an NMOS closed by range_b in the 8 MHz range. In the
* 16 MHz range a PMOS opened by range_b at 0 V holds its bottom node at vdd, so that it
* does not float on the output swing. The hold takes range_b, not range: with both pins
* high a hold closed by range would join Y to its rail through two switches, and an NMOS
* hold to vss pulled Y to 0.09 V. The PMOS source sits at vdd, so it has the full supply
* for Vsg, unlike a PMOS on Y.

* P SIDE, FIRST HALF: from the negative output to Y+
Xfap1 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89 ; 72.9 fF unit, side from 72.9 fF at 2.0 fF/um^2 less the edge term
Xfap2 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfap3 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfap4 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfap5 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfap6 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfap7 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfap8 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfap9 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfap10 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuap0 outn map0 sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89 ; LSB, 10% of the fixed part
Xuap1a outn map1a sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuap1b outn map1b sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuap2a outn map2a sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuap2b outn map2b sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuap2c outn map2c sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuap2d outn map2d sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xsap0 map0 trim0 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; 52 um per pF of unit keeps Ron C near 30 ps at ss and -20 C
Xsap1a map1a trim1 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsap1b map1b trim1 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsap2a map2a trim2 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsap2b map2b trim2 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsap2c map2c trim2 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsap2d map2d trim2 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18

* N SIDE, FIRST HALF: from the positive output to Y-
Xfan1 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89 ; same as the P side
Xfan2 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfan3 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfan4 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfan5 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfan6 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfan7 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfan8 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfan9 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfan10 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuan0 outp man0 sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuan1a outp man1a sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuan1b outp man1b sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuan2a outp man2a sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuan2b outp man2b sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuan2c outp man2c sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xuan2d outp man2d sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xsan0 man0 trim0 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsan1a man1a trim1 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsan1b man1b trim1 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsan2a man2a trim2 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsan2b man2b trim2 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsan2c man2c trim2 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsan2d man2d trim2 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18

* P SIDE, SECOND HALF: from the negative output to c2bp
Xfbp1 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89 ; same as the first half
Xfbp2 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbp3 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbp4 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbp5 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbp6 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbp7 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbp8 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbp9 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbp10 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubp0 outn mbp0 sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubp1a outn mbp1a sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubp1b outn mbp1b sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubp2a outn mbp2a sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubp2b outn mbp2b sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubp2c outn mbp2c sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubp2d outn mbp2d sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xsbp0 mbp0 trim0 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbp1a mbp1a trim1 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbp1b mbp1b trim1 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbp2a mbp2a trim2 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbp2b mbp2b trim2 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbp2c mbp2c trim2 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbp2d mbp2d trim2 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18

* N SIDE, SECOND HALF: from the positive output to c2bn
Xfbn1 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89 ; same as the first half
Xfbn2 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbn3 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbn4 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbn5 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbn6 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbn7 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbn8 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbn9 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xfbn10 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubn0 outp mbn0 sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubn1a outp mbn1a sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubn1b outp mbn1b sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubn2a outp mbn2a sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubn2b outp mbn2b sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubn2c outp mbn2c sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xubn2d outp mbn2d sky130_fd_pr__cap_mim_m3_1 w=5.89 l=5.89
Xsbn0 mbn0 trim0 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbn1a mbn1a trim1 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbn1b mbn1b trim1 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbn2a mbn2a trim2 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbn2b mbn2b trim2 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbn2c mbn2c trim2 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
Xsbn2d mbn2d trim2 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18

* RANGE SWITCHES AND HOLDS
Xs2bp c2bp range_b yp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 152 Ohm at ss and -20 C, 0.9% of the half bank at code 7 and 8 MHz
Xs2bn c2bn range_b yn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xh2bp c2bp range_b vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; 123 Ohm at ss and -20 C, 1.5% of the half bank at code 7 and 16 MHz; l=0.35 leaks picoamperes where 0.15 leaks 10 nA/um at ff and 85 C
Xh2bn c2bn range_b vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58

.ends
