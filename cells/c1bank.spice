.subckt c1bank v1p v1n inp inn trim0 trim1 trim2 vss

* FIRST INTEGRATOR'S CAPACITORS
* Each side is 18 equal MIM units: eleven fixed, and 1, 2 and 4 switched by trim0 to trim2.
* Eleven fixed units make the step at code 0 an eleventh of the fixed part: with ten, the
* slow corner fell 5.2% from its nearest code. The unit puts code 3 at 7.92 MHz at tt, 1%
* low, which centres the four corners' best codes in the trim range. Every switch sits on
* the virtual-ground side, where its source stays at vcm, and every bottom plate faces the
* virtual ground as well.

* P SIDE: from the first OTA's negative output to the positive input
Xfp1 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76 ; 0.387 pF unit: 2.0 fF/um^2 over its side plus 0.15 um
Xfp2 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfp3 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfp4 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfp5 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfp6 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfp7 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfp8 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfp9 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfp10 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfp11 v1n inp sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xup0 v1n mp0 sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76 ; LSB
Xup1a v1n mp1a sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xup1b v1n mp1b sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xup2a v1n mp2a sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xup2b v1n mp2b sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xup2c v1n mp2c sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xup2d v1n mp2d sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xsp0 mp0 trim0 inp vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98 ; 52 um per pF of unit keeps Ron C near 30 ps at ss and -20 C
Xsp1a mp1a trim1 inp vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsp1b mp1b trim1 inp vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsp2a mp2a trim2 inp vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsp2b mp2b trim2 inp vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsp2c mp2c trim2 inp vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsp2d mp2d trim2 inp vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98

* N SIDE: from the first OTA's positive output to the negative input
Xfn1 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76 ; same as the P side
Xfn2 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfn3 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfn4 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfn5 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfn6 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfn7 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfn8 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfn9 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfn10 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xfn11 v1p inn sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xun0 v1p mn0 sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xun1a v1p mn1a sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xun1b v1p mn1b sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xun2a v1p mn2a sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xun2b v1p mn2b sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xun2c v1p mn2c sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xun2d v1p mn2d sky130_fd_pr__cap_mim_m3_1 w=13.76 l=13.76
Xsn0 mn0 trim0 inn vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98 ; same as the P side
Xsn1a mn1a trim1 inn vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsn1b mn1b trim1 inn vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsn2a mn2a trim2 inn vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsn2b mn2b trim2 inn vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsn2c mn2c trim2 inn vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98
Xsn2d mn2d trim2 inn vss sky130_fd_pr__nfet_01v8_lvt w=20.7 l=0.15 ad=6.003 as=6.003 pd=41.98 ps=41.98

.ends
