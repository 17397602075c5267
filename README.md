# Receive anti-alias biquad

This IP is the receive anti-alias front end for one channel of a SKY130 ultrasound imaging chip. The transducer's differential current goes straight into the first integrator of a fully differential Tow-Thomas biquad, which turns it into a differential voltage with 20 kOhm (86 dBOhm) of passband transimpedance and a second-order Butterworth response at 8 MHz, or at 16 MHz with the range pin at vdd and its complement range_b at 0 V. A 3-bit pin trims both integrator capacitors together in either range. The pd pin powers the filter down between frames and holds it at vss, and a clamp between the inputs carries transmit bursts that leak through the T/R switch. The circuit runs from 1.62 to 1.98 V over -20 to 85 C and is built from two identical two-stage OTAs, res_high_po resistors and cap_mim_m3_1 capacitors. Every leaf cell is drawn from the kit's generators by a short Magic script, and the filter is signed off on the leaves' extracted layouts. The same core cell, with two other resistor networks, builds aaf4, a fourth-order Butterworth chain of two sections with the same pins and trim.

```
            ibias (20 uA)     pd, pd_b (vdd, 0 V: powered down)
               |
            [bias] --- vcm = 0.33 vdd, vlatch = 0.44 vdd, 10 uA to each OTA
               |
  transducer   |   C1 bank, 4.3 pF + 3-bit         C2: two half banks, 0.74 pF + 3-bit each, || Rq 6.5k
  10 pF/side   v   +-----||-----+                  +-----||------+   (16 MHz: second half off, Rq || 10.0k)
 inp/inn ---> X± --[ OTA 1 ]--> v1± ---R2 3.5k----> Y± --[ OTA 2 ]--> outp/outn ---> next stage
            |  ^                  (16 MHz: || 1.76k)                      |
         [clamp]+------------------ Rfb 10.0k (per side) -----------------+

  range   (vdd: 16 MHz)  closes the R2 and Rq branch switches
  range_b (vdd: 8 MHz)   joins the second C2 half to Y; at 0 V holds its bottom node at vdd
```

Every element is per side, and the connections cross between the halves where the loop needs an inversion. Each OTA has its own common-mode feedback and an anti-latch path. The 16 MHz range halves C2 and cuts R2, so w0 doubles while C1 and Rfb stay. Each C2 is two half banks, and the second joins Y through an NMOS closed by range_b. A PMOS opened by range_b at 0 V holds the idle half's bottom node at vdd. The R2 and Rq branches each have an NMOS at their Y end closed by range. The chip's control supplies range and range_b as a complementary pair; the IP holds no logic, and with the two pins equal the filter is still stable and starts (`make control-pins`). With pd at vdd and pd_b at 0 V the bias cell's sinks and divider stop, PMOS pull-ups take every OTA's bias nodes to vdd, and NMOS switches in the clamp cell hold both inputs at vss, so Rfb, R2 and Rq take every filter node to 0 V. The clamp cell carries a differential burst from one input to the other through anti-parallel diode-connected transistors, with a common-mode catch and the kit's diodes to the rails behind them.

## Results

The datasheet (doc/datasheet.md) gives pins, both trim tables, every result with its source, the Verilog-A model's parameters in both ranges, the records made outside CI and the reasons for the design's changes from the transmitter baseband it comes from.

