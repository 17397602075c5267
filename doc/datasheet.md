# Receive anti-alias biquad, datasheet

The biquad is the receive anti-alias front end of one ultrasound channel on SKY130. It takes the transducer's differential current straight into the first integrator's virtual ground and gives a differential voltage with 20 kOhm (86 dBOhm) of passband transimpedance and a second-order Butterworth response at 8 MHz. With range at vdd and its complement range_b at 0 V the same filter has its cutoff at 16 MHz. A 3-bit pin trims both integrator capacitors together, so at the tt, ss and ff transistor corners the cutoff can be set within 6% of 8 or 16 MHz over the kit's whole RC spread. The pd pin powers the filter down between frames with every filter node held at vss, and a clamp between the inputs carries the transmit bursts that leak through the T/R switch. The circuit runs from 1.62 to 1.98 V over -20 to 85 C.

Every figure below names its source:

- **extracted** means a run with every leaf extracted from its layout (Magic, capacitance only): the two OTAs, both capacitor banks, the resistor network, the bias cell and the clamp, with estimated wire loads only on the nets between blocks. The clamp's extraction carries rs_int=0 on the kit's diodes, as its schematic does;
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
            ibias (20 uA)     pd, pd_b (vdd, 0 V: powered down)
               |
            [bias] --- vcm = 0.33 vdd, vlatch = 0.44 vdd, 10 uA to each OTA
               |
  transducer   |   C1 bank, 4.4 pF + 3-bit         C2: two half banks, 0.73 pF + 3-bit each, || Rq 6.4k
  10 pF/side   v   +-----||-----+                  +-----||------+   (16 MHz: second half off, Rq || 10.8k)
 inp/inn ---> X± --[ OTA 1 ]--> v1± ---R2 3.4k----> Y± --[ OTA 2 ]--> outp/outn ---> next stage
            |  ^                  (16 MHz: || 1.81k)                      |
         [clamp]+------------------ Rfb 10.0k (per side) -----------------+

  range   (vdd: 16 MHz)  closes the R2 and Rq branch switches
  range_b (vdd: 8 MHz)   joins the second C2 half to Y; at 0 V holds its bottom node at vdd
