.subckt capbank top bot b0 b1 b2 vss cfix=4.7p

* PLATE AND SWITCH SIZES
* A square MIM gives 2.0 fF/um^2 over its side plus 0.15 um, so each side is
* taken from the target value with that edge term removed.
.param cunit = {0.097*cfix}
.param sfix = {sqrt(cfix/4/2e-15) - 0.15}
.param sunit = {sqrt(cunit/2e-15) - 0.15}
.param wsw = {52e12*cunit} ; 52 um per pF of unit keeps Ron Cunit near 30 ps at ss
.param cbfix = {0.03*cfix/4}
.param cbunit = {0.03*cunit}

* FIXED PART
* The fixed value is split into four plates because the kit's MIM generator stops at 30 um a side.
Xcf1 top bot sky130_fd_pr__cap_mim_m3_1 w={sfix} l={sfix} ; cfix/4, bottom plate on bot
Xcf2 top bot sky130_fd_pr__cap_mim_m3_1 w={sfix} l={sfix} ; cfix/4
Xcf3 top bot sky130_fd_pr__cap_mim_m3_1 w={sfix} l={sfix} ; cfix/4
Xcf4 top bot sky130_fd_pr__cap_mim_m3_1 w={sfix} l={sfix} ; cfix/4
Cbf1 bot vss {cbfix}
Cbf2 bot vss {cbfix}
Cbf3 bot vss {cbfix}
Cbf4 bot vss {cbfix}

* BIT 0
Xc01 top m01 sky130_fd_pr__cap_mim_m3_1 w={sunit} l={sunit} ; Clsb = 0.097 cfix
Cb01 m01 vss {cbunit}
Xs01 m01 b0 bot vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} ; width wsw, -20 C worst for Ron

* BIT 1
Xc11 top m11 sky130_fd_pr__cap_mim_m3_1 w={sunit} l={sunit} ; Clsb
Xc12 top m12 sky130_fd_pr__cap_mim_m3_1 w={sunit} l={sunit} ; Clsb
Cb11 m11 vss {cbunit}
Cb12 m12 vss {cbunit}
Xs11 m11 b1 bot vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} ; same as bit 0
Xs12 m12 b1 bot vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} ; same as bit 0

* BIT 2
Xc21 top m21 sky130_fd_pr__cap_mim_m3_1 w={sunit} l={sunit} ; Clsb
Xc22 top m22 sky130_fd_pr__cap_mim_m3_1 w={sunit} l={sunit} ; Clsb
Xc23 top m23 sky130_fd_pr__cap_mim_m3_1 w={sunit} l={sunit} ; Clsb
Xc24 top m24 sky130_fd_pr__cap_mim_m3_1 w={sunit} l={sunit} ; Clsb
Cb21 m21 vss {cbunit}
Cb22 m22 vss {cbunit}
Cb23 m23 vss {cbunit}
Cb24 m24 vss {cbunit}
Xs21 m21 b2 bot vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} ; same as bit 0
Xs22 m22 b2 bot vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} ; same as bit 0
Xs23 m23 b2 bot vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} ; same as bit 0
Xs24 m24 b2 bot vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} ; same as bit 0

.ends
