# Receive anti-alias biquad

This IP is the receive anti-alias front end for one channel of a SKY130 ultrasound imaging chip. The transducer's differential current goes straight into the first integrator of a fully differential Tow-Thomas biquad, which turns it into a differential voltage with 20 kOhm (86 dBOhm) of passband transimpedance and a second-order Butterworth response at 8 MHz. A 3-bit pin trims both integrator capacitors together. The circuit runs from 1.62 to 1.98 V over -20 to 85 C and is built from two identical two-stage OTAs, res_high_po resistors and cap_mim_m3_1 capacitors.

```
            ibias (20 uA)
               |
            [bias] --- vcm = 0.33 vdd, 10 uA to each OTA
               |
  transducer   |   C1 bank, 4.4 pF + 3-bit        C2 bank, 1.5 pF + 3-bit, || Rq 6.4k
  10 pF/side   v   +-----||-----+                 +-----||------+
 inp/inn ---> X± --[ OTA 1 ]--> v1± ---R2 3.4k---> Y± --[ OTA 2 ]--> outp/outn ---> next stage
               ^                                                        |
               +------------------- Rfb 10.0k (per side) ---------------+
```

Every element is per side, and the connections cross between the halves where the loop needs an inversion. Each OTA has its own common-mode feedback and an anti-latch path.

## Results

Every figure below comes from the schematic (transistors with junction areas, estimated wire loads and MIM bottom plates) in the run `signoff run signoff/biquad.toml`. Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high res and cap) and ff (1.98 V, 85 C, low res and cap). No figure comes from an extracted layout yet.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Best trim code | | 3 | 0 | 7 |
| Cutoff error at the best code | at most 6% | 0.23% | 4.84% | 3.11% |
| Passband peaking | at most 1 dB | 0.00 dB | 0.02 dB | 0.00 dB |
| Transimpedance, untrimmed | 84 to 88 dBOhm | 86.01 | 86.88 | 84.97 |
| Phase margin, OTA 1 | at least 55 deg | 62.9 | 66.1 | 61.0 |
| Phase margin, OTA 2 | at least 55 deg | 72.3 | 79.8 | 66.1 |
| CMFB phase margin, OTA 1 | at least 45 deg | 58.6 | 58.7 | 58.1 |
| CMFB phase margin, OTA 2 | at least 45 deg | 61.7 | 59.8 | 61.2 |
| Start-up, worst case | at most 5 us | 0.92 us | 1.27 us | 0.87 us |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -90.7 | -89.1 | -90.3 |
| Fundamental transimpedance | 84 to 88 dBOhm | 86.01 | 86.89 | 84.96 |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.12 | 0.97 | 1.32 |
| Supply power | at most 8 mW (tt) | 3.83 mW | | |
| 32 MHz rejection | at least 20 dB (tt) | 24.1 dB | | |
| Cutoff error in mismatch, 20 seeds | at most 6% (tt) | 1.67% worst | | |
| OTA offset, mean plus or minus 3 sigma, 20 seeds | within 5 mV (tt) | -4.0 to 3.6 mV | | |
| Model cutoff against transistors | at most 3% | not built | | |

![Differential transimpedance](doc/response.png)

The plot is drawn by `make plots` (doc/plot_response.py, which needs matplotlib) from the cutoff bench of the same run.

The Verilog-A model, the OTA layout and the datasheet are not built yet, and `signoff/pending` lists them with every other open item.

## Use

Two commands do all the set-up on a fresh machine:

```
make sim     # runs the biquad's benches at tt and prints their figures
make test    # the measurement tests, then signoff run on every configuration in signoff/
```

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. A configuration is signed off only when the last line of `signoff run` reads SIGNOFF PASS. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN. `.ci/run` installs the Python packages, runs `make test`, prints the pending list and its own wall time, and fails on SIGNOFF FAIL.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | ota, capbank and bias (the leaf cells) and biquad (the level above) |
| benches/ | ngspice decks and the Python command benches |
| meas/ | measurement code shared by the benches |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, design review table and design failures |
