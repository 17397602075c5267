# Receive anti-alias biquad

This IP is the receive anti-alias front end for one channel of a SKY130 ultrasound imaging chip. The transducer's differential current goes straight into the first integrator of a fully differential Tow-Thomas biquad, which turns it into a differential voltage with 20 kOhm (86 dBOhm) of passband transimpedance and a second-order Butterworth response at 8 MHz, or at 16 MHz with the range pin at vdd. A 3-bit pin trims both integrator capacitors together in either range. The pd pin powers the filter down between frames and holds it at vss, and a clamp between the inputs carries transmit bursts that leak through the T/R switch. The circuit runs from 1.62 to 1.98 V over -20 to 85 C and is built from two identical two-stage OTAs, res_high_po resistors and cap_mim_m3_1 capacitors.

```
            ibias (20 uA)     pd (vdd: powered down)
               |
            [bias] --- vcm = 0.33 vdd, vlatch = 0.44 vdd, 10 uA to each OTA
               |
  transducer   |   C1 bank, 4.4 pF + 3-bit         C2 bank, 1.5 pF + 3-bit, || Rq 6.4k
  10 pF/side   v   +-----||-----+                  +-----||------+   (|| 2.0k at range = vdd)
 inp/inn ---> X± --[ OTA 1 ]--> v1± ---R2 3.4k----> Y± --[ OTA 2 ]--> outp/outn ---> next stage
            |  ^                  (|| 0.49k at range = vdd)               |
         [clamp]+------------------ Rfb 10.0k (per side) -----------------+
```

Every element is per side, and the connections cross between the halves where the loop needs an inversion. Each OTA has its own common-mode feedback and an anti-latch path. The range pin closes an NMOS switch at the Y end of each range branch, so no switch needs an inverted range signal. With pd at vdd the bias cell's sinks and divider stop, every OTA mirror goes off, and NMOS switches in the clamp cell hold both inputs at vss, so Rfb, R2 and Rq take every filter node to 0 V. The clamp cell carries a differential burst from one input to the other through anti-parallel diode-connected transistors, with a common-mode catch and the kit's diodes to the rails behind them.

## Results

The datasheet (doc/datasheet.md) gives pins, both trim tables, every result with its source, the Verilog-A model's parameters in both ranges, the records made outside CI and the reasons for the design's changes from the transmitter baseband it comes from.

Every figure below comes from the run `signoff run signoff/biquad.toml`. The source column says what was simulated. Extracted means the OTA from its extracted layout (Magic, capacitance only) with the capacitor banks, bias cell, clamp and filter resistors from their schematics with junction areas, estimated wire loads between blocks and MIM bottom plates. Model means the Verilog-A model (model/biquad.va) with the parameters that the `model` and `model_16` benches fit to the extracted runs. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high res and cap), ff (1.98 V, 85 C, low res and cap) and ss_low_passives (1.62 V, -20 C, ss transistors with low res and cap). The 8 MHz rows from the cutoff to the OTA offset are the specification's. The 16 MHz rows, the saturation margin and the power-down, burst and clamp rows are the project's own, with the specification's limits where one applies. The clamp rows come from the clamp cell alone, the leakage at 85 C at every corner's process and supply.

