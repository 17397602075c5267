# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the circuit. Figures come from scratch runs of the OTA in an open-loop testbench (3.3 kOhm and 3 pF per output, DC feedback through an inductor) and from the `offset` bench, all on the schematic.

## Output common mode 92 mV off at tt

The first OTA held its outputs 92 mV above vcm. The fixed first-stage loads carried 65 uA of the 80 uA pair current, so the CMFB had to hold its diode-loaded error amplifier far from balance to supply the rest. That amplifier has a gain of only about 1.5, so the imbalance appears as a static error at its input. We moved two thirds of the load current onto the steered devices and sized the fixed third for the balanced point. The error is now under 30 mV at every corner.

## Anti-latch devices conducting in normal operation

With the anti-latch PMOS at L = 0.35 um and the input pair at L = 1 um, the anti-latch devices took 4 to 12 uA each at tt. An LVT PMOS at minimum length has a threshold about 0.12 V below the long pair's, which used up most of the 0.2 V gate offset. The anti-latch devices now have the pair's length, so their thresholds track, and they leak 0.3 uA.

## Outputs stuck low at ff

At ff and 85 C the open-loop testbench settled with both outputs near 0.1 V. The CMFB diode (W/L = 0.73) needed 1 V of Vgs, which pushed the error amplifier's sense device into triode, so the amplifier could no longer steer its tail current. The drivers stayed on and the inputs, tied to the outputs, kept the pair in triode. The CMFB diodes and steering devices are now nfet_01v8_lvt at W/L = 2, which needs 0.72 V.

## Offset 6.0 mV at 3 sigma

The first mismatch run gave 2.0 mV sigma (6.0 mV at mean plus three sigma) against the 5 mV limit and the 3.5 mV target. The 120 um^2 LVT input pair and the small steered loads (6 um^2 at W/L = 6) contributed about equally. The pair is now 240 um^2 per device, the steered loads 25 um^2 and the fixed loads 28 um^2. Our own 20 seeds give 2.6 mV at three sigma, and the `offset` bench on signoff's seeds gives 4.0 mV, which meets the 5 mV limit but not the 3.5 mV design target.

## CMFB phase margin of 15 deg

Lengthening the steered loads to 18/3 um for offset put about 1 pF on the CMFB diode node, a pole near 20 MHz inside a common-mode loop that crossed at 34 MHz. The `stability` bench read 13 to 22 deg at every corner. A diode-loaded error amplifier cannot fix this alone, because its DC accuracy and its loop bandwidth both follow the same transconductance. The error amplifier now has a current-mirror load and a series RC from its output to vss, so it integrates at DC and has a flat gain of about 0.3 above the zero. The tail was lengthened to 240/2 um with its own reference diode, which weakens a positive common-mode path through the tail. The margin is now 58 to 62 deg.

## Outputs latched high at ss with mostly fixed loads

One step of the CMFB rework carried five sixths of the first-stage load current in the fixed loads. At ss the open-loop testbench settled with the outputs near vdd. The anti-latch devices could only pass 47 uA into each first-stage output, because the tail went into triode with the tail node near 1.5 V, and the fixed loads sank more than that. This is the latched state that the start-up row guards against. The fixed share is now less than half (48 uA of 108 uA at tt), and the `startup` bench settles from every node at vdd in under 1.3 us at every corner.

## Low first-stage gain

An LVT pair at L = 0.5 um had an output conductance of 64 uS at 0.39 V of Vsd, which held the first stage to a gain of about 17. At L = 1 um the conductance is 19 uS and the OTA reaches 53 dB with a 3.3 kOhm load.

## Common-mode limit cycle at slow transistors

At ss, 1.62 V and -20 C with typical or low res and cap, every start-up case and a 200 uA overload ended in a rail-to-rail common-mode oscillation near 700 kHz on both OTAs. The small-signal common-mode margin there was 55.8 deg, so the loop was stable about its operating point and failed only in large signal. The waveforms showed the CMFB output (net `cmfb`) as a triangle between 0.45 and 0.85 V. The error amplifier was fully steered for the whole cycle, so its 10 uA tail slewed the 9.2 pF integrating capacitor at 1.1 V/us, and the Xrz path, which gives the loop its phase lead, could reach only 54 mV. The common-mode plant has hysteresis at slow transistors. With the outputs low the pair carries the whole tail current into the first-stage outputs, and with the outputs high the pair is off and only the anti-latch devices feed them, so the `cmfb` level that turns the outputs over differs by about 0.25 V between the two states. The slewing integrator ran between those two levels without end.

