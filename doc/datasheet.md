# hopnap datasheet

hopnap is a nanopower voltage reference for SKY130 (sky130A), built as an all-subthreshold threshold-difference reference. A self-biased loop makes a bias current I0 of about 15 nA, and an output branch turns it into VREF, the difference between the gate-source voltages of an nfet_01v8 (MS) and an nfet_01v8_lvt (MF) that carry the same current. VREF is about 132 mV, holds within 30 ppm/C over 0 to 70 C, and drives a 5 pF load. The macro runs from one 1.3 to 1.8 V rail, draws 87 nA awake and a few pA asleep, and sleeps while EN is low. A small ready timer in the chip's always-on digital domain asserts READY once VREF has settled.

## Block diagram

```
 VDD ──┬──────────────────────────────────────────────────────────┐
   ref_power ── VDDA (switched) ──┬─────────────┬────────────────┤
   EN ─► inverter ─► SLEEP, HOLD_N, HOLD ───────┼──► clamps in every block
                          ref_startup ──► ref_current ──► ref_output ──► VREF ──┬── 5 pF
                          (kick, sense,   (M1 M2 MR MB,    (MD MS MF,           │
                           VREF release)   pfet mirror)     cascodes)          VSS
 VCCD: CLK32K, EN, RST_N, CYCLES[4:0] ──► ready_timer ──► READY
```

ref_current is Oguey's self-biased loop: a subthreshold nfet pair with K = 8, a long nfet in triode (MR) as the resistor, biased by a diode (MB) in moderate inversion, and a cascoded pfet mirror, so that I0 = 2 n m (beta_R^2 / beta_B)(Vt ln K)^2. ref_output mirrors I0 into MD, which sets the common gate VG of MS and MF. MF is a source follower onto VREF, and each of its units sits in a p-well pocket tied to VREF inside a deep n-well, so it has no body effect. The size ratio of MF to MS (2 in W/L) adds the PTAT term that cancels the drift of the threshold difference. ref_startup kicks the loop at wake, senses I0 and holds VREF at VSS until the loop has settled. ref_power makes SLEEP and the switched rail VDDA from EN.

## Pins

| Pin | Direction | Domain | Levels and use |
|---|---|---|---|
| VDD | supply | | 1.3 to 1.8 V |
| VSS | ground | | |
| EN | input | VDD | High (VDD) is awake, low (VSS) is asleep. EN also feeds the ready timer in VCCD, so the chip must level-shift it when VDD and VCCD differ. |
| VREF | output | VDD | About 132 mV while awake, VSS while asleep. Load it with 5 pF to VSS. |
| CLK32K | input | VCCD | 32.768 kHz clock of the timer |
| RST_N | input | VCCD | Power-on reset of the timer, active low. Release it only once both VDD and VCCD are valid. |
| CYCLES[4:0] | input | VCCD | Clock periods from EN to READY, strapped to 17 (519 us) by default. Values below 2 act as 2. |
| READY | output | VCCD | High from CYCLES periods after EN rises until EN or RST_N falls |

## Operation

While EN is low the header between VDD and VDDA is off, and clamps hold every internal node at a rail: VDDA, VG, VREF and the nfet gates at VSS, and the pfet gates at VDDA. The macro then draws only the leakage of its EN inverter and header from VDD.

When EN rises, VDDA comes up and the start-up kick injects 50 to 300 nA into the loop until the sensing leg sees I0 flow. VREF is held low by its hold clamp for a further 20 us after the loop has settled, and then rises from below to its final value with a time constant of C_L n Vt / I0. The wake bench measures 58 to 90 us from EN's rise to VREF within 0.5% of its settled value, with an overshoot of at most 0.0064%. The hold clamp does not hold VREF at VSS. Once the loop runs, MF's current against the two series clamp nfets leaves VREF at 8.8 to 12.9 mV just before the release, which comes 24 to 35 us after EN. In the first 10 us after EN rises VREF stays under 14.4 mV at typical, 0.7 mV at slow_cold and 16.8 mV at fast_hot (the hold level at typical and fast_hot, where the loop is already running). VREF must therefore not be used before READY.

