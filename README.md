# Receive anti-alias biquad

This IP is the receive anti-alias front end for one channel of a SKY130 ultrasound imaging chip. The transducer's differential current goes straight into the first integrator of a fully differential Tow-Thomas biquad, which turns it into a differential voltage with 20 kOhm (86 dBOhm) of passband transimpedance and a second-order Butterworth response at 8 MHz, or at 16 MHz with the range pin at vdd. A 3-bit pin trims both integrator capacitors together in either range. The circuit runs from 1.62 to 1.98 V over -20 to 85 C and is built from two identical two-stage OTAs, res_high_po resistors and cap_mim_m3_1 capacitors.

```
            ibias (20 uA)
               |
            [bias] --- vcm = 0.33 vdd, 10 uA to each OTA
               |
  transducer   |   C1 bank, 4.4 pF + 3-bit         C2 bank, 1.5 pF + 3-bit, || Rq 6.4k
  10 pF/side   v   +-----||-----+                  +-----||------+   (|| 2.0k at range = vdd)
 inp/inn ---> X± --[ OTA 1 ]--> v1± ---R2 3.4k----> Y± --[ OTA 2 ]--> outp/outn ---> next stage
               ^                  (|| 0.49k at range = vdd)               |
               +------------------- Rfb 10.0k (per side) -----------------+
```

Every element is per side, and the connections cross between the halves where the loop needs an inversion. Each OTA has its own common-mode feedback and an anti-latch path. The range pin closes an NMOS switch at the Y end of each range branch, so no switch needs an inverted range signal.

## Results

The datasheet (doc/datasheet.md) gives pins, both trim tables, every result with its source, the Verilog-A model's parameters in both ranges, the records made outside CI and the reasons for the design's changes from the transmitter baseband it comes from.

Every figure below comes from the run `signoff run signoff/biquad.toml`. The source column says what was simulated. Extracted means the OTA from its extracted layout (Magic, capacitance only) with the capacitor banks, bias cell and filter resistors from their schematics with junction areas, estimated wire loads between blocks and MIM bottom plates. Model means the Verilog-A model (model/biquad.va) with the parameters that the `model` and `model_16` benches fit to the extracted runs. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high res and cap), ff (1.98 V, 85 C, low res and cap) and ss_low_passives (1.62 V, -20 C, ss transistors with low res and cap). The 8 MHz rows are the specification's, and the 16 MHz rows are the project's own with the same limits.

| Row | Limit | 8 MHz tt | ss | ff | ss_low_passives | 16 MHz tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| Best trim code | | 3 | 1 | 7 | 7 | 3 | 0 | 7 | 7 | extracted |
| Cutoff error at the best code | at most 6% | 0.59% | 4.60% | 2.47% | 4.88% | 0.08% | 3.89% | 3.22% | 3.97% | extracted |
| Passband peaking | at most 1 dB | 0.01 dB | 0.02 dB | 0.00 dB | 0.00 dB | 0.03 dB | 0.20 dB | 0.00 dB | 0.00 dB | extracted |
| Transimpedance, untrimmed | 84 to 88 dBOhm | 86.01 | 86.88 | 84.97 | 84.37 | 85.99 | 86.87 | 84.94 | 84.36 | extracted |
| Phase margin, OTA 1 | at least 55 deg | 63.2 | 66.5 | 61.3 | 64.9 | 74.7 | 75.9 | 75.9 | 78.3 | extracted |
| Phase margin, OTA 2 | at least 55 deg | 72.8 | 79.8 | 67.2 | 73.4 | 93.3 | 98.6 | 88.9 | 95.0 | extracted |
| CMFB phase margin, OTA 1 | at least 45 deg | 53.7 | 55.3 | 52.0 | 50.6 | 54.0 | 54.7 | 53.2 | 51.1 | extracted |
| CMFB phase margin, OTA 2 | at least 45 deg | 58.7 | 58.6 | 57.7 | 54.6 | 60.6 | 60.8 | 59.9 | 57.3 | extracted |
| Start-up, worst case | at most 5 us | 0.41 us | 0.55 us | 0.38 us | 0.49 us | 0.38 us | 0.53 us | 0.36 us | 0.48 us | extracted |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -87.9 | -85.1 | -88.2 | -88.5 | -72.0 | -70.8 | -71.8 | -71.5 | extracted |
| Fundamental transimpedance | 84 to 88 dBOhm | 86.01 | 86.89 | 84.97 | 84.37 | 85.99 | 86.88 | 84.94 | 84.36 | extracted |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.14 | 1.00 | 1.34 | 1.15 | 1.11 | 0.96 | 1.31 | 1.13 | extracted |
| Supply power | at most 8 mW (tt) | 3.90 mW | | | | 3.90 mW | | | | extracted |
| Rejection of a tone at 4 f0 (32 or 64 MHz) | at least 20 dB (tt) | 24.1 dB | | | | 24.5 dB | | | | extracted |
| Model cutoff against transistors | at most 3% | 0.06% | 0.04% | 0.10% | 0.07% | 0.24% | 0.13% | 0.46% | 0.28% | model against extracted |
| Cutoff error in mismatch, 20 seeds | at most 6% (tt) | 1.59% worst | | | | 1.45% worst | | | | extracted |
| OTA offset, mean plus or minus 3 sigma, 20 seeds | within 5 mV (tt) | -3.6 to 3.8 mV | | | | same OTA | | | | extracted |
| Saturation margin of OTA tails and pairs | at least 50 mV | 268 mV | 73 mV | 172 mV | 73 mV | 268 mV | 73 mV | 172 mV | 73 mV | extracted |

The drawn OTA passes `signoff run signoff/ota.toml` (SIGNOFF PASS) with zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match against cells/ota.spice, 14,215 um^2 (119 x 119 um), and the offset row above on the OTA alone. Both configurations sign off with nothing pending.

Records too long for CI are make targets whose results are committed:

| Target | Record | Source |
|---|---|---|
| `make crossings` | doc/crossings.md, the short benches at nine crossings of process, supply, temperature and passives in both ranges, with the 16 MHz trim table at each, every row met | extracted |
| `make overload` | doc/overload.md, 200 uA peak for 1 us at 12 corners in both ranges, recovery within 0.57 us (8 MHz) and 0.81 us (16 MHz) everywhere | extracted |
| `make calibration` | doc/calibration.md, the best trim code over the kit's continuous res and cap spread from -20 to 85 C, worst error 5.38% (8 MHz) and 4.78% (16 MHz) | model, fitted to extracted runs |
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
| cells/ | ota, capbank and bias (the leaf cells) and biquad (the level above) |
| model/ | the biquad's Verilog-A model (`make model`, output in build/model/) |
| layout/ | the Magic script that draws the OTA (`make layout`, output in build/layout/) |
| corners/ | the crossing, overload, calibration and noise records outside CI |
| benches/ | the Python command benches and the ngspice offset deck; each filter bench takes --range 16 |
| meas/ | measurement code shared by the benches |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| signoff/ | the filter's and the drawn OTA's configurations, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review table, design failures and the records |