Every figure below comes from the run `signoff run signoff/biquad.toml`, except the clamp rows, which come from `signoff run signoff/clamp.toml`. The source column says what was simulated. Extracted means every leaf from its extracted layout (Magic, capacitance only): both OTAs, both capacitor banks, the resistor network, the bias cell and the clamp, with estimated wire loads only on the nets between blocks. Model means the Verilog-A model (model/biquad.va) with the parameters that the `model` and `model_16` benches fit to the extracted runs. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high res and cap), ff (1.98 V, 85 C, low res and cap) and ss_low_passives (1.62 V, -20 C, ss transistors with low res and cap). The 8 MHz rows from the cutoff to the OTA offset are the specification's. The 16 MHz rows, the saturation margin and the power-down, burst and clamp rows are the project's own, with the specification's limits where one applies. The clamp rows come from the clamp cell alone, the leakage at 85 C at every corner's process and supply. The OTA offset and the cutoff under mismatch moved from the last build's -3.50 to 4.23 mV and 3.01% / 3.14% with the OTA's two pd_b pull-ups added: Magic lists the OTA's devices in another order, so each seed falls on other draws. The pull-ups are off in operation and leak under 4 nA.

| Row | Limit | 8 MHz tt | ss | ff | ss_low_passives | 16 MHz tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| Best trim code |  | 3 | 0 | 7 | 7 | 3 | 0 | 7 | 7 | extracted |
| Cutoff error at the best code | at most 6% | 0.88% | 2.16% | 2.63% | 2.45% | 0.65% | 3.27% | 1.62% | 3.22% | extracted |
| Passband peaking | at most 1 dB | 0.03 dB | 0.09 dB | 0.01 dB | 0.01 dB | 0.04 dB | 0.21 dB | 0.00 dB | 0.00 dB | extracted |
| Transimpedance, untrimmed | 84 to 88 dBOhm | 86.02 | 86.93 | 84.96 | 84.54 | 86.02 | 86.93 | 84.95 | 84.53 | extracted |
| Phase margin, OTA 1 | at least 55 deg | 63.8 | 67.0 | 62.0 | 65.4 | 67.6 | 70.1 | 66.8 | 69.8 | extracted |
| Phase margin, OTA 2 | at least 55 deg | 70.2 | 76.7 | 65.2 | 70.6 | 87.2 | 90.8 | 84.8 | 88.9 | extracted |
| CMFB phase margin, OTA 1 | at least 45 deg | 55.2 | 56.6 | 53.9 | 52.4 | 54.8 | 56.0 | 53.6 | 51.9 | extracted |
| CMFB phase margin, OTA 2 | at least 45 deg | 59.7 | 59.6 | 58.8 | 55.8 | 59.3 | 59.7 | 58.5 | 56.6 | extracted |
| Start-up, worst of four cases | at most 5 us | 0.43 us | 0.82 us | 0.39 us | 0.79 us | 0.43 us | 0.81 us | 0.38 us | 0.77 us | extracted |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -87.7 | -85.5 | -88.3 | -88.2 | -86.1 | -84.1 | -86.5 | -86.3 | extracted |
| Fundamental transimpedance | 84 to 88 dBOhm | 86.03 | 86.95 | 84.96 | 84.54 | 86.02 | 86.93 | 84.95 | 84.54 | extracted |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.14 | 0.99 | 1.35 | 1.15 | 1.12 | 0.97 | 1.32 | 1.12 | extracted |
| Supply power | at most 8 mW (tt) | 3.86 mW |  |  |  | 3.86 mW |  |  |  | extracted |
| Rejection of a tone at 4 f0 (32 or 64 MHz) | at least 20 dB (tt) | 24.7 dB |  |  |  | 24.7 dB |  |  |  | extracted |
| Model cutoff against transistors | at most 3% | 0.06% | 0.03% | 0.09% | 0.06% | 0.13% | 0.03% | 0.30% | 0.18% | model against extracted |
| Cutoff error in mismatch, 20 seeds | at most 6% (tt) | 2.48% worst |  |  |  | 2.24% worst |  |  |  | extracted |
| OTA offset, mean plus or minus 3 sigma, 20 seeds | within 5 mV (tt) | -3.20 to 3.81 mV |  |  |  | same OTA |  |  |  | extracted |
| Saturation margin of OTA tails and pairs | at least 50 mV | 267 mV | 73 mV | 173 mV | 74 mV | 267 mV | 73 mV | 173 mV | 74 mV | extracted |
| Supply current with pd at vdd, less the reference | at most 10 uA (1 uA at tt) | 23 nA | 0.21 nA | 7.06 uA | 0.21 nA | 32 nA | 8.42 nA | 7.09 uA | 6.59 nA | extracted |
| Supply current 2 us after pd rises from the powered state, above its settled value | at most 1 uA | 4 nA | 4 nA | -7 nA | 4 nA | -2 nA | -1 nA | -13 nA | -0.1 nA | extracted |
| Highest filter node while powered down | at most 50 mV | 0.12 mV | under 0.01 mV | 29.8 mV | 0.01 mV | 0.12 mV | under 0.01 mV | 22.9 mV | under 0.01 mV | extracted |
| Wake-up from pd falling | at most 2 us | 0.68 us | 0.77 us | 0.59 us | 0.73 us | 0.66 us | 0.75 us | 0.58 us | 0.71 us | extracted |
| Input difference in a 1 mA, 200 ns burst | at most 0.9 V | 0.75 V | 0.80 V | 0.67 V | 0.80 V | 0.75 V | 0.80 V | 0.67 V | 0.80 V | extracted |
| Inputs' distance from the rails in the burst | at least 0 mV | 218 mV | 96 mV | 318 mV | 44 mV | 224 mV | 101 mV | 301 mV | 45 mV | extracted |
| Inputs' distance inside -0.3 V and vdd + 0.3 V in the burst, powered or with pd at vdd | at least 0 mV | 109 mV | 100 mV | 109 mV | 101 mV | 109 mV | 100 mV | 109 mV | 101 mV | extracted |
| Recovery from the burst | at most 2 us | 0.25 us | 0.31 us | 0.24 us | 0.25 us | 0.22 us | 0.25 us | 0.21 us | 0.33 us | extracted |
| Clamp capacitance on each input | at most 200 fF | 165 fF | 167 fF | 171 fF | 167 fF | same clamp | | | | extracted, clamp alone |
| Clamp current, 10 mV across, 85 C | at most 10 nA | 0.41 nA | 0.16 nA | 1.1 nA | 0.16 nA | same clamp | | | | extracted, clamp alone |