The timer clears while EN or RST_N is low, even between clock edges. Once both are high it synchronises EN in two flip-flops and counts CLK32K edges. READY rises no earlier than CYCLES periods after EN and at most one period later in simulation. A real synchroniser can take one more period where EN's edge meets the clock's. With the default of 17, READY comes 444 to 476 us after VREF has settled.

On a supply ramp with EN tied to VDD, the macro starts by itself. VREF is within 0.5% of its final value 59 to 91 us after the end of a 1 us ramp, and by the end of a 1 ms ramp.

While READY is high, a step of VDD from 1.8 V to 1.3 V in 10 us, and back after 200 us, moves VREF by at most 0.34 to 0.37% (0.45 to 0.5 mV) over the corners, and READY stays high (supply bench, plot below). The edges drive C dV/dt through the drain junctions of the pfet cascodes into the loop's gates, so I0 dips or rises for the length of the edge, and VREF comes back with the loop's time constant of about 25 us. VREF settles 0.09 mV lower at 1.3 V, which is the line sensitivity.

## Electrical characteristics

Every figure below comes from one whole run of `make signoff` on commit 45f8059, which ran `signoff run` on `signoff/hopnap.toml` and `signoff/hopnap_core.toml` (both SIGNOFF PASS), at the corners typical (tt, 1.55 V, 27 C), slow_cold (ss, 1.3 V, 0 C, passives high) and fast_hot (ff, 1.8 V, 70 C, passives low). The Source column says where each figure comes from. "Extracted core" means the whole macro with ref_current and ref_output simulated from their extracted layout (capacitance only) and ref_power and ref_startup from their schematics. Typical is the typical corner's figure, and Min and Max are the extremes over the three corners and any conditions named.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF | settled after EN | 128.6 | 131.9 | 135.4 | mV | extracted core |
| VREF temperature coefficient | box method, 0 to 70 C | 7.2 | 7.2 | 29.8 | ppm/C | extracted core |
| Line sensitivity | 1.3 to 1.8 V, 27 C | 0.132 | 0.132 | 0.134 | %/V | extracted core |
| PSRR | 100 Hz, 1.3 V and 1.8 V | 73.6 | 74.0 | 76.1 | dB | extracted core |
| PSRR | 1 kHz, 1.3 V and 1.8 V | 70.3 | 70.6 | 72.4 | dB | extracted core |
| PSRR | 10 kHz, 1.3 V and 1.8 V | 58.3 | 58.6 | 59.9 | dB | extracted core |
| VREF excursion on a VDD step | 1.8 to 1.3 V and back, 10 us edges | 0.338 | 0.356 | 0.371 | % | extracted core |
| VREF sigma over mean, before trim | mismatch, 30 samples a corner | 1.24 | 1.29 | 1.30 | % | extracted core |
| VREF sigma over mean, before trim | mismatch, 200 samples a corner | 1.02 | 1.06 | 1.08 | % | extracted core, `make mismatch200` |
| VREF sigma over mean, predicted | kit mismatch form, .sens sensitivities | 1.03 | 1.07 | 1.08 | % | model |
| Output impedance of VREF | 100 Hz, no load capacitor | 2.15 | 2.46 | 2.76 | MOhm | extracted core |
| Load capacitance on VREF | | | 5 | | pF | specification |
| Awake supply current | typical, 1.8 V, 27 C | | 87.1 | | nA | extracted core |
| Sleep supply current | 0, 27 and 70 C | 0.005 | 0.006 | 0.013 | nA | extracted core |
| Wake time, EN to VREF within 0.5% | 5 pF | 58.4 | 67.1 | 90.4 | us | extracted core |
| VREF overshoot at wake | | 0 | 0.0035 | 0.0064 | % | extracted core |
| VREF in the first 10 us after EN | | 0.7 | 14.4 | 16.8 | mV | extracted core |
| VREF just before the hold's release | | 8.8 | 10.3 | 12.9 | mV | extracted core |
| Hold release after EN | | 24.2 | 25.0 | 35.3 | us | extracted core |
| READY after VREF within 0.5% | CYCLES = 17 | 443.9 | 467.2 | 476.0 | us | extracted core with the timer in d_cosim |
| READY after VREF within 0.5%, after a 5 us EN-low pulse | CYCLES = 17 | 447.9 | 468.2 | 476.5 | us | extracted core with the timer in d_cosim |
| Start-up, end of supply ramp to VREF within 0.5% | 1 us ramp | 58.6 | 67.7 | 90.8 | us | extracted core |
| Start-up, end of supply ramp to VREF within 0.5% | 1 ms ramp | 0 | 0 | 0 | us | extracted core |
| Start-up kick's off current into the loop | 70 C, share of I0 | 0.00071 | 0.00072 | 0.00081 | % | extracted core with a bench copy of ref_startup |
| VREF error from the kick's off current | 70 C | | 0.0001 | 0.0001 | mV | extracted core |
| I0 | through MD's cascoded leg | 13.3 | 15.9 | 20.4 | nA | model bench, extracted ref_current |
| I0 against Oguey's formula, worst error | 0, 27, 70 C, 1.3 and 1.8 V | | 0.07 | 0.19 | % | model |
| Model VREF against the extracted core, worst error | 0, 27, 70 C, 1.3 and 1.8 V | 0.063 | 0.071 | 0.084 | mV | model |
| Model VREF against the extracted core at the skews, worst error | plus and minus 13 mV, opposite signs | 0.095 | 0.141 | 0.141 | mV | model |
| Output noise, 0.1 to 10 Hz | .noise estimate | 9.5 | 9.8 | 10.2 | uV rms | .noise estimate |
| Output noise, 10 Hz to 100 kHz | .noise estimate, 5 pF | 40.8 | 45.2 | 51.2 | uV rms | .noise estimate |

