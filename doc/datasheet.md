# hopnap datasheet

hopnap is a nanopower voltage reference for SKY130 (sky130A), built as an all-subthreshold threshold-difference reference. A self-biased loop makes a bias current I0 of about 16 nA, and an output branch turns it into VREF, the difference between the gate-source voltages of an nfet_01v8 (MS) and an nfet_01v8_lvt (MF) that carry the same current. VREF is about 141 mV, holds within 100 ppm/C over 0 to 70 C, and drives a 5 pF load. A one-time trim through TRIM[6:0] sets VREF on each die at 27 C. The macro runs from one 1.3 to 1.8 V rail, draws 91 nA awake and a few pA asleep, and sleeps while EN is low. A small ready timer in the chip's always-on digital domain asserts READY once VREF has settled.

## Block diagram

```
 VDD ──┬──────────────────────────────────────────────────────────┐
   ref_power ── VDDA (switched) ──┬─────────────┬────────────────┤
   EN ─► inverter ─► SLEEP, HOLD_N, HOLD ───────┼──► clamps in every block
                          ref_startup ──► ref_current ──► ref_output ──► VREF ──┬── 5 pF
                          (kick, sense,   (M1 M2 MR MB,    (MD MS MF,           │
                           VREF release)   pfet mirror)     trim banks)        VSS
   TRIM[6:0] ─► ref_trim (decoder on VDDA) ─► 22 lines ─────────┘
 VCCD: CLK32K, EN, RST_N, CYCLES[4:0] ──► ready_timer ──► READY
```

ref_current is Oguey's self-biased loop: a subthreshold nfet pair with K = 8, a long nfet in triode (MR) as the resistor, biased by a diode (MB) in moderate inversion, and a cascoded pfet mirror, so that I0 = 2 n m (beta_R^2 / beta_B)(Vt ln K)^2. ref_output mirrors I0 into MD, which sets the common gate VG of MS and MF. MF is a source follower onto VREF, and each of its units sits in a p-well pocket tied to VREF inside a deep n-well, so it has no body effect. MF and MS each hold a fixed part and a trim bank, and at the mid code their size ratio adds the PTAT term that cancels the drift of the threshold difference. ref_output also carries 10 pF of MIM capacitance on VREF, which keeps the follower bank's gate capacitance from coupling VG into VREF. ref_startup kicks the loop at wake, senses I0 and holds VREF at VSS until the loop has settled. ref_power makes SLEEP and the switched rail VDDA from EN, and ref_trim decodes TRIM.

## Pins

| Pin | Direction | Domain | Levels and use |
|---|---|---|---|
| VDD | supply | | 1.3 to 1.8 V |
| VSS | ground | | |
| EN | input | VDD | High (VDD) is awake, low (VSS) is asleep. EN also feeds the ready timer in VCCD, so the chip must level-shift it when VDD and VCCD differ. |
| VREF | output | VDD | About 141 mV while awake, VSS while asleep. Load it with 5 pF to VSS. |
| TRIM[6:0] | input | VDD | Static trim code from the chip's trim register. 64 is the mid code, the untrimmed VREF of the tables below. |
| CLK32K | input | VCCD | 32.768 kHz clock of the timer |
| RST_N | input | VCCD | Power-on reset of the timer, active low. Release it only once both VDD and VCCD are valid. |
| CYCLES[4:0] | input | VCCD | Clock periods from EN to READY, strapped to 17 (519 us) by default. Values below 2 act as 2. |
| READY | output | VCCD | High from CYCLES periods after EN rises until EN or RST_N falls |

## Operation

While EN is low the header between VDD and VDDA is off, and clamps hold every internal node at a rail: VDDA, VG, VREF, the nfet gates and the 22 trim lines at VSS, and the pfet gates at VDDA. The macro then draws only the leakage of its EN inverter and header from VDD. TRIM may stay at any code while the macro sleeps.