Every leaf is drawn and signed off alone with zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match against its schematic in cells/, and a row of its own (the run `signoff run signoff/NAME.toml` of each, extracted):

| Leaf | Area | Budget | Row on the leaf alone | Limit | Figure |
|---|---|---|---|---|---|
| ota (two in the filter) | 14,182 um^2 | 15,000 um^2 | OTA offset, mean plus or minus 3 sigma, 20 seeds, tt | within 5 mV | -3.20 to 3.81 mV |
| c1bank | 19,112 um^2 | 19,700 um^2 | ratio of code 7 to code 0 against the schematic's, tt | at most 1% | 0.67% |
| c2bank | 14,484 um^2 | 15,500 um^2 | ratio of code 7 to code 0 against the schematic's, both halves, tt | at most 1% | 0.33% |
| rnet | 4,105 um^2 | 5,000 um^2 | Rfb P to N mismatch, mean plus or minus 3 sigma, 20 seeds, tt | within 3% | -2.07 to 1.99% |
| bias | 4,038 um^2 | 4,800 um^2 | vcm over vdd against 0.33, every corner | within 1% | -0.09 to 0.21% |
| clamp | 627 um^2 | 800 um^2 | current with 10 mV across at 85 C, every corner | at most 10 nA | 1.1 nA worst (ff) |

The leaves take 70,730 um^2 with both OTAs. The top level is not drawn. Every configuration of the biquad and its leaves signs off with SIGNOFF PASS. The chain's configuration ends in SIGNOFF OPEN, because its model row stands in signoff/pending until the chain's model is built, and its resistor cells are not drawn yet.

Records too long for CI are make targets whose results are committed:

