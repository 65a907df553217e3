# Design failures

Each failure below was met in simulation while the first cut was built. The runs are plain ngspice runs on the kit's models at the named corner unless a bench is named.

## The loop settled at 0.13 nA

With MR as five 20 um units (W/L = 1/200) and MB as six (W/L = 1/240), the current reference settled at 0.13 nA at typical, with NB at 0.44 V. MB was in weak inversion there, and MR with it, so the two tracked each other and the loop had no firm operating point (the plan's first finding, met again through sizing). A sweep of the MB and MR pair alone, with a current forced into MB and MR's drain held at Vt ln K, showed that MR must be about 1.5 times weaker than in the first cut for the pair to balance near 15 nA.

Fix: MR became three units (L = 60 um). That gave 22 nA at typical, so MB was widened from 0.5 to 0.6 um, which set I0 to 15.1 nA at typical, 12.5 nA at slow_cold and 19.3 nA at fast_hot.

## The kick was off before the loop could start

In the first wake transient the macro stayed dead at typical. When VDDA stepped up, the start-up sense node SN followed it to 1.25 V, because the gates of the four long kick pfets couple SN to their n-well at VDDA. The kick devices were then off, and the static pull-down of a few pA could not bring SN back within the run.

Fix: the clamps on SN and on the delay node SD now release on HOLD, a new complement of HOLD_N in ref_power, which falls 0.1 to 0.6 us after EN rises. VDDA is up by then, so nothing couples SN any more, and the pull-down holds it low until the sensing leg lifts it.

## VREF overshot by 0.47%

With kick pfets of two 10 um units in series, the loop was kicked with about 0.5 uA at typical and NB rose to 1.24 V. VREF's hold was released only 6 us after SN rose, while I0 was still recovering from the kick with a time constant of about 20 us. VREF peaked 0.47% above its settled value, against the project's own 0.5% limit.

Fix: the kick pfets became two 20 um units in series (50 nA at slow_cold to 0.3 uA at fast_hot), and the delay leg became a half-width mirror unit into a MOS capacitor, which releases VREF 14 to 18 us after SN (20 to 23 us since the capacitor moved to VSS, as described below). The overshoot in the wake bench is now 0.012 to 0.041% over the three corners.

## The DC operating point fell into a wrong state

The first DC sweeps at slow_cold and typical had points where VREF read 3 uV or 67 mV. At slow_cold the operating point itself did not converge (dynamic gmin, true gmin and source stepping all failed), and ngspice carried on from a half-settled state with 0.35 uA of supply current.

Fix: the DC and AC benches raise the iteration limits (itl1 and itl2 of 500) and set nodesets that put SN low and SD high, so the operating point is the live one. Each of these benches prints vref_v from its operating point.

## TC of 340 ppm/C

With MS and MD at W = 2 um and MF at four times their size, VREF rose by 45 uV/C at typical, a box TC of 340 ppm/C (316 at slow_cold, 360 at fast_hot). The size ratio of MF to MS set too large a PTAT term. A sweep of the MS and MD width over 2.4 to 5 um put the null near 2.8 um.

Fix: MS and MD are W = 2.8 um, L = 10 um. The tc bench gives 12.5, 38 and 43 ppm/C at typical, slow_cold and fast_hot.

## The timer counted every clock edge twice

With the clock's adc_bridge at in_low = 0.6 V and in_high = 1.2 V and a 2 ns maximum step, READY rose after 8.5 periods in place of 17. The bridge's output is unknown between the two thresholds, and Icarus takes both 0 to X and X to 1 as rising edges. At the default time step the step jumped over the 10 ns edge, so the fault did not show.

Fix: every input bridge switches at a single threshold (0.9 V on CLK32K and RST_N, 0.65 V on EN).

## Slow supply ramps started late at slow_cold

With EN tied to VDD, the startup bench at slow_cold settled 413 us after the end of a 1 ms ramp, 603 us after a 2 ms ramp and not within 700 us after a 5 ms ramp, with READY ahead of VREF. HOLD falls early in a ramp, when VDD is near 0.8 V. From then on SN was held only by its pull-down of a few pA, and the kick pfets' gates coupled it up with VDDA, about 0.78 V below it, so the kick stayed near threshold while the loop current was under 1 nA. The delay capacitor, a pfet tied to VDDA, carried SD up the same way, so VREF was released at the end of the ramp whether the loop ran or not.

Fix: the kick pfets now hang on KP, driven through two small inverters from SN, so their gate capacitance sits on a node that an inverter holds at a rail. SN has 50 fF to VSS and rises by a tenth of the ramp at most. The delay capacitor is an nfet to VSS. The startup bench at every corner now gives 0 us after 1 ms and 5 ms ramps (VREF is inside the band by the end of the ramp) and 50 to 74 us after a 1 us ramp.

## MS left saturation when hot

MS's drain is VREF, and on the first circuit VREF was 114 to 122 mV, while 4 kT/q is 118 mV at 70 C. The saturation rows ran only at slow_cold (0 C), where MS had 20 mV to spare, so nothing failed. At ss, 1.3 V and 70 C MS's margin was -4.5 mV. MF's body was the substrate, and its threshold at VSB = VREF lowered VREF by about 25 mV.

Fix: MF and its cascode MFK sit in an isolated p-well on VREF, inside a deep n-well tied to VDDA (later tied to VREF, see below), so MF has no body effect. With MF's units at W = 2 um VREF rose to 143 to 151 mV, but the box TC went to 255 ppm/C at slow_cold and 277 ppm/C at fast_hot, because the PTAT term was now too large. MF's units became W = 1.4 um, the size of the MS and MD units, so that MF is twice MS in W/L. On the schematic (`signoff sim` of tc and line) VREF is then 128 to 135 mV, the TC is 10, 29 and 17 ppm/C at typical, slow_cold and fast_hot, and the sink's worst margin is 9.8 mV at ss, 1.3 V and 70 C. The saturation rows now run at every corner and at 0, 27 and 70 C.

## A dummy floated in the first extraction of ref_output

The first extraction of ref_output showed a net named net_0_5_0_9 in place of VDDA on the PO leg's first pfet dummy. A tap strip's met1 rail starts about 0.27 um inside the strip's own end, past its contacts, and the dummy's source column sat right at the strip's start, so it missed the rail.

Fix: the PO leg's n-tap strip starts 0.3 um before the first dummy, and the dummy's source column lands on the rail. LVS of ref_output now matches every device and port.

## The model read VREF 0.63 mV low at 70 C

The first model took MS's current equal to MD's, since both have their gate on VG. MS's drain is VREF, about 130 mV, while MD's drain is VG, so MS carries only 0.953 to 0.968 of MD's current, through the VDS term of weak inversion and drain-induced barrier lowering. The model's VREF then missed the macro by up to 0.63 mV at 70 C, close to the 1 mV limit.

Fix: the model fits this ratio, linear in temperature, from its bench copy of the output branch. Its worst error against the extracted core is now 0.087 mV.

## The reset test saw READY unknown with a correct timer

With RST_N low from its declaration, Icarus gave the asynchronous clear no falling edge to act on, so READY stayed unknown until the first clock edge at 15.3 us, and the test counted 15 unknown samples on the clean RTL. In silicon the clear is a level and acts at once.

Fix: the reset test leaves RST_N unknown for 1 ns after power-up, as a supply that is still rising would, and then drives it low, which gives the clear its edge. It reports no unknown output on the clean RTL and 778 on a copy of the timer without its reset.

## The deep n-well on VDDA coupled the supply into VREF

The first drawn ref_output put MF's four lvt units in one isolated p-well on VREF, and the n-well ring tied its deep n-well to VDDA. Magic extracted the 82 fF between that p-well and the deep n-well as a capacitor from VDDA to VREF, a 1.6% divider against the 5 pF load. At typical PSRR fell to 55.6 dB at 1 kHz and 35 dB at 100 kHz, against 69.3 to 72.2 dB at 1 kHz on the schematic, the supply bench's dip from 1.8 to 1.3 V moved VREF by 4.8%, and VREF jumped 26 mV at EN's rising edge. The same extracted netlist with only that capacitor moved to VSS gave 68.9 dB at 1 kHz and a jump of 2.4 mV (`signoff sim` with `extracted` set on a scratch configuration, not kept).

Fix: the whole threshold row sits in one deep n-well, as one p-well pocket a unit, D MF MD MS MF TF TS TS TF MF MS MD MF D. MF's pockets are on VREF and MD's and MS's on VSS, and the ring and the n-well strips between pockets are on VREF. What is left between VDDA and VREF is 0.6 fF of wiring, and PSRR at 1 kHz came back to 67.9 to 70.6 dB over the corners.

## VREF moved 0.54% on a supply step

With the deep n-well on VREF, the supply bench still gave 0.544, 0.538 and 0.544% at typical, slow_cold and fast_hot, against the project's own limit of 0.5%. VDD falls at 50 mV/us, and every capacitance from VDDA into the reference injects C dV/dt against an I0 of 15 nA. Removing one coupling at a time in copies of the run deck split the error into two paths of about equal size. I0 fell by 15% during the ramp, mostly through the drain junctions of the W = 20 um pfet cascodes on NG, NB and VG and through NP's capacitance to VSS. Inside ref_output, MFK's drain junction at VDDA sat on its VREF pocket and pulled VREF itself, and NB's dip reached VREF through MFK and MF's drain. A pocket on NF for MFK was tried too and dropped, because NF sits about 0.2 V above the deep n-well on VREF and that junction would be forward biased in silicon, which the extraction does not show.

Fix: MFK sits in a VSS pocket of its own, and the three pfet cascodes (XPBC, XPCC, XPOC) went from W = 20 um, L = 0.5 um to W = 10 um, L = 0.25 um, which keeps their W/L and halves their drain junctions. The supply bench now gives 0.356, 0.338 and 0.371%. A cascode of W = 10 um, L = 0.5 um with the cascode bias diode at L = 4 um gave about the same excursion but left the mirror units 6 mV of margin at slow_cold and raised the line sensitivity to 0.20 %/V, so it was not kept.

## The model's mismatch spread was low

The model predicted 0.83% sigma over mean at typical, while 200 samples of the mismatch bench (seeds 1 to 200) gave 1.105% on the core as drawn then, whose 95% band is 1.007 to 1.226%. The model took VREF's sensitivity to each group's threshold from Oguey's square law, but MB works in moderate inversion, so I0 reacts 1.5 to 4 times harder to the pfet mirror, the K pair and MR and MB than that law gives. The prediction also used Pelgrom's area term alone, while the kit scales the draw of nfet_01v8 by size factors of W and L (1.14 for the MS and MD units, 1.45 for MR).

Fix: the model takes the sensitivities from `.sens` on copies of the drawn blocks and each unit's sigma from the kit's own delvto expression. On the circuit as signed off it predicts 1.068, 1.034 and 1.079% at typical, slow_cold and fast_hot, against 1.064, 1.022 and 1.077% from 200 samples of the mismatch bench, inside the 95% band at every corner (`make mismatch200`).

## A trim step near zero TC was out of reach

The errors between dies are threshold offsets, which move VREF with no change of its drift, so the trim should move VREF by steps with almost no TC. Three ways were simulated on ref_output alone, fed by the block bench's bias, in exploration decks run outside the project and not kept. Step TCs below are the step's own change over 0 to 70 C against its size at 27 C.

1. The pairing of a PTAT part, an lvt unit added to MF, with a CTAT part, an lvt unit beside MS. One lvt unit of W = 0.42 um, L = 20 um added to MF moved VREF by +1.07 mV at 27 C with a step TC of +2970 ppm/C (tt). The same unit beside MS moved it by -18.3 mV (-2510 ppm/C), and a stack of ten of them in series by -2.44 mV (-3320 ppm/C). A step of 0.6 mV with zero TC needs about half of it from the CTAT part, a stack of about 90 such units a step. The CTAT part's strength also goes as e^(VREF / n Vt), so a coarse CTAT cell that is right at the mid code is about three times too strong or too weak at the ends of the range, far beyond 1.5 times the nominal step.
2. An offset through the bodies. Switching every MF pocket from VREF to VSS moved VREF by -22.6 mV with a step TC of +154 ppm/C, every MS pocket from VSS to VREF by -24.0 mV (-441 ppm/C), and MD's and MS's together by -26.5 mV (-114 ppm/C), at each of tt, ss and ff. These are threshold-like, but the pockets have only VREF and VSS to go to. A trim of 127 codes built from them alone covered -15.1 to +22.0% (34 mV), against the -27 to +27% that the skew cases need.
3. Forward-biased narrow sink units. An nfet_01v8 of W = 0.5 um, L = 20 um beside MS in a pocket on VREF gave a step TC of -228, -425 and -92 ppm/C at tt, ss and ff. In a bank, though, the units themselves make up most of the sink at the low codes, so the contrast with MS fades, and the trimmed skew dies came out at 289 and 499 ppm/C at tt.

Result: the trim as built uses steps of one kind on each side of the loop (lvt units beside MF, svt units beside MS), which are PTAT. On the trim bench the dice of both skew cases, trimmed by 16 to 26%, come out at 321 to 764 ppm/C and 1.4 to 3.5% over 0 to 70 C at the three corners, against the project's 250 ppm/C and 1%. Both rows stay open in `signoff/pending` with these figures.

## Seven bits at 0.35% cannot cover the skew cases

The trim bench trims the dice of both skew cases at every corner, with 30 mismatch samples each, so its range must cover their worst sum. At the mid code those dice sit between -25.8% (slow_cold) and +24.9% (fast_hot) of the target, so the range must reach about -26 to +26% at every corner, 52% in all. A trim sized to the plan's -22 to +22% (exploration deck, 0.353% steps at typical) would leave every die beyond 22% out of codes, and at seven bits a step of 0.35% spans only 44%.

Fix: the range is -26.2 to +26.2% at slow_cold and wider at the other corners, in nominal steps of 0.41 to 0.45%, and no die of the 180 is out of codes. The step row of 0.35% stays open in `signoff/pending`. Half a step is then 0.21 to 0.23%, and near the ends of the range, where the steps are up to 1.3 times the nominal, 0.26%, so the 0.25% row at 27 C is missed by 5 of the 180 dice (0.275% at worst). A first sizing with a weaker fixed MS gave 0.252% on the 90 dice of the typical corner, with its largest step at the top of the range.

## The code sweep's steps were off by a fifth of a step

The first sweep gave a largest step of 1.59 times the nominal at code 126 and smaller outliers at codes 17, 41 and 91, where the neighbouring steps were smooth. ngspice's default tolerance of 0.1% on a node voltage is 0.14 mV on VREF, about a fifth of a step, and each operating point stopped at a slightly different place within it.

Fix: both trim benches set reltol to 1e-6 and vntol to 1 nV. The sweep then falls smoothly from 1.16 times the nominal at code 1 to 0.89 at the middle and rises to 1.34 at code 127.

## The sleep transient crawled with the first TRIM decoder

The first ref_trim ran on VDDA with no clamps. When EN fell, VDDA collapsed under the decoder while TRIM6 stayed high, and every line whose input was low was left floating between two devices that were both off. The current bench, which sleeps the macro at 1 ms, then spent more than five minutes on the first 20 us of sleep, against 27 s for the whole awake part, and a copy of its deck with the decoder on VDD ran in 27 s.

Fix: SLEEP clamps each of the 22 lines to VSS through an nfet, as every other internal node of the macro is held while asleep. The current bench now runs in about 90 s at typical, and the sleep current stays at 0.009 nA at 70 C.

## The operating-point benches took minutes on the larger core

With the trim banks, ref_output has about 350 devices in place of 40. The tc, line, psrr and zout benches started their operating point with only the start-up sense node set low, and gmin stepping then took up to 341 s for one tc run, so a whole `signoff run` went past 30 minutes before reaching the trim bench.

Fix: one include, `benches/live_op.inc`, starts every node of the loop near the running state with the sense node high, and each bench prints its figures only when VREF is above 50 mV, so a dead loop still fails its row. A tc run at slow_cold now takes 53 s. The mismatch bench, which ran a 300 us transient for each sample, now takes the same operating point, about 2 s a sample.

## The trim banks coupled VG into VREF on a supply step

With the banks in place, the supply bench's step from 1.8 to 1.3 V moved VREF by 0.66% at typical on the schematic, against 0.27% for the same macro without the banks and the project's limit of 0.5%. During the 10 us edge VREF fell steadily while MF's current did not dip at all, so the charge came through a capacitance: every follower unit has its gate on VG and its source and pocket on VREF, and in weak inversion the gate-to-pocket capacitance of some 1200 um2 of gate is about 2.4 pF. VG's dip of 2 mV, against the 5 pF load, then moves VREF by 0.7 mV. A bench copy without the banks but with 2.4 pF from VG to VREF gave 0.74%, and the same copy with 2.4 pF from VG to VSS 0.25%. Holding the follower units' gates at a fixed voltage in a copy gave 0.18%. Wider sink units, smaller follower units and 10 pF more on VG each moved the figure by less than a fifth.

Fix: ref_output carries 10 pF of its own on VREF, four MIM capacitors over the banks with their met3 plates on VSS under VREF's plates. The supply bench now gives 0.44 to 0.46% on the extracted core, and the wake time grows to about 200 us at typical.

## The rewake bench stopped at slow_cold with a time reversal

On the core with the trim, the rewake run at slow_cold ended with "time reversal in Icarus Shim VPI" 0.5 ns after EN's falling edge at 625 us: after the bridge had passed the edge to the timer, ngspice rejected a step and went back in time, which the Icarus bridge refuses. The row then had no figure at that corner. Copies of the run deck with Gear integration, or with the EN bridge's delay cut to 1 ps, both ran through and gave the same margin of 226.6 us, while a smaller maximum step did not help.

Fix: the rewake bench uses Gear, as the current bench already does, and leaves the timer's bridges as they are.

## Half of MF's fixed units no longer failed the TC row

The planted fault of MF with half its units removed two of MF's four units. With the trim, the follower bank carries more of MF's strength at the mid code than the fixed units (about 11 against 8 in W/L), so two fixed units out of four cut MF by only about a fifth, and the tc bench gave 95 to 185 ppm/C, under the limit of 250 at every corner, so the fault would catch nothing.

Fix: the fault now builds MF at half its size, two of the four fixed units and the follower bank's unit at L = 14 um in place of 7 um, in the schematic and the layout alike. The tc bench gives 582 to 710 ppm/C, and the fault entry catches it.