When EN rises, VDDA comes up and the start-up kick injects 50 to 300 nA into the loop until the sensing leg sees I0 flow. VREF is held low by its hold clamp for a further 20 us after the loop has settled, and then rises from below to its final value. MF charges the 5 pF load and the macro's own 10 pF on VREF, and the trim banks add some 5 pF of gate capacitance on VG, so the wake bench measures 160 to 307 us from EN's rise to VREF within 0.5% of its settled value, with an overshoot of at most 0.017%. Just before the release, 24 to 35 us after EN, VREF sits at 0.37 to 0.72 mV, and in the first 10 us after EN it stays under 1.2 mV at typical, 0.8 mV at slow_cold and 2.1 mV at fast_hot. VREF must therefore not be used before READY.

The timer clears while EN or RST_N is low, even between clock edges. Once both are high it synchronises EN in two flip-flops and counts CLK32K edges. READY rises no earlier than CYCLES periods after EN and at most one period later in simulation. A real synchroniser can take one more period where EN's edge meets the clock's. At the mid code, with the default of 17, READY comes 227 to 374 us after VREF has settled. The wake is slower towards code 127. At slow_cold, with codes of 116 and above, READY at the default count rose before VREF was within 0.5% on some mismatch samples.

On a supply ramp with EN tied to VDD, the macro starts by itself. VREF is within 0.5% of its final value 160 to 307 us after the end of a 1 us ramp, and at most 125 us after the end of a 1 ms ramp (slow_cold; at the other corners by the ramp's end).

While READY is high, a step of VDD from 1.8 V to 1.3 V in 10 us, and back after 200 us, moves VREF by at most 0.45 to 0.47% (0.62 to 0.67 mV) over the corners, and READY stays high (supply bench, plot below). The edges drive C dV/dt through the drain junctions of the pfet cascodes into the loop's gates, so I0 dips or rises for the length of the edge. VG follows, and the follower bank's gate capacitance to its VREF pocket carries part of VG's move into VREF, against the 15 pF there. VREF settles 0.09 mV lower at 1.3 V, which is the line sensitivity.

## Electrical characteristics

Every figure below comes from one whole run of `make signoff` on commit de2b4f2, which ran `signoff run` on `signoff/hopnap.toml`, and from `signoff run signoff/hopnap_core.toml` on the same circuit, at the corners typical (tt, 1.55 V, 27 C), slow_cold (ss, 1.3 V, 0 C, passives high) and fast_hot (ff, 1.8 V, 70 C, passives low), with TRIM at the mid code. The Source column says where each figure comes from. "Extracted core" means the whole macro with ref_current and ref_output simulated from their extracted layout (capacitance only) and ref_power, ref_startup and ref_trim from their schematics. Typical is the typical corner's figure, and Min and Max are the extremes over the three corners and any conditions named.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF | settled after EN, mid code | 138.3 | 140.9 | 143.5 | mV | extracted core |
| VREF temperature coefficient | box method, 0 to 70 C | 14.1 | 53.8 | 100.2 | ppm/C | extracted core |
| Line sensitivity | 1.3 to 1.8 V, 27 C | 0.129 | 0.129 | 0.139 | %/V | extracted core |
| PSRR | 100 Hz, 1.3 V and 1.8 V | 73.3 | 73.8 | 75.5 | dB | extracted core |
| PSRR | 1 kHz, 1.3 V and 1.8 V | 67.3 | 68.2 | 70.2 | dB | extracted core |
| PSRR | 10 kHz, 1.3 V and 1.8 V | 54.7 | 54.8 | 56.0 | dB | extracted core |
| VREF excursion on a VDD step | 1.8 to 1.3 V and back, 10 us edges | 0.449 | 0.463 | 0.467 | % | extracted core |
| VREF sigma over mean, before trim | mismatch, 30 samples a corner | 1.107 | 1.139 | 1.139 | % | extracted core |
| VREF sigma over mean, before trim | mismatch, 200 samples a corner | 1.077 | 1.104 | 1.104 | % | extracted core, `make mismatch200` |
| VREF sigma over mean, predicted | kit mismatch form, .sens sensitivities | 1.028 | 1.053 | 1.053 | % | model |
| Output impedance of VREF | 100 Hz, no load capacitor | 1.50 | 1.75 | 2.00 | MOhm | extracted core |
| Load capacitance on VREF | | | 5 | | pF | specification |
| Decoupling on VREF, inside the macro | MIM, cap corners | 8.7 | 9.9 | 11.1 | pF | kit model of the drawn capacitors |
| Awake supply current | typical, 1.8 V, 27 C | | 90.6 | | nA | extracted core |
| Sleep supply current | 0, 27 and 70 C | 0.005 | 0.006 | 0.013 | nA | extracted core |
| Wake time, EN to VREF within 0.5% | 5 pF | 160.2 | 223.2 | 307.3 | us | extracted core |
| VREF overshoot at wake | | 0 | 0 | 0.017 | % | extracted core |
| VREF in the first 10 us after EN | | 0.81 | 1.22 | 2.13 | mV | extracted core |
| VREF just before the hold's release | | 0.37 | 0.37 | 0.72 | mV | extracted core |
| Hold release after EN | | 24.5 | 25.3 | 35.3 | us | extracted core |
| READY after VREF within 0.5% | CYCLES = 17 | 227.1 | 311.1 | 374.2 | us | extracted core with the timer in d_cosim |
| READY after VREF within 0.5%, after a 5 us EN-low pulse | CYCLES = 17 | 235.3 | 316.1 | 378.6 | us | extracted core with the timer in d_cosim |
| Start-up, end of supply ramp to VREF within 0.5% | 1 us ramp | 160.0 | 222.8 | 307.3 | us | extracted core |
| Start-up, end of supply ramp to VREF within 0.5% | 1 ms ramp | 0 | 0 | 125.3 | us | extracted core |
| Start-up kick's off current into the loop | 70 C, share of I0 | 0.00071 | 0.00072 | 0.00081 | % | extracted core with a bench copy of ref_startup |
| VREF error from the kick's off current | 70 C | 0.0001 | 0.0001 | 0.0002 | mV | extracted core |
| I0 | through MD's cascoded leg | 13.3 | 16.0 | 20.4 | nA | model bench, extracted ref_current |
| I0 against Oguey's formula, worst error | 0, 27, 70 C, 1.3 and 1.8 V | 0.07 | 0.07 | 0.19 | % | model |
| Model VREF against the extracted core, worst error | 0, 27, 70 C, 1.3 and 1.8 V | 0.099 | 0.099 | 0.103 | mV | model |
| Model VREF against the extracted core at the skews, worst error | plus and minus 13 mV, opposite signs | 0.081 | 0.166 | 0.166 | mV | model |
| Model trim step against a transistor sweep of ref_output, worst error | codes 1 to 127, zero and both skews | 2.4 | 4.7 | 9.5 | % of the step | model |
| Output noise, 0.1 to 10 Hz | .noise estimate | 8.6 | 8.8 | 8.8 | uV rms | .noise estimate |
| Output noise, 10 Hz to 100 kHz | .noise estimate, 5 pF | 29.8 | 36.7 | 36.7 | uV rms | .noise estimate |

PSRR stays near 73 to 76 dB up to about 300 Hz, falls to about 55 dB at 10 kHz and rises again to about 60 dB at 1 MHz (plot below).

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

The output noise is a .noise estimate of the macro at its operating point, since ngspice's devices are silent in a transient. The 0.1 to 10 Hz figure is about 0.006% of VREF, well below the spread between dies.

### Output impedance and sampled loads

VREF is the source of MF, a follower, with MS and the sink bank as its only sink. Its small-signal output impedance is 1.5 to 2.0 MOhm at 100 Hz, so with the 5 pF load and the macro's own 10 pF the output settles with a time constant of about 25 us. MF sources microamps when VREF is pulled down, but the sink takes only about 16 nA when VREF is pushed up. A sampled load must therefore be discharged, never precharged above VREF, before it is connected. Charge sharing with a sampling capacitor C_S drops VREF by VREF C_S / (15 pF + C_S) at once, 0.05 mV (0.03%) for C_S = 5 fF, and MF then restores it within a few time constants. For larger sampling capacitors, leave at least 150 us between samples, or buffer VREF.

## Spread between dies

VREF is the difference of two thresholds, so what moves it between dies is mostly the two nfet flavours' thresholds moving on their own. The corners move both together, which is why VREF stays within 138.3 to 143.5 mV over them. The kit's process statistics give each flavour an independent threshold sigma of 6 mV, which the installed models leave at zero. Every bench includes `benches/process.inc`, whose parameters dsvt and dlvt (in mV) set those two shifts, and the skew rows run wake and tc at every combination of plus and minus 13 mV at every corner, with TRIM at the mid code.

| Corner | dsvt, dlvt (mV) | VREF (mV) | TC (ppm/C) | Wake time (us) | READY after settle (us) |
|---|---|---|---|---|---|
| typical | 0, 0 | 140.9 | 53.8 | 223.2 | 311.1 |
| typical | +13, -13 | 170.3 | 75.7 | 233.0 | 301.4 |
| typical | -13, +13 | 111.5 | 24.4 | 217.2 | 317.1 |
| slow_cold | +13, -13 | 167.6 | 104.0 | 322.5 | 211.8 |
| slow_cold | -13, +13 | 108.9 | 83.1 | 293.5 | 240.8 |
| fast_hot | +13, -13 | 172.9 | 49.1 | 165.7 | 368.7 |
| fast_hot | -13, +13 | 114.0 | 37.1 | 155.7 | 378.7 |

At typical the two skews move VREF by +29.4 and -29.5 mV, about 1.13 mV for each mV of the flavours' difference, while the TC stays within 24 to 104 ppm/C over every skew and corner, because these are offsets of the thresholds and not of their drift. With 6 mV of sigma on each flavour, VREF's sigma between dies is about 9.6 mV, or 6.8% of VREF, and mismatch within a die adds 1.1% (30 samples a corner), so the untrimmed spread is about 7% sigma and 21% at three sigma, with up to 2% more where the corners' own shift adds to it. At the mid code the macro still starts, settles within 335 us and times READY at least 200 us after VREF at every skew and corner. Once trimmed, the dice of the (-13, +13) skew sit near the top of the code range, where the wake is slower (see Operation). The trim below removes this spread at 27 C.

The mismatch figure of 30 samples a corner is the sign-off's. A run of 200 fixed-seed samples (seeds 1 to 200) at each corner, made with `make mismatch200` on the same circuit, gives the table below with the 95% band of each sample sigma, against the model's prediction from the kit's own mismatch form and VREF's sensitivities to each device.

| Corner | 200 samples | 95% band | Model |
|---|---|---|---|
| typical | 1.104% | 1.006 to 1.225% | 1.053%, inside |
| slow_cold | 1.077% | 0.981 to 1.195% | 1.028%, inside |
| fast_hot | 1.078% | 0.982 to 1.196% | 1.037%, inside |

## Trim

VREF's spread between dies is removed by a one-time trim at 27 C. TRIM[6:0] comes from the chip's trim register in the VDD domain and is static. ref_trim buffers TRIM[3:0] and decodes TRIM[6:4] into seven thermometer lines, each with its complement, on the switched rail VDDA, and SLEEP clamps every line to VSS while the macro sleeps. The lines switch two banks of identical units in ref_output:

- the follower bank, 127 nfet_01v8_lvt units (W = 1.2 um, L = 7 um) beside MF, in a p-well pocket on VREF, behind one nfet drain switch per group;
- the sink bank, 127 nfet_01v8 units (W = 0.45 um, L = 15 um) beside MS, in a p-well pocket on VSS, behind one nfet source switch per group.

TRIM[3:0] switch groups of 1, 2, 4 and 8 units and each thermometer line a cell of 16. At code c the follower bank has c units on and the sink bank 127 - c, so every code step adds one follower unit and takes away one sink unit. A follower unit raises VREF by n Vt ln(1 + 1/F), which shrinks as the follower grows, and a sink unit lowers it by n Vt ln(1 + 1/S), which grows as the sink shrinks, so their sum stays within 0.90 to 1.26 times the mean step over the whole range (typical, without mismatch). The mid code, 64, leaves both banks half on, and VREF there is the untrimmed value of the electrical table. The thermometer top bits keep every carry between TRIM[6:4] and the binary bits to a swap of 15 units for 16, so no code, and the mid code least of all, sits on a major carry.

| Figure | slow_cold | typical | fast_hot | Unit |
|---|---|---|---|---|
| Mid-code VREF, 27 C, 1.55 V | 136.8 to 138.9 | 139.9 to 141.8 | 142.4 to 144.3 | mV |
| Nominal step | 0.573 to 0.576 | 0.607 to 0.609 | 0.645 to 0.646 | mV |
| Nominal step against the mid code | 0.413 to 0.421 | 0.428 to 0.435 | 0.447 to 0.454 | % |
| VREF at code 0 against the mid code | -26.7 to -26.2 | -27.5 to -27.0 | -28.5 to -28.0 | % |
| VREF at code 127 against the mid code | 26.2 to 26.7 | 27.3 to 27.7 | 28.7 to 29.1 | % |
| Largest step against the nominal | 1.27 to 1.39 | 1.31 to 1.43 | 1.36 to 1.49 | |
| Smallest step against the nominal | 0.68 to 0.71 | 0.67 to 0.71 | 0.66 to 0.70 | |

The sweep is taken at 27 C and 1.55 V on two mismatch samples a corner (`trim_sweep` bench, the same `make signoff` run as the electrical table), and the nominal step is (VREF(127) - VREF(0)) / 127. The largest steps lie near the ends of the range and at the carries of the thermometer cells, where a cell of 16 units meets 15 units of the binary groups and their mismatch shows. The model predicts the step from its ln-ratio equation within 2.4 to 9.5% of a transistor sweep of ref_output (electrical table).

### Production procedure

The target is 140.92 mV for every die, and the nominal step used below is 0.606 mV.

1. Hold the die at 27 C with VDD at 1.55 V, whatever its process. Write 64 into the trim register's volatile override, raise EN, wait for READY and 1 ms more, and measure VREF with a meter of at least 10 GOhm input (or the chip's ADC through a buffer).
2. Compute the code as 64 - round((VREF - 140.92 mV) / 0.606 mV), clamped to 0 to 127, write it into the override, and wait 1 ms.
3. Measure VREF again, and step the code by one towards the target for as long as that lowers the error, waiting 1 ms after each write before measuring.
4. Burn the final code once into the chip's non-volatile store, power the macro up from it (EN low, then high, and wait for READY and 1 ms more), and measure VREF a last time to check it.

