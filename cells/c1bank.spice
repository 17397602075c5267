.subckt c1bank v1p v1n inp inn trim0 trim1 trim2 vss

* FIRST INTEGRATOR'S CAPACITORS
* Each side is 17 equal MIM units: ten fixed, and 1, 2 and 4 switched by trim0 to trim2.
* Code 3 gives 5.73 pF, the value of the parameterised bank that this cell replaces, tuned
* with the OTAs for a flat 8.0 MHz at tt. A unit is 0.440 pF: 2.0 fF/um^2 over its side
* plus 0.15 um. Every switch sits on the virtual-ground side, where its source stays at
* vcm, and every bottom plate faces the virtual ground as well. The layout draws both
* sides' units in one common-centroid array, so nothing else joins P to N here.

* P SIDE: from the first OTA's negative output to the positive input
Xfp1 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69 ; 0.440 pF unit, side from 0.440 pF at 2.0 fF/um^2 less the edge term
Xfp2 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfp3 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfp4 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfp5 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfp6 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfp7 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfp8 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfp9 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfp10 v1n inp sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xup0 v1n mp0 sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69 ; LSB, 10% of the fixed part
Xup1a v1n mp1a sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xup1b v1n mp1b sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xup2a v1n mp2a sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xup2b v1n mp2b sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xup2c v1n mp2c sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xup2d v1n mp2d sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xsp0 mp0 trim0 inp vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38 ; 52 um per pF of unit keeps Ron C near 30 ps at ss and -20 C
Xsp1a mp1a trim1 inp vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsp1b mp1b trim1 inp vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsp2a mp2a trim2 inp vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsp2b mp2b trim2 inp vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsp2c mp2c trim2 inp vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsp2d mp2d trim2 inp vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38

* N SIDE: from the first OTA's positive output to the negative input
Xfn1 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69 ; same as the P side
Xfn2 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfn3 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfn4 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfn5 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfn6 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfn7 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfn8 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfn9 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xfn10 v1p inn sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xun0 v1p mn0 sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xun1a v1p mn1a sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xun1b v1p mn1b sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xun2a v1p mn2a sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xun2b v1p mn2b sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xun2c v1p mn2c sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xun2d v1p mn2d sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
Xsn0 mn0 trim0 inn vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38 ; same as the P side
Xsn1a mn1a trim1 inn vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsn1b mn1b trim1 inn vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsn2a mn2a trim2 inn vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsn2b mn2b trim2 inn vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsn2c mn2c trim2 inn vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38
Xsn2d mn2d trim2 inn vss sky130_fd_pr__nfet_01v8_lvt w=22.9 l=0.15 ad=6.641 as=6.641 pd=46.38 ps=46.38

.ends