The error amplifier now runs from 20 to 30 uA (Xmct 9/0.5) with a 6/1 pair, which widens its linear range and triples the slew rate, and Xrz is 3.8 kOhm to hold the common-mode margin. The steered loads were widened to 13/2.5 um so that the CMFB pair stays saturated at ff, 1.62 V and 85 C, where its margin had fallen to -11 mV. The first `make crossings` run found the same failure at ss_typical_passives and at ss_low_passives_room (ss, 1.62 V, 27 C, low res and cap), and the first `make overload` run at ss_low_passives. The filter now starts in under 0.65 us at every locked corner and crossing and recovers from the overload everywhere (doc/crossings.md, doc/overload.md). The common-mode margin is 50.6 deg at ss_low_passives (limit 45).

## Common-mode margin lost in extraction

The first drawn OTA read 43.9 deg of common-mode margin at ss_low_passives, against 50.6 deg on the schematic and the 45 deg limit. With the extracted wiring capacitance stripped the margin came back to 50.9 deg. Removing the capacitance on one net at a time showed two main causes of about 2.5 deg each. The first is the input pair's n-well, which puts 200 fF from net `tail` to the substrate and adds a capacitive path to the positive common-mode loop through the tail. The second is the parasitic capacitance on the sense node `cms`. Xrz was already at its best value, and a 0.4 pF sense capacitor would not fit in the 120 um budget. We made three changes:
- The sense resistors went from 54 to 13 kOhm, which moves the pole and zero of the sense network well above the 20 MHz crossing.
- The steered loads went to 10/1.5 um, which lightens net `cmfb`.
- The CMFB mirror went to 4/2 um, so that Xmc2 stays saturated at 85 C with the shorter loads.

The extracted OTA now has at least 50.9 deg.

## Operating point of the extracted OTA

The operating point of the extracted OTA did not converge from zero. Every corner needed gmin stepping. At ff and -20 C both gmin and source stepping failed, and ngspice fell back to a transient operating point, which the benches reject. The schematic converges directly. Dummies, junction areas and source-drain orientation were each ruled out. The testbench fixture now gives a .nodeset of every filter node at 0.33 vdd. From that start gmin stepping converges at every locked corner and crossing. The startup bench sets its own initial state and is left without it.

## Sense resistor drawn as one segment

The shortened sense resistor was first drawn as a single segment. The layout script placed its terminal contacts for a snake, so they landed beside the generator's own contacts and gave 12 mcon spacing errors. It is now a three-segment snake like the other resistors, and its extracted length is 12.99 um.

## Model bench stopped by a second capbank definition

The first run of the `model` bench, which lists the OTA, capbank and bias cells, failed in ngspice with "7 formal but 1 actual params" on the capbank. signoff's netlist already held the three cells, and the fixture included cells/capbank.spice and cells/bias.spice again. ngspice reported that it ignored the second definition and then could not evaluate the bank's internal parameters on any instance. The fixture now includes from cells/ only the blocks that signoff's netlist does not define.

## 16 MHz range peaking at the ideal branch values (first build of the range)

The first 16 MHz branches were sized for ideal OTAs, a third of R2 (1.08 kOhm) across R2 and about Rq (6.26 kOhm) across Rq. At tt code 3 gave 16.8 MHz with 1.0 dB of peaking. The OTAs' excess phase doubles with the cutoff, and the low branch resistances also load node Y, so OTA 2's feedback factor falls and its own excess phase grows further. Both branches were then swept in simulation at tt for a flat code 3 at 16.0 MHz.

## Flat response stuck near 15 MHz (first build of the range)