| Target | Record | Source |
|---|---|---|
| `make crossings` | doc/crossings.md, the short benches at nine crossings of process, supply, temperature and passives in both ranges with the power-down, burst and clamp benches, the trim tables of both ranges at each, and HD3 of both ranges side by side (16 MHz within 0.2 to 2.7 dB of 8 MHz), every row met; its section on the chain runs the chain's cutoff, peaking, attenuation and eight loops at the same corners, every value met (best-code error at most 3.28%, attenuation at least 23.2 dB, OTA 2 at least 57.2 deg). | extracted (chain: resistor cells schematic) |
| `make overload` | doc/overload.md, 200 uA peak for 1 us at 12 corners in both ranges, recovery within 0.29 us (8 MHz) and 0.31 us (16 MHz) everywhere, with the burst and power-down rows met at every one of those corners | extracted |
| `make ratings` | doc/ratings.md, the burst bench swept from 1 to 32 mA at 13 corners in both ranges, no input-pair device above 1.98 V up to 16 mA; made with the last build, not rerun on the drawn leaves | extracted OTA, last build |
| `make protection` | doc/protection.md, HD3 and noise at the locked corners with and without the clamp cell, at most 0.02 dB and 0.25% apart in both ranges | extracted |
| `make calibration` | doc/calibration.md, the best trim code over the kit's continuous res and cap spread from -20 to 85 C, worst error 5.10% (8 MHz) and 4.92% (16 MHz) | model, fitted to extracted runs |
| `make noise-spectrum` | doc/noise_spectrum.md, input and output noise from 100 kHz to 100 MHz in both ranges | model and extracted |
| `make control-pins` | doc/control_pins.md, at the four locked corners: range equal to range_b, stable and starting in both states with every margin and start-up row met; pd equal to pd_b, at most 52 uA in either state and awake within 0.84 us once the pins are legal; range and range_b switched under a 1 MHz tone with either pin 10 ns late, output common-mode glitch up to +229 mV (to 16 MHz) and -169 mV (to 8 MHz), settled within 140 ns | extracted |
| `make matching` | doc/matching.md, two channels at one code over 100 mismatch seeds at tt, sigma of their phase difference at 5 MHz 0.61 deg (8 MHz range) and 0.38 deg (16 MHz range), of their gain difference 0.071 and 0.051 dB | extracted |
| `make trim-table` | doc/trim.md, the -3 dB frequency and peaking of every trim code at the four locked corners in both ranges; away from the best code up to 0.34 dB (8 MHz) and 1.41 dB (16 MHz) of peaking | extracted |

![Differential transimpedance, 8 MHz range](doc/response.png)

![Differential transimpedance, 16 MHz range](doc/response_16.png)

The plots are drawn by `make plots` (doc/plot_response.py and doc/plot_noise.py, which need matplotlib) from the runs of `make test` and `make noise-spectrum`. doc/datasheet.md shows them all.

![OTA layout](doc/ota_layout.png)

The OTA above and every other leaf (doc/NAME_layout.png, shown in the datasheet) are drawn by `make layout-plot` (doc/plot_layout.py, which needs the klayout Python module) from build/layout/NAME.gds.

## Fourth-order chain

aaf4 is a fourth-order Butterworth anti-alias filter for a channel that needs more rejection than the biquad gives. Two Tow-Thomas sections share one core cell with the biquad (both OTAs, the bias cell and both capacitor banks) and differ only in their resistor networks. Section A has a Q near 0.5, takes the transducer and sets the 86 dBOhm. Section B has a Q near 1.4 and follows through Rin, which is drawn from the same unit and count as B's Rfb, so B's gain stays at 0 dB at every resistor corner. Both sections share one trim word, the range pair and the pd pair, so the trim search picks one code for the chain. Each section has its own 20 uA reference.