```

Every element is per side. C1 runs from v1- to X+, R2 from v1+ to Y+, C2 and Rq from outn to Y+ and Rfb from outn to X+, with the mirror image on the other half. The loop's third inversion is this crossing of wires. C2 is two half banks. In the 16 MHz range the second half leaves Y and its bottom node is held at vdd, a 1.81 kOhm branch lies across each R2 and a 10.8 kOhm branch across each Rq, each branch closed by an NMOS switch at its Y end. Both OTAs are the same drawn cell, a two-stage Miller design with current-reuse feed-forward, a resistive common-mode sense with a differential-pair error amplifier, and an anti-latch path whose gate bias (vlatch) comes from the bias cell. The clamp cell sits across the inputs. doc/design_notes.md gives the sizes and the reasons for them.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | input | held at vcm, 0.33 vdd | transducer current, differential; positive current into inp raises outp - outn |
| outp, outn | output | common mode 0.33 vdd | 0.2 V peak per side at 20 uA peak input; the benches load each side with 10 kOhm to vcm and 1 pF |
| trim2, trim1, trim0 | input | 0 V or vdd | trim code 4 trim2 + 2 trim1 + trim0, static, same meaning in both ranges |
| range | input | 0 V or vdd | vdd with range_b at 0 V gives the 16 MHz range, static; 0.13 pF at 0 V and 0.23 pF at vdd (last build) |
| range_b | input | 0 V or vdd | the complement of range, supplied with it by the chip's control: vdd with range at 0 V gives the 8 MHz range, static; 0.22 pF at vdd and 0.45 pF at 0 V (last build) |
| pd | input | 0 V or vdd | vdd powers the filter down and holds every filter node at vss, static; 0 V for operation |
| pd_b | input | 0 V or vdd | the complement of pd, supplied with it by the chip's control: 0 V closes the OTAs' pull-ups on their PMOS bias nodes, vdd for operation; two 1/0.15 um PMOS gates per OTA and their wiring |
| ibias | input | diode-connected NMOS | 20 uA flowing into the pin |
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | substrate and every bottom plate |

The pin capacitances of range and range_b are those of the switch gates and wiring in each range at tt, from an AC run of the fixture at 1 MHz on the last build's schematic switches. The drawn switches have the same gate areas, and this build's capacitances were not measured. The two states in which range equals range_b are not allowed; the filter is still stable and starts in them (doc/control_pins.md and the section below).

The input impedance that the transducer sees is low and inductive below the cutoff. It is 44 to 65 Ohm differential at 1 MHz and peaks at 263 to 416 Ohm between 9.0 and 9.7 MHz (extracted, from the model bench's AC run at the best code). At 20 uA peak the inputs therefore move by at most 8.3 mV.

## Supply and bias

| Quantity | Value | Source |
|---|---|---|
| Supply power at tt, bias included | 3.86 mW (2.15 mA) | extracted, `power` bench |
| Supply current with pd at vdd, less the 20 uA reference | 23 nA at tt, 7.1 uA at ff | extracted, `powerdown` bench |
| Bias current | 20 uA into ibias, 10 uA to each OTA | netlist (bias cell) |
| Divider current, vcm and vlatch | 14 uA at ss to 21 uA at ff | schematic, from the run named in doc/design_notes.md |
| Output common mode | 0.33 vdd, 0.53 to 0.65 V | netlist (bias cell divider) |

## Trim

Each side of a bank is 18 equal MIM units: eleven fixed, and 1, 2 and 4 switched on their virtual-ground side by nfet_01v8_lvt devices. C2 is two equal half banks: the 8 MHz range uses both, the column below, and the 16 MHz range one, about half of it. The capacitances are those of the extracted banks' P sides at tt, typical cap and 27 C, from the passive runs of `make calibration` (extracted). They are taken at the top plate, so they hold the top plate's wiring to vss as well. The -3 dB frequencies are those of the `cutoff` bench at each corner (extracted).

| Code | C1 bank (pF) | C2, both halves (pF) | -3 dB at tt (MHz) | at ss | at ff | at ss_low_passives |
|---|---|---|---|---|---|---|
| 0 | 4.719 | 1.700 | 10.46 | **8.17** | 13.81 | 14.46 |
| 1 | 5.096 | 1.831 | 9.46 | 7.41 | 12.46 | 13.07 |
| 2 | 5.466 | 1.960 | 8.63 | 6.77 | 11.34 | 11.90 |
| 3 | 5.842 | 2.091 | **7.93** | 6.23 | 10.40 | 10.93 |
| 4 | 6.210 | 2.218 | 7.33 | 5.78 | 9.60 | 10.09 |
| 5 | 6.587 | 2.349 | 6.82 | 5.38 | 8.91 | 9.37 |
| 6 | 6.957 | 2.477 | 6.38 | 5.04 | 8.31 | 8.75 |
| 7 | 7.333 | 2.608 | 5.99 | 4.74 | **7.79** | **8.20** |

The best code at each corner is in bold. A trim search in every bench picks the code whose -3 dB frequency is nearest the range's cutoff, and every figure below was taken at that code unless it says otherwise. The code is a static setting.

The 16 MHz range has its own trim table, from the `cutoff_16` bench (extracted). Both C2 halves hold every unit in proportion, so the capacitance ratios are the same in both ranges, but the OTAs take a larger share of the response and the best codes differ.

| Code | -3 dB at tt (MHz) | at ss | at ff | at ss_low_passives |
|---|---|---|---|---|
| 0 | 21.33 | **16.52** | 27.71 | 28.49 |
| 1 | 19.37 | 14.92 | 25.48 | 26.29 |
| 2 | 17.63 | 13.54 | 23.40 | 24.22 |
| 3 | **16.10** | 12.35 | 21.52 | 22.34 |
| 4 | 14.77 | 11.34 | 19.81 | 20.63 |
| 5 | 13.61 | 10.47 | 18.30 | 19.11 |
| 6 | 12.61 | 9.70 | 16.94 | 17.73 |
| 7 | 11.72 | 9.04 | **15.74** | **16.52** |

At ss both ranges need code 0 and at ff and ss_low_passives code 7, so the ends of the trim are in use at three of the four corners. At the nine crossings of doc/crossings.md the worst 8 MHz error is 2.92% (ff_low_vdd, code 7) and the worst 16 MHz error 3.19% (ss_low_passives_room, code 7), and every crossing picks the same code in both ranges. Code 0 or 7 is the best code at eight of the nine crossings, so the trim range is used to both ends there too.

Over the kit's continuous spread the worst best-code error is 5.10% in the 8 MHz range and 4.92% in the 16 MHz range (model, `make calibration`, doc/calibration.md), against 5.33% and 5.37% in the last build. That run moves the transistor fits of each locked corner over 9 res steps, 9 cap steps and 5 temperatures from -20 to 85 C in each range, with the resistances and bank capacitances of the extracted leaves. The worst 8 MHz point is ss_low_passives transistors at high res and high cap, 85 C, at code 0, and the worst 16 MHz point is ss transistors at high cap, res 3/4 of the way to high, 27 C, at code 0. The same run shows that moving the tt fit to another corner's passives misses the transistor -3 dB by up to 4.2% (8 MHz) and 5.8% (16 MHz) at ss_low_passives, because the OTAs' share of the response follows the process and supply. For that reason the table of each transistor corner is given separately there.

The skewed transistor corners are outside that claim. With fs transistors at 85 C and 1.62 V and high resistors and capacitors, no code reaches 6% in either range.

### Peaking against code

Q is not trimmed, and the OTAs' excess phase lifts it most where the code is low and the OTAs are slow against the cutoff. Only the best code is judged by the peaking row. A code chosen for another corner, or one step off the best, peaks as below (extracted, `make trim-table`, doc/trim.md, which also gives every code's -3 dB frequency).

| Code | 8 MHz range, tt | ss | ff | ss_low_passives | 16 MHz range, tt | ss | ff | ss_low_passives |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.16 dB | **0.09 dB** | 0.31 dB | 0.34 dB | 0.56 dB | **0.21 dB** | 1.34 dB | 1.41 dB |
| 1 | 0.10 dB | 0.06 dB | 0.20 dB | 0.23 dB | 0.29 dB | 0.07 dB | 0.87 dB | 0.94 dB |
| 2 | 0.06 dB | 0.03 dB | 0.13 dB | 0.15 dB | 0.13 dB | 0.01 dB | 0.53 dB | 0.60 dB |
| 3 | **0.03 dB** | 0.02 dB | 0.08 dB | 0.10 dB | **0.04 dB** | 0.00 dB | 0.30 dB | 0.36 dB |
| 4 | 0.02 dB | 0.01 dB | 0.05 dB | 0.06 dB | 0.00 dB | 0.00 dB | 0.15 dB | 0.19 dB |
| 5 | 0.01 dB | 0.00 dB | 0.03 dB | 0.04 dB | 0.00 dB | 0.00 dB | 0.05 dB | 0.09 dB |
| 6 | 0.00 dB | 0.00 dB | 0.02 dB | 0.02 dB | 0.00 dB | 0.00 dB | 0.01 dB | 0.03 dB |
| 7 | 0.00 dB | 0.00 dB | **0.01 dB** | **0.01 dB** | 0.00 dB | 0.00 dB | **0.00 dB** | **0.00 dB** |

The best code at each corner is in bold. In the 8 MHz range no code peaks by more than 0.34 dB. In the 16 MHz range codes 0 and 1 at the fast corners (ff, ss_low_passives) peak by up to 1.41 dB, because these corners need code 7 and code 0 puts the cutoff near 28 MHz, where the OTAs' phase counts most. The sections of the fourth-order chain aaf4 were sized at the best codes of the slow and fast corners together for this reason (README, Fourth-order chain).

## Results at the CI corners, 8 MHz range

| Row of the specification | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Trim code used |  | 3 | 0 | 7 | 7 | extracted |
| Cutoff error at the best code | at most 6% | 0.88% | 2.16% | 2.63% | 2.45% | extracted, `cutoff` |
| Passband peaking | under 1 dB | 0.03 dB | 0.09 dB | 0.01 dB | 0.01 dB | extracted, `cutoff` |
| Passband transimpedance, untrimmed (code 3) | 84 to 88 dBOhm | 86.02 | 86.93 | 84.96 | 84.54 | extracted, `transimpedance` |
| Phase margin, OTA 1 loop, worst code | at least 55 deg | 63.8 | 67.0 | 62.0 | 65.4 | extracted, `stability` |
| Phase margin, OTA 2 loop, worst code | at least 55 deg | 70.2 | 76.7 | 65.2 | 70.6 | extracted, `stability` |
| Phase margin, OTA 1 CMFB, worst code | at least 45 deg | 55.2 | 56.6 | 53.8 | 52.4 | extracted, `stability` |
| Phase margin, OTA 2 CMFB, worst code | at least 45 deg | 59.7 | 59.6 | 58.7 | 55.8 | extracted, `stability` |
| Start-up, worst of four cases | at most 5 us | 0.43 us | 0.82 us | 0.39 us | 0.79 us | extracted, `startup` |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -87.7 | -85.5 | -88.3 | -88.2 | extracted, `distortion` |
| HD3, stretch | at most -65 dBc | met | met | met | met | extracted, `distortion` |
| Large-signal transimpedance at 1 MHz | 84 to 88 dBOhm | 86.03 | 86.95 | 84.96 | 84.54 | extracted, `distortion` |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.14 | 0.99 | 1.35 | 1.15 | extracted, `noise` |
| Supply power | at most 8 mW, tt | 3.86 mW |  |  | 
| 32 MHz tone against 1 MHz tone | at least 20 dB, tt | 24.7 dB |  |  | 
| Model cutoff against transistors | at most 3% | 0.06% | 0.03% | 0.09% | 0.06% | model against extracted, `model` |
| Cutoff error in mismatch, 20 seeds | at most 6%, tt | 2.48% worst |  |  | 
| OTA offset, mean plus and minus 3 sigma, 20 seeds | within 5 mV, tt | -3.20 to 3.81 mV |  |  | 
| Saturation margin of OTA tails and pairs (project row) | at least 50 mV | 267 mV | 73 mV | 173 mV | 74 mV | extracted, `operating` |

The stability figures are the lower of codes 0 and 7, with the transducer attached. Start-up is the worst of a 1 us supply ramp, a 100 us ramp, a start from every node at vdd and a start from every node at 0 V with vdd up, the state that power-down leaves. The last is the slowest at the slow corners (0.82 us at ss). The thinnest margin is the OTA 1 CMFB at ss_low_passives (52.4 deg against 45). The worst cutoff error is 2.63% at ff, at code 7.

Against the last build, in which only the OTA was drawn and the passives were schematics with estimated bottom plates, the cutoff error went from 0.34% to 0.88% at tt, 4.89% to 2.16% at ss, 2.70% to 2.63% at ff and 4.53% to 2.45% at ss_low_passives. Eleven fixed units in each bank in place of ten narrowed the step at code 0, which the slow corner uses, and C1's unit was retuned on the extracted leaves to put code 3 at 7.93 MHz at tt, 1% low, which centres the corners in the trim range. Differential margins moved by at most 2.1 deg (OTA 2 at ss, 78.8 to 76.7 deg), HD3 by at most 0.4 dB and the input noise by at most 0.01 pA/rtHz. The worst cutoff error in mismatch went from 2.17% to 3.01% (sample 15). The leaves' devices take their own mismatch draws, so every sample differs from the last build's, and we did not separate that from the change of layout.

## Results at the CI corners, 16 MHz range

These are the project's own rows (signoff/biquad.toml), run by the same benches with `--range 16` and held to the specification's limits.

| Row | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Trim code used |  | 3 | 0 | 7 | 7 | extracted |
| Cutoff error at the best code | at most 6% of 16 MHz | 0.65% | 3.27% | 1.62% | 3.22% | extracted, `cutoff_16` |
| Passband peaking | under 1 dB | 0.04 dB | 0.21 dB | 0.00 dB | 0.00 dB | extracted, `cutoff_16` |
| Passband transimpedance, untrimmed (code 3) | 84 to 88 dBOhm | 86.02 | 86.93 | 84.95 | 84.53 | extracted, `transimpedance_16` |
| Phase margin, OTA 1 loop, worse of codes 0 and 7 | at least 55 deg | 67.6 | 70.1 | 66.8 | 69.8 | extracted, `stability_16` |
| Phase margin, OTA 2 loop, worse of codes 0 and 7 | at least 55 deg | 87.2 | 90.8 | 84.8 | 88.9 | extracted, `stability_16` |
| Phase margin, OTA 1 CMFB | at least 45 deg | 54.7 | 56.0 | 53.6 | 51.9 | extracted, `stability_16` |
| Phase margin, OTA 2 CMFB | at least 45 deg | 59.3 | 59.7 | 58.4 | 56.6 | extracted, `stability_16` |
| Start-up, worst of four cases | at most 5 us | 0.43 us | 0.81 us | 0.38 us | 0.77 us | extracted, `startup_16` |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -86.1 | -84.1 | -86.5 | -86.3 | extracted, `distortion_16` |
| HD3, stretch | at most -65 dBc | met | met | met | met | extracted, `distortion_16` |
| Large-signal transimpedance at 1 MHz | 84 to 88 dBOhm | 86.02 | 86.93 | 84.95 | 84.54 | extracted, `distortion_16` |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.12 | 0.97 | 1.32 | 1.12 | extracted, `noise_16` |
| Supply power | at most 8 mW, tt | 3.86 mW |  |  | 
| 64 MHz tone against 1 MHz tone | at least 20 dB, tt | 24.7 dB |  |  | 
| Model cutoff against transistors | at most 3% | 0.13% | 0.03% | 0.30% | 0.18% | model against extracted, `model_16` |
| Cutoff error in mismatch, 20 seeds | at most 6%, tt | 2.24% worst |  |  | 
| Saturation margin of OTA tails and pairs | at least 50 mV | 267 mV | 73 mV | 173 mV | 74 mV | extracted, `operating_16` |

HD3 at 1 MHz and 20 uA peak in both ranges, at the code that each range's trim search picks:

| Corner | HD3, 8 MHz range | HD3, 16 MHz range | 16 less 8 | Source |
|---|---|---|---|---|
| tt | -87.7 dBc | -86.1 dBc | +1.6 dB | extracted, `distortion` and `distortion_16` |
| ss | -85.5 dBc | -84.1 dBc | +1.4 dB | extracted, `distortion` and `distortion_16` |
| ff | -88.3 dBc | -86.5 dBc | +1.8 dB | extracted, `distortion` and `distortion_16` |
| ss_low_passives | -88.2 dBc | -86.3 dBc | +1.8 dB | extracted, `distortion` and `distortion_16` |

HD3 is within 1.4 to 1.8 dB of the 8 MHz range's at the locked corners and within 2.7 dB at the nine crossings (doc/crossings.md), where the range's first build was 14 to 17 dB worse. OTA 1 drives R2 and its branch, 1.18 kOhm, into Y in this range. At 20 uA peak each of its outputs swings 60 mV and carries about 50 uA peak through them, an eighth of its 380 uA output bias (last build, extracted OTA, a rerun of the `distortion_16` deck at code 3, tt, with v1 and Y saved). Half of C2 lowers OTA 2's feedback factor, so its loop crosses lower than in the 8 MHz range (87 against 133 MHz at code 7, tt, last build) and its phase margin rises. OTA 1's crossing falls a little with its heavier load (73 against 77 MHz, last build). Input noise at 1 MHz falls a little because R2's and Rq's share is scaled by w C1 R2. The section on the range below compares the two builds.

## Power-down

With pd at vdd and pd_b at 0 V the bias cell's two sinks and its divider stop, two PMOS pull-ups in each OTA take its PMOS bias nodes (ibias and bt) to vdd, so every OTA current stops at once, and NMOS switches in the clamp cell hold both inputs at vss. With no current left, Rfb, R2 and Rq take every filter node to 0 V. The bench's 20 uA reference stays on, and the bias cell's input diode keeps sinking most of it. When pd falls, the filter starts from every node at 0 V with vdd up.

The `powerdown` bench solves the operating point with pd at vdd and the next stage's virtual ground at 0 V, averages the supply current over 1 to 3 us of a transient, and then drops pd through 1 kOhm with a 1 ns edge while the next stage wakes with it. pd_b is driven as the complement of pd's drive through its own 1 kOhm. Wake-up runs from pd falling until both OTAs have settled by the `startup` bench's definition (output common modes within 50 mV of 0.33 vdd and differential outputs within 20 mV). Six microseconds after the wake the bench raises pd again, from the powered state, and averages the supply current over 100 ns centred 2 us later. The entry row holds that current at most 1 uA above the settled power-down value. It is one-sided because the current on entry may sit just under the settled value while the last floating nodes reach their leakage-set levels. These rows are the project's own.

| Row | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Supply current with pd at vdd, less the reference, 8 MHz range | at most 10 uA, 1 uA at tt | 23 nA | 0.21 nA | 7.06 uA | 0.21 nA | extracted, `powerdown` |
| Same, 16 MHz range | at most 10 uA, 1 uA at tt | 32 nA | 8.42 nA | 7.09 uA | 6.59 nA | extracted, `powerdown_16` |
| Supply current 2 us after pd rises from the powered state, above its settled value, 8 MHz range | at most 1 uA | 4 nA | 4 nA | -7 nA | 4 nA | extracted, `powerdown` |
| Same, 16 MHz range | at most 1 uA | -2 nA | -1 nA | -13 nA | -0.1 nA | extracted, `powerdown_16` |
| Highest filter node while powered down, 8 MHz range | at most 50 mV | 0.12 mV | under 0.01 mV | 29.8 mV | 0.01 mV | extracted, `powerdown` |
| Same, 16 MHz range | at most 50 mV | 0.12 mV | under 0.01 mV | 22.9 mV | under 0.01 mV | extracted, `powerdown_16` |
| Wake-up, 8 MHz range | at most 2 us | 0.68 us | 0.77 us | 0.59 us | 0.73 us | extracted, `powerdown` |
| Wake-up, 16 MHz range | at most 2 us | 0.66 us | 0.75 us | 0.58 us | 0.71 us | extracted, `powerdown_16` |

At ff and 85 C nearly all of the power-down current is the leakage of the OTAs' LVT PMOS output loads, whose gates sit at vdd, and it lifts the outputs to 29.8 mV through Rfb and the unpowered next stage. At the slow corners the current is at the level of ngspice's own conductances. In the 16 MHz range the idle C2 half's bottom node sits at vdd, and its open switch leaks toward Y, which adds about 10 nA at tt and 8 nA at the slow corners. The 20 uA reference flows in all states and is not counted. A header on the output loads' sources would take the ff figure under 1 uA but costs 5.5% of the loads' current in operation, so it was left out (doc/failures.md).

On entry from the powered state the supply current reaches its settled value within 2 us at every corner (the table's entry rows, where a negative figure is a current just under the settled one). Without the pull-ups it was still 9.35 uA above it 2 us after pd at tt and decayed roughly as 1/t (schematic, scratch run). At ff single time points of the simulated supply current alternate by several microamperes about the mean, which is the integration's ringing at leakage level, so the bench averages over 100 ns. Averaged, the ff current 2 us after entry is 7.055 uA and rises by 7 nA to the settled 7.062 uA over the next 20 us, while the CMFB amplifier's floating nodes (ctail and cmfb) discharge from 0.5 V to their leakage-set 0.3 V (extracted, a scratch run of the `powerdown` bench with the record stretched to 60 us after entry). A pd_b that lags pd only delays this, and doc/control_pins.md gives the states with pd equal to pd_b.

## Input protection

The clamp cell holds anti-parallel diode-connected LVT NMOS units between inp and inn, 40 um each way, which carry a differential burst from one input to the other. An LVT NMOS from vdd on each input, with its gate at vlatch (0.44 vdd), catches the inputs above vss when C1 pulls both down after OTA 1's outputs. Small kit diodes to vdd and vss take common-mode current beyond the rails, and the power-down hold switches sit in the same cell. In operation the inputs differ by under 9 mV, and every device of the clamp is far below threshold.

| Clamp figure | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Capacitance on each input, differential drive | at most 200 fF | 165 fF | 167 fF | 171 fF | 167 fF | extracted, `clamp` in `signoff run signoff/clamp.toml` |
| Capacitance on each input, common-mode drive | | 79 fF | 85 fF | 75 fF | 85 fF | extracted, `clamp` in `signoff run signoff/clamp.toml` |
| Current through the clamp with 10 mV across it, at 85 C | at most 10 nA | 0.41 nA | 0.16 nA | 1.12 nA | 0.16 nA | extracted, `clamp` in `signoff run signoff/clamp.toml` |

The `burst` bench settles the filter at the code that its trim search picks and then drives the transducer's current source with 1 mA for 200 ns (5 ns edges), first into inp and 10 us later into inn. The input figures are the extremes over both bursts. Recovery runs from the end of each burst until both OTAs' differential outputs are within 4 mV of zero (1% of the 0.4 V differential peak at 20 uA) and their common modes within 20 mV of 0.33 vdd, and the worse of the two is given. The pair stress is the largest voltage between the gate, drain and source (with the n-well on the source) of the input-pair devices of either OTA.

| Burst figure | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Peak input difference, 8 MHz range | at most 0.9 V | 0.75 V | 0.80 V | 0.67 V | 0.80 V | extracted, `burst` |
| Same, 16 MHz range | at most 0.9 V | 0.75 V | 0.80 V | 0.67 V | 0.80 V | extracted, `burst_16` |
| Highest input, 8 MHz range | under vdd | 1.08 V | 1.03 V | 1.10 V | 1.03 V | extracted, `burst` |
| Same, 16 MHz range | under vdd | 1.08 V | 1.04 V | 1.09 V | 1.03 V | extracted, `burst_16` |
| Lowest input, 8 MHz range | above vss | 218 mV | 96 mV | 318 mV | 44 mV | extracted, `burst` |
| Same, 16 MHz range | above vss | 224 mV | 101 mV | 301 mV | 46 mV | extracted, `burst_16` |
| Pair stress, 8 MHz range | 1.8 V rating | 1.42 V | 1.48 V | 1.28 V | 1.47 V | extracted, `burst` |
| Same, 16 MHz range | 1.8 V rating | 1.45 V | 1.48 V | 1.33 V | 1.47 V | extracted, `burst_16` |
| Recovery, 8 MHz range | at most 2 us | 0.25 us | 0.31 us | 0.24 us | 0.25 us | extracted, `burst` |
| Same, 16 MHz range | at most 2 us | 0.22 us | 0.25 us | 0.21 us | 0.33 us | extracted, `burst_16` |
| Lowest input with pd at vdd, both ranges | above -0.3 V | -0.19 V | -0.20 V | -0.19 V | -0.20 V | extracted, `burst` and `burst_16` |
| Highest input with pd at vdd, both ranges | under vdd + 0.3 V | 0.22 V | 0.26 V | 0.21 V | 0.26 V | extracted, `burst` and `burst_16` |
| Least distance inside -0.3 V and vdd + 0.3 V, powered or not, both ranges | at least 0 mV | 109 mV | 100 mV | 109 mV | 101 mV | extracted, `burst` and `burst_16` |

The bench repeats the same bursts with pd at vdd from the operating point and the next stage unpowered. The hold switches then shunt the burst to vss, and the inputs swing about 0.2 V either side of it. At ss and 85 C, a crossing, the lowest input is -0.24 V (doc/crossings.md). The rows on the input difference, the rails (as the lowest input's distance from vss and the highest's from vdd), the window of -0.3 V to vdd + 0.3 V powered or not, and the recovery are the project's own. The lowest input is closest to vss at ss_low_passives, where code 7 gives C1 its largest value.

The clamp costs nothing measurable in the specification's rows. `make protection` (doc/protection.md) runs the distortion and noise benches at the four corners in both ranges on the filter as built and on a copy without the clamp cell, which also removes the power-down hold switches.

| Range | HD3 change, with against without | Noise change at 1 MHz | Source |
|---|---|---|---|
| 8 MHz | +0.02 dB at every corner | +0.12 to +0.25% | extracted, `make protection` |
| 16 MHz | +0.01 to +0.02 dB | +0.12 to +0.25% | extracted, `make protection` |

Both are far inside the bounds of 1 dB and 2%. The noise rises most at ff and 85 C, where the catch devices leak about 6 nA into each input.

## Absolute maximum ratings

| Quantity | Rating | Source |
|---|---|---|
| Differential burst into inp and inn, 200 ns, either polarity, powered | 16 mA peak | extracted OTA, last build, `make ratings` (doc/ratings.md) |
| Supply | 1.98 V | the kit's 1.8 V devices |

The burst rating is the largest peak of the sweep (1 to 32 mA) at which no input-pair device of either OTA sees more than 1.98 V between its gate, drain and source, at any of the four locked corners and nine crossings in either range. At 16 mA the worst pair stress is 1.67 V (16 MHz range, ff_high_passives_hot), and at 24 mA it passes 1.98 V at two corners in the 8 MHz range and four in the 16 MHz range, ss_hot among them. The stress rises by only 0.01 to 0.21 V from 1 to 12 mA and then climbs by about 0.3 V for each further 8 mA. The rating was not checked with pd at vdd or for longer bursts, and the sweep was not rerun with the pd_b pull-ups, which are off in operation.

## Why the range halves C2 and R2

With ideal OTAs w0^2 = 1/(Rfb R2 C1 C2) and Q = w0 Rq C2. Halving C2 and R2 doubles w0 at the same Q, leaves Rq alone, and keeps every trim code's ratio. The other elements stay:

- Rfb sets the transimpedance.
- C1 sets OTA 1's feedback factor with the transducer's 10 pF on X. Halving it would take that factor from about 0.35 to 0.21 at code 3 and OTA 1's loop crossing from 60 to 77 MHz over the codes down to about 36 to 46 MHz (hand, from the `stability` figures), under three times a 16 MHz cutoff.

Halving C2 needs a switch that is closed in the 8 MHz range. An NMOS closed by range_b does that, with the chip's control supplying range_b beside range; the IP holds no logic. A PMOS on Y closed by range at 0 V would have only vcm of gate drive: at 10/0.35 um it is 1.4 MOhm at ss and -20 C (scratch testbench of one device, first build). The idle half's hold is a PMOS too, but from vdd, where its gate at 0 V gives it the full supply.

The range's first build had no range_b. It kept both capacitors and cut R2 to an eighth and Rq to under a quarter with branches closed by range. This build halves C2, and OTA 2's excess phase then asks for an Rq branch as well and for R2 at 0.35 of its value rather than a half (design notes, 16 MHz range).

| Figure, 16 MHz range | First build | This build | Source |
|---|---|---|---|
| R2 in the range, per side | 0.43 kOhm | 1.19 kOhm | extracted, typical res at 27 C (`make calibration`) |
| Rq in the range, per side | 1.54 kOhm | 3.95 kOhm | same |
| C2 in the range | 1.47 pF + trim | 0.74 pF + trim | netlist |
| OTA 1's output current into R2 and its branch, 20 uA peak in, code 3, tt | 130 uA peak | 50 uA peak | extracted OTA, last build, a rerun of the `distortion_16` deck with v1 and Y saved |
| HD3 at 1 MHz, 20 uA peak, locked corners | -70.8 to -72.0 dBc | -84.1 to -86.5 dBc | extracted, `distortion_16` |
| Same, against the 8 MHz range at each locked corner | 14 to 17 dB worse | 1.4 to 1.8 dB worse | extracted, `distortion` and `distortion_16` |
| HD3 at the nine crossings | -67.1 to -75.4 dBc | -79.4 to -90.5 dBc | extracted, `make crossings` |
| Q over codes 0 to 7, tt | 0.885 to 0.635 | 0.872 to 0.643 | extracted OTA, last build, fits of each code's `cutoff_16` response |
| Largest peaking over codes 0 to 7: tt, ss, ff, ss_low_passives | 0.62, 0.21, 1.39, 1.58 dB | 0.56, 0.21, 1.34, 1.41 dB | extracted, `cutoff_16` |
| Peaking at the best code, four corners | at most 0.21 dB | at most 0.21 dB | extracted, `cutoff_16` |

The first build's figures come from the same benches run on its netlist at the four corners; its HD3 figures are those of its own CI run and crossing record. OTA 1 now carries about 13% of its output bias in this range rather than a third, and HD3 keeps the 8 MHz range's level.

Q still moves with the trim code nearly as much as before. The OTAs' excess phase raises Q in proportion to w0, and code 0 has the highest w0, so the codes above the best one peak most: up to 1.41 dB at code 0 at ss_low_passives, where the best code is 7 with no peaking. The 8 MHz range shows the same trend at about a third of the size (Q 0.772 to 0.692 over the codes at tt, last build). The change of load does not address it, and the peaking rows, which are judged at the best code, are met at every corner.

Every switch is under 2% of its branch at ss and -20 C. The branch switches sit at the Y end, where their sources stay at vcm whatever the signal, and the second C2 half's switch sits between its bottom plate and Y, on the virtual-ground side like the trim switches (design notes).

## Verilog-A model

model/biquad.va holds the filter as two integrator states written with `ddt()`:

- dv1/dt = w0 (rt iin - v2)
- dv2/dt = w0 (v1 - v2 / q)

Its ports are inp, inn, outp, outn and range. Each input is a virtual ground of resistance rin at vcm, loaded by the feedback conductance 1/rt and the first integrator's capacitance cin. The noise is a white input current (in) plus an input voltage noise (en) in series with the virtual ground. The voltage noise drives current through every admittance on the input node, the transducer's 10 pF per side included, so the model's input noise rises with frequency as the transistors' does. A white current alone would read about 5 times (14 dB) low at 8 MHz.

The model holds one set of parameters for each range, rt, w0 (given below as f0 = w0 / 2 pi), q, rin, cin, in and en for 8 MHz and the same names with the suffix _16 for 16 MHz. A voltage on the range pin above half of the parameter vdd selects the 16 MHz set. The model has no range_b pin, so the states in which range equals range_b are transistor runs only. The `model` and `model_16` benches fit their own range's set at each corner and compare the model with the transistors at the same trim code. Gain, f0 and Q come from a fit to the magnitude between 0.3 and 1.5 f0 (meas/fit.py), never from the phase, which the OTA loops move. in and en come from the transistor .noise at 1 MHz and at the range's cutoff, 8 or 16 MHz. `make model` compiles the model with OpenVAF into build/model/, and the benches load it with `pre_osdi`.

| Range | Corner | Code | rt (dBOhm) | f0 (MHz) | Q | rin (Ohm) | cin (pF) | in (pA/rtHz) | en (nV/rtHz) | -3 dB, transistors | -3 dB, model | Error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 MHz | tt | 3 | 86.02 | 7.602 | 0.739 | 27.7 | 2.92 | 0.87 | 10.4 | 7.930 MHz | 7.925 MHz | 0.06% |
| 8 MHz | ss | 0 | 86.92 | 7.599 | 0.766 | 32.2 | 2.64 | 0.78 | 9.2 | 8.175 MHz | 8.173 MHz | 0.03% |
| 8 MHz | ff | 7 | 84.97 | 7.668 | 0.718 | 25.7 | 3.24 | 0.98 | 12.0 | 7.792 MHz | 7.785 MHz | 0.09% |
| 8 MHz | ss_low_passives | 7 | 84.54 | 8.021 | 0.723 | 21.9 | 3.24 | 0.86 | 9.6 | 8.199 MHz | 8.195 MHz | 0.06% |
| 16 MHz | tt | 3 | 86.03 | 15.435 | 0.739 | 20.9 | 2.92 | 0.92 | 9.0 | 16.111 MHz | 16.090 MHz | 0.13% |
| 16 MHz | ss | 0 | 86.92 | 14.826 | 0.800 | 22.5 | 2.64 | 0.81 | 7.9 | 16.526 MHz | 16.521 MHz | 0.03% |
| 16 MHz | ff | 7 | 84.98 | 16.035 | 0.693 | 21.9 | 3.24 | 1.05 | 10.4 | 15.746 MHz | 15.699 MHz | 0.30% |
| 16 MHz | ss_low_passives | 7 | 84.55 | 16.489 | 0.707 | 17.4 | 3.24 | 0.91 | 8.3 | 16.519 MHz | 16.490 MHz | 0.18% |

The fitted parameters are those of the extracted runs, the model columns are model runs. The fit's residual over its band is at most 0.003 dB in the 8 MHz range and 0.008 dB in the 16 MHz range, where the response is less purely second order. The model's input noise matches the transistors' at both fit frequencies to better than 0.001%. The model has no supply, clipping, slew or common-mode behaviour, so it serves small-signal records only.

## Records outside CI

| Record | Make target | Result | Source |
|---|---|---|---|
| Crossings (9 corners of process, supply, temperature and passives) | `make crossings` | every row met in both ranges with the power-down, burst and clamp rows, the trim tables of both ranges at each crossing, and HD3 of the 16 MHz range within 0.2 to 2.7 dB of the 8 MHz range's (doc/crossings.md) | extracted |
| Overload, 200 uA peak for 1 us at code 3, 12 corners, with the burst and power-down benches | `make overload` | recovers within 0.17 to 0.29 us (8 MHz) and 0.15 to 0.31 us (16 MHz) everywhere, and every burst and power-down row is met at all 12 corners (doc/overload.md) | extracted |
| Trim calibration over the continuous RC spread | `make calibration` | worst best-code error 5.10% (8 MHz) and 4.92% (16 MHz) (doc/calibration.md) | model, fitted to extracted runs |
| Output noise, 100 kHz to 100 MHz | `make noise-spectrum` | at tt 233 uV rms from the model against 257 uV rms from the transistors (8 MHz), 551 against 548 uV rms (16 MHz) (doc/noise_spectrum.md) | model and extracted |
| Control pins at the four locked corners: range equal to range_b, pd equal to pd_b, and the range switched under a tone | `make control-pins` | stable and starting with range equal to range_b, at most 52 uA and awake within 0.84 us with pd equal to pd_b, output common-mode glitch up to 229 mV settled within 140 ns; figures in the section below (doc/control_pins.md) | extracted |
| Channel matching, two channels at code 3 over 100 seeds, tt | `make matching` | phase difference sigma at 5 MHz 0.61 deg (8 MHz range) and 0.38 deg (16 MHz range); the mismatch section below (doc/matching.md) | extracted |
| Response against trim code, four locked corners | `make trim-table` | -3 dB and peaking of every code; the trim section above (doc/trim.md) | extracted |

The crossing, overload, protection, calibration, noise-spectrum, control-pin, channel-matching and trim records were made with the circuit of this release, every leaf extracted. The burst rating below was not rerun: a sweep of 13 corners in both ranges takes about an hour, so it stands from the last build, with the OTA extracted and the other leaves schematic. Overload recovery in the 16 MHz range was 0.24 to 0.53 us in the range's first build and is 0.15 to 0.31 us now; no run separated the cause. The closest power-down figure to its limit at these corners is the node level at ff_high_passives_hot, 37 mV against 50 mV (doc/overload.md). In the 8 MHz range the model's output noise is 7 to 12% below the transistors' over the whole band, because above the cutoff the transistor filter's input noise rises faster than the model's. In the 16 MHz range the two agree within 1.6% over the band, and at 40 MHz the transistors' input noise is 1.2 to 4.0% below the model's. Up to the cutoff they agree within 0.4% (8 MHz) and 1.4% (16 MHz). The overload bench holds code 3 in both ranges, which at 16 MHz puts the cutoff anywhere from 12.4 to 22.3 MHz over the locked corners.

## Control pins

The chip's control supplies range and range_b, and pd and pd_b, as complementary pairs. `make control-pins` (doc/control_pins.md) runs the filter in the states in which the two pins of a pair are equal, which are not allowed, and switches the range pins under a tone. Every figure of this section comes from that record, on every leaf extracted, at the four locked corners.

### Range and range_b equal

A wrong range word leaves the filter stable and starting. With both pins at 0 V the R2 and Rq branches are open and the second C2 half is off Y and not held; C2 is halved with R2 whole, so w0 rises by about the square root of two and Q falls by as much. With both pins at vdd both branches are closed and both C2 halves are on Y, and the hold is off.

| State | -3 dB at code 3: tt, ss, ff, ss_low_passives | Peaking at code 3 | Least OTA loop margin | Least CMFB margin | Slowest start-up |
|---|---|---|---|---|---|
| range and range_b at 0 V | 7.56, 5.88, 10.13, 10.67 MHz | 0.00 dB | 62.2 deg (ff) | 52.4 deg (ss_low_passives) | 0.82 us (ss) |
| range and range_b at vdd | 14.73, 11.58, 19.15, 19.96 MHz | 0.68 to 1.46 dB | 67.4 deg (ff) | 51.4 deg (ss_low_passives) | 0.81 us (ss) |

The margins are the worse of codes 0 and 7, judged against the same limits as the allowed ranges (55 and 45 deg, 5 us), and all are met.

### pd and pd_b equal

With both pins at 0 V the bias cell's sinks run while the OTAs' pull-ups hold ibias and bt at vdd, so the OTAs are off and each sink draws its 10 uA through a pull-up. With both at vdd the filter is powered down with the pull-ups open, as when pd_b lags pd. In either state the supply current stays far under its powered value, and the filter wakes once pd falls to 0 V and pd_b rises to vdd.

| State | Supply current less the reference | Powered, for comparison | Wake-up |
|---|---|---|---|
| pd and pd_b at 0 V | 35.0 to 52.0 uA | 1.92 to 2.36 mA | 0.55 to 0.84 us |
| pd and pd_b at vdd | 0.46 nA to 7.16 uA | 1.92 to 2.36 mA | 0.58 to 0.71 us |

The ranges span the four corners in both ranges. The wake-up is judged against the wake rows' 2 us and is met everywhere.

### Switching the range under a signal

The range pins are static, but a change of range while a signal is present moves the output common mode. With a 1 MHz, 20 uA peak tone at the inputs, range and range_b switch together or with either pin 10 ns late, at the code that the trim search picks for the starting range. The settling time runs until the common mode stays within 5 mV of its final value.

| Direction | Largest output common-mode glitch | Slowest output settling | First integrator's common mode |
|---|---|---|---|
| 8 to 16 MHz | +229 mV (ff, together) | 27 ns | at most 16 mV, settled within 12 ns |
| 16 to 8 MHz | -169 mV (ff, range 10 ns late) | 140 ns (ss, range_b 10 ns late) | at most 36 mV, settled within 28 ns |

Going to 16 MHz the glitch is a spike under 1 ns wide, made as range_b falls and the hold PMOS closes onto the idle C2 half's bottom node. Its peak depends on where the simulator's time steps fall, so it is good to about 5%. Going to 8 MHz the returning C2 half, whose bottom node was held at vdd, is joined to Y, and the common-mode loops restore the output within 140 ns. A late range pin gives the largest glitch in that direction, because the R2 and Rq branches are still closed for 10 ns while both C2 halves are on Y. These figures have no row.

## Changes from the transmitter baseband

The circuit follows the Tow-Thomas active-RC low-pass of the transmitter baseband described in "A Study on a 65-nm CMOS Low-Power Baseband Circuit Providing 7 Channel Cutoff Frequencies and a 40-dB Gain Range for LTE-Advanced SAW-Less Transmitters" (Sung-hwan Kim and Chang-wan Kim), Section II. That circuit takes a voltage through an input resistor network, runs from 1.2 V in 65 nm, and selects one of three OTAs in each op-amp for its seven cutoffs. We made four changes.

**No input resistor.** The transducer current enters the first integrator's virtual ground directly, so the only resistors on that node are the two 10 kOhm feedback resistors. An input resistor of the same value would add its own thermal noise current, about 0.9 pA/rtHz (hand), and raise the input noise at tt from 1.14 to about 1.46 pA/rtHz (hand, from the `noise` bench figure). It would also carry the signal current, so at 20 uA peak it would drop 0.2 V per side at the transducer, against the 8.3 mV that the virtual ground allows (extracted, input impedance above).

**Cross-coupling in place of the inverting amplifier.** A single-ended Tow-Thomas loop needs a third amplifier to invert. With fully differential OTAs the inversion is a crossing of wires, so the filter has two identical OTAs and no inverter. The two OTAs take nearly all of the 3.90 mW at tt (extracted, `power`), so an inverting stage of the same kind would add about 1.9 mW (hand), and its delay inside the loop. With one cutoff the OTAs are fixed rather than switched, and a single drawn cell serves both integrators.

**1.8 V supply.** SKY130's core devices are 1.8 V devices, and the thick-oxide devices are avoided because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. At 1.62 V the input and CMFB pairs are LVT PMOS devices with their n-wells on the common source, and every filter node sits at 0.33 vdd. The least saturation margin of the OTA tails and pairs is then 73 mV at ss (extracted, `operating`), and HD3 is -85.1 dBc there at 20 uA peak (extracted, `distortion`).

**Damping across the second integrator's capacitor.** The classic loop puts Rq across C1, on the input node. For Q = 0.707 with C1 at 6 pF it would be about 2.3 kOhm there and add 1.9 pA/rtHz by itself (hand). Across C2 its noise reaches the input scaled by w C1 R2, 0.12 at 1 MHz (hand), and the input noise stays at 1.14 pA/rtHz at tt (extracted, `noise`). The output offset is OTA 1's alone rather than about five times it (hand).

## Mismatch

The `cutoff` and `cutoff_16` benches run 20 fixed seeds at tt with the trim search in each, on every leaf extracted. The worst cutoff error is 2.48% at 8 MHz (sample 19) and 2.24% at 16 MHz (sample 3), against 0.88% and 0.65% without mismatch (extracted). The `offset` bench of `signoff run signoff/ota.toml` runs the drawn OTA alone with its CMFB. Its input offset is -3.20 to 3.81 mV as mean plus and minus 3 sigma over 20 seeds (extracted), inside the 5 mV limit and 0.3 mV over the 3.5 mV design target. The last build read 3.01% and 3.14% for the cutoff and -3.50 to 4.23 mV for the offset. The OTA's two pd_b pull-ups changed the order in which Magic lists its devices, so each seed falls on other draws, and earlier builds moved between -3.04 to 3.18 mV and -3.50 to 4.23 mV for the same reason with the same circuit. With 20 seeds the 3 sigma figure itself is uncertain by about 16%.

Two channels at one shared code differ in phase and gain by the mismatch of their filters. `make matching` (doc/matching.md) runs two biquads with their own transducers, bias sources and loads, on one supply and one set of trim, range and pd pins, over 100 fixed seeds at tt and code 3 (extracted).

| Range | Frequency | Phase difference, sigma | Gain difference, sigma |
|---|---|---|---|
| 8 MHz | 2 MHz | 0.27 deg | 0.036 dB |
| 8 MHz | 5 MHz | 0.61 deg | 0.071 dB |
| 16 MHz | 2 MHz | 0.15 deg | 0.037 dB |
| 16 MHz | 5 MHz | 0.38 deg | 0.051 dB |

The phase spread grows toward the cutoff, where the phase moves fastest with the cutoff frequency. At 5 MHz in the 8 MHz range it is about 0.6 deg for each 1% of cutoff difference (hand), so a sigma of 1% between the channels' cutoffs accounts for it. The means are within 0.13 deg and 0.009 dB of zero.

The resistor network's own row takes 20 seeds of Rfb's P and N chains alone: -2.07 to 1.99% as mean plus and minus 3 sigma (extracted, `signoff run signoff/rnet.toml`), within its 3% bound. Each 1.35 um unit carries a head of 220 Ohm whose mismatch is 6.3%/sqrt(w) in the kit's model, and that is most of the spread.

## Area

Every leaf is drawn by its own Magic script (layout/NAME.tcl) from the kit's generators, and each script prints its area against a budget planned before it was drawn. The areas below are those of `signoff run signoff/NAME.toml` (extracted layout).

| Leaf | Contents | Matching | Area | Budget |
|---|---|---|---|---|
| ota | one OTA with its CMFB, drawn twice in the filter | common-centroid input pair with dummies, mirrored halves | 14,182 um^2 | 15,000 um^2 |
| c1bank | both sides of C1, 36 units of 13.76 um and their trim switches | one array of 4 by 10 with a dummy in each column, P and N interleaved, each side's 18 units and its 2- and 4-unit groups on the array's centre | 19,112 um^2 | 19,700 um^2 |
| c2bank | both halves of both sides of C2, 72 units of 5.67 um, their trim switches, the range switches and the holds | one array of 4 by 19 with a row of dummies, halves a and b interleaved by row, all four half banks on one centroid | 14,484 um^2 | 15,500 um^2 |
| rnet | Rfb, R2, Rq and the range branches of both sides, 108 units of 1.41 by 1.35 um, and the branch switches | P and N units alternating in three rows, a dummy at each end of each row | 4,105 um^2 | 5,000 um^2 |
| bias | input diode, sinks, vcm divider, decoupling and power-down switches | the sinks' units common-centroid with the diode's, dummies at the ends | 4,038 um^2 | 4,800 um^2 |
| clamp | anti-parallel units, catch, backstop diodes and power-down holds | mirrored halves, the two ways interleaved ABBA BAAB | 627 um^2 | 800 um^2 |

The leaves take 70,730 um^2 with both OTAs. The top level is not drawn, so that total leaves out the wiring between the leaves and any spacing between them.

| | | |
|---|---|---|
| ![OTA](ota_layout.png) | ![c1bank](c1bank_layout.png) | ![c2bank](c2bank_layout.png) |
| ![rnet](rnet_layout.png) | ![bias](bias_layout.png) | ![clamp](clamp_layout.png) |

The layout pictures are drawn by `make layout-plot` (doc/plot_layout.py) from build/layout/NAME.gds.

## Plots

![Differential transimpedance, 8 MHz range](response.png)

Response at every trim code at tt, and at the best code at each corner, 8 MHz range (extracted, `cutoff` bench of the CI run). Drawn by `make plots` (doc/plot_response.py).

![Differential transimpedance, 16 MHz range](response_16.png)

The same for the 16 MHz range (extracted, `cutoff_16` bench of the CI run).

![Input impedance](input_impedance.png)

Differential input impedance from 1 to 50 MHz at the best code (extracted, `model` bench of the CI run). Drawn by `make plots` (doc/plot_response.py).

![Input-referred noise](noise.png)

Input-referred noise from 100 kHz to 100 MHz at the best code in both ranges, with 10 pF per side on the inputs (extracted, `noise` and `noise_16` benches, and model, all from `make noise-spectrum`). Drawn by `make plots` (doc/plot_noise.py).

## Not run

- The top level is not drawn. The wiring between the leaves is an estimate of 20 to 50 fF per net in cells/core.spice and cells/biquad.spice, with no coupling between nets.
- Extraction is capacitance only. Wire resistance in the leaves is not simulated.
- The burst rating (`make ratings`) was not rerun on the drawn leaves. Its 16 mA figure is the last build's.
- The range pins' capacitances were not measured on the drawn switches.
- The leaves' own rows (bank ratio and Rfb mismatch) run at tt only. The bank ratio at the other corners was run once outside CI, before C1's unit was last retuned (13.96 to 13.76 um), and was at most 0.74% (c1bank) and 0.39% (c2bank).
- Mismatch runs only at tt, with 20 seeds in each range in CI and 100 seeds for the channel-matching record. There is no mismatch run of the trim ladders at the other corners.
- No row covers supply rejection, common-mode rejection or group delay, and none was run.
- The model has no large-signal behaviour and no pd pin, so the overload, start-up, power-down and burst figures are transistor runs only.
- No burst of other widths than 200 ns was run, nor one during wake-up.
- The clamp's capacitance and leakage come from the clamp cell alone (`signoff run signoff/clamp.toml`, extracted).
- The range pins are static. Their switching under a tone is recorded outside CI (`make control-pins`) and gates nothing, and the overload record holds code 3 in both ranges rather than each corner's best code.
- The range switches in the calibration record's passive runs are tt devices at every corner, which the record states.
