# Receive anti-alias biquad, datasheet

The biquad is the receive anti-alias front end of one ultrasound channel on SKY130. It takes the transducer's differential current straight into the first integrator's virtual ground and gives a differential voltage with 20 kOhm (86 dBOhm) of passband transimpedance and a second-order Butterworth response at 8 MHz. A 3-bit pin trims both integrator capacitors together, so the cutoff can be set within 6% of 8 MHz over the kit's whole RC spread. The circuit runs from 1.62 to 1.98 V over -20 to 85 C.

Every figure below names its source:

- **extracted** means a run with the OTA extracted from its layout (Magic, capacitance only), and the capacitor banks, bias cell and resistors from their schematics with junction areas and estimated wire loads;
- **schematic** means a run on the schematics alone;
- **netlist** means a value set in the cells' netlists;
- **model** means a run of the Verilog-A model (model/biquad.va);
- **hand** means a hand calculation from the figures it quotes.

Unless another run is named, figures come from `signoff run signoff/biquad.toml` (the CI run). The locked corners are:

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.62 V | -20 C | high |
| ff | ff | 1.98 V | 85 C | low |
| ss_low_passives | ss | 1.62 V | -20 C | low |

## Block diagram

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

Every element is per side. C1 runs from v1- to X+, R2 from v1+ to Y+, C2 and Rq from outn to Y+ and Rfb from outn to X+, with the mirror image on the other half. The loop's third inversion is this crossing of wires. Both OTAs are the same drawn cell, a two-stage Miller design with current-reuse feed-forward, a resistive common-mode sense with a differential-pair error amplifier, and an anti-latch path. doc/design_notes.md gives the sizes and the reasons for them.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | input | held at vcm, 0.33 vdd | transducer current, differential; positive current into inp raises outp - outn |
| outp, outn | output | common mode 0.33 vdd | 0.2 V peak per side at 20 uA peak input; the benches load each side with 10 kOhm to vcm and 1 pF |
| trim2, trim1, trim0 | input | 0 V or vdd | trim code 4 trim2 + 2 trim1 + trim0, static |
| ibias | input | diode-connected NMOS | 20 uA flowing into the pin |
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | substrate and every bottom plate |