| Row | Limit | 8 MHz tt | ss | ff | ss_low_passives | 16 MHz tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| Best trim code | | 3 | 1 | 7 | 7 | 3 | 0 | 7 | 7 | extracted |
| Cutoff error at the best code | at most 6% | 0.63% | 4.56% | 2.43% | 4.91% | 0.12% | 3.90% | 3.17% | 4.00% | extracted |
| Passband peaking | at most 1 dB | 0.01 dB | 0.02 dB | 0.00 dB | 0.00 dB | 0.03 dB | 0.21 dB | 0.00 dB | 0.00 dB | extracted |
| Transimpedance, untrimmed | 84 to 88 dBOhm | 86.01 | 86.88 | 84.97 | 84.37 | 85.99 | 86.87 | 84.94 | 84.36 | extracted |
| Phase margin, OTA 1 | at least 55 deg | 63.2 | 66.5 | 61.4 | 64.9 | 74.8 | 75.9 | 76.0 | 78.4 | extracted |
| Phase margin, OTA 2 | at least 55 deg | 72.8 | 79.7 | 67.2 | 73.5 | 93.2 | 98.5 | 88.8 | 94.9 | extracted |
| CMFB phase margin, OTA 1 | at least 45 deg | 55.0 | 56.4 | 53.7 | 52.2 | 55.2 | 55.8 | 54.5 | 52.1 | extracted |
| CMFB phase margin, OTA 2 | at least 45 deg | 59.8 | 59.6 | 58.9 | 55.9 | 61.1 | 61.3 | 60.5 | 57.9 | extracted |
| Start-up, worst of four cases | at most 5 us | 0.43 us | 0.82 us | 0.39 us | 0.79 us | 0.43 us | 0.82 us | 0.37 us | 0.76 us | extracted |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -87.9 | -85.1 | -88.2 | -88.5 | -72.0 | -70.8 | -71.8 | -71.4 | extracted |
| Fundamental transimpedance | 84 to 88 dBOhm | 86.01 | 86.89 | 84.97 | 84.37 | 85.99 | 86.88 | 84.94 | 84.36 | extracted |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.14 | 1.00 | 1.34 | 1.16 | 1.11 | 0.96 | 1.31 | 1.13 | extracted |
| Supply power | at most 8 mW (tt) | 3.86 mW | | | | 3.86 mW | | | | extracted |
| Rejection of a tone at 4 f0 (32 or 64 MHz) | at least 20 dB (tt) | 24.1 dB | | | | 24.5 dB | | | | extracted |
| Model cutoff against transistors | at most 3% | 0.06% | 0.04% | 0.10% | 0.07% | 0.24% | 0.13% | 0.45% | 0.28% | model against extracted |
| Cutoff error in mismatch, 20 seeds | at most 6% (tt) | 2.82% worst | | | | 1.55% worst | | | | extracted |
| OTA offset, mean plus or minus 3 sigma, 20 seeds | within 5 mV (tt) | -3.04 to 3.18 mV | | | | same OTA | | | | extracted |
| Saturation margin of OTA tails and pairs | at least 50 mV | 267 mV | 73 mV | 173 mV | 74 mV | 267 mV | 73 mV | 173 mV | 74 mV | extracted |
| Supply current with pd at vdd, less the reference | at most 10 uA (1 uA at tt) | 23 nA | 0.29 nA | 7.07 uA | 0.29 nA | 23 nA | 0.29 nA | 7.21 uA | 0.29 nA | extracted |
| Highest filter node while powered down | at most 50 mV | 0.10 mV | under 0.01 mV | 29.5 mV | under 0.01 mV | 0.06 mV | under 0.01 mV | 18.8 mV | under 0.01 mV | extracted |
| Wake-up from pd falling | at most 2 us | 0.67 us | 0.69 us | 0.59 us | 0.65 us | 0.67 us | 0.68 us | 0.58 us | 0.64 us | extracted |
| Input difference in a 1 mA, 200 ns burst | at most 0.9 V | 0.75 V | 0.80 V | 0.67 V | 0.80 V | 0.74 V | 0.80 V | 0.66 V | 0.80 V | extracted |
| Inputs' distance from the rails in the burst | at least 0 mV | 221 mV | 93 mV | 315 mV | 45 mV | 189 mV | 97 mV | 269 mV | 73 mV | extracted |
| Recovery from the burst | at most 2 us | 0.25 us | 0.31 us | 0.24 us | 0.24 us | 0.37 us | 0.46 us | 0.32 us | 0.44 us | extracted |
| Clamp capacitance on each input | at most 200 fF | 114 fF | 116 fF | 119 fF | 116 fF | same clamp | | | | schematic |
| Clamp current, 10 mV across, 85 C | at most 10 nA | 0.46 nA | 0.18 nA | 1.2 nA | 0.18 nA | same clamp | | | | schematic |

The drawn OTA passes `signoff run signoff/ota.toml` (SIGNOFF PASS) with zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match against cells/ota.spice, 14,182 um^2 (119 x 119 um), and the offset row above on the OTA alone. Both configurations sign off with nothing pending.

Records too long for CI are make targets whose results are committed:

| Target | Record | Source |
|---|---|---|
| `make crossings` | doc/crossings.md, the short benches at nine crossings of process, supply, temperature and passives in both ranges with the power-down, burst and clamp benches, and the 16 MHz trim table at each, every row met | extracted |
| `make overload` | doc/overload.md, 200 uA peak for 1 us at 12 corners in both ranges, recovery within 0.30 us (8 MHz) and 0.53 us (16 MHz) everywhere, with the burst and power-down rows met at every one of those corners | extracted |
| `make ratings` | doc/ratings.md, the burst bench swept from 1 to 32 mA at 13 corners in both ranges, no input-pair device above 1.98 V up to 16 mA | extracted |
| `make protection` | doc/protection.md, HD3 and noise at the locked corners with and without the clamp cell, under 0.02 dB and 0.23% apart | extracted |
| `make calibration` | doc/calibration.md, the best trim code over the kit's continuous res and cap spread from -20 to 85 C, worst error 5.43% (8 MHz) and 4.80% (16 MHz) | model, fitted to extracted runs |
| `make noise-spectrum` | doc/noise_spectrum.md, input and output noise from 100 kHz to 100 MHz in both ranges | model and extracted |

![Differential transimpedance, 8 MHz range](doc/response.png)

![Differential transimpedance, 16 MHz range](doc/response_16.png)

The plots are drawn by `make plots` (doc/plot_response.py and doc/plot_noise.py, which need matplotlib) from the runs of `make test` and `make noise-spectrum`. doc/datasheet.md shows them all.

![OTA layout](doc/ota_layout.png)

The layout picture is drawn by `make layout-plot` (doc/plot_layout.py, which needs the klayout Python module) from build/layout/ota.gds.

## Use

Two commands do all the set-up on a fresh machine:

```
make sim     # runs every bench of the biquad at tt in both ranges and prints one table of rows, limits and figures
make test    # draws and extracts the OTA, compiles the model, runs the measurement tests, then signoff run on every configuration in signoff/
```

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, OpenVAF, Magic, netgen, KLayout, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. A configuration is signed off only when the last line of `signoff run` reads SIGNOFF PASS. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs the Python packages, runs `make test`, prints the pending list and its own wall time, and fails on SIGNOFF FAIL.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | ota, capbank, bias and clamp (the leaf cells) and biquad (the level above) |
| model/ | the biquad's Verilog-A model (`make model`, output in build/model/) |
| layout/ | the Magic script that draws the OTA (`make layout`, output in build/layout/) |
| corners/ | the crossing, overload, burst rating, protection cost, calibration and noise records outside CI |
| benches/ | the Python command benches and the ngspice offset and clamp decks; each filter bench takes --range 16 |
| meas/ | measurement code shared by the benches |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| signoff/ | the filter's and the drawn OTA's configurations, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review table, design failures and the records |
