# Design notes

The biquad is a fully differential Tow-Thomas loop. The transducer current enters the first integrator's virtual ground (X) directly, the second integrator carries the damping resistor Rq across C2, and the loop's third inversion is a crossing of wires. Figures marked as schematic come from the first circuit's `signoff run signoff/biquad.toml` with the OTA schematic and estimated wire loads. Figures in the OTA, layout and operating-point sections come from the same run with the OTA extracted from its layout, unless another run is named. The filter values, the 16 MHz range and the trim ladder come from the run of this build, with every leaf extracted.

## Filter values

| Element | Value | Device |
|---|---|---|
| Rfb, per side | 10.0 kOhm | 17 units in series |
| R2, per side | 3.53 kOhm | 6 units |
| Rq, per side | 6.47 kOhm | 11 units |
| Resistor unit | 588 Ohm at tt, 220 Ohm of it the head | res_high_po 1.41 x 1.35 um |
| C1 bank, per side | 11 fixed units and 1, 2 and 4 switched, 0.387 pF each | cap_mim_m3_1 13.76 x 13.76 um (c1bank) |
| C2 bank, per side | two half banks, each 11 fixed units and 1, 2 and 4 switched, 67.7 fF each | cap_mim_m3_1 5.67 x 5.67 um (c2bank) |

Every resistor is a chain of one drawn unit, so that the network's P and N units can be interleaved in one array (rnet). Rfb is 17 units within 0.1% of 10.0 kOhm, and R2, Rq and the range branches are the nearest whole units. The unit values are nominal. The banks' extracted capacitance is about 5% above the plates' own, from the wiring over the plates and the MIM cell's edge, so C1's unit was retuned on the extracted leaves: code 3 gives 7.93 MHz with 0.03 dB of peaking at tt (`cutoff`, every leaf extracted), 1% low, which centres the four corners' best codes in the trim range.

## 16 MHz range

With ideal OTAs w0^2 = 1/(Rfb R2 C1 C2) and Q = w0 Rq C2, so halving C2 and R2 doubles w0 at the same Q. The range does that. Rfb, which sets the gain, and C1, which sets OTA 1's feedback factor with the transducer's 10 pF, are the same in both ranges. Two pins select the range: range at vdd with range_b at 0 V gives 16 MHz, and the reverse 8 MHz. The chip's control supplies both; the IP holds no logic.

| Element, per side | Value | Device | Pin |
|---|---|---|---|
| C2, first half | 11 units + 3-bit | c2bank | always on Y |
| C2, second half | 11 units + 3-bit | c2bank | on Y with range_b at vdd |
| Second-half switch | 152 Ohm at ss, -20 C | nfet_01v8_lvt 10/0.15 um | closed by range_b at vdd |
| Second-half hold to vdd | 123 Ohm at ss, -20 C | pfet_01v8 72/0.35 um | closed by range_b at 0 V |
| R2 branch | 1.78 kOhm with its switch, tt | 3 units | |
| R2 branch switch | 25 Ohm at ss, -20 C | nfet_01v8_lvt 60/0.15 um | closed by range at vdd |
| Rq branch | 10.1 kOhm with its switch, tt | 17 units | |
| Rq branch switch | 152 Ohm at ss, -20 C | nfet_01v8_lvt 10/0.15 um | closed by range at vdd |
| R2 in the 16 MHz range | 1.19 kOhm, 0.34 of R2 (`make calibration`, extracted) | R2 and its branch in parallel | |
| Rq in the 16 MHz range | 3.95 kOhm, 0.61 of Rq (same) | Rq and its branch in parallel | |

Each C2 half has half of the fixed part and half of every unit, so every code keeps its ratio in both ranges. The second half's switch sits between its bottom node and Y, on the virtual-ground side like the trim switches. In the 16 MHz range its bottom node is held at vdd, so that it does not float on the output swing, and the half is then only a load on OTA 2's output. The hold takes range_b, not range. A hold closed by range, to vss or to vcm, joins Y to that node through two switches when both pins are high, and neither worked (doc/failures.md). The PMOS source sits at vdd, so it has the full supply for Vsg, unlike the PMOS on Y that finding B4 of the design review ruled out. At L = 0.35 um it leaks picoamperes at ff and 85 C, where 0.15 um leaks 10 nA per micron (scratch testbench of one device).