With a 1.41 um wide R2 branch of 0.67 to 0.78 kOhm and a 70 um switch, the branch pairs that kept the peaking under 0.02 dB gave only 14.7 to 14.9 MHz at code 3, tt. Each step down in R2 raised the peaking about as fast as the cutoff, so Rq had to follow it down. The switch width mattered (at the same branches, 20, 40 and 70 um gave 14.0, 14.7 and 14.9 MHz), and the flat cutoff rose slowly as R2 went further down. Code 3 is flat at 16.0 MHz (0.03 dB) with an R2 branch of 0.49 kOhm and a 200 um switch, whose on-resistance is 1.8% of the branch at ss, -20 C and low res. That branch is drawn 5.73 um wide and 7.4 um long so that its contact heads are a small share of it. The Rq branch is 2.0 kOhm with a 48 um switch. R2 in the 16 MHz range is therefore an eighth of its 8 MHz value rather than a quarter.

## Transimpedance sweep with one point

The `transimpedance` bench first ran `ac lin 2 100k 110k`, and ngspice wrote a single point, which the response check rejects. The bench now sweeps a decade from 100 kHz and reads the first point.

## Power-down leakage mirrored into the tail

The first power-down build stopped the bias cell's sinks and the divider and nothing else. At ff and 85 C it drew 9.6 uA from the supply, less the reference, against the 10 uA row (schematic, `powerdown` bench). With the OTA's reference stopped, its bias mirror Xmbn still leaks about 0.2 uA with its gate at vdd, and the bn and bt mirrors multiply that into the 240 um tail. An NMOS on bn, closed by pd, now holds that chain off, and the figure is 7.1 uA on the extracted OTA. Most of what is left is the output loads' leakage, 68 nA/um for an LVT PMOS at L = 0.5 um with its gate at vdd.

A header in the output loads' sources, 400 um of pfet_01v8 closed by pd, brought the figure to 0.85 uA at ff, because its drop turns the loads' gates above their sources. It was taken out again. It cost 5.5% of the loads' current at tt through its 10 Ohm, and the row is met without it.

## False diode current at the operating point

The first `clamp` run read 296 nA of leakage into each input at tt, the same at 27 and 85 C. Removing one element at a time traced it to the backstop diodes. The kit's diode subcircuits give the diode an internal series resistance of 600 pOhm, so ngspice solves an internal node through a conductance near 1e12 S, and round-off appears as nanoamperes wherever another device shares the node. The diodes now set rs_int=0, as the kit's own ESD wrappers do, and the leakage reads 1.6 pA at tt.

## Inputs pulled below vss in a burst

With the clamp alone, the 1 mA burst at ss_low_passives (code 7) took inn to -43 mV on the schematic and -9.6 mV on the extracted OTA, against a row that keeps the inputs inside the rails. The waveforms showed both of OTA 1's outputs going low together near the end of the burst, after its common-mode feedback had driven the high side down. C1 (7.4 pF at code 7) then pulled both inputs down after them. Wider clamp units did little, since the difference between the inputs was not the cause. 60 and 80 um each way gave -30 and -22 mV on the schematic at 144 and 189 fF per input.

We added a common-mode catch, an LVT NMOS from vdd to each input. With its gate at vcm it turned on too late at ss and -20 C (-8 mV). With its gate at vlatch (0.44 vdd) and L = 0.15 um it held the inputs up but leaked 337 nA into each input at ff and 85 C and raised the input noise by 4%. At L = 0.5 um it leaks 5.7 nA there, the noise moves by 0.06%, and the lowest input in the burst is +45 mV at ss_low_passives.

## 16 MHz range peaking with C2 and R2 halved

The range was rebuilt by halving C2 and R2. The first cut took C2 in two equal half banks and put a 3.37 kOhm branch, R2's own value, across R2, with no Rq branch. At tt code 3 gave 17.0 MHz with 0.71 dB of peaking (`cutoff_16`, extracted). OTA 2's input pair puts a large capacitance on Y, so halving C2 lowers OTA 2's feedback factor and its loop crossing, and the excess phase at 16 MHz raises Q and lowers w0. An Rq branch of 10.8 kOhm now takes Rq to 0.63 of its value in the 16 MHz range, and the R2 branch was cut to 1.81 kOhm to bring w0 back, so R2 falls to 0.35 of its value. Code 3 is flat at 16.0 MHz (0.02 dB) at tt. The R2 branch is still four times the first build's 0.43 kOhm.