```
              ibias_a (20 uA)                                   ibias_b (20 uA)
                 |                                                 |
  inp/inn ---> [ biquad_a ] --aoutp/aoutn--> [ rin ] --binp/binn--> [ biquad_b ] ---> outp/outn
  transducer    core + clamp + rnet_a         8 units per side     core + rnet_b
                Rfb 10.0k, Q about 0.5        held at vss in pd    Rfb 4.71k, Q about 1.4
                 |                                                 |
      trim0 to trim2, range, range_b, pd, pd_b: shared by both sections
```

The resistors are rnet's unit, res_high_po 1.41 um wide and 1.35 um long (589 Ohm at tt). A value between whole units is the next whole number of shorter units, and each unit keeps its 278 Ohm of heads. Per side:

| Section | Rfb | R2 | R2 branch (16 MHz) | Rq | Rq branch (16 MHz) | Rin |
|---|---|---|---|---|---|---|
| A | 17 units, 10.01k | 7 x 1.10 um, 3.72k | 4 x 1.285 um, 2.30k | 8 x 1.305 um, 4.63k | 20 x 1.255 um, 11.34k | |
| B | 8 units, 4.71k | 12 x 1.235 um, 6.75k | 9 x 1.32 um, 5.24k | 22 x 1.33 um, 12.85k | 60 x 1.335 um, 35.12k | 8 units, 4.71k |

Section B's Rfb and Rin are half of A's, so R2 C2 / Q, which sets how deep OTA 2's loop dips at f0, stays high in the 16 MHz range. Section B has no clamp. The rin cell holds B's inputs at vss in power-down, because through Rin alone B's nodes rose to 59 mV at ff.

Every figure below comes from the run `signoff run signoff/aaf4.toml`. The source is the extracted leaves with rnet_a, rnet_b and rin from their schematics and estimated wire loads, because those three cells are not drawn yet. The rows are the project's own for the chain, with the specification's limits, and the rows of the biquad's locked limits file judge the chain's benches of the same names. The margins are the worse of the two sections at codes 0 and 7, and section B's loops are taken on the whole chain with section A driving it through Rin.