Halving C2 lowers OTA 2's feedback factor, because its input pair puts a large capacitance on Y. With R2's branch at R2's own value and no Rq branch, code 3 gave 17.0 MHz with 0.71 dB of peaking at tt (doc/failures.md). The Rq branch takes Q back down, and the R2 branch was then cut until code 3 gave 16.0 MHz with 0.02 dB of peaking at tt (extracted, `cutoff_16`). The range's first build cut R2 to an eighth, 0.43 kOhm. This one cuts it to about a third of its value, 1.18 kOhm, so OTA 1's load in the 16 MHz range is 2.7 times larger. With whole units R2 rose by 4% and its branch fell by 2%, which moved the 16 MHz range up by 2% against the 8 MHz range, so the Rq branch is 17 units rather than 19 (doc/failures.md).

Every switch was sized from its on-resistance with its gate at the supply and its source at vcm, or at vdd for the hold (scratch testbench of each device and branch at ss and -20 C). Each is under 2% of its branch: the branch switches 1.7% at low res, the second-half switch 0.9% of the half bank's reactance at code 7 and 8 MHz, and the hold 1.5% of it at 16 MHz. In the 8 MHz range the open range switches, the closed second-half switch and the off hold sit on Y and lower OTA 2's feedback factor a little.

At 20 uA peak and tt, v1 swings 60 mV per side in the 16 MHz range, so about 50 uA peak flows from each OTA 1 output into R2 and its branch, against 130 uA in the first build, out of a 380 uA output bias (a rerun of the `distortion_16` deck at code 3 with v1 and Y saved). HD3 at 1 MHz is -84.1 to -86.5 dBc at the locked corners, within 1.8 dB of the 8 MHz range's, where the first build gave -70.8 to -72.0 dBc (extracted, `distortion` and `distortion_16`).

## Trim ladder

Each bank side is 11 fixed units plus 1, 2 and 4 switched units, so the step at code 0 is an eleventh of the fixed part. The simulated -3 dB frequency of every code confirms the ladder at the four corners (MHz, the `cutoff` bench, every leaf extracted):

| Code | tt | ss | ff | ss_low_passives |
|---|---|---|---|---|
| 0 | 10.46 | **8.17** | 13.81 | 14.46 |
| 1 | 9.46 | 7.41 | 12.46 | 13.07 |
| 2 | 8.63 | 6.77 | 11.34 | 11.90 |
| 3 | **7.93** | 6.23 | 10.40 | 10.93 |
| 4 | 7.33 | 5.78 | 9.60 | 10.09 |
| 5 | 6.82 | 5.38 | 8.91 | 9.37 |
| 6 | 6.38 | 5.04 | 8.31 | 8.75 |
| 7 | 5.99 | 4.74 | **7.79** | **8.20** |

The best codes are 3, 0, 7 and 7. The step between codes is 6 to 11% of frequency, largest at code 0. At ss code 0 leaves 2.2%, and at ff and ss_low_passives code 7 leaves 2.6% and 2.5%, so the corners have at least 3.3% of margin to the 6% limit. With ten fixed units the step at code 0 was a tenth of the fixed part, and ss fell 5.2% from its nearest code (doc/failures.md). The table is that of the circuit with both C2 halves joined, the open range switches on Y and the clamp. The 16 MHz range has its own table in the datasheet.

## Trim switches

Each unit capacitor has its own nfet_01v8_lvt switch (L = 0.15 um) on the virtual-ground side, 52 um wide per pF of unit capacitance. On-resistance was taken with the source at 0.33 vdd and the gate at vdd (scratch testbench of the capbank alone).

