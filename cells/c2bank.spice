.subckt c2bank outp outn yp yn trim0 trim1 trim2 range_b vdd vss

* SECOND INTEGRATOR'S CAPACITORS
* Each side is two half banks of 18 equal MIM units: eleven fixed, and 1, 2 and 4 switched
* by trim0 to trim2, so that every code keeps the first bank's ratio in both ranges. Bottom
* plates and trim switches face Y.
*
* The second half joins Y through an NMOS closed by range_b in the 8 MHz range. In the
* 16 MHz range a PMOS opened by range_b at 0 V holds its bottom node at vdd, so that it
* does not float on the output swing. The hold takes range_b, not range: with both pins
* high a hold closed by range would join Y to its rail through two switches, and an NMOS
* hold to vss pulled Y to 0.09 V. The PMOS source sits at vdd, so it has the full supply
* for Vsg, unlike a PMOS on Y.

* P SIDE, FIRST HALF: from the negative output to Y+
Xfap1 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67 ; 67.7 fF unit: 2.0 fF/um^2 over its side plus 0.15 um
Xfap2 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfap3 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfap4 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfap5 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfap6 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfap7 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfap8 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfap9 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfap10 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfap11 outn yp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuap0 outn map0 sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67 ; LSB
Xuap1a outn map1a sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuap1b outn map1b sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuap2a outn map2a sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuap2b outn map2b sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuap2c outn map2c sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuap2d outn map2d sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xsap0 map0 trim0 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 52 um per pF of unit keeps Ron C near 30 ps at ss and -20 C
Xsap1a map1a trim1 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsap1b map1b trim1 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsap2a map2a trim2 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsap2b map2b trim2 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsap2c map2c trim2 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsap2d map2d trim2 yp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* N SIDE, FIRST HALF: from the positive output to Y-
Xfan1 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67 ; same as the P side
Xfan2 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfan3 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfan4 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfan5 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfan6 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfan7 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfan8 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfan9 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfan10 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfan11 outp yn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuan0 outp man0 sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuan1a outp man1a sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuan1b outp man1b sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuan2a outp man2a sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuan2b outp man2b sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuan2c outp man2c sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xuan2d outp man2d sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xsan0 man0 trim0 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsan1a man1a trim1 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsan1b man1b trim1 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsan2a man2a trim2 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsan2b man2b trim2 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsan2c man2c trim2 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsan2d man2d trim2 yn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* P SIDE, SECOND HALF: from the negative output to c2bp
Xfbp1 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67 ; same as the first half
Xfbp2 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbp3 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbp4 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbp5 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbp6 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbp7 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbp8 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbp9 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbp10 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbp11 outn c2bp sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubp0 outn mbp0 sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubp1a outn mbp1a sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubp1b outn mbp1b sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubp2a outn mbp2a sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubp2b outn mbp2b sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubp2c outn mbp2c sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubp2d outn mbp2d sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xsbp0 mbp0 trim0 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbp1a mbp1a trim1 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbp1b mbp1b trim1 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbp2a mbp2a trim2 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbp2b mbp2b trim2 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbp2c mbp2c trim2 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbp2d mbp2d trim2 c2bp vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* N SIDE, SECOND HALF: from the positive output to c2bn
Xfbn1 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67 ; same as the first half
Xfbn2 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbn3 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbn4 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbn5 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbn6 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbn7 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbn8 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbn9 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbn10 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xfbn11 outp c2bn sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubn0 outp mbn0 sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubn1a outp mbn1a sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubn1b outp mbn1b sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubn2a outp mbn2a sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubn2b outp mbn2b sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubn2c outp mbn2c sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xubn2d outp mbn2d sky130_fd_pr__cap_mim_m3_1 w=5.67 l=5.67
Xsbn0 mbn0 trim0 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbn1a mbn1a trim1 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbn1b mbn1b trim1 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbn2a mbn2a trim2 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbn2b mbn2b trim2 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbn2c mbn2c trim2 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xsbn2d mbn2d trim2 c2bn vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* RANGE SWITCHES AND HOLDS
Xs2bp c2bp range_b yp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 152 Ohm at ss and -20 C, 0.9% of the half bank at code 7 and 8 MHz
Xs2bn c2bn range_b yn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xh2bp c2bp range_b vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58 ; 123 Ohm at ss and -20 C, 1.5% of the half bank at code 7 and 16 MHz; l=0.35 leaks picoamperes where 0.15 leaks 10 nA/um at ff and 85 C
Xh2bn c2bn range_b vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58

.ends
