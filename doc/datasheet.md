# Receive anti-alias biquad, datasheet

The biquad is the receive anti-alias front end of one ultrasound channel on SKY130. It takes the transducer's differential current straight into the first integrator's virtual ground and gives a differential voltage with 20 kOhm (86 dBOhm) of passband transimpedance and a second-order Butterworth response at 8 MHz. With the range pin at vdd the same filter has its cutoff at 16 MHz. A 3-bit pin trims both integrator capacitors together, so the cutoff can be set within 6% of 8 or 16 MHz over the kit's whole RC spread. The pd pin powers the filter down between frames with every filter node held at vss, and a clamp between the inputs carries the transmit bursts that leak through the T/R switch. The circuit runs from 1.62 to 1.98 V over -20 to 85 C.

Every figure below names its source:

- **extracted** means a run with the OTA extracted from its layout (Magic, capacitance only), and the capacitor banks, bias cell, clamp and resistors from their schematics with junction areas and estimated wire loads;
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

Every element is per side. C1 runs from v1- to X+, R2 from v1+ to Y+, C2 and Rq from outn to Y+ and Rfb from outn to X+, with the mirror image on the other half. The loop's third inversion is this crossing of wires. In the 16 MHz range a 0.49 kOhm branch lies across each R2 and a 2.0 kOhm branch across each Rq, each closed by an NMOS switch at its Y end. Both OTAs are the same drawn cell, a two-stage Miller design with current-reuse feed-forward, a resistive common-mode sense with a differential-pair error amplifier, and an anti-latch path whose gate bias (vlatch) comes from the bias cell. The clamp cell sits across the inputs. doc/design_notes.md gives the sizes and the reasons for them.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | input | held at vcm, 0.33 vdd | transducer current, differential; positive current into inp raises outp - outn |
| outp, outn | output | common mode 0.33 vdd | 0.2 V peak per side at 20 uA peak input; the benches load each side with 10 kOhm to vcm and 1 pF |
| trim2, trim1, trim0 | input | 0 V or vdd | trim code 4 trim2 + 2 trim1 + trim0, static, same meaning in both ranges |
| range | input | 0 V or vdd | 0 V gives the 8 MHz range, vdd the 16 MHz range, static; 0.39 pF of switch gates at 0 V and 0.73 pF at vdd (tt, schematic) |
| pd | input | 0 V or vdd | vdd powers the filter down and holds every filter node at vss, static; 0 V for operation |
| ibias | input | diode-connected NMOS | 20 uA flowing into the pin |
| vdd | supply | 1.62 to 1.98 V | |
| vss | supply | 0 V | substrate and every bottom plate |