| Bank | Unit | Switch W | Ron at ss, -20 C | Ron x Cunit, typical C | Ron x Cunit, high C |
|---|---|---|---|---|---|
| C1 | 387 fF | 20.7 um | 73 Ohm | 28 ps | 32 ps |
| C2, each half | 67.7 fF | 3.5 um | 467 Ohm | 32 ps | 36 ps |

The on-resistances are those measured on the last build's 23.7 and 3.7 um switches, scaled by width (hand). Both products are under the 50 ps budget at the slow, cold corner. Every switch is drawn as single-finger units, because at L = 0.15 um the kit's generator alternates a multi-finger device's gate contacts between its ends.

## OTA

The OTA is a two-stage Miller design. The LVT PMOS input pair (240/1 um each, n-well on the tail) drives NMOS loads, which are split into a fixed part biased from the OTA's own reference and a steered part under the CMFB. The second stage is an LVT NMOS common-source driver with a PMOS current-source load. The load's gate is biased through 107 kOhm from the reference and is driven from the opposite input through 0.2 pF, which is the current-reuse feed-forward. Each half is compensated by 0.7 pF in series with 300 Ohm.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Tail current | 217 uA | 190 uA | 252 uA |
| Second-stage current, each side | 380 uA | 365 uA | 410 uA |
| Open-loop gain, 3.3 kOhm and 3 pF load | 53.2 dB | 54.3 dB | 51.0 dB |
| Unity-gain frequency, same load | 193 MHz | 192 MHz | 196 MHz |

The open-loop figures come from a scratch testbench with DC feedback through an inductor. The tail's reference is a separate diode at the tail's own length (L = 2 um), because the LVT threshold changes by about 80 mV between 0.5 and 2 um and a mirror across lengths would not hold its ratio.

### Common-mode feedback

The outputs are sensed by two 13 kOhm resistors, each shunted by 0.1 pF. An LVT PMOS pair (6/1 um, 20 to 30 uA in all) with a current-mirror load compares the midpoint with vcm, and its output (net `cmfb`) drives the gates of the steered loads (10/1.5 um). A 3.8 kOhm resistor in series with 9.2 pF from `cmfb` to vss makes the amplifier an integrator at DC with a flat gain above a zero near 4.5 MHz. The integrator holds the output common mode at vcm whatever the balance between the tail current and the fixed loads, so the steered share could be set by the offset and loop requirements alone. On the extracted OTA the common-mode loop crosses at 20 to 25 MHz with 50.9 to 58.8 deg of margin at the four corners.

With the CMFB open, the rest of the OTA has a positive common-mode loop (output, C1 or Rfb, input common mode, tail, first-stage outputs), so the loop gain at the CMFB break has one right-half-plane pole at low frequency. The long tail (W/L 240/2) weakens that path. The input pair's n-well, 200 fF from `tail` to the substrate, strengthens it at high frequency, and that costs about 2.5 deg against the schematic.

The same positive path makes the large-signal common-mode response hysteretic at slow transistors. With the outputs low the pair carries the whole tail current, and with them high only the anti-latch devices feed the first stage. The error amplifier's tail current therefore sets how fast the integrator crosses that gap and how far the resistive path reaches. From 10 uA the loop limit-cycled at ss with typical or low passives (doc/failures.md). From 20 to 30 uA the filter starts and recovers at every corner and crossing.

### Anti-latch