## R2 branch switch over its share

The R2 branch's first switch, 32 um, is 47 Ohm at ss and -20 C, 2.3% of the 2.0 kOhm branch at high res, against the 2% bound. It is now 60 um: 25 Ohm, 1.7% of the branch at low res (scratch testbench of the branch and switch at ss, -20 C, with the source at vcm).

## Half-bank hold that shorted Y in the disallowed state

The idle C2 half's bottom node was first held at vss by an NMOS closed by range. With range and range_b both at vdd, that hold and the half's own switch join Y to vss through about 0.24 kOhm. Y sat at 87 mV, OTA 1's outputs sourced about 0.45 mA each, and the stability bench found no loop crossing for OTA 1 at code 0 (`stability_pins_high`, tt).

The hold was then moved to vcm, which is Y's own DC level. In the same state Y joined vcm through about 0.26 kOhm, and vcm, a 34.5 kOhm divider tap, followed the outputs' common mode instead of setting it. The common-mode loops lost their reference, and the operating point settled with every node near 26 mV.

The hold is now a PMOS from the node to vdd, opened by range_b at 0 V. Its source is at vdd, so it has the full supply for Vsg, and with range_b at vdd it is off whatever range does. In both disallowed states the filter is stable and starts at the four corners (`make control-pins`, doc/control_pins.md).

## Ten fixed units left the slow corner 5.2% off

The first fixed-value banks kept the parameterised bank's proportions, ten fixed units and 1, 2 and 4 switched. The step at code 0 is then a tenth of the fixed part, and at ss the cutoff fell between codes 0 and 1, 5.2% from the nearer one (`cutoff`, schematic leaves, scratch run). Each bank now has eleven fixed units. The step at code 0 is an eleventh, and ss came within 2.6% in the same run.

## Whole-unit resistors moved the 16 MHz range

With every resistor made of one unit, R2 rounded up by 4% and its branch down by 2%, so R2 in the 16 MHz range fell to a third of its value, not 0.35. After C1 was retuned for 8.0 MHz at code 3, the 16 MHz range sat at 17.3 MHz (schematic leaves, scratch run). The Rq branch is now 17 units in place of 19, which lowers Q in that range only, and code 3 gave 8.01 and 16.08 MHz in the same run.

## Switches at L = 0.15 um merged with their sources

At L = 0.15 um the kit's transistor generator puts the fingers 0.48 um apart, not L + 0.29, and alternates the gate contacts between the two ends. Drawn from the shared helper's pitch, the bank switches' drain pads touched their source stripes and every switched node merged with inp or inn in LVS, and the clamp and range switches had gates left floating. The helper now takes the kit's pitch at L = 0.15, the bank, clamp and trim switches are single-finger units, and the range switches have gate straps at both ends.

## Bank ratios off by coupling to the virtual ground

The first c1bank layout gave a code 7 to code 0 ratio 1.21% from the schematic's, and the first c2bank layout 1.69%. At code 0 each switched node still couples to its own virtual ground through a few femtofarads, which adds to the smallest capacitance: about 7 fF per unit in c1bank and 1.5 to 1.8 fF in c2bank. The couplings were the switch's own drain and source stripes, node tracks running beside or across their own virtual-ground track or spine, and switched plates beside fixed plates of the same side. Each gap now carries its tracks in a fixed order with the other side's virtual ground or a vss screen between a node track and its own, the switches are drawn with their sources facing each other or with bare stripes, the spines run outside the switch columns, and the same side's columns stand further apart. The rows now read 0.67% (c1bank) and 0.33% (c2bank) at tt (`signoff run signoff/c1bank.toml` and `c2bank.toml`, extracted).

## Loop variables that moved devices

Two slips in the c2bank script came from Tcl's single namespace. A loop variable named like the column count redrew the array off-centre, and a loop variable inside `dict with` wrote back into a switch's position, which left 14 trim gates unconnected in LVS. Both loop variables were renamed.

## MIM spacing in the banks

Tabs from the bottom plates and the metal3 spines came within 1.2 um of other units' bottom plates and 1.34 um of their capm (capm.2b_a and capm.11). The tracks now sit 1.5 um inside each gap, and the spines 2.0 um outside the array.