The input impedance that the transducer sees is low and inductive below the cutoff. It is 43 to 63 Ohm differential at 1 MHz and peaks at 257 to 373 Ohm between 8.8 and 10.2 MHz (extracted, from the model bench's AC run at the best code). At 20 uA peak the inputs therefore move by less than 8 mV.

## Supply and bias

| Quantity | Value | Source |
|---|---|---|
| Supply power at tt, bias included | 3.86 mW (2.15 mA) | extracted, `power` bench |
| Supply current with pd at vdd, less the 20 uA reference | 23 nA at tt, 7.1 uA at ff | extracted, `powerdown` bench |
| Bias current | 20 uA into ibias, 10 uA to each OTA | netlist (bias cell) |
| Divider current, vcm and vlatch | 14 uA at ss to 21 uA at ff | schematic, from the run named in doc/design_notes.md |
| Output common mode | 0.33 vdd, 0.53 to 0.65 V | netlist (bias cell divider) |

## Trim

Each bank is a fixed MIM capacitor plus binary units of 0.097 of it, switched on their virtual-ground side by nfet_01v8_lvt devices. The capacitances are those of the banks at tt, typical cap and 27 C, from the passive runs of `make calibration` (schematic). The -3 dB frequencies are those of the `cutoff` bench at each corner (extracted).

| Code | C1 bank (pF) | C2 bank (pF) | -3 dB at tt (MHz) | at ss | at ff | at ss_low_passives |
|---|---|---|---|---|---|---|
| 0 | 4.632 | 1.535 | 10.80 | 8.48 | 14.20 | 15.20 |
| 1 | 5.034 | 1.668 | 9.70 | **7.63** | 12.75 | 13.66 |
| 2 | 5.436 | 1.801 | 8.80 | 6.94 | 11.55 | 12.38 |
| 3 | 5.838 | 1.934 | **8.05** | 6.36 | 10.54 | 11.32 |
| 4 | 6.240 | 2.067 | 7.42 | 5.86 | 9.69 | 10.42 |
| 5 | 6.642 | 2.200 | 6.88 | 5.44 | 8.97 | 9.64 |
| 6 | 7.044 | 2.333 | 6.41 | 5.08 | 8.35 | 8.97 |
| 7 | 7.446 | 2.466 | 6.00 | 4.76 | **7.81** | **8.39** |

The best code at each corner is in bold. A trim search in every bench picks the code whose -3 dB frequency is nearest the range's cutoff, and every figure below was taken at that code unless it says otherwise. The code is a static setting.

The 16 MHz range has its own trim table, from the `cutoff_16` bench (extracted). The banks are the same, so the steps are nearly the same ratios, but the OTAs take a larger share of the response and the best codes differ.

| Code | -3 dB at tt (MHz) | at ss | at ff | at ss_low_passives |
|---|---|---|---|---|
| 0 | 20.86 | **16.62** | 25.95 | 27.26 |
| 1 | 19.09 | 15.04 | 24.10 | 25.40 |
| 2 | 17.47 | 13.66 | 22.35 | 23.64 |
| 3 | **16.02** | 12.45 | 20.73 | 22.00 |
| 4 | 14.73 | 11.41 | 19.23 | 20.48 |
| 5 | 13.59 | 10.50 | 17.86 | 19.09 |
| 6 | 12.58 | 9.71 | 16.63 | 17.80 |
| 7 | 11.69 | 9.02 | **15.49** | **16.64** |

At ss the 16 MHz range needs code 0 and at ff and ss_low_passives code 7, so the ends of the trim are in use at three of the four corners. At the nine crossings of doc/crossings.md the best 16 MHz code is 0 or 7 at seven of them and the worst error is 3.11% (ff_high_passives_cold, code 0).

Over the kit's continuous spread the worst best-code error is 5.43% in the 8 MHz range and 4.80% in the 16 MHz range (model, `make calibration`, doc/calibration.md). That run moves the transistor fits of each locked corner over 9 res steps, 9 cap steps and 5 temperatures from -20 to 85 C in each range. The worst 8 MHz point is ff transistors at high res and cap, 85 C, at code 0, and the worst 16 MHz point is ss transistors at high cap, res 3/4 of the way to high, 27 C, also at code 0. The same run shows that moving the tt fit to another corner's passives misses the transistor -3 dB by up to 4.3% (8 MHz) and 5.0% (16 MHz) at ss_low_passives, because the OTAs' share of the response follows the process and supply. For that reason the table of each transistor corner is given separately there.

## Results at the CI corners, 8 MHz range

| Row of the specification | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Trim code used | | 3 | 1 | 7 | 7 | extracted |
| Cutoff error at the best code | at most 6% | 0.63% | 4.56% | 2.43% | 4.91% | extracted, `cutoff` |
| Passband peaking | under 1 dB | 0.01 dB | 0.02 dB | 0.00 dB | 0.00 dB | extracted, `cutoff` |
| Passband transimpedance, untrimmed (code 3) | 84 to 88 dBOhm | 86.01 | 86.88 | 84.97 | 84.37 | extracted, `transimpedance` |
| Phase margin, OTA 1 loop, worst code | at least 55 deg | 63.2 | 66.5 | 61.4 | 64.9 | extracted, `stability` |
| Phase margin, OTA 2 loop, worst code | at least 55 deg | 72.8 | 79.7 | 67.2 | 73.5 | extracted, `stability` |
| Phase margin, OTA 1 CMFB, worst code | at least 45 deg | 55.0 | 56.4 | 53.7 | 52.2 | extracted, `stability` |
| Phase margin, OTA 2 CMFB, worst code | at least 45 deg | 59.8 | 59.6 | 58.9 | 55.9 | extracted, `stability` |
| Start-up, worst of four cases | at most 5 us | 0.43 us | 0.82 us | 0.39 us | 0.79 us | extracted, `startup` |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -87.9 | -85.1 | -88.2 | -88.5 | extracted, `distortion` |
| HD3, stretch | at most -65 dBc | met | met | met | met | extracted, `distortion` |
| Large-signal transimpedance at 1 MHz | 84 to 88 dBOhm | 86.01 | 86.89 | 84.97 | 84.37 | extracted, `distortion` |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.14 | 1.00 | 1.34 | 1.16 | extracted, `noise` |
| Supply power | at most 8 mW, tt | 3.86 mW | | | | extracted, `power` |
| 32 MHz tone against 1 MHz tone | at least 20 dB, tt | 24.1 dB | | | | extracted, `function` |
| Model cutoff against transistors | at most 3% | 0.06% | 0.04% | 0.10% | 0.07% | model against extracted, `model` |
| Cutoff error in mismatch, 20 seeds | at most 6%, tt | 2.82% worst | | | | extracted, `cutoff` |
| OTA offset, mean plus and minus 3 sigma, 20 seeds | within 5 mV, tt | -3.04 to 3.18 mV | | | | extracted, `offset` in `signoff run signoff/ota.toml` |
| Saturation margin of OTA tails and pairs (project row) | at least 50 mV | 267 mV | 73 mV | 173 mV | 74 mV | extracted, `operating` |

The stability figures are the lower of codes 0 and 7, with the transducer attached. Start-up is the worst of a 1 us supply ramp, a 100 us ramp, a start from every node at vdd and a start from every node at 0 V with vdd up, the state that power-down leaves. The last is the slowest at the slow corners (0.82 us at ss). The thinnest margins are the cutoff error at ss_low_passives (4.91% against 6%), where code 7 is the top of the trim, and the OTA 1 CMFB at ss_low_passives (52.2 deg against 45).

Since the range branches were added, their open switches load each Y node with 0.17 pF (tt, schematic). That lowers OTA 2's feedback factor a little and raises every 8 MHz code by about 0.2%, so the cutoff error at tt went from 0.36% to 0.59% and at ss_low_passives from 4.66% to 4.88%. Every 8 MHz row is still met. The clamp, the power-down devices and the divider moved into the bias cell changed the corner rows by at most 0.04 points of cutoff error, 0.1 deg of differential margin and 0.1 dB of HD3. The CMFB margins rose by 1.0 to 1.7 deg, which we have not traced to one change, and the supply power fell from 3.90 to 3.86 mW because the OTAs lost their own anti-latch dividers. The worst cutoff error in mismatch went from 1.59% to 2.82% (sample 11). The new devices take their own mismatch draws, so every sample differs from the last build's, and we did not separate that from the circuit change.

## Results at the CI corners, 16 MHz range

These are the project's own rows (signoff/biquad.toml), run by the same benches with `--range 16` and held to the specification's limits.

| Row | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Trim code used | | 3 | 0 | 7 | 7 | extracted |
| Cutoff error at the best code | at most 6% of 16 MHz | 0.12% | 3.90% | 3.17% | 4.00% | extracted, `cutoff_16` |
| Passband peaking | under 1 dB | 0.03 dB | 0.21 dB | 0.00 dB | 0.00 dB | extracted, `cutoff_16` |
| Passband transimpedance, untrimmed (code 3) | 84 to 88 dBOhm | 85.99 | 86.87 | 84.94 | 84.36 | extracted, `transimpedance_16` |
| Phase margin, OTA 1 loop, worse of codes 0 and 7 | at least 55 deg | 74.8 | 75.9 | 76.0 | 78.4 | extracted, `stability_16` |
| Phase margin, OTA 2 loop, worse of codes 0 and 7 | at least 55 deg | 93.2 | 98.5 | 88.8 | 94.9 | extracted, `stability_16` |
| Phase margin, OTA 1 CMFB | at least 45 deg | 55.2 | 55.8 | 54.5 | 52.1 | extracted, `stability_16` |
| Phase margin, OTA 2 CMFB | at least 45 deg | 61.1 | 61.3 | 60.5 | 57.9 | extracted, `stability_16` |
| Start-up, worst of four cases | at most 5 us | 0.43 us | 0.82 us | 0.37 us | 0.76 us | extracted, `startup_16` |
| HD3, 1 MHz, 20 uA peak | at most -55 dBc | -72.0 | -70.8 | -71.8 | -71.4 | extracted, `distortion_16` |
| HD3, stretch | at most -65 dBc | met | met | met | met | extracted, `distortion_16` |
| Large-signal transimpedance at 1 MHz | 84 to 88 dBOhm | 85.99 | 86.88 | 84.94 | 84.36 | extracted, `distortion_16` |
| Input noise at 1 MHz | at most 3.5 pA/rtHz | 1.11 | 0.96 | 1.31 | 1.13 | extracted, `noise_16` |
| Supply power | at most 8 mW, tt | 3.86 mW | | | | extracted, `power_16` |
| 64 MHz tone against 1 MHz tone | at least 20 dB, tt | 24.5 dB | | | | extracted, `function_16` |
| Model cutoff against transistors | at most 3% | 0.24% | 0.13% | 0.45% | 0.28% | model against extracted, `model_16` |
| Cutoff error in mismatch, 20 seeds | at most 6%, tt | 1.55% worst | | | | extracted, `cutoff_16` |
| Saturation margin of OTA tails and pairs | at least 50 mV | 267 mV | 73 mV | 173 mV | 74 mV | extracted, `operating_16` |

HD3 is 14 to 17 dB worse than in the 8 MHz range but at least 5.8 dB inside the stretch limit. OTA 1 drives 0.43 kOhm into Y in this range, and at 20 uA peak each of its outputs swings 58 mV and carries 130 uA peak through R2 and its branch, about a third of its 380 uA output bias (extracted, a scratch rerun of the `distortion_16` deck at tt with v1 and Y saved). The lower load and the lower feedback factor of OTA 2 bring both differential loops' crossings down (OTA 1 from 77 to 65 MHz, OTA 2 from 132 to 96 MHz at code 7, tt), so their phase margins rise. Input noise at 1 MHz falls a little because R2's and Rq's share is scaled by w C1 R2.

## Power-down

With pd at vdd the bias cell's two sinks and its divider stop, each OTA's bias chain goes off, and NMOS switches in the clamp cell hold both inputs at vss. With no current left, Rfb, R2 and Rq take every filter node to 0 V. The bench's 20 uA reference stays on, and the bias cell's input diode keeps sinking most of it. When pd falls, the filter starts from every node at 0 V with vdd up.

The `powerdown` bench solves the operating point with pd at vdd and the next stage's virtual ground at 0 V, averages the supply current over 1 to 3 us of a transient, and then drops pd through 1 kOhm with a 1 ns edge while the next stage wakes with it. Wake-up runs from pd falling until both OTAs have settled by the `startup` bench's definition (output common modes within 50 mV of 0.33 vdd and differential outputs within 20 mV). These rows are the project's own.

| Row | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Supply current with pd at vdd, less the reference, 8 MHz range | at most 10 uA, 1 uA at tt | 23 nA | 0.29 nA | 7.07 uA | 0.29 nA | extracted, `powerdown` |
| Same, 16 MHz range | at most 10 uA, 1 uA at tt | 23 nA | 0.29 nA | 7.21 uA | 0.29 nA | extracted, `powerdown_16` |
| Highest filter node while powered down, 8 MHz range | at most 50 mV | 0.10 mV | under 0.01 mV | 29.5 mV | under 0.01 mV | extracted, `powerdown` |
| Same, 16 MHz range | at most 50 mV | 0.06 mV | under 0.01 mV | 18.8 mV | under 0.01 mV | extracted, `powerdown_16` |
| Wake-up, 8 MHz range | at most 2 us | 0.67 us | 0.69 us | 0.59 us | 0.65 us | extracted, `powerdown` |
| Wake-up, 16 MHz range | at most 2 us | 0.67 us | 0.68 us | 0.58 us | 0.64 us | extracted, `powerdown_16` |

At ff and 85 C nearly all of the power-down current is the leakage of the OTAs' LVT PMOS output loads, whose gates sit at vdd, and it lifts the outputs to 29.5 mV through Rfb and the unpowered next stage. At the slow corners the current is at the level of ngspice's own conductances. The 20 uA reference flows in all states and is not counted. A header on the output loads' sources would take the ff figure under 1 uA but costs 5.5% of the loads' current in operation, so it was left out (doc/failures.md).

## Input protection

The clamp cell holds anti-parallel diode-connected LVT NMOS units between inp and inn, 40 um each way, which carry a differential burst from one input to the other. An LVT NMOS from vdd on each input, with its gate at vlatch (0.44 vdd), catches the inputs above vss when C1 pulls both down after OTA 1's outputs. Small kit diodes to vdd and vss take common-mode current beyond the rails, and the power-down hold switches sit in the same cell. In operation the inputs differ by under 8 mV, and every device of the clamp is far below threshold.

| Clamp figure | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Capacitance on each input, differential drive | at most 200 fF | 114 fF | 116 fF | 119 fF | 116 fF | schematic, `clamp` |
| Capacitance on each input, common-mode drive | | 70 fF | 76 fF | 64 fF | 76 fF | schematic, `clamp` |
| Current through the clamp with 10 mV across it, at 85 C | at most 10 nA | 0.46 nA | 0.18 nA | 1.24 nA | 0.18 nA | schematic, `clamp` |

The `burst` bench settles the filter at the code that its trim search picks and then drives the transducer's current source with 1 mA for 200 ns (5 ns edges), first into inp and 10 us later into inn. The input figures are the extremes over both bursts. Recovery runs from the end of each burst until both OTAs' differential outputs are within 4 mV of zero (1% of the 0.4 V differential peak at 20 uA) and their common modes within 20 mV of 0.33 vdd, and the worse of the two is given. The pair stress is the largest voltage between the gate, drain and source (with the n-well on the source) of the input-pair devices of either OTA.

| Burst figure | Limit | tt | ss | ff | ss_low_passives | Source |
|---|---|---|---|---|---|---|
| Peak input difference, 8 MHz range | at most 0.9 V | 0.75 V | 0.80 V | 0.67 V | 0.80 V | extracted, `burst` |
| Same, 16 MHz range | at most 0.9 V | 0.74 V | 0.80 V | 0.66 V | 0.80 V | extracted, `burst_16` |
| Highest input, 8 MHz range | under vdd | 1.08 V | 1.03 V | 1.11 V | 1.03 V | extracted, `burst` |
| Same, 16 MHz range | under vdd | 1.01 V | 1.01 V | 1.00 V | 0.98 V | extracted, `burst_16` |
| Lowest input, 8 MHz range | above vss | 221 mV | 93 mV | 315 mV | 45 mV | extracted, `burst` |
| Same, 16 MHz range | above vss | 189 mV | 97 mV | 269 mV | 73 mV | extracted, `burst_16` |
| Pair stress, 8 MHz range | 1.8 V rating | 1.43 V | 1.48 V | 1.29 V | 1.47 V | extracted, `burst` |
| Same, 16 MHz range | 1.8 V rating | 1.40 V | 1.48 V | 1.23 V | 1.44 V | extracted, `burst_16` |
| Recovery, 8 MHz range | at most 2 us | 0.25 us | 0.31 us | 0.24 us | 0.24 us | extracted, `burst` |
| Same, 16 MHz range | at most 2 us | 0.37 us | 0.46 us | 0.32 us | 0.44 us | extracted, `burst_16` |

The rows on the input difference, the rails (as the lowest input's distance from vss and the highest's from vdd) and the recovery are the project's own. The lowest input is closest to vss at ss_low_passives, where code 7 gives C1 its largest value.

The clamp costs nothing measurable in the specification's rows. `make protection` (doc/protection.md) runs the distortion and noise benches at the four corners in both ranges on the filter as built and on a copy without the clamp cell, which also removes the power-down hold switches.

| Range | HD3 change, with against without | Noise change at 1 MHz | Source |
|---|---|---|---|
| 8 MHz | +0.01 dB at every corner | +0.09 to +0.22% | extracted, `make protection` |
| 16 MHz | +0.02 dB at every corner | +0.09 to +0.23% | extracted, `make protection` |

Both are far inside the bounds of 1 dB and 2%. The noise rises most at ff and 85 C, where the catch devices leak about 6 nA into each input.

## Absolute maximum ratings

| Quantity | Rating | Source |
|---|---|---|
| Differential burst into inp and inn, 200 ns, either polarity, powered | 16 mA peak | extracted, `make ratings` (doc/ratings.md) |
| Supply | 1.98 V | the kit's 1.8 V devices |

The burst rating is the largest peak of the sweep (1 to 32 mA) at which no input-pair device of either OTA sees more than 1.98 V between its gate, drain and source, at any of the four locked corners and nine crossings in either range. At 16 mA the worst pair stress is 1.68 V (16 MHz range, ss_low_passives_hot), and at 24 mA it passes 1.98 V at five corners, ss_hot among them. The stress rises by only 0.01 to 0.21 V from 1 to 12 mA and then climbs by about 0.3 V for each further 8 mA. The rating was not checked with pd at vdd or for longer bursts.

## Why R2 and Rq carry the range

With ideal OTAs w0^2 = 1/(Rfb R2 C1 C2) and Q = w0 Rq C2. Any pair of changes that doubles w0 at the same Q would do on paper. We switch R2 and Rq and keep the capacitors, for three reasons:

- Rfb sets the transimpedance, so it stays.
- Halving C1 would lower OTA 1's feedback factor from about 0.35 to 0.21 at code 3, with the transducer's 10 pF on X, and its loop crossing by the same 40%, from 60 to 77 MHz over the codes to about 36 to 46 MHz (hand, from the `stability` figures), under three times a 16 MHz cutoff.
- Halving either capacitor needs a switch that is closed with the range pin at 0 V. An NMOS switch then needs an inverted range signal, which the IP does not have, since it has no logic. An LVT PMOS switch with its gate at 0 V has only vcm of gate drive on a virtual ground. At 10/0.35 um it is 1.4 MOhm at ss and -20 C (32 kOhm with its n-well on the source), against 154 Ohm for a 10/0.15 um LVT NMOS with vdd on its gate (scratch testbench of one device).

A resistor branch needs only an NMOS switch closed by range at vdd. Placed at the Y end, the switch's source sits at vcm whatever the signal, so its on-resistance does not move with the signal, and it is 1.8 to 1.9% of its branch at ss and -20 C. The price is the switches' capacitance on Y in both ranges and a larger share of OTA 1's output current in the 16 MHz range.

## Verilog-A model

model/biquad.va holds the filter as two integrator states written with `ddt()`:

- dv1/dt = w0 (rt iin - v2)
- dv2/dt = w0 (v1 - v2 / q)

Its ports are inp, inn, outp, outn and range. Each input is a virtual ground of resistance rin at vcm, loaded by the feedback conductance 1/rt and the first integrator's capacitance cin. The noise is a white input current (in) plus an input voltage noise (en) in series with the virtual ground. The voltage noise drives current through every admittance on the input node, the transducer's 10 pF per side included, so the model's input noise rises with frequency as the transistors' does. A white current alone would read about 5 times (14 dB) low at 8 MHz.

The model holds one set of parameters for each range, rt, w0 (given below as f0 = w0 / 2 pi), q, rin, cin, in and en for 8 MHz and the same names with the suffix _16 for 16 MHz. A voltage on the range pin above half of the parameter vdd selects the 16 MHz set. The `model` and `model_16` benches fit their own range's set at each corner and compare the model with the transistors at the same trim code. Gain, f0 and Q come from a fit to the magnitude between 0.3 and 1.5 f0 (meas/fit.py), never from the phase, which the OTA loops move. in and en come from the transistor .noise at 1 MHz and at the range's cutoff, 8 or 16 MHz. `make model` compiles the model with OpenVAF into build/model/, and the benches load it with `pre_osdi`.

| Range | Corner | Code | rt (dBOhm) | f0 (MHz) | Q | rin (Ohm) | cin (pF) | in (pA/rtHz) | en (nV/rtHz) | -3 dB, transistors | -3 dB, model | Error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 MHz | tt | 3 | 86.01 | 7.880 | 0.723 | 27.1 | 2.92 | 0.88 | 10.3 | 8.053 MHz | 8.048 MHz | 0.06% |
| 8 MHz | ss | 1 | 86.88 | 7.379 | 0.733 | 31.4 | 2.83 | 0.78 | 9.2 | 7.635 MHz | 7.633 MHz | 0.04% |
| 8 MHz | ff | 7 | 84.98 | 7.840 | 0.704 | 25.3 | 3.28 | 0.99 | 11.9 | 7.808 MHz | 7.801 MHz | 0.10% |
| 8 MHz | ss_low_passives | 7 | 84.38 | 8.358 | 0.710 | 21.2 | 3.28 | 0.87 | 9.5 | 8.395 MHz | 8.389 MHz | 0.07% |
| 16 MHz | tt | 3 | 86.00 | 15.407 | 0.736 | 36.3 | 2.92 | 0.93 | 8.7 | 16.023 MHz | 15.984 MHz | 0.24% |
| 16 MHz | ss | 0 | 86.87 | 14.924 | 0.799 | 35.6 | 2.60 | 0.82 | 7.6 | 16.622 MHz | 16.600 MHz | 0.13% |
| 16 MHz | ff | 7 | 84.97 | 15.861 | 0.690 | 42.3 | 3.28 | 1.06 | 10.0 | 15.500 MHz | 15.430 MHz | 0.45% |
| 16 MHz | ss_low_passives | 7 | 84.38 | 16.499 | 0.712 | 31.4 | 3.28 | 0.93 | 8.0 | 16.639 MHz | 16.592 MHz | 0.28% |

The fitted parameters are those of the extracted runs, the model columns are model runs. The fit's residual over its band is at most 0.003 dB in the 8 MHz range and 0.007 dB in the 16 MHz range, where the response is less purely second order. The model's input noise matches the transistors' at both fit frequencies to better than 0.001%. The model has no supply, clipping, slew or common-mode behaviour, so it serves small-signal records only.

## Records outside CI

| Record | Make target | Result | Source |
|---|---|---|---|
| Crossings (9 corners of process, supply, temperature and passives) | `make crossings` | every row met in both ranges, 180 values at 8 MHz and 162 at 16 MHz with the power-down, burst and clamp rows, and the 16 MHz trim table at each crossing (doc/crossings.md) | extracted |
| Overload, 200 uA peak for 1 us at code 3, 12 corners, with the burst and power-down benches | `make overload` | recovers within 0.15 to 0.30 us (8 MHz) and 0.24 to 0.53 us (16 MHz) everywhere, and every burst and power-down row is met at all 12 corners (doc/overload.md) | extracted |
| Trim calibration over the continuous RC spread | `make calibration` | worst best-code error 5.43% (8 MHz) and 4.80% (16 MHz) (doc/calibration.md) | model, fitted to extracted runs |
| Output noise, 100 kHz to 100 MHz | `make noise-spectrum` | at tt 239 uV rms from the model against 259 uV rms from the transistors (8 MHz), 522 against 522 uV rms (16 MHz) (doc/noise_spectrum.md) | model and extracted |

The crossing and overload records were made with the circuit of this release. Overload recovery was 0.23 to 0.57 us and 0.44 to 0.81 us in the last build. We take the clamp to be the main reason for the faster recovery, since it limits how far the inputs separate during the overload, but no run separated it from the other changes. The closest power-down figure to its limit at these corners is the node level at ff_high_passives_hot, 36 mV against 50 mV. In the 8 MHz range the model's output noise is 7 to 11% below the transistors' over the whole band, because above the cutoff the transistor filter's input noise rises faster than the model's. In the 16 MHz range the two agree within 1.3% over the band, and at 40 MHz the transistors' input noise is 2.8 to 5.4% below the model's. Up to the cutoff they agree within 0.5% (8 MHz) and 1.6% (16 MHz). The overload bench holds code 3 in both ranges, which at 16 MHz puts the cutoff anywhere from 12.4 to 22.0 MHz over the locked corners.

## Changes from the transmitter baseband

The circuit follows the Tow-Thomas active-RC low-pass of the transmitter baseband described in "A Study on a 65-nm CMOS Low-Power Baseband Circuit Providing 7 Channel Cutoff Frequencies and a 40-dB Gain Range for LTE-Advanced SAW-Less Transmitters" (Sung-hwan Kim and Chang-wan Kim), Section II. That circuit takes a voltage through an input resistor network, runs from 1.2 V in 65 nm, and selects one of three OTAs in each op-amp for its seven cutoffs. We made four changes.

**No input resistor.** The transducer current enters the first integrator's virtual ground directly, so the only resistors on that node are the two 10 kOhm feedback resistors. An input resistor of the same value would add its own thermal noise current, about 0.9 pA/rtHz (hand), and raise the input noise at tt from 1.14 to about 1.46 pA/rtHz (hand, from the `noise` bench figure). It would also carry the signal current, so at 20 uA peak it would drop 0.2 V per side at the transducer, against the 8 mV that the virtual ground allows (extracted, input impedance above).

**Cross-coupling in place of the inverting amplifier.** A single-ended Tow-Thomas loop needs a third amplifier to invert. With fully differential OTAs the inversion is a crossing of wires, so the filter has two identical OTAs and no inverter. The two OTAs take nearly all of the 3.90 mW at tt (extracted, `power`), so an inverting stage of the same kind would add about 1.9 mW (hand), and its delay inside the loop. With one cutoff the OTAs are fixed rather than switched, and a single drawn cell serves both integrators.

**1.8 V supply.** SKY130's core devices are 1.8 V devices, and the thick-oxide devices are avoided because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise. At 1.62 V the input and CMFB pairs are LVT PMOS devices with their n-wells on the common source, and every filter node sits at 0.33 vdd. The least saturation margin of the OTA tails and pairs is then 73 mV at ss (extracted, `operating`), and HD3 is -85.1 dBc there at 20 uA peak (extracted, `distortion`).

**Damping across the second integrator's capacitor.** The classic loop puts Rq across C1, on the input node. For Q = 0.707 with C1 at 6 pF it would be about 2.3 kOhm there and add 1.9 pA/rtHz by itself (hand). Across C2 its noise reaches the input scaled by w C1 R2, 0.12 at 1 MHz (hand), and the input noise stays at 1.14 pA/rtHz at tt (extracted, `noise`). The output offset is OTA 1's alone rather than about five times it (hand).

## Mismatch

The `cutoff` and `cutoff_16` benches run 20 fixed seeds at tt with the trim search in each. The worst cutoff error is 2.82% at 8 MHz (sample 11) and 1.55% at 16 MHz (sample 7), against 0.63% and 0.12% without mismatch (extracted). The `offset` bench of `signoff run signoff/ota.toml` runs the drawn OTA alone with its CMFB. Its input offset is -3.04 to 3.18 mV as mean plus and minus 3 sigma over 20 seeds (extracted), inside the 5 mV limit and the 3.5 mV design target. The last build, with the anti-latch divider inside the OTA, read -3.64 to 3.84 mV. The redrawn cell has two more devices, so the seeds fall on different draws, and we did not separate that from the change of layout.

## Area

The drawn OTA is 118.9 by 119.4 um, 14,182 um^2 (extracted layout, `signoff run signoff/ota.toml`), so the two OTAs take 28,364 um^2. The banks, resistors, bias cell and clamp are not drawn. Their MIM plates at code 7 hold 19.8 pF, about 9,900 um^2 at 2 fF/um^2 (hand, from the schematic values), and the res_high_po resistors about 500 um^2 of body with the range branches (hand). The four range switches take about 500 um of gate width at 0.15 um, and the clamp about 100 um of gate width, most of it at 0.15 um.

![OTA layout](ota_layout.png)

The layout picture is drawn by `make layout-plot` (doc/plot_layout.py) from build/layout/ota.gds.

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

- The capacitor banks, resistors, range switches, bias cell and clamp have no layout. Their wiring and the banks' bottom plates are estimates in the schematics, and the switches' and clamp units' junctions are those of single-finger devices.
- Extraction is capacitance only. Wire resistance in the OTA is not simulated.
- Mismatch runs only at tt, with 20 seeds in each range. There is no mismatch run of the trim ladders at the other corners.
- No row covers supply rejection, common-mode rejection or group delay, and none was run.
- The model has no large-signal behaviour and no pd pin, so the overload, start-up, power-down and burst figures are transistor runs only.
- A burst with pd at vdd, which the hold switches would shunt to vss, was not run. Neither was a burst of other widths than 200 ns, nor one during wake-up.
- The clamp's capacitance and leakage come from the clamp cell alone on its schematic, with single-finger junctions.
- The range pin is static. Switching it under signal was not simulated, and the overload record holds code 3 in both ranges rather than each corner's best code.
- The range switches in the calibration record's passive runs are tt devices at every corner, which the record states.