The search runs through the volatile override, so the one-time store is written once. The trim bench runs this procedure on each of 30 fixed-seed mismatch samples at each corner and at both skew cases, (dsvt, dlvt) = (+13, -13) and (-13, +13) mV, each die in one ngspice run so that it keeps its mismatch, with every measurement an operating point. It then reads the trimmed die from 0 to 70 C in steps of 5 C. The table gives, for each corner and skew case, the spread over the 30 dice.

| Corner | Skew (dsvt, dlvt, mV) | Error before trim (%) | Codes found | Trimmed error at 0 C (%) | at 27 C, worst (%) | at 70 C (%) | TC after trim (ppm/C) |
|---|---|---|---|---|---|---|---|
| slow_cold | +13, -13 | 15.5 to 20.8 | 10 to 23 | 1.64 to 2.13 | 0.252 | -3.31 to -2.62 | 665 to 734 |
| slow_cold | -13, +13 | -25.8 to -20.8 | 115 to 124 | -1.18 to -0.52 | 0.234 | 1.39 to 1.84 | 321 to 380 |
| typical | +13, -13 | 17.8 to 23.0 | 8 to 20 | 1.64 to 2.12 | 0.234 | -3.26 to -2.55 | 627 to 745 |
| typical | -13, +13 | -23.7 to -18.8 | 108 to 117 | -1.21 to -0.70 | 0.275 | 1.44 to 1.99 | 358 to 396 |
| fast_hot | +13, -13 | 19.8 to 24.9 | 6 to 17 | 1.50 to 2.12 | 0.257 | -3.54 to -2.60 | 607 to 764 |
| fast_hot | -13, +13 | -21.9 to -17.2 | 103 to 112 | -1.29 to -0.78 | 0.236 | 1.46 to 1.99 | 378 to 439 |

