Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in hand, and who reported only faults that they could show with a failing case. A second reading of the plan and the specification added two cases on start-up, a reading of the layout plan and the first circuit, with runs at the crossings of the specification's ranges, added findings 15 to 20, and a reading of the drawn core and of the plan's trim added findings 21 to 30. Every finding below was accepted, and the table gives the fix as built, the test or run that covers it, and its status.

A status of "met" or "missed" names a row that the last whole ``signoff run`` judged, with its worst figure over the three corners. Rows of ``signoff/hopnap.toml`` are simulated with ref_current and ref_output extracted from their layout (capacitance only) and ref_power, ref_startup and ref_trim from their schematics. "Shown" names a run made once, outside CI, whose result is quoted. "Not built" means that the part which carries the test does not exist yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 22 18

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Status
   * - 1
     - MR with its gate on the K pair's common gate sits in weak inversion, so the loop sets no I0 at all.
     - high
     - MB, a diode of six 20 um units (W/L = 1/200) on its own mirror leg, drives MR's gate. MR is three 20 um units at W = 0.5 um. I0 is 15.1 nA at typical, 12.5 nA at slow_cold and 19.3 nA at fast_hot.
     - awake_current, wakeup_time and the VREF rows at every corner. The printed I0 against the formula comes with the model.
     - met (90.6 nA awake at typical, 1.8 V; the model's I0 against the formula within 0.19%)
   * - 2
     - A pfet diode, a cascode and an nfet diode in one branch need 1.34 to 1.55 V at slow_cold against 1.295 V of VDDA.
     - high
     - Each branch holds one diode at most. M2's drain has an svt nfet cascode under the pfet diode, the M1 and MB legs are cascoded pfet outputs, the cascode gate comes from a weak pfet diode (W/L = 1/19) over a half-size copy of M1, and the mirror units are W/L = 10.
     - saturation_margin_mirror, saturation_margin_cascode and saturation_margin_sink at 1.3 V, every corner and 0, 27 and 70 C, and line and psrr at slow_cold.
     - met (112, 163 and 19 mV of margin over 4 Vt, see finding 16)
   * - 3
     - VREF is the difference of MS and MF, not MD and MF, and MF's threshold is taken at VSB = VREF.
     - medium
     - MS and MF share VG and are sized as the threshold pair, two MS units and four MF units of W = 1.4 um, L = 10 um. MF's units sit in p-well pockets on VREF, so its threshold is taken at VSB = 0 (finding 16). In the layout the threshold row is interleaved one unit a pocket, so that MD, MS and MF share one centroid (finding 22). The model's in-place fit of MF's threshold comes with the model.
     - vref_sigma_over_mean now, model_agreement and the extracted rows later.
     - met (sigma over mean 1.14% at worst; model_agreement 0.103 mV at worst)
   * - 4
     - A 5 us EN-low pulse between two clock edges restarts the macro but not the timer, so READY comes 25 to 175 us early.
     - high
     - EN low, like RST_N low, clears the synchroniser, the counter and READY asynchronously.
     - rewake_ready_margin at every corner, and the short EN-low pulses in the timer's testbench.
     - met (235 us of margin at slow_cold; timer_bench 0 failures)
   * - 5
     - With EN tied high at power-up the timer's flops start unknown and can assert READY at the first edge.
     - medium
     - RST_N clears the timer as EN does. The startup bench releases RST_N at the end of the supply ramp.
     - timer_reset, the reset test in Icarus, and READY's margin printed by the startup bench.
     - met (0 unknown outputs; a copy of the timer without its reset gave 778)
   * - 6
     - A DC or AC bench could settle on the dead loop, and a startup bench that takes its band from its own tail reads a flat, dead VREF as settled.
     - medium
     - A static pull-down on the sense node (an off nfet, W/L = 4). The current bench starts asleep. Every DC and AC bench sets a low nodeset on the sense node, raises the iteration limits and prints vref_v. The startup bench takes its band from a second instance of the macro woken from sleep in the same deck.
     - startup_supply_ramp and startup_vref at both ramps and every corner, and vref_v of every bench that starts awake.
     - met; a copy with the kick disabled failed both rows at every corner and both ramps (shown on the core before the trim)
   * - 7
     - With the pfet gates clamped to VSS every leg turns fully on at wake, VREF overshoots by about 25 mV, and MS pulls it back at I0 over C_L for about 12 ms.
     - high
     - The pfet gate nodes are clamped to VDDA while HOLD_N is low, which lasts 0.1 to 0.6 us after EN rises. The kick is 50 nA to 0.3 uA. VREF is held at VSS until the delay node SD has charged from its own mirror leg, 20 to 23 us after the sense node rises, so VREF rises from below.
     - wakeup_time and wake_overshoot at every corner.
     - met (307 us at slow_cold, overshoot at most 0.017%)
   * - 8
     - A long MF alone leaves line sensitivity near 2.6 %/V, because the lvt pdiblc2 sets a subthreshold Early voltage near 5 V, and M2's drain follows VDD.
     - high
     - An lvt nfet cascode on MF's drain and an svt nfet cascode on M2's drain, both gated from NB.
     - line_sensitivity and psrr_100hz at every corner, and both stretch rows.
     - met (0.139 %/V and 73.3 dB at worst, both stretch rows met)
   * - 9
     - Nine flip-flops on VDD leak 17 to 32 nA at 70 C, over the 10 nA sleep limit, and a d_cosim timer draws no current in a bench.
     - high
     - The timer is placed in the always-on digital domain (VCCD). The sleep row is the current of VDD alone.
     - sleep_current at every corner and at 0, 27 and 70 C. The flow's power figure against VCCD comes with the flow.
     - met (13 pA at fast_hot, 70 C; the timer draws 0.023 uW from VCCD in the flow's power report)
   * - 10
     - A minimum nfet clamp on VREF or VG leaks 0.15 to 0.3 nA at 70 C and adds 30 to 90 ppm/C at the hot end.
     - low
     - The VG clamp and both VREF clamps are two nfets of L = 1 um in series.
     - temperature_coefficient at fast_hot.
     - met (100.2 ppm/C at worst, 14.1 ppm/C at fast_hot)
   * - 11
     - Leaving one unit out of M2 moves VREF by 1 to 3.5 mV, inside every limit, so the model's planted fault would fail nothing.
     - medium
     - The model's fault builds MF with half its units, in the schematic and the layout alike, which moves the TC null far enough to fail temperature_coefficient.
     - That fault's own entry.
     - met (on the redrawn core, two fixed MF units and the follower unit at half its W/L, caught at 582 to 710 ppm/C with VREF 20 to 24 mV lower)
   * - 12
     - The stock sky130hd flow can't run CORNERS = slow fast as installed, and no platform applies a derate.
     - medium
     - The flow script sets SLOW_LIB_FILES and FAST_LIB_FILES, and the SDC sets a 5% derate with set_timing_derate.
     - timer_setup_slack, timer_hold_slack and timer_routing.
     - met (setup slack 995 ns, hold slack 0.208 ns, no routing violation)
   * - 13
     - At wake the clamps hold every nfet gate at VSS, and a kick into the K pair's gate alone leaves MR off, so the loop would have to grow from leakage.
     - high
     - A second kick pfet pair injects into MB's gate.
     - wakeup_time, startup_supply_ramp and startup_vref at every corner. A copy without the second kick stayed dead at typical and slow_cold, after both the fast EN edge and a 1 ms ramp (shown).
     - met
   * - 14
     - A startup bench that centres its band on its own tail passes a loop that never starts, and no row holds the start-up VREF.
     - medium
     - The band is centred on a reference instance woken from sleep in the same deck, and startup_vref holds the ramped VREF to the VREF window of every corner.
     - startup_supply_ramp and startup_vref.
     - met
   * - 15
     - Once ref_output is drawn, the models sign-off simulates the netlist extracted from its GDS, and a fault copy that patches only the schematic keeps the unpatched GDS, so the MF fault stops being caught.
     - high
     - Every fault on a drawn block patches ``spice/ref_output.spice`` and ``layout/hopnap_core.py`` alike, and its entry rebuilds the copy's GDS with ``make layout``. The MF unit flavours are one list at the top of the layout script.
     - The faults group of both configurations.
     - met (the MF fault, now with the follower bank drawn as nfet_01v8 too, fails vref_every_corner with VREF at 52 to 63 mV; one MF unit without lvt implant fails lvs)
   * - 16
     - MS's drain is VREF, about 118 mV, while 4 kT/q is 118 mV at 70 C, so MS had -4.5 mV of saturation margin at ss, 1.3 V and 70 C, and the saturation rows ran only at 0 C.
     - high
     - MF sits in isolated p-well on VREF inside a deep n-well (now one pocket a unit, finding 22), which removes MF's body effect and raises VREF to 128 to 135 mV. MF's units went from W = 2 um to 1.4 um to put the TC null back (see the design failures).
     - saturation_margin_sink and its two companions at every corner, at 0, 27 and 70 C.
     - met (19.1 mV at slow_cold, 70 C; 17.6 to 26.5 mV at the crossings at 70 C, in doc/crossings.md)
   * - 17
     - Extracted devices are renumbered, so a bench of ref_current alone can't read M1's drain current.
     - medium
     - The block bench copies one mirror leg (two W = 10 um units on NP) into a 0 V source, after a start pulse into NG and NB.
     - block_i0 of ``signoff/hopnap_core.toml``.
     - met (13.7 to 21.0 nA)
   * - 18
     - MF's cascode MFK is an lvt device, and an implant plan that covers only the MF units extracts it as nfet_01v8.
     - medium
     - Every lvt unit is drawn under its own lvt implant, MFK included, and MFK sits in a VSS pocket of its own (finding 21), away from every svt gate.
     - lvs of ref_output.
     - met
   * - 19
     - The wire loads of the nets between blocks go with ref_current's and ref_output's schematic loads once they are drawn, since no layout holds those routes.
     - low
     - The route loads between blocks (2 fF plus 0.5 fF a block pin) are top-level capacitors in ``spice/hopnap.spice``. Drawn blocks carry no wire load, and the undrawn ones carry the loads of their own nets.
     - The netlist rule check (``make rules``).
     - met
   * - 20
     - Drawn as two units each, MD and MS would extract as four narrower devices that were never sized on the schematic.
     - low
     - MD and MS are two repeated W = 1.4 um units each in the schematic, and the TC null was checked again on the extracted core.
     - lvs of ref_output and temperature_coefficient.
     - met (lvs clean; TC 14.1 to 100.2 ppm/C)
   * - 21
     - The deep n-well under MF's p-well was tied to VDDA, and the 82 fF between them coupled the supply into VREF: 56 dB of PSRR at 1 kHz, 35 dB at 100 kHz, a 6 mV dip of VREF when VDD falls from 1.8 to 1.3 V in 10 us, and a jump of 20 to 34 mV at EN's rising edge.
     - high
     - The whole threshold row sits in one deep n-well whose ring and strips are tied to VREF, and no well capacitor is left between VDDA and VREF. MFK sits in a VSS pocket of its own, and the three pfet cascodes are W = 10 um, L = 0.25 um, which halves the drain junctions that carried the supply's edges into NG, NB and VG.
     - psrr_1khz (own row, at least 60 dB at 1.3 and 1.8 V), supply_step_excursion (own row, at most 0.5%) and supply_step_ready, and the wake bench's vref_edge_mv.
     - met (PSRR at 1 kHz 67.3 dB at worst; 0.467% on the supply step at worst, with the macro's 10 pF on VREF; 0.8 to 2.1 mV in the first 10 us after EN)
   * - 22
     - The threshold pair was not interleaved: MF sat alone in its p-well over a deep n-well, and MS and MD on the substrate 13.6 and 24.4 um away.
     - medium
     - One deep n-well holds the row as one p-well pocket a unit, D MF MD MS MF TF TS TS TF MF MS MD MF D, with MF's pockets on VREF, MD's and MS's on VSS, n-well strips between them, and four centre slots (TF, TS) kept for the trim cells, filled with dummies.
     - lvs of ref_output, vref_sigma_over_mean and model_agreement.
     - met (lvs clean; sigma over mean 1.14% at worst; model_agreement 0.103 mV at worst)
   * - 23
     - The start-up kick's leakage when hot counts as reference error, and no bench printed it.
     - low
     - The kick bench holds a copy of ref_startup at the running macro's node voltages and reads the kick's off current at its NG and NB ports, against I0 from a bench mirror leg. A second macro with that current taken back out gives the VREF error.
     - kick_leakage (own row, at most 0.1% of I0, every corner at 70 C).
     - met (0.00081% of I0 at worst, a VREF error of 0.0002 mV)
   * - 24
     - The datasheet said VREF is back under 0.2 mV within 2 us of EN's edge, but the hold clamp leaves VREF at about 10 mV until its release 25 to 35 us after EN.
     - low
     - The wake bench prints the largest VREF in the first 10 us after EN (vref_edge_mv), VREF just before the release (vref_hold_mv) and the release time (t_release_us), and the datasheet quotes them. The clamp is left as it is, because VREF is not used before READY.
     - The wake bench's printed figures at every corner.
     - shown in every run (0.37 to 0.72 mV during the hold, released 24 to 35 us after EN)
   * - 25
     - The model predicted 0.83% sigma over mean, below the 95% band of a 200-sample run of the mismatch bench.
     - medium
     - The model takes VREF's sensitivities from .sens on copies of the drawn blocks, since MB works in moderate inversion and the loop's terms were 1.5 to 4 times larger than Oguey's square law gives, and each unit's sigma from the kit's delvto, which scales the nfet_01v8 draw by size factors.
     - ``make mismatch200`` outside CI, against the model at the same corner.
     - shown (the model's 1.053% against 1.104% from 200 samples at typical, inside the band of 1.006 to 1.225%, and inside the band at slow_cold and fast_hot too)
   * - 26
     - The corners move both nfet flavours together and hide most of VREF's spread between dies, about 7% sigma by the kit's process statistics.
     - high
     - Every bench reads dsvt and dlvt from one include, which set the kit's independent threshold shifts of the two flavours. The wake and tc rows are repeated at every combination of plus and minus 13 mV, and the model predicts VREF at the two skews. The trim removes the spread at 27 C, but its steps are PTAT (see the design failure notes, "A trim step near zero TC was out of reach"), so a die trimmed by some 20% drifts over temperature.
     - skew_vref, skew_wakeup_time, skew_ready_margin and skew_temperature_coefficient (own rows), the model's vref_skew_error_mv, and the trim bench's rows trim_error_0_70c and trim_tc on both skew cases at every corner.
     - met for the skews (VREF 108.9 to 172.9 mV, TC 133.5 ppm/C, wake 334.0 us and READY 200.3 us at worst); trim_error_0_70c and trim_tc missed (3.54% and 764 ppm/C at worst, in ``signoff/pending``)
   * - 27
     - Binary trim segments of unlike units don't track over the corners, and the worst step sits at the default code.
     - high
     - One identical unit a code step in each bank, thermometer cells of 16 units for TRIM[6:4], binary groups of 1, 2, 4 and 8 copies of the same unit for TRIM[3:0], and no m= anywhere. Every carry swaps 15 units for 16, so the mid code is on no major carry.
     - trim_largest_step and trim_monotonic (own rows): a sweep of every code on two mismatch samples at each corner.
     - met (largest step 1.49 times the nominal, smallest 0.66, on two samples at each corner)
   * - 28
     - Six bits could not give the range at the step.
     - medium
     - Seven bits, TRIM[6:0]. The range covers the dice of both skew cases with mismatch at every corner, which needs about -26 to +26%, so the nominal step is 0.41 to 0.45% and not the planned 0.35% (see the design failure notes, "Seven bits at 0.35% cannot cover the skew cases").
     - trim_range_low, trim_range_high, trim_step and trim_out_of_codes (own rows).
     - range met (-26.2 to +26.2% at worst, no die of 180 out of codes); trim_step missed (0.41 to 0.45%, in ``signoff/pending``)
   * - 29
     - A search that rewrites a one-time store at every step can't run on a fuse or OTP.
     - medium
     - The search runs through the trim register's volatile override, and the final code is burnt once and checked after a power-up.
     - The datasheet's production procedure, and the trim bench, which applies the code the same way on each die at 27 C and 1.55 V.
     - shown in every run; trim_error_27c missed on 5 of the 180 dice (0.275% at worst, in ``signoff/pending``)
   * - 30
     - Crossing the two lowest trim bits moves the result by about one step, so a bit-order fault could escape depending on the seeds.
     - low
     - The planted fault reverses the trim lines at the trim cells, in the one description that the schematic and the layout both take their banks from, and aims at the code sweep's largest-step row.
     - The fault trim_bus_reversed.
     - met (the reversed lines take the largest step to 10.2 to 10.3 times the nominal and the smallest to -16.2 to -15.9 at typical, on two samples)