PSRR stays near 74 to 76 dB up to about 300 Hz, falls to about 59 dB at 10 kHz and stays above 54 dB up to 1 MHz (plot below).

The timer's figures come from its own benches and flow, which no analog corner bears on.

| Parameter | Conditions | Value | Unit | Source |
|---|---|---|---|---|
| Testbench failures | CYCLES 0, 1, 2, 17 and 31, EN phases, short EN pulses, RST_N mid-count | 0 | | Icarus testbench |
| Unknown outputs after reset | power-up with EN high, RST_N low then released | 0 | | Icarus reset test |
| Worst setup slack | ss_n40C_1v28 and ff_n40C_1v95, 5% derate | 995.0 | ns | stock OpenROAD flow, sky130hd |
| Worst hold slack | as above | 0.208 | ns | stock OpenROAD flow, sky130hd |
| Routing violations | | 0 | | stock OpenROAD flow, sky130hd |
| Power from VCCD | tt_025C_1v80, clock only | 0.023 | uW | stock OpenROAD flow, sky130hd |
| Block area | | 1506.6 | um2 | stock OpenROAD flow, sky130hd |

The output noise is a .noise estimate of the macro at its operating point, since ngspice's devices are silent in a transient. The 0.1 to 10 Hz figure is about 0.008% of VREF, well below the spread between dies.

### Output impedance and sampled loads

VREF is the source of MF, a follower, with MS as its only sink. Its small-signal output impedance is 2.1 to 2.8 MOhm at 100 Hz, so with the 5 pF load the output settles with a time constant of about 12 us and has a pole near 13 kHz. MF sources microamps when VREF is pulled down, but MS sinks only I0, about 15 nA, when VREF is pushed up. A sampled load must therefore be discharged, never precharged above VREF, before it is connected. Charge sharing with a sampling capacitor C_S drops VREF by VREF C_S / (C_L + C_S) at once, 0.13 mV (0.1%) for C_S = 5 fF, and MF then restores it within a few time constants. For larger sampling capacitors, leave at least 100 us between samples, or buffer VREF.

## Spread between dies

VREF is the difference of two thresholds, so what moves it between dies is mostly the two nfet flavours' thresholds moving on their own. The corners move both together, which is why VREF stays within 128.6 to 135.4 mV over them. The kit's process statistics give each flavour an independent threshold sigma of 6 mV, which the installed models leave at zero. Every bench includes `benches/process.inc`, whose parameters dsvt and dlvt (in mV) set those two shifts, and the skew rows run wake and tc at every combination of plus and minus 13 mV at every corner.