No die ran out of codes, and the search needed 3 to 9 measurements. At 27 C the trim meets 0.25% on 175 of the 180 dice. The remaining error is half a local step, which is 0.21 to 0.26% near the ends of the range, where the dice of the skew cases land.

The trim does not hold these dice over temperature. Each step moves VREF by an amount proportional to n Vt, a PTAT step, while the error it removes is an offset of the thresholds, which does not drift. A die trimmed by about 20% therefore gains some 20% of VREF's PTAT slope, and the dice of the skew cases drift by 1.4 to 3.5% over 0 to 70 C, with a TC after trim of 321 to 764 ppm/C. The project's own limits for them, 1% and 250 ppm/C, are not met and stand in `signoff/pending`, as does the nominal step of 0.35%, which at seven bits cannot span the range these dice need. A die with the spread of mismatch alone is trimmed by a few percent, and gains a few percent of that slope.

## Layout

ref_current and ref_output are drawn by `layout/hopnap_core.py` from the kit's layers and are clean in Magic's full DRC and the kit's KLayout deck, and match their schematics in netgen LVS. The layout script takes the trim banks (unit sizes, groups and line names) from `tools/trim_banks.py`, the same description that types them into the schematic.

| Cell | Area | Size |
|---|---|---|
| ref_current | 6068.5 um2 | 230.8 x 26.3 um |
| ref_output | 12751.0 um2 | 267.9 x 47.6 um |
| ready_timer (VCCD domain, stock flow) | 1506.6 um2 | 38.8 x 38.8 um |