## Rfb mismatch over its first bound

The resistor network's row was first bounded at 1% at 3 sigma. The drawn network read 2.39% (20 seeds, extracted), and the schematic the same. Most of a unit's mismatch is in its head, 220 Ohm with 6.3%/sqrt(w), so a 17-unit chain cannot reach 1%. The bound is now 3%, which keeps the common-mode to differential conversion of the first integrator 36 dB under its transimpedance.

## Clamp leakage of 160 nA on the extracted cell

Magic writes the kit's diodes without rs_int=0, and the model's default series resistance leaves a node that ngspice solves with about 160 nA of false current at 85 C (`clamp`, extracted), against 1.1 nA with rs_int=0. `make extract` now adds rs_int=0 to the four diodes of Magic's clamp netlist, as the kit's own ESD diode wrappers do, and signoff takes that netlist for the clamp (it is still matched against the schematic).

## Bias cell opens and shorts

Four slips in the first bias layout were found by LVS. A short diode unit (W = 2 um) has its diffusion 0.155 um off the cell's origin, so a drain-to-gate tie from the nominal edge missed the drain. The 0p69 resistor snakes were placed with the 0p35 pitch and end positions, and their ends had no metal1 contact, which left the divider open. The divider's foot was tied toward the far side of its guard ring. The resistor helper now has the geometry of each width and contacts every end.

## Supply current that decayed for tens of microseconds after pd

The powerdown bench solved its operating point with pd at vdd, so it never saw the filter enter power-down from operation. Entered from the powered state, the supply current less the reference was still 9.35 uA 2 us after pd rose at tt and 16.6 uA at ff, against 0.02 and 7.0 uA settled (schematic OTA without pull-ups, scratch run of the new entry case). Each OTA's two PMOS diode nodes, ibias (which also biases fgp and fgn through 107 kOhm) and bt on the tail's gate, lost their sinks and rose toward vdd only by their own subthreshold current. The OTA now has two 1/0.15 um pfet_01v8 pull-ups from vdd to those nodes, closed by the new pin pd_b at 0 V. At 2 us the excess over the settled value is now 4 nA at tt and under 10 nA at ff (extracted, `powerdown`). With the bt pull-up left out the excess is still 1.2 to 1.7 uA, which the planted fault tests/faults/bias_pullup_only.patch keeps in view.

## Chain trimmed with the trial's resistor counts

With the counts of the first chain trial (section B's Rfb and Rin at 9 units), the chain's -3 dB point at tt and code 3 was 7.87 MHz (-1.6%) and 15.15 MHz (-5.3%). In the 16 MHz range the best code of ff at 85 C with high res and cap fell to the top of the trim (15.07 MHz at code 0, -5.8%, at ff with high res and cap at -20 C), and the attenuation at 32 MHz of ff at -20 C was 21.0 dB against the 21 dB row. Fits of each section's gain, f0 and Q from the chain's own nodes showed section A's f0 9% below B's in the 16 MHz range, and both sections' Q lower at the fast corners' best codes (schematic resistor cells, scratch AC runs at 13 corners). Section B now has Rfb and Rin of 8 units and longer R2 and Rq chains, so its R2 C2 / Q and OTA 2's margin rise, and both sections' branches were resized from the fitted f0 and Q to centre code 3 and spread the best-code error evenly. Over the four locked corners and the nine crossings the best-code error is now at most 3.48% (8 MHz) and 3.28% (16 MHz), with at least 23.2 dB at 2 f0 (`signoff run signoff/aaf4.toml` and `make crossings`, extracted leaves with the resistor cells from their schematics).

## Section B's nodes held through Rin alone

Section B was first built without input hold switches, with its inputs held in power-down through Rin by section A's outputs. At ff and 85 C the OTAs' leakage then held section B's v1 at 59 mV, against the 50 mV row, and section A's nodes at 42 mV (8 MHz range, `powerdown --top aaf4`, schematic resistor cells). The rin cell now carries two 4/0.15 um nfet_01v8 switches from B's inputs to vss, closed by pd, the same as the clamp's hold on section A's inputs. B's highest node is now 38 mV at ff and A's 22 mV.