| Row | Limit | 8 MHz tt | ss | ff | ss_low_passives | 16 MHz tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| Best trim code |  | 3 | 0 | 7 | 7 | 3 | 0 | 7 | 7 | extracted, resistor cells schematic |
| Cutoff error at the best code | at most 6% | 0.15% | 2.75% | 1.31% | 3.48% | 0.15% | 2.73% | 2.49% | 1.80% | extracted, resistor cells schematic |
| Passband peaking | at most 1 dB | 0.00 dB | 0.00 dB | 0.00 dB | 0.00 dB | 0.00 dB | 0.00 dB | 0.00 dB | 0.00 dB | extracted, resistor cells schematic |
| Attenuation at 2 f0 (16 or 32 MHz) | at least 21 dB | 25.2 dB | 25.0 dB | 25.0 dB | 23.5 dB | 25.3 dB | 26.0 dB | 24.5 dB | 23.4 dB | extracted, resistor cells schematic |
| Transimpedance, untrimmed | 84 to 88 dBOhm | 85.99 | 86.91 | 84.93 | 84.51 | 86.00 | 86.91 | 84.93 | 84.52 | extracted, resistor cells schematic |
| Phase margin, OTA 1, worse section | at least 55 deg | 63.8 | 67.1 | 61.9 | 65.3 | 66.8 | 69.5 | 65.6 | 68.6 | extracted, resistor cells schematic |
| Phase margin, OTA 2, worse section | at least 55 deg | 70.2 | 76.5 | 65.2 | 70.5 | 79.7 | 83.1 | 78.2 | 82.3 | extracted, resistor cells schematic |
| CMFB phase margin, OTA 1, worse section | at least 45 deg | 55.3 | 56.7 | 54.0 | 52.5 | 55.1 | 56.3 | 53.9 | 52.2 | extracted, resistor cells schematic |
| CMFB phase margin, OTA 2, worse section | at least 45 deg | 60.0 | 60.0 | 58.9 | 55.4 | 59.0 | 59.0 | 58.4 | 56.0 | extracted, resistor cells schematic |
| Start-up, worst of four cases | at most 5 us | 0.46 us | 0.86 us | 0.43 us | 1.13 us | 0.45 us | 0.92 us | 0.43 us | 0.95 us | extracted, resistor cells schematic |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -79.4 | -77.7 | -79.4 | -79.0 | -79.0 | -77.3 | -78.9 | -78.4 | extracted, resistor cells schematic |
| Fundamental transimpedance | 84 to 88 dBOhm | 85.94 | 86.87 | 84.86 | 84.45 | 85.98 | 86.90 | 84.91 | 84.50 | extracted, resistor cells schematic |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.69 | 1.45 | 2.02 | 1.73 | 1.65 | 1.42 | 1.97 | 1.69 | extracted, resistor cells schematic |
| Supply power, both references | at most 8 mW (tt) | 7.73 mW |  |  |  | 7.73 mW |  |  |  | extracted, resistor cells schematic |
| Rejection of a tone at 4 f0 | at least 20 dB (tt) | 48.9 dB |  |  |  | 49.3 dB |  |  |  | extracted, resistor cells schematic |
| Cutoff error in mismatch, 20 seeds | at most 6% (tt) | 1.27% worst |  |  |  | 1.67% worst |  |  |  | extracted, resistor cells schematic |
| Saturation margin of the four OTAs' tails and pairs | at least 50 mV | 267 mV | 73 mV | 173 mV | 74 mV | 267 mV | 73 mV | 173 mV | 74 mV | extracted, resistor cells schematic |
| Supply current with pd at vdd, less both references | at most 20 uA (2 uA at tt) | 46 nA | 0.396 nA | 14.1 uA | 0.393 nA | 64.3 nA | 16.8 nA | 14.2 uA | 13.2 nA | extracted, resistor cells schematic |
| Supply current 2 us after pd rises, above its settled value | at most 2 uA | 7.99 nA | 8.8 nA | -13.4 nA | 8.16 nA | -3.62 nA | -2.22 nA | -25.4 nA | -0.0731 nA | extracted, resistor cells schematic |
| Highest node of either section while powered down | at most 50 mV | 0.573 mV | 0.00731 mV | 38.4 mV | 0.0201 mV | 0.132 mV | 0.00361 mV | 28 mV | 0.00271 mV | extracted, resistor cells schematic |
| Highest node of section B while powered down |  | 0.573 mV | 0.00731 mV | 38.4 mV | 0.0151 mV | 0.132 mV | 0.00361 mV | 28 mV | 0.00271 mV | extracted, resistor cells schematic |
| Wake-up from pd falling | at most 2 us | 0.73 us | 0.87 us | 0.64 us | 1.01 us | 0.72 us | 0.86 us | 0.63 us | 0.90 us | extracted, resistor cells schematic |

The chain's cutoff, peaking, attenuation and loops also run at the nine crossings in both ranges (`make crossings`, the chain's section of doc/crossings.md), where every value is met. The chain's model is the next step (its row stands in signoff/pending), and so is the layout of its three resistor cells.

## Pins

| Pin | Level | Function |
|---|---|---|
| inp, inn | held at vcm, 0.33 vdd | transducer current, differential |
| outp, outn | common mode 0.33 vdd | differential output, 0.2 V peak per side at 20 uA peak in |
| trim2, trim1, trim0 | 0 V or vdd, static | trim code 4 trim2 + 2 trim1 + trim0, both banks together, either range |
| range | 0 V or vdd, static | vdd: 16 MHz range; closes the R2 and Rq branches |
| range_b | 0 V or vdd, static, the complement of range | vdd: 8 MHz range; joins the second C2 half to Y |
| pd | 0 V or vdd, static | vdd: powered down, inputs held at vss |
| pd_b | 0 V or vdd, static, the complement of pd | 0 V: the OTAs' PMOS bias nodes pulled to vdd |
| ibias | 20 uA into the pin | bias reference |
| vdd, vss | 1.62 to 1.98 V, 0 V | supply |