Two LVT PMOS devices (40/1 um, the pair's length so that their thresholds track) connect the tail node to the first-stage outputs, with their gates at 0.44 vdd (net `vlatch`, a port). The bias cell's divider makes that level for both OTAs, about 0.2 V above vcm over the supply range. Each OTA had a divider of its own until power-down was added, and those two ran 17 uA that pd could not stop. In normal operation they carry 0.7 uA each. With the inputs near vdd they take the tail current and push it into the first-stage outputs, which turns the drivers on. The `startup` bench starts the filter with every node at vdd at every corner and settles in under 0.6 us.

### Operating point at ss

The `operating` bench prints every OTA device at every corner, finding tails and pairs by the nets on their pins. At ss (1.62 V, -20 C) every device of the extracted OTA is in saturation. The smallest margins are:

| Device | Nets (drain, gate, source) | Vds | Vdsat | Margin |
|---|---|---|---|---|
| CMFB tail | ctail, ibias, vdd | 0.24 V | 0.17 V | 73 mV |
| Tail | tail, bt, vdd | 0.36 V | 0.20 V | 166 mV |
| CMFB pair | cmfb, cms, ctail | 0.63 V | 0.20 V | 438 mV |
| Input pair | gp, inp, tail | 0.55 V | 0.10 V | 452 mV |

The least margin of the tails and pairs at the locked corners is 73 mV, on the CMFB tail at ss and ss_low_passives. At the crossing with ff transistors, 1.62 V and 85 C (ff_low_vdd) the least margin is 71 mV, from `signoff sim corners/crossings.toml operating --corner ff_low_vdd --samples 0`. The project's own row `ota_saturation_margin` holds the locked corners above 50 mV.

## Layout

The OTA is drawn by layout/ota.tcl in Magic from the kit's device generators (`make layout`, 2 to 3 s). It is 118.9 x 119.4 um (14,182 um^2 as signoff measures it, the same with the pd_b pull-ups as without).

![OTA layout](ota_layout.png)

- The vdd n-well at the top holds the output loads, the two tail halves and the bias devices. The feed-forward, Miller and sense plates sit over it.
- The input pair is common-centroid (ABBA BAAB over BAAB ABBA) in its own n-well on `tail`, with the anti-latch devices and dummies at the row ends. No plate sits over it.
- The fixed and steered NMOS loads are interdigitated in the row below, beside the drivers. The CMFB pair (its own n-well on `ctail`) and its mirror are each laid out ABBA.
- The two halves are mirror images about the vertical axis. Every device group has its own guard ring.
- The eight 1.15 pF CMFB integrating plates fill the bottom half.
- The power-down pull-down on bn (nfet_01v8, 1/0.15 um) sits beside the bn diode inside the mirror's guard ring, with its gate brought out east as port `pd`.
- The two pd_b pull-ups (pfet_01v8, 1/0.15 um) sit above the vdd rail at the centre of the top row, in an n-well joined to the row's. The ibias pull-up's drain drops on metal3 to the bias diode's drain strap and the bt pull-up's on metal2 to the tail diodes' strap. Their gates share one strap, labelled as port `pd_b`. The cell's bounding box did not grow.

Every port and the inner nets that the benches probe or break (`cmfb`, `tail`, `ctail`, `gp`, `gn`, `cms`, `cmz` and others) are labelled on metal, so the extracted netlist keeps their names. `signoff run signoff/ota.toml` gives zero DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match with 47 devices and 11 ports after parallel units are merged and dummies dropped. The planted layout fault (tests/faults/split_gn_tap.patch) splits net `gn` and is caught by LVS.

## Bias

The bias cell takes the 20 uA bench current into two 4/2 um nfet_01v8 units and sinks 10 uA for each OTA through two more units. The sinks' gates reach the diode through 107 kOhm, which carries no current in operation. One res_high_po 0.69 um chain (about 104 kOhm in all) gives vcm at 0.33 vdd and vlatch at 0.44 vdd for both OTAs, with 4 pF of MIM decoupling on vcm. It draws 14 uA at ss and 21 uA at ff. At tt the operating point puts vcm at 0.3306 vdd and vlatch at 0.4409 vdd (a rerun of the `power` deck of the CI run with `op`).

## Power-down

pd at vdd stops every current in the filter except the bench's 20 uA reference.

| Device | Cell | Action with pd at vdd |
|---|---|---|
| Xpo, nfet_01v8 1/0.15 um | bias | holds the sinks' gates at vss, and the 107 kOhm resistor takes about 6 uA of the reference from the diode |
| Xph, pfet_01v8 20/0.5 um | bias | opens the divider, so vcm and vlatch fall to 0 V |
| Xmpdb, nfet_01v8 1/0.15 um | ota | holds bn at vss, so the leakage of the bias mirror Xmbn is not multiplied into the tail |
| Xhp, Xhn, nfet_01v8 4/0.15 um | clamp | hold both inputs at vss |
| Xmpui, Xmput, pfet_01v8 1/0.15 um | ota | with pd_b at 0 V, pull ibias and bt to vdd, so the bias mirror, the CMFB tail, the output loads (through fgp and fgn) and the tail turn off at once |

Without the pull-ups, ibias and bt are PMOS diode nodes whose sinks have stopped, and they rise toward vdd only by their own subthreshold current. Entered from the powered state, the supply current then falls roughly as 1/t, 9.35 uA above the settled value 2 us after pd at tt and 9.6 uA at ff (schematic, scratch run of the entry case). With them the excess at 2 us is 4 nA at tt (extracted, `powerdown`). The pull-ups are the smallest standard PMOS. In operation, with pd_b at vdd, each leaks 2.4 nA (ibias) and 3.2 nA (bt) at ff and 85 C, 0.03% of the 10 and 12 uA in those diodes, and adds about 1 fF to each bias node (operating point of the `operating` bench at ff, schematic). A pd_b that lags pd only delays the pull-ups, and the supply current then falls as it did without them until pd_b arrives.

The divider header is a standard PMOS at L = 0.5 um because a short one leaks tens of nA per micron at ff and 85 C. With its gate at 0 V it is about 0.3% of the chain. With the inputs held at vss and no current left, Rfb, R2 and Rq take every filter node to 0 V. What remains is leakage, and at ff and 85 C most of it is the output loads' (LVT PMOS at L = 0.5 um with their gates at vdd), which lifts the outputs to 29 mV through Rfb and the unpowered next stage. doc/failures.md gives the header that was tried on the loads and why it was left out.

On waking, the sinks' gates charge through 107 kOhm in about 20 ns and vcm through the divider's 23 kOhm into 4 pF in about 0.1 us (hand). The filter then starts as from the startup bench's fourth case, every node at 0 V with vdd up, and settles in 0.58 to 0.69 us at the four corners in both ranges (extracted, `powerdown` and `powerdown_16`).

## Input protection

The clamp cell sits between inp and inn and holds:

| Group | Devices | Purpose |
|---|---|---|
| Differential clamp | 4 + 4 nfet_01v8_lvt 10/0.15 um, diode-connected, one set each way | carries a burst from one input to the other |
| Common-mode catch | 2 + 2 nfet_01v8_lvt 10/0.5 um from vdd, gates at vlatch | holds each input above vss when C1 pulls both down |
| Rail backstop | 2 x 2 um pd2nw and pw2nd diodes on each input | common-mode current beyond the rails |
| Power-down hold | nfet_01v8 4/0.15 um to vss on each input | holds the inputs at vss while pd is at vdd |

A burst of 1 mA is far beyond what OTA 1 can take, so its loop opens. The clamp then sets the difference between the inputs at 0.66 to 0.80 V. The common-mode catch is needed because OTA 1's common-mode feedback pulls its high output down during the burst while the low one stays at 0 V, and the fall of both couples through C1 into both inputs (doc/failures.md). In operation the clamp units see under 8 mV and the catch devices sit 0.11 vdd below their gates, so both are far below threshold. The clamp adds 114 to 119 fF on each input with a differential drive, about 1% of the X node's capacitance, and OTA 1's phase margin did not move by more than 0.1 deg.

## Power and noise

Supply power at tt is 3.86 mW with the extracted OTA, bench bias included. It was 3.90 mW before the OTAs' own anti-latch dividers, 17 uA in all, were replaced by the tap on the bias divider. The input-referred noise at 1 MHz is 1.14 pA/rtHz at tt and 1.34 pA/rtHz at ff, where the feedback resistors alone give about 1 pA/rtHz.
