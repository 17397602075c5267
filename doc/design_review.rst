Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases by hand and against the kit's model files, and a second reading of the plan added two cases on the sign-off benches. The first circuit was then reviewed from its netlists, operating points and waveforms, with its benches rerun at the crossings (rows R1 to R3). The plan for the 16 MHz range, power-down and input protection was reviewed against the built circuit (rows B1 to B5), and the 16 MHz range as first built was reviewed against its netlist and records and run at 15 corners in both ranges (row D1). The landing with every leaf drawn was then run at 15 corners with its control pins switched, a burst while powered down and a 100-seed two-channel run (rows E1 to E5), and the plan's revised power-down row and the chain's section B were read against it (rows F2 and C5). The chain was then built and run at the four corners and nine crossings in both ranges (rows C1 to C5, F1, F3 and F4). Each fault below was fixed in the plan or in the circuit, and each names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A standard PMOS pair needs 1.24 V of Vsg at ss and -20 C, so its source would sit above a 1.62 V supply. The CMFB pair fails the same way.
     - high
     - Input, CMFB and tail devices are pfet_01v8_lvt with the n-well on the common source, and vcm is 0.33 vdd.
     - ``operating`` bench at every corner (table of every OTA device, critical margin held by a goal of 50 mV).
   * - 2
     - With every filter node near vdd both pairs are off, the drivers are off and the loads hold the outputs high. The CMFB cannot leave that state.
     - high
     - An anti-latch PMOS from each tail node to each first-stage output, with its gate at 0.44 vdd (about vcm + 0.2 V), hands the tail current to the drivers. The fixed first-stage loads are kept under half the load current so that the anti-latch current wins at ss.
     - ``startup`` bench: worst of a 1 us ramp, a 100 us ramp and a start from every node at vdd, every corner.
   * - 3
     - OTA 1's phase margin falls under 55 deg at code 7 and high cap, where beta and the load are largest.
     - high
     - OTA compensated at the worst code, phase margin checked at codes 0 and 7.
     - ``stability`` bench, codes 0 and 7, every corner.
   * - 4
     - With Clsb = 0.114 Cfix the trim step is too coarse and the best code misses 6% inside the specification's range.
     - high
     - Clsb = 0.097 Cfix. The ladder is confirmed from the simulated -3 dB of every code.
     - ``cutoff`` bench at every corner and in mismatch, and at the crossings (``make crossings``, doc/crossings.md).
   * - 5
     - Trim switches have only 0.15 to 0.2 V of overdrive at ss and -20 C, so a switch sized for 1 V of drive is six times too slow.
     - medium
     - nfet_01v8_lvt switches sized from their simulated on-resistance, 52 um of width per pF of unit capacitance (Ron x Cunit under 34 ps).
     - Ron x Cunit table in doc/design_notes.md; ``stability`` at code 7.
   * - 6
     - An offset budget equal to the 5 mV limit fails about half the 20-sample seed sets.
     - medium
     - Target 3.5 mV for mean plus three sigma. After the first mismatch run (6.0 mV) the input pair was raised to 240 um^2 per device and the first-stage loads lengthened. The bench now reads 4.0 mV, inside the limit and above the target.
     - ``offset`` bench, 20 seeds at tt.
   * - 7
     - An overload winds up OTA 1 and lifts the common mode into the latched state.
     - medium
     - The anti-latch path of finding 2.
     - ``make overload`` (doc/overload.md), 200 uA peak for 1 us at ss, ff, ss_low_passives and the crossings.
   * - 8
     - Fitting the model's w0 and Q at the -90 deg point puts its cutoff 2.5 to 5% low, and a white noise current alone reads the in-band input noise about 12 dB low.
     - medium
     - Gain, w0 and Q are fitted to the magnitude from 0.3 to 1.5 f0. The model's noise is a white current plus an input voltage noise through the input node's admittance, fitted to .noise at 1 and 8 MHz.
     - ``model`` bench at every corner (0.03 to 0.10% cutoff error on the extracted OTA), tests/test_fit.py, and ``make noise-spectrum`` (doc/noise_spectrum.md).
   * - 9
     - Loading the kit's combined library in each of about 280 ngspice processes costs most of an hour.
     - medium
     - Every deck and script loads the split model files of signoff's header, and a trim search shares its process with the analysis after it.
     - Wall time printed by .ci/run.
   * - 10
     - The plan gave low flicker noise as the reason for the PMOS pair, which the kit does not bear out.
     - low
     - The reason is input range. Flicker is counted in the noise budget.
     - ``noise`` bench, every corner.
   * - 11
     - The ideal Rq peaks with real OTAs.
     - low
     - C1, C2 and Rq tuned in simulation for a flat code 3 at tt.
     - ``cutoff`` bench (peaking figure).
   * - 12
     - A start-up check that measures settling to the final value passes a filter latched at vdd, because the common mode is constant and the differential output is zero.
     - high
     - Settled means both OTAs' output common modes within 50 mV of 0.33 vdd and both differential outputs within 20 mV of zero until the record ends. Otherwise the bench prints a failing value.
     - ``startup`` bench and its measurement tests (a latched record must fail).
   * - 13
     - One voltage injection per loop reads OTA 2's phase margin up to 20 deg high, because the OTA's input capacitance is not small against C2.
     - high
     - Voltage and current injection at each break (Tian's method), 16 AC runs.
     - ``stability`` bench, and a test of the calculation on a loop with a known margin.
   * - R1
     - At ss, 1.62 V and -20 C with typical or low res and cap, every start-up case and a 200 uA overload end in a rail-to-rail common-mode oscillation near 700 kHz. The small-signal margins do not show it.
     - high
     - The CMFB error amplifier slewed its integrating capacitor from 10 uA and its phase-lead path saturated at 54 mV. It now runs from 20 to 30 uA with a wider linear range and Xrz is 3.8 kOhm. The sense resistors (13 kOhm), steered loads (10/1.5 um) and mirror (4/2 um) were then set to hold the common-mode margin on the extracted OTA. The locked limits add the corner ss_low_passives.
     - ``startup`` and every other bench at ss_low_passives in CI; ``make crossings`` and ``make overload`` (doc/crossings.md, doc/overload.md).
   * - R2
     - The stability bench broke the common-mode loop ahead of devices named ``Xmst*``, which an extracted netlist renames.
     - medium
     - The break is placed ahead of every transistor gate on net ``cmfb`` whose drain is elsewhere, and the ``operating`` bench finds tails and pairs by their nets too. Net ``cmfb`` is labelled in the layout.
     - ``stability`` and ``operating`` benches on the extracted OTA in signoff/biquad.toml; tests of the break on the schematic, on the extracted netlist and on a renamed copy (tests/test_loop.py).
   * - R3
     - The OTA schematic held ideal bottom-plate capacitors, which fail LVS.
     - low
     - Removed. The extraction brings the real bottom-plate and wire capacitance.
     - ``lvs`` in signoff/ota.toml.
   * - B2
     - One trim table and one Rq cannot serve both ranges. The OTAs' excess phase roughly doubles at 16 MHz, so branches scaled from the 8 MHz values by hand put every code about 9% high with peaking.
     - high
     - Both branches were swept in simulation with the extracted OTA until code 3 gave 16.0 MHz with no peaking at tt. The R2 branch ended at 0.49 kOhm and the Rq branch at 2.0 kOhm, so R2 falls to an eighth and Rq to under a third rather than a quarter and a half, because the branches also lower OTA 2's feedback factor. The 16 MHz range has its own trim table. These branch values belong to the first build of the range, which D1 replaced.
     - ``cutoff_16`` at the four corners and with 20 seeds at tt, ``stability_16`` at codes 0 and 7; ``make crossings`` in both ranges, with the 16 MHz trim table at every crossing including ss at 85 C (doc/crossings.md).
   * - B4
     - Halving C2 for the 16 MHz range needs a switch that is closed with range at 0 V. An NMOS needs an inverted range signal, which the IP does not have, and an LVT PMOS with only vcm of gate drive is 1.4 MOhm (10/0.35 um, ss, -20 C).
     - high
     - First fix: C1 and C2 stayed, and each range branch was an NMOS switch at the Y end, closed by range at vdd. Revised with D1: the chip's control supplies range_b, the complement of range, beside it, and the IP still holds no logic. The C2 half that must be joined in the 8 MHz range takes an NMOS closed by range_b (10/0.15 um, 152 Ohm at ss and -20 C). Its bottom node is held in the 16 MHz range by a PMOS from vdd opened by range_b at 0 V (72/0.35 um, 123 Ohm), which has the full supply for Vsg. A hold closed by range would short Y to its rail with both pins high (doc/failures.md).
     - ``cutoff``, ``stability``, ``distortion`` and every other filter bench in both ranges at the four corners; ``make control-pins`` (doc/control_pins.md) for stability and start-up with range equal to range_b at the four corners; the planted fault tests/faults/rnet_on_range_b.patch.
   * - B1
     - A 1 mA, 200 ns transmit burst through the T/R switch charges the 10 pF per side by volts. The kit's diodes to the rails, limited to 0.2 pF, drop about 0.8 V at 1 mA, so the inputs would reach about -0.9 V and vdd + 0.95 V and the input pair's gate-drain about 2.4 V.
     - high
     - The clamp cell carries the burst between the inputs through anti-parallel diode-connected LVT NMOS units (40 um each way). Small kit diodes to vdd and vss are a backstop for common-mode current, and an LVT NMOS from vdd with its gate at 0.44 vdd catches each input above vss when C1 pulls both inputs down after OTA 1's outputs. The drawn clamp adds 165 to 171 fF on each input and conducts 1.1 nA with 10 mV across it at ff and 85 C (extracted).
     - ``burst`` and ``burst_16`` at the four corners (input difference, rails, recovery), ``clamp`` with its rows at every corner and at 85 C in ``signoff run signoff/clamp.toml``, ``make ratings`` (doc/ratings.md) for the largest safe burst, ``make protection`` (doc/protection.md) for HD3 and noise with and without the clamp, and the planted fault tests/faults/one_way_clamp.patch.
   * - B3
     - With pd at vdd each OTA's anti-latch divider still ran 8.3 uA from vdd to vss, 16.7 uA at tt against a 1 uA budget.
     - high
     - The anti-latch bias comes from the bias cell's divider, whose vcm chain now has a tap at 0.44 vdd and a long standard PMOS header on pd. The OTA lost its own divider and gained a vlatch port and a pull-down on bn, and was redrawn and signed again. The bias cell's sinks are held off through a 107 kOhm gate resistor. Supply current with pd at vdd, less the reference, is 24 nA at tt and 7.2 uA at ff.
     - ``powerdown`` and ``powerdown_16`` at the four corners; ``signoff run signoff/ota.toml`` (DRC, LVS and offset on the changed OTA).
   * - B5
     - With pd at vdd every device is off and the filter nodes would settle at leakage-set levels. The bench's load into vcm hides it.
     - medium
     - NMOS switches in the clamp cell hold both inputs at vss in power-down, and Rfb, R2 and Rq take every other node there. The powerdown bench unpowers the next stage as well. The startup bench has a fourth case that starts from every filter node at 0 V with vdd up.
     - ``powerdown`` and ``powerdown_16`` (highest filter node at most 29 mV, at ff) and the wake-up rows; ``startup`` and ``startup_16`` with the fourth case at the four corners.
   * - D1
     - The first build of the 16 MHz range kept C2 and cut R2 to an eighth (0.43 kOhm), so OTA 1 carried 130 uA of its 380 uA at 20 uA in. HD3 fell from -88 dBc (8 MHz) to -71 dBc at the locked corners and -67.1 dBc at ff, 1.62 V, 85 C with low passives, 2 dB inside the stretch limit, and to -61 dBc with the bias at 0.75 of nominal. Q also moved with the trim code.
     - high
     - C2 is two half banks, each with half the fixed part and half of every unit, so every code keeps its ratio; the second half leaves Y in the 16 MHz range (B4 revised). R2 gets a 1.81 kOhm branch and Rq a 10.8 kOhm branch, each with an NMOS at its Y end closed by range. OTA 2's lower feedback factor with half of C2 raises Q, so Rq needs its branch and R2 falls to 0.35 of its value rather than a half. OTA 1 drives 1.17 kOhm in the 16 MHz range, 2.7 times the first build's load. HD3 in the 16 MHz range is -84.5 to -86.7 dBc at the locked corners, within 1.8 dB of the 8 MHz range's.
     - every ``_16`` row at the four corners in ``signoff run signoff/biquad.toml``; HD3 of both ranges side by side at the locked corners (datasheet) and the crossings (``make crossings``, doc/crossings.md); ``make control-pins`` for range equal to range_b.
   * - E1
     - Entered from the powered state, the supply current less the reference was still 9.2 uA 2 us after pd rose at tt and 16.6 uA at ff, against 0.024 and about 6.6 uA settled. Each OTA's PMOS diode nodes (ibias, which also biases fgp and fgn, and bt on the tail's gate) lost their sinks and rose toward vdd only by their own subthreshold current. The powerdown bench started in power-down and never saw it.
     - medium
     - New pin pd_b, the complement of pd, supplied beside it by the chip's control as range_b is. Two pfet_01v8 1/0.15 um pull-ups in each OTA take ibias and bt to vdd with pd_b at 0 V. In operation they leak 2.4 and 3.2 nA at ff and 85 C, 0.03% of their nodes' current. The OTA was redrawn (the pull-ups above the vdd rail, the cell's outline unchanged) and signed again. The states with pd equal to pd_b are recorded.
     - ``pd_entry`` and ``pd_entry_16`` (current 2 us after pd rises from the powered state, at most 1 uA above the settled value) at the four corners in ``signoff run signoff/biquad.toml``, and at the nine crossings (``make crossings``); ``signoff run signoff/ota.toml`` (DRC, LVS, offset); the planted fault tests/faults/bias_pullup_only.patch (bt pull-up left out, 1.4 uA at tt); ``make control-pins`` (doc/control_pins.md) for pd equal to pd_b.
   * - E2
     - At ss and 85 C a 1 mA burst with pd at vdd drives the inputs to -0.19 to -0.24 V and v1 to -0.12 V. The clamp holds it, but no row recorded it.
     - low
     - No circuit change. The burst bench repeats its bursts with pd at vdd and the next stage unpowered.
     - ``burst_window`` and ``burst_window_16`` (both inputs within -0.3 V and vdd + 0.3 V, powered or not) at the four corners, and at the crossings, where ss_hot is the closest at 60 mV inside the window (doc/crossings.md).
   * - E3
     - Switching range and range_b under a tone, with either pin up to 10 ns late, moves the output common mode by up to 173 mV at ff, settled within 205 ns. The datasheet did not state it.
     - low
     - No circuit change. The switch is recorded under a 1 MHz, 20 uA tone at the four corners with each pin 10 ns late in turn. The largest output common-mode glitch is +229 mV (8 to 16 MHz, ff), settled within 27 ns, and -169 mV the other way, settled within 140 ns (extracted).
     - ``make control-pins`` (doc/control_pins.md), and the datasheet's section on the range pins.
   * - E4
     - The phase matching between two channels at one code, which beamforming needs, was not stated.
     - low
     - No circuit change. Two channels at the shared code 3 run over 100 fixed seeds at tt. The sigma of their phase difference at 5 MHz is 0.61 deg in the 8 MHz range and 0.38 deg in the 16 MHz range, and of their gain difference 0.071 and 0.051 dB (extracted).
     - ``make matching`` (doc/matching.md, 100 seeds), and the datasheet's mismatch section.
   * - E5
     - Away from the best code the 16 MHz response peaks up to 2.04 dB, because the OTAs' excess phase lifts Q most at low codes. A code chosen for another corner, or one step off, gives that.
     - medium
     - No circuit change in the biquad. The -3 dB frequency and peaking of every code are tabled at the four corners in both ranges. At the locked corners the largest peaking away from the best code is 0.34 dB (8 MHz) and 1.41 dB (16 MHz, ss_low_passives, code 0). The chain's sections will be sized at the end codes (C1, C4).
     - ``make trim-table`` (doc/trim.md), and the datasheet's trim section.
   * - F2
     - The entry row as first planned was two-sided, but at ff the power-down current on entry may sit under its settled value while the last floating nodes reach their leakage-set levels.
     - low
     - The row is one-sided, at most 1 uA above the settled value for the biquad (2 uA for the chain). Single time points of the supply current alternate by several microamperes at ff, which is trapezoidal ringing at leakage level, so the bench averages over 100 ns. At ff the current 2 us after entry is within 10 nA of the settled value (extracted).
     - ``pd_entry`` and ``pd_entry_16`` at the four corners, and the same rows of signoff/aaf4.toml for the chain (at most 2 uA, met within 25 nA).
   * - C1
     - Each section's Q moves with the trim code in the 16 MHz range, because OTA 2's added phase acts like an untrimmed capacitance beside C2. A code chosen for a slow corner peaks, and a fast corner's high code loses attenuation at 2 f0.
     - high
     - Both sections' passive Q were sized at the best codes of the slow and fast corners together, from fits of each section's f0 and Q on the chain's own nodes at 13 corners. At the locked corners the best code peaks at most 0.00 dB and the attenuation at 32 MHz is at least 23.4 dB. At the crossings the best code peaks at most 0.37 dB (ss_hot, code 0) and the least attenuation is 23.2 dB (ff_cold, code 7). Away from the best code the chain peaks up to 3.3 dB at code 0 of the low-RC crossings (ss_low_passives_hot), whose best code is 7.
     - ``peaking``, ``peaking_16``, ``attenuation`` and ``attenuation_16`` of signoff/aaf4.toml at the four corners, and the chain's section of doc/crossings.md (``make crossings``), both ranges.
   * - C2
     - Rq alone cannot put the sections' f0 at the chain's cutoff, because a Butterworth pair's -3 dB point is its f0 while the biquad's sits above it.
     - high
     - Section A's R2 and both branches, and section B's Rfb, Rin, R2 and both branches, were set from the sections' fitted f0 and Q so that code 3 at tt gives 8.01 MHz and 15.98 MHz. The best-code error is at most 3.48% at the locked corners and 3.28% at the crossings.
     - ``cutoff`` and ``cutoff_16`` of signoff/aaf4.toml, and the chain's crossing tables.
   * - C3
     - Section B's noise adds to section A's, referred to the chain's input by Rin over A's Rfb.
     - medium
     - With Rfb and Rin of 8 units, B's input current is 2.1 times A's, so B's own noise is referred by 0.47. The chain's input noise at 1 MHz is 1.42 to 2.02 pA/rtHz against 0.97 to 1.35 for the biquad.
     - ``noise`` and ``noise_16`` of signoff/aaf4.toml at the four corners.
   * - C4
     - Halving C2 for the 16 MHz range makes the sections' Q follow the OTAs' speed more, so slow corners peak and fast corners sag.
     - high
     - Sized with C1 above, with slow and fast corners and their crossings in one set. Neither bank was changed.
     - as C1.
   * - C5
     - In the 16 MHz range, section B of a fourth-order chain loses OTA 2's margin (43 deg at ss, 85 C, low RC, code 0) with Rfb and Rin at 10 kOhm, because the loop broken at Y takes in the section's resonant path.
     - high
     - Section B has Rfb and Rin of 8 units (4.71 kOhm) per side, R2 of 12 units and R2's branch of 9, so R2 C2 / Q is well above the trial's. OTA 2's least margin is 65.2 deg (8 MHz, ff) and 78.2 deg (16 MHz, ff) at the locked corners, and 57.2 deg at the crossings (section B, code 0, ss_low_passives_hot, 16 MHz). Section B's loops run on the whole chain, driven by section A through Rin.
     - ``pm_ota2`` and ``pm_ota2_16`` of signoff/aaf4.toml (the worse section of both, codes 0 and 7), the per-section figures of its ``stability`` benches, and the chain's crossing tables.
   * - F1
     - Recentring section B's 16 MHz range through its R2 branch would lower R2 C2 / Q and OTA 2's margin, and the trial left out the corners that cap the trim.
     - medium
     - Section B was moved through Rfb and Rin together (9 to 8 units), and R2 and its branch grew. ff at 85 C with high res and cap and ss at 85 C with low res and cap were in the sizing set. At ff_high_passives_hot the best code 0 gives 15.86 MHz (-0.9%).
     - ``cutoff_16`` of signoff/aaf4.toml and the chain's crossing tables, with section B's OTA 2 margin at code 0 (C5).
   * - F3
     - The plan's chain section had its ratios wrong, and a fractional count by length is worth more than count times 588 Ohm because each unit keeps its head.
     - low
     - The counts were sized with a unit of 278 Ohm of heads plus 230 Ohm per um of length (res_high_po 1.41 um wide, from an operating point at tt), and fractional values use the next whole number of shorter units. The cells give each count and length beside its chain.
     - ``noise`` rows of signoff/aaf4.toml (B's share) and the counts in cells/rnet_a.spice, cells/rnet_b.spice and cells/rin.spice.
   * - F4
     - Section B's nodes are held in power-down through a longer path than the biquad's.
     - low
     - Held through Rin alone, B's v1 reached 59 mV at ff, above the 50 mV row. The rin cell now holds B's inputs at vss with the same 4/0.15 um switches as the clamp, and the chain's highest node is 38.4 mV at ff (section B, 8 MHz).
     - ``pd_level`` and ``pd_level_16`` of signoff/aaf4.toml, whose bench prints section B's level apart (``level_b_mv``).