The K pair is one row of ten units with M1 on the centroid of M2's eight, and the three MR units are spread among the six MB units about one centre. The three mirror legs of ref_current share one centroid in one n-well. In ref_output the fixed units of the threshold pair form one symmetric row, D MF MS MD MF MS MD, the trim banks, then MD MS MF MD MS MF D, one p-well pocket a unit in a deep n-well tied to VREF, with MF's pockets and the end dummies' on VREF and MD's and MS's on VSS. The two banks sit between the halves: the follower bank in one VREF pocket above the routing channel, 8 rows of 16 units, and the sink bank in one VSS pocket below it, 16 rows of 8 units, each row with a dummy at both ends. Each thermometer cell is a group of whole columns, placed from the centre outwards with T1 in the middle, and the binary groups sit in the central columns, each point-symmetric about the centre. The 22 switches sit on the banks' outer edges, and their lines leave on met2 to the cell's top and bottom edges without crossing VG, VREF or NF. Four MIM capacitors of 35 x 35 um lie over the banks, with their met3 plates on VSS under the plates on VREF. MF's cascode MFK has a VSS pocket of its own, so that its drain junction at VDDA sits on VSS and not on VREF. ref_power, ref_startup and ref_trim are not drawn yet and are simulated from their schematics with estimated wire loads.

## Plots

The plots are made by `doc/datasheet_plots.py` and `doc/layout_png.py` from the run named above, and are generated files.

![VREF against temperature](vref_temperature.png)

![VREF against supply at 27 C](vref_supply.png)

![PSRR against frequency](psrr.png)

![Wake transient, VREF and READY (dotted)](wake.png)

![VREF while VDD steps from 1.8 to 1.3 V and back with 10 us edges, READY high](supply_step.png)

![VREF under mismatch, 30 samples at each corner](mismatch.png)

![VREF against the TRIM code, 27 C and 1.55 V, mismatch sample 1 at each corner](trim_sweep.png)

![Trimmed error at 0 C and at 70 C of each die of the trim bench, both skew cases, three corners](trim_errors.png)

![Drawn core, ref_current above and ref_output below](layout.png)