aaf4 has the same pins, with ibias_a and ibias_b, 20 uA each, in place of ibias. The chip's control supplies range and range_b, and pd and pd_b, as pairs. The states in which the two pins of a pair are equal are not allowed; doc/control_pins.md shows that the filter is still stable and starts in them, draws no more than its powered current, and wakes once the pins are legal again.

## Trim

Each range has its own trim table. The -3 dB frequency of every code at the four corners, with the code that the trim search picks in bold (extracted, `cutoff` and `cutoff_16` benches of `signoff run signoff/biquad.toml`):

| Code | 8 MHz range, tt (MHz) | ss | ff | ss_low_passives |
|---|---|---|---|---|
| 0 | 10.46 | **8.17** | 13.81 | 14.46 |
| 1 | 9.46 | 7.41 | 12.46 | 13.07 |
| 2 | 8.63 | 6.77 | 11.34 | 11.90 |
| 3 | **7.93** | 6.23 | 10.40 | 10.93 |
| 4 | 7.33 | 5.78 | 9.60 | 10.09 |
| 5 | 6.82 | 5.38 | 8.91 | 9.37 |
| 6 | 6.38 | 5.04 | 8.31 | 8.75 |
| 7 | 5.99 | 4.74 | **7.79** | **8.20** |

| Code | 16 MHz range, tt (MHz) | ss | ff | ss_low_passives |
|---|---|---|---|---|
| 0 | 21.33 | **16.52** | 27.71 | 28.49 |
| 1 | 19.37 | 14.92 | 25.48 | 26.29 |
| 2 | 17.63 | 13.54 | 23.40 | 24.22 |
| 3 | **16.10** | 12.35 | 21.52 | 22.34 |
| 4 | 14.77 | 11.34 | 19.81 | 20.63 |
| 5 | 13.61 | 10.47 | 18.30 | 19.11 |
| 6 | 12.61 | 9.70 | 16.94 | 17.73 |
| 7 | 11.72 | 9.04 | **15.74** | **16.52** |

## Use

Two commands do all the set-up on a fresh machine:

```
make sim     # runs every bench of the biquad at tt in both ranges and prints one table of rows, limits and figures
make test    # draws and extracts every leaf, compiles the model, runs the measurement tests, then signoff run on every configuration in signoff/, side by side
```

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, OpenVAF, Magic, netgen, KLayout, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. A configuration is signed off only when the last line of `signoff run` reads SIGNOFF PASS. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs the Python packages, runs `make test`, prints the pending list and its own wall time, and fails unless every configuration ends in SIGNOFF PASS or SIGNOFF OPEN.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | ota, c1bank, c2bank, rnet, bias and clamp (the leaf cells), rnet_a, rnet_b and rin (the chain's resistor cells), core (both integrators, bias and banks), biquad, biquad_a and biquad_b (core with a resistor network), and aaf4 (the chain) |
| model/ | the biquad's Verilog-A model (`make model`, output in build/model/) |
| layout/ | one Magic script for each leaf and the drawing helpers they share, draw.tcl (`make layout`, output in build/layout/) |
| corners/ | the crossing, overload, control-pin, channel-matching, trim, burst rating, protection cost, calibration and noise records outside CI |
| benches/ | the Python command benches and the ngspice decks of the leaves' own rows; each filter bench takes --range 16 and --top aaf4 for the chain, cutoff, stability and startup also take --range-pins low or high, and powerdown takes --pd-pins low or high; range_switch and matching serve the records |
| meas/ | measurement code shared by the benches |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| signoff/ | the biquad's configuration, the chain's (aaf4.toml), one for each leaf, the leaves' shared corners (include/), the locked limits and the pending list |
| doc/ | datasheet, design notes, design review table, design failures and the records |
