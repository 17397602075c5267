# Design notes

The biquad is a fully differential Tow-Thomas loop. The transducer current enters the first integrator's virtual ground (X) directly, the second integrator carries the damping resistor Rq across C2, and the loop's third inversion is a crossing of wires. Every figure below is from the schematic with estimated wire loads, from the `signoff run signoff/biquad.toml` run unless another run is named.

## Filter values

| Element | Value | Device |
|---|---|---|
| Rfb, per side | 10.0 kOhm | res_high_po 1.41 x 42.2 um |
| R2, per side | 3.39 kOhm | res_high_po 1.41 x 13.5 um |
| Rq, per side | 6.38 kOhm | res_high_po 1.41 x 26.5 um |
| C1 bank | cfix 4.435 pF, Clsb 0.430 pF | capbank |
| C2 bank | cfix 1.469 pF, Clsb 0.142 pF | capbank |

C1, C2 and Rq were tuned at tt for a flat response with code 3 at 8.0 MHz. Code 3 gives 7.98 MHz with 0.001 dB of peaking.

## Trim ladder

Each bank is Cfix plus 1, 2 and 4 units of 0.097 Cfix. The simulated -3 dB frequency of every code confirms the ladder at the three corners (MHz, the `cutoff` bench):

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 10.67 | **8.39** | 14.04 |
| 1 | 9.60 | 7.55 | 12.61 |
| 2 | 8.72 | 6.87 | 11.43 |
| 3 | **7.98** | 6.30 | 10.44 |
| 4 | 7.36 | 5.82 | 9.61 |
| 5 | 6.83 | 5.40 | 8.90 |
| 6 | 6.37 | 5.05 | 8.29 |
| 7 | 5.97 | 4.73 | **7.75** |

The best codes are 3, 0 and 7, as planned. The step between codes is 9 to 11% of frequency, because the OTAs lift the top codes slightly more than the capacitance ratio alone. At ss the best code is the end of the range and leaves 4.8%, so the slow corner has 1.2% of margin to the 6% limit. The crossings (high res and cap with typical transistors at 40 C) have not been run yet.

## Trim switches

Each unit capacitor has its own nfet_01v8_lvt switch (L = 0.15 um) on the virtual-ground side, 52 um wide per pF of unit capacitance. On-resistance was taken with the source at 0.33 vdd and the gate at vdd (scratch testbench of the capbank alone).

| Bank | Unit | Switch W | Ron at ss, -20 C | Ron x Cunit, typical C | Ron x Cunit, high C |
|---|---|---|---|---|---|
| C1 | 456 fF | 23.7 um | 63.6 Ohm | 29.0 ps | 32.7 ps |
| C2 | 151 fF | 7.9 um | 194 Ohm | 29.3 ps | 33.4 ps |

Both are under the 50 ps budget at the slow, cold corner. The fixed part of each bank is four plates because the kit's MIM generator stops at 30 um a side.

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

The outputs are sensed by two 54 kOhm resistors, each shunted by 0.1 pF. An LVT PMOS pair with a current-mirror load compares the midpoint with vcm, and its output (net `cmfb`) drives the gates of the steered loads. A 5.4 kOhm resistor in series with 9.2 pF from `cmfb` to vss makes the amplifier an integrator at DC with a flat gain above a zero near 3 MHz. The integrator holds the output common mode at vcm whatever the balance between the tail current and the fixed loads, so the steered share could be set by the offset and loop requirements alone. The common-mode loop crosses near 17 MHz with 58 to 62 deg of margin at every corner and code.

With the CMFB open, the rest of the OTA has a positive common-mode loop (output, C1 or Rfb, input common mode, tail, first-stage outputs), so the loop gain at the CMFB break has one right-half-plane pole at low frequency. The long tail (W/L 240/2) weakens that path and was worth about 10 deg of common-mode margin.

### Anti-latch

Two LVT PMOS devices (40/1 um, the pair's length so that their thresholds track) connect the tail node to the first-stage outputs, with their gates at 0.44 vdd from a res_high_po divider. That is about 0.2 V above vcm over the supply range. In normal operation they carry 0.7 uA each. With the inputs near vdd they take the tail current and push it into the first-stage outputs, which turns the drivers on. The `startup` bench starts the filter with every node at vdd at every corner and settles in under 1.3 us.

### Operating point at ss

The `operating` bench prints every OTA device at every corner. At ss (1.62 V, -20 C) every device is in saturation. The smallest margins are:

| Device | Vds | Vdsat | Margin |
|---|---|---|---|
| Tail (xmtail) | 0.362 V | 0.201 V | 161 mV |
| CMFB tail (xmct) | 0.337 V | 0.193 V | 144 mV |
| Input pair (xmp1, xmp2) | 0.558 V | 0.104 V | 453 mV |
| CMFB pair (xmc1) | 0.512 V | 0.118 V | 394 mV |

The least margin of the tails and pairs over all corners is 89 mV, on the CMFB sense device at ff (85 C), where the steered loads need 0.81 V of Vgs. The project's own row `ota_saturation_margin` holds it above 50 mV.

## Bias

The bias cell takes the 20 uA bench current into two 4/2 um nfet_01v8 units and sinks 10 uA for each OTA through two more units. The vcm divider is res_high_po 0.69 um (about 104 kOhm in all) with 4 pF of MIM decoupling. It draws 14 uA at ss and 21 uA at ff.

## Power and noise

Supply power at tt is 3.83 mW, bench bias included. The input-referred noise at 1 MHz is 1.12 pA/rtHz at tt and 1.32 pA/rtHz at ff, where the feedback resistors alone give about 1 pA/rtHz.
