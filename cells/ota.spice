.subckt ota inp inn outp outn vcm vlatch pd pd_b ibias vdd vss

* BIAS MIRROR
Xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; unit 10 uA reference
Xmbn bn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 10 uA into the load diode
Xmbnd bn bn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=3 ad=0.6757 as=0.6757 pd=5.24 ps=5.24  ; load reference, long for matching
Xmbtn bt bn vss vss sky130_fd_pr__nfet_01v8 w=2.33 l=3 ad=0.6757 as=0.6757 pd=5.24 ps=5.24  ; 10 uA into the tail diode
Xmbt bt bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; tail reference at the tail's length

* INPUT PAIR
Xmtail tail bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; 210 uA, long for a stiff tail in the CM loop
Xmp1 gp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; 240 um2, offset 3 sigma under 3.5 mV with the loads
Xmp2 gn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; matched to Xmp1

* FIRST-STAGE LOADS
Xmldp gp bn vss vss sky130_fd_pr__nfet_01v8 w=9.3 l=3 ad=2.697 as=2.697 pd=19.18 ps=19.18  ; fixed 48 uA, long and low gm for offset
Xmldn gn bn vss vss sky130_fd_pr__nfet_01v8 w=9.3 l=3 ad=2.697 as=2.697 pd=19.18 ps=19.18  ; matched to Xmldp
Xmstp gp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; steered 60 uA, short for a light cmfb node, wide for low Vgs at 85 C
Xmstn gn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; matched to Xmstp

* OUTPUT DRIVERS
Xmdp outp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; about 5 mS at 380 uA
Xmdn outn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; matched to Xmdp

* OUTPUT LOADS AND FEED-FORWARD
Xmlp outp fgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=108 l=0.5 ad=31.32 as=31.32 pd=216.58 ps=216.58  ; 380 uA, 36x the reference
Xmln outn fgn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=108 l=0.5 ad=31.32 as=31.32 pd=216.58 ps=216.58  ; matched to Xmlp
Xrfp ibias fgp vss sky130_fd_pr__res_high_po_0p35 l=107 ; 107 kOhm, DC bias only
Xrfn ibias fgn vss sky130_fd_pr__res_high_po_0p35 l=107
Xcfp fgp inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF from the opposite input
Xcfn fgn inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* MILLER COMPENSATION
Xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5 ; 0.7 pF sets 200 MHz with the pair gm
Xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
Xrzp zp gp vss sky130_fd_pr__res_high_po_5p73 l=4 ; about 1/gm of the driver
Xrzn zn gn vss sky130_fd_pr__res_high_po_5p73 l=4

* CMFB SENSE
Xrsp outp cms vss sky130_fd_pr__res_high_po_0p35 l=13 ; 13 kOhm, low so that the sense pole sits well above the CM crossing
Xrsn outn cms vss sky130_fd_pr__res_high_po_0p35 l=13
Xcsp cms outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, zero near 120 MHz
Xcsn cms outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMFB AMPLIFIER
Xmct ctail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; 20 to 30 uA, slews Ci at 2 to 3 V/us
Xmc1 cmfb cms ctail ctail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; wide linear range for large common-mode steps
Xmc2 cmref vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; matched to Xmc1
Xmcd1 cmfb cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; mirror load, low Vgs keeps Xmc2 saturated at 85 C
Xmcd2 cmref cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matched to Xmcd1

* CMFB COMPENSATION
* The amplifier integrates at DC, so the common mode holds vcm whatever the load balance,
* and Xrz sets the loop gain above the zero near 4.5 MHz. Its tail current bounds both the
* slew of Ci and the reach of the Xrz path in a large common-mode step. With 10 uA the
* loop limit-cycled at slow transistors after start-up or an overload.
Xrz cmfb cmz vss sky130_fd_pr__res_high_po_0p35 l=2.8 ; 3.8 kOhm
Xci1 cmz vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8 ; 1.15 pF, bottom plate on vss
Xci2 cmz vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
Xci3 cmz vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
Xci4 cmz vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
Xci5 cmz vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
Xci6 cmz vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
Xci7 cmz vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
Xci8 cmz vss sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8

* ANTI-LATCH
* The gate bias vlatch, about vcm + 0.2 V, comes from the bias cell's divider, which stops in power-down.
Xmalp gp vlatch tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; off in normal operation, pair length for Vth tracking
Xmaln gn vlatch tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; matched to Xmalp

* POWER-DOWN
* With the OTA's reference stopped, Xmbn still leaks about 0.2 uA at ff and 85 C, which the
* bn and bt mirrors would multiply into the tail. The pull-down holds bn at vss instead.
Xmpdb bn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; closed in power-down

* Once their sinks stop, the two PMOS diode nodes would rise toward vdd only by their own
* subthreshold current, and the supply current would decay over tens of microseconds. The
* pull-ups take them to vdd at once. ibias also biases fgp and fgn through Xrfp and Xrfn.
Xmpui ibias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pull-up, closed with pd_b at 0 V
Xmput bt pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pull-up, closed with pd_b at 0 V
.ends