The input impedance that the transducer sees is low and inductive below the cutoff. It is 43 to 63 Ohm differential at 1 MHz and peaks at 257 to 373 Ohm between 8.8 and 10.2 MHz (extracted, from the model bench's AC run at the best code). At 20 uA peak the inputs therefore move by less than 8 mV.

## Supply and bias

| Quantity | Value | Source |
|---|---|---|
| Supply power at tt, bias included | 3.90 mW (2.16 mA) | extracted, `power` bench |
| Bias current | 20 uA into ibias, 10 uA to each OTA | netlist (bias cell) |
| vcm divider current | 14 uA at ss to 21 uA at ff | schematic, from the run named in doc/design_notes.md |
| Output common mode | 0.33 vdd, 0.53 to 0.65 V | netlist (bias cell divider) |

## Trim

Each bank is a fixed MIM capacitor plus binary units of 0.097 of it, switched on their virtual-ground side by nfet_01v8_lvt devices. The capacitances are those of the banks at tt, typical cap and 27 C, from the passive runs of `make calibration` (schematic). The -3 dB frequencies are those of the `cutoff` bench at each corner (extracted).

| Code | C1 bank (pF) | C2 bank (pF) | -3 dB at tt (MHz) | at ss | at ff | at ss_low_passives |
|---|---|---|---|---|---|---|
| 0 | 4.632 | 1.535 | 10.75 | 8.45 | 14.13 | 15.10 |
| 1 | 5.034 | 1.668 | 9.66 | **7.61** | 12.69 | 13.58 |
| 2 | 5.436 | 1.801 | 8.77 | 6.92 | 11.50 | 12.33 |
| 3 | 5.838 | 1.934 | **8.03** | 6.34 | 10.51 | 11.27 |
| 4 | 6.240 | 2.067 | 7.40 | 5.85 | 9.66 | 10.38 |
| 5 | 6.642 | 2.200 | 6.86 | 5.43 | 8.95 | 9.61 |
| 6 | 7.044 | 2.333 | 6.40 | 5.07 | 8.33 | 8.95 |
| 7 | 7.446 | 2.466 | 5.99 | 4.76 | **7.79** | **8.37** |

The best code at each corner is in bold. A trim search in every bench picks the code whose -3 dB frequency is nearest 8 MHz, and every figure below was taken at that code unless it says otherwise. The code is a static setting.

Over the kit's continuous spread the worst best-code error is 5.35% (model, `make calibration`, doc/calibration.md). That run moves the transistor fits of each locked corner over 9 res steps, 9 cap steps and 5 temperatures from -20 to 85 C. The worst point is tt transistors at high cap, res 3/4 of the way to high, 85 C, at code 1. The same run shows that moving the tt fit to another corner's passives misses the transistor -3 dB by up to 4.1% at ss_low_passives, because the OTAs' share of the response follows the process and supply. For that reason the table of each transistor corner is given separately there.

## Results at the CI corners

| Row of the specification | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Trim code used | | 3 | 1 | 7 | 7 | extracted |
| Cutoff error at the best code | at most 6% | 0.36% | 4.84% | 2.65% | 4.66% | extracted, `cutoff` |
| Passband peaking | under 1 dB | 0.01 dB | 0.02 dB | 0.00 dB | 0.00 dB | extracted, `cutoff` |
| Passband transimpedance, untrimmed (code 3) | 84 to 88 dBOhm | 86.01 | 86.88 | 84.97 | 84.37 | extracted, `transimpedance` |
| Phase margin, OTA 1 loop, worst code | at least 55 deg | 63.8 | 67.1 | 61.9 | 65.5 | extracted, `stability` |
| Phase margin, OTA 2 loop, worst code | at least 55 deg | 73.3 | 80.6 | 67.4 | 74.0 | extracted, `stability` |
| Phase margin, OTA 1 CMFB, worst code | at least 45 deg | 53.9 | 55.5 | 52.3 | 50.9 | extracted, `stability` |
| Phase margin, OTA 2 CMFB, worst code | at least 45 deg | 58.8 | 58.5 | 57.8 | 54.7 | extracted, `stability` |
| Start-up, worst of three cases | at most 5 us | 0.41 us | 0.56 us | 0.38 us | 0.50 us | extracted, `startup` |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -87.9 | -85.1 | -88.2 | -88.5 | extracted, `distortion` |
| HD3, stretch | at most -65 dBc | met | met | met | met | extracted, `distortion` |
| Large-signal transimpedance at 1 MHz | 84 to 88 dBOhm | 86.01 | 86.89 | 84.97 | 84.37 | extracted, `distortion` |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.14 | 1.00 | 1.34 | 1.15 | extracted, `noise` |
| Supply power | at most 8 mW, tt | 3.90 mW | | | | extracted, `power` |
| 32 MHz tone against 1 MHz tone | at least 20 dB, tt | 24.2 dB | | | | extracted, `function` |
| Model cutoff against transistors | at most 3% | 0.06% | 0.03% | 0.10% | 0.07% | model against extracted, `model` |
| Cutoff error in mismatch, 20 seeds | at most 6%, tt | 1.35% worst | | | | extracted, `cutoff` |
| OTA offset, mean plus and minus 3 sigma, 20 seeds | within 5 mV, tt | -3.64 to 3.84 mV | | | | extracted, `offset` in `signoff run signoff/ota.toml` |
| Saturation margin of OTA tails and pairs (project row) | at least 50 mV | 268 mV | 73 mV | 172 mV | 73 mV | extracted, `operating` |

The stability figures are the lower of codes 0 and 7, with the transducer attached. Start-up is the worst of a 1 us supply ramp, a 100 us ramp and a start from every node at vdd. The thinnest margins are the OTA 1 CMFB at ss_low_passives (50.9 deg against 45) and the cutoff error at ss (4.84% against 6%), where code 1 sits near the middle of two steps.

## Verilog-A model

model/biquad.va holds the filter as two integrator states written with `ddt()`:

- dv1/dt = w0 (rt iin - v2)
- dv2/dt = w0 (v1 - v2 / q)

Its ports are inp, inn, outp and outn. Each input is a virtual ground of resistance rin at vcm, loaded by the feedback conductance 1/rt and the first integrator's capacitance cin. The noise is a white input current (in) plus an input voltage noise (en) in series with the virtual ground. The voltage noise drives current through every admittance on the input node, the transducer's 10 pF per side included, so the model's input noise rises with frequency as the transistors' does. A white current alone would read about 5 times (14 dB) low at 8 MHz.

The parameters are rt, w0 (given below as f0 = w0 / 2 pi), q, rin, cin, in and en. The `model` bench fits them at each corner and compares the model with the transistors at the same trim code. Gain, f0 and Q come from a fit to the magnitude between 0.3 and 1.5 f0 (meas/fit.py), never from the phase, which the OTA loops move. in and en come from the transistor .noise at 1 and 8 MHz. `make model` compiles the model with OpenVAF into build/model/, and the bench loads it with `pre_osdi`.

| Corner | Code | rt (dBOhm) | f0 (MHz) | Q | rin (Ohm) | cin (pF) | in (pA/rtHz) | en (nV/rtHz) | -3 dB, transistors | -3 dB, model | Error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 86.01 | 7.864 | 0.722 | 27.1 | 2.92 | 0.88 | 10.2 | 8.031 MHz | 8.026 MHz | 0.06% |
| ss | 1 | 86.88 | 7.363 | 0.732 | 31.3 | 2.83 | 0.78 | 9.2 | 7.612 MHz | 7.609 MHz | 0.03% |
| ff | 7 | 84.98 | 7.827 | 0.703 | 25.3 | 3.28 | 0.99 | 11.8 | 7.791 MHz | 7.783 MHz | 0.10% |
| ss_low_passives | 7 | 84.38 | 8.342 | 0.710 | 21.2 | 3.28 | 0.87 | 9.5 | 8.373 MHz | 8.368 MHz | 0.07% |

The fitted parameters are those of the extracted runs, the model column is a model run. The fit's residual over its band is at most 0.003 dB, and the model's input noise matches the transistors' at both fit frequencies to better than 0.001%. The model has no supply, clipping, slew or common-mode behaviour, so it serves small-signal records only.

## Records outside CI

| Record | Make target | Result | Source |
|---|---|---|---|
| Crossings (9 corners of process, supply, temperature and passives) | `make crossings` | every locked row met, 117 values (doc/crossings.md) | extracted |
| Overload, 200 uA peak for 1 us, 12 corners | `make overload` | recovers within 0.23 to 0.56 us everywhere (doc/overload.md) | extracted |
| Trim calibration over the continuous RC spread | `make calibration` | worst best-code error 5.35% (doc/calibration.md) | model, fitted to extracted runs |
| Output noise, 100 kHz to 100 MHz | `make noise-spectrum` | 237 uV rms at tt from the model against 255 uV rms from the transistors (doc/noise_spectrum.md) | model and extracted |

The crossing and overload records were made with the circuit of this release. The model's output noise is 6 to 10% below the transistors' over the whole band. Above the cutoff the transistor filter's input noise rises faster than the model's, because the OTAs' loop gain falls there and the model has no OTAs. In band, up to 8 MHz, the two agree within 1%.

## Changes from the transmitter baseband

The circuit follows the Tow-Thomas active-RC low-pass of the transmitter baseband described in "A Study on a 65-nm CMOS Low-Power Baseband Circuit Providing 7 Channel Cutoff Frequencies and a 40-dB Gain Range for LTE-Advanced SAW-Less Transmitters" (Sung-hwan Kim and Chang-wan Kim), Section II. That circuit takes a voltage through an input resistor network, runs from 1.2 V in 65 nm, and selects one of three OTAs in each op-amp for its seven cutoffs. We made four changes.

**No input resistor.** The transducer current enters the first integrator's virtual ground directly, so the only resistors on that node are the two 10 kOhm feedback resistors. An input resistor of the same value would add its own thermal noise current, about 0.9 pA/rtHz (hand), and raise the input noise at tt from 1.14 to about 1.46 pA/rtHz (hand, from the `noise` bench figure). It would also carry the signal current, so at 20 uA peak it would drop 0.2 V per side at the transducer, against the 8 mV that the virtual ground allows (extracted, input impedance above).

**Cross-coupling in place of the inverting amplifier.** A single-ended Tow-Thomas loop needs a third amplifier to invert. With fully differential OTAs the inversion is a crossing of wires, so the filter has two identical OTAs and no inverter. The two OTAs take nearly all of the 3.90 mW at tt (extracted, `power`), so an inverting stage of the same kind would add about 1.9 mW (hand), and its delay inside the loop. With one cutoff the OTAs are fixed rather than switched, and a single drawn cell serves both integrators.

**1.8 V supply.** SKY130's core devices are 1.8 V devices, and the thick-oxide devices are avoided because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. At 1.62 V the input and CMFB pairs are LVT PMOS devices with their n-wells on the common source, and every filter node sits at 0.33 vdd. The least saturation margin of the OTA tails and pairs is then 73 mV at ss (extracted, `operating`), and HD3 is -85.1 dBc there at 20 uA peak (extracted, `distortion`).

**Damping across the second integrator's capacitor.** The classic loop puts Rq across C1, on the input node. For Q = 0.707 with C1 at 6 pF it would be about 2.3 kOhm there and add 1.9 pA/rtHz by itself (hand). Across C2 its noise reaches the input scaled by w C1 R2, 0.12 at 1 MHz (hand), and the input noise stays at 1.14 pA/rtHz at tt (extracted, `noise`). The output offset is OTA 1's alone rather than about five times it (hand).

## Mismatch

The `cutoff` bench runs 20 fixed seeds at tt with the trim search in each. The worst cutoff error is 1.35% (sample 16), against 0.36% without mismatch (extracted). The `offset` bench of `signoff run signoff/ota.toml` runs the drawn OTA alone with its CMFB. Its input offset is -3.64 to 3.84 mV as mean plus and minus 3 sigma over 20 seeds (extracted), inside the 5 mV limit but above the 3.5 mV design target.

## Area

The drawn OTA is 119.4 by 119.1 um, 14,215 um^2 (extracted layout, `signoff run signoff/ota.toml`), so the two OTAs take 28,430 um^2. The banks, resistors and bias cell are not drawn. Their MIM plates at code 7 hold 19.8 pF, about 9,900 um^2 at 2 fF/um^2 (hand, from the schematic values), and the res_high_po resistors about 400 um^2 of body (hand).

![OTA layout](ota_layout.png)

The layout picture is drawn by `make layout-plot` (doc/plot_layout.py) from build/layout/ota.gds.

## Plots

![Differential transimpedance](response.png)

Response at every trim code at tt, and at the best code at each corner (extracted, `cutoff` bench of the CI run). Drawn by `make plots` (doc/plot_response.py).

![Input impedance](input_impedance.png)

Differential input impedance from 1 to 50 MHz at the best code (extracted, `model` bench of the CI run). Drawn by `make plots` (doc/plot_response.py).

![Input-referred noise](noise.png)

Input-referred noise from 100 kHz to 100 MHz at the best code, with 10 pF per side on the inputs (extracted, `noise` bench, and model, both from `make noise-spectrum`). Drawn by `make plots` (doc/plot_noise.py).

## Not run

- The capacitor banks, resistors and bias cell have no layout. Their wiring and the banks' bottom plates are estimates in the schematics.
- Extraction is capacitance only. Wire resistance in the OTA is not simulated.
- Mismatch runs only at tt, with 20 seeds. There is no mismatch run of the trim ladder at the other corners.
- No row covers supply rejection, common-mode rejection or group delay, and none was run.
- The model has no large-signal behaviour, so the overload and start-up records are transistor runs only.
- The 16 MHz range that the specification mentions for later is not designed.
