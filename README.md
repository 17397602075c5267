# Receive anti-alias biquad

This IP is the receive anti-alias front end for one channel of a SKY130 ultrasound imaging chip. The transducer's differential current goes straight into the first integrator of a fully differential Tow-Thomas biquad, which turns it into a differential voltage with 20 kOhm (86 dBOhm) of passband transimpedance and a second-order Butterworth response at 8 MHz, or at 16 MHz with the range pin at vdd and its complement range_b at 0 V. A 3-bit pin trims both integrator capacitors together in either range. The pd pin powers the filter down between frames and holds it at vss, and a clamp between the inputs carries transmit bursts that leak through the T/R switch. The circuit runs from 1.62 to 1.98 V over -20 to 85 C and is built from two identical two-stage OTAs, res_high_po resistors and cap_mim_m3_1 capacitors. Every leaf cell is drawn from the kit's generators by a short Magic script, and the filter is signed off on the leaves' extracted layouts.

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
| Cutoff error in mismatch, 20 seeds | at most 6% (tt) | 2.47% worst |  |  |  | 2.24% worst |  |  |  | extracted |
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

The leaves take 70,730 um^2 with both OTAs. The top level is not drawn. Every configuration signs off. signoff/pending holds one entry, the fourth-order chain that the specification announces, which is not built yet and gates nothing.

Records too long for CI are make targets whose results are committed:

| Target | Record | Source |
|---|---|---|
| `make crossings` | doc/crossings.md, the short benches at nine crossings of process, supply, temperature and passives in both ranges with the power-down, burst and clamp benches, the trim tables of both ranges at each, and HD3 of both ranges side by side (16 MHz within 0.2 to 2.7 dB of 8 MHz), every row met | extracted |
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

The chip's control supplies range and range_b, and pd and pd_b, as pairs. The states in which the two pins of a pair are equal are not allowed; doc/control_pins.md shows that the filter is still stable and starts in them, draws no more than its powered current, and wakes once the pins are legal again.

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
make test    # draws and extracts every leaf, compiles the model, runs the measurement tests, then signoff run on every configuration in signoff/
```

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, OpenVAF, Magic, netgen, KLayout, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. A configuration is signed off only when the last line of `signoff run` reads SIGNOFF PASS. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs the Python packages, runs `make test`, prints the pending list and its own wall time, and fails on SIGNOFF FAIL.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | ota, c1bank, c2bank, rnet, bias and clamp (the leaf cells) and biquad (the level above) |
| model/ | the biquad's Verilog-A model (`make model`, output in build/model/) |
| layout/ | one Magic script for each leaf and the drawing helpers they share, draw.tcl (`make layout`, output in build/layout/) |
| corners/ | the crossing, overload, control-pin, channel-matching, trim, burst rating, protection cost, calibration and noise records outside CI |
| benches/ | the Python command benches and the ngspice decks of the leaves' own rows; each filter bench takes --range 16, cutoff, stability and startup also take --range-pins low or high, and powerdown takes --pd-pins low or high; range_switch and matching serve the records |
| meas/ | measurement code shared by the benches |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| signoff/ | the filter's configuration, one for each leaf, the leaves' shared corners (include/), the locked limits and the pending list |
| doc/ | datasheet, design notes, design review table, design failures and the records |