| Corner | dsvt, dlvt (mV) | VREF (mV) | TC (ppm/C) | Wake time (us) | READY after settle (us) |
|---|---|---|---|---|---|
| typical | 0, 0 | 131.9 | 7.2 | 67.1 | 467.2 |
| typical | +13, -13 | 160.1 | 6.8 | 66.6 | 467.7 |
| typical | -13, +13 | 103.7 | 14.9 | 67.6 | 466.7 |
| slow_cold | +13, -13 | 156.9 | 27.1 | 89.4 | 444.9 |
| slow_cold | -13, +13 | 100.5 | 20.8 | 91.4 | 442.9 |
| fast_hot | +13, -13 | 163.6 | 17.1 | 58.4 | 476.0 |
| fast_hot | -13, +13 | 107.3 | 38.3 | 58.9 | 475.5 |

At typical VREF moves by 1.12 mV for each mV of the svt shift and by -1.05 mV for each mV of the lvt shift, while the TC stays between 6.8 and 38.3 ppm/C over every skew and corner, because these are offsets of the thresholds and not of their drift. With 6 mV of sigma on each flavour, VREF's sigma between dies is about 9.2 mV, or 7.0% of VREF. Mismatch within a die adds 1.06% (200 samples at typical), so the untrimmed spread of VREF between dies is about 7% sigma, and three sigma is about 21%, with up to 2.7% more where the corners' own shift adds to it. The macro still starts, settles within 93 us and times READY at least 441 us after VREF at every skew and corner. A one-time trim at 27 C, which is later work, is meant to remove this spread.

The mismatch figure of 30 samples a corner is the sign-off's. A run of 200 fixed-seed samples (seeds 1 to 200) at each corner, made with `make mismatch200` on the same circuit, gives the table below with the 95% band of each sample sigma, against the model's prediction from the kit's own mismatch form and VREF's sensitivities to each device.

| Corner | 200 samples | 95% band | Model |
|---|---|---|---|
| typical | 1.064% | 0.969 to 1.180% | 1.068%, inside |
| slow_cold | 1.022% | 0.931 to 1.133% | 1.034%, inside |
| fast_hot | 1.077% | 0.980 to 1.194% | 1.079%, inside |

## Layout

ref_current and ref_output are drawn by `layout/hopnap_core.py` from the kit's layers and are clean in Magic's full DRC and the kit's KLayout deck, and match their schematics in netgen LVS.

| Cell | Area | Size |
|---|---|---|
| ref_current | 6068.5 um2 | 230.8 x 26.3 um |
| ref_output | 2455.4 um2 | 205.2 x 12.0 um |
| ready_timer (VCCD domain, stock flow) | 1506.6 um2 | 38.8 x 38.8 um |

The K pair is one row of ten units with M1 on the centroid of M2's eight, and the three MR units are spread among the six MB units about one centre. The three mirror legs of ref_current share one centroid in one n-well. In ref_output the threshold row sits in one deep n-well tied to VREF, as one p-well pocket a unit, in the order D MF MD MS MF TF TS TS TF MF MS MD MF D, so that MD, MS and MF share one centroid and every unit sees the same distances to its pocket's edges. The pockets of MF and of the end dummies are tied to VREF, those of MD and MS to VSS, and n-well strips on VREF separate them. The four centre slots (TF beside MF on VREF, TS beside MS on VSS) are kept for the trim cells and hold dummies for now. MF's cascode MFK has a VSS pocket of its own at the row's end, so that its drain junction at VDDA sits on VSS and not on VREF. The PO mirror leg and its cascode sit beside the row in their own n-well. Every row ends in dummies. ref_power and ref_startup are not drawn yet and are simulated from their schematics with estimated wire loads.

## Plots

The plots are made by `doc/datasheet_plots.py` and `doc/layout_png.py` from the run named above, and are generated files.

![VREF against temperature](vref_temperature.png)

![VREF against supply at 27 C](vref_supply.png)

![PSRR against frequency](psrr.png)

![Wake transient, VREF and READY (dotted)](wake.png)

![VREF while VDD steps from 1.8 to 1.3 V and back with 10 us edges, READY high](supply_step.png)

![VREF under mismatch, 30 samples at each corner](mismatch.png)

![Drawn core, ref_current above and ref_output below](layout.png)
