# hopnap datasheet

hopnap is a nanopower voltage reference for SKY130 (sky130A), built as an all-subthreshold threshold-difference reference. A self-biased loop makes a bias current I0 of about 15 nA, and an output branch turns it into VREF, the difference between the gate-source voltages of an nfet_01v8 (MS) and an nfet_01v8_lvt (MF) that carry the same current. VREF is about 132 mV, holds within 31 ppm/C over 0 to 70 C, and drives a 5 pF load. The macro runs from one 1.3 to 1.8 V rail, draws 83 nA awake and a few pA asleep, and sleeps while EN is low. A small ready timer in the chip's always-on digital domain asserts READY once VREF has settled.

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

ref_current is Oguey's self-biased loop: a subthreshold nfet pair with K = 8, a long nfet in triode (MR) as the resistor, biased by a diode (MB) in moderate inversion, and a cascoded pfet mirror, so that I0 = 2 n m (beta_R^2 / beta_B)(Vt ln K)^2. ref_output mirrors I0 into MD, which sets the common gate VG of MS and MF. MF is a source follower onto VREF and sits in an isolated p-well tied to VREF, so it has no body effect. The size ratio of MF to MS (2 in W/L) adds the PTAT term that cancels the drift of the threshold difference. ref_startup kicks the loop at wake, senses I0 and holds VREF at VSS until the loop has settled. ref_power makes SLEEP and the switched rail VDDA from EN.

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

When EN rises, VDDA comes up and the start-up kick injects 50 to 300 nA into the loop until the sensing leg sees I0 flow. VREF is held at VSS by its hold clamp for a further 20 us after the loop has settled, and then rises from below to its final value with a time constant of C_L n Vt / I0. The wake bench measures 58 to 90 us from EN's rise to VREF within 0.5% of its settled value, with an overshoot of at most 0.015%. At EN's rising edge VREF couples up by 20 to 34 mV for a few hundred nanoseconds, before the hold clamp takes it back under 0.2 mV within 2 us (wake bench of the run below), so VREF must not be used before READY.

The timer clears while EN or RST_N is low, even between clock edges. Once both are high it synchronises EN in two flip-flops and counts CLK32K edges. READY rises no earlier than CYCLES periods after EN and at most one period later in simulation. A real synchroniser can take one more period where EN's edge meets the clock's. With the default of 17, READY comes 444 to 476 us after VREF has settled.

On a supply ramp with EN tied to VDD, the macro starts by itself. VREF is within 0.5% of its final value 58 to 91 us after the end of a 1 us ramp, and by the end of a 1 ms ramp.

## Electrical characteristics

Every figure below comes from one whole run of `make signoff` on this tree on 2026-12-25, which ran `signoff run` on `signoff/hopnap.toml` and `signoff/hopnap_core.toml` (both SIGNOFF PASS), at the corners typical (tt, 1.55 V, 27 C), slow_cold (ss, 1.3 V, 0 C, passives high) and fast_hot (ff, 1.8 V, 70 C, passives low). The Source column says where each figure comes from. "Extracted core" means the whole macro with ref_current and ref_output simulated from their extracted layout (capacitance only) and ref_power and ref_startup from their schematics. Typical is the typical corner's figure, and Min and Max are the extremes over the three corners and any conditions named.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF | settled after EN | 128.5 | 131.8 | 135.2 | mV | extracted core |
| VREF temperature coefficient | box method, 0 to 70 C | 10.2 | 10.2 | 30.8 | ppm/C | extracted core |
| Line sensitivity | 1.3 to 1.8 V, 27 C | 0.113 | 0.120 | 0.137 | %/V | extracted core |
| PSRR | 100 Hz, 1.3 V and 1.8 V | 71.2 | 72.4 | 73.9 | dB | extracted core |
| VREF sigma over mean, before trim | mismatch, 30 samples a corner | 0.91 | 0.93 | 0.94 | % | extracted core |
| VREF sigma over mean, predicted | kit matching constants | 0.83 | 0.83 | 0.84 | % | model |
| Output impedance of VREF | 100 Hz, no load capacitor | 2.26 | 2.60 | 2.93 | MOhm | extracted core |
| Load capacitance on VREF | | | 5 | | pF | specification |
| Awake supply current | typical, 1.8 V, 27 C | | 82.7 | | nA | extracted core |
| Sleep supply current | 0, 27 and 70 C | 0.005 | 0.006 | 0.013 | nA | extracted core |
| Wake time, EN to VREF within 0.5% | 5 pF | 57.9 | 66.6 | 90.4 | us | extracted core |
| VREF overshoot at wake | | 0 | 0.011 | 0.015 | % | extracted core |
| READY after VREF within 0.5% | CYCLES = 17 | 443.9 | 467.7 | 476.5 | us | extracted core with the timer in d_cosim |
| READY after VREF within 0.5%, after a 5 us EN-low pulse | CYCLES = 17 | 448.4 | 469.2 | 477.0 | us | extracted core with the timer in d_cosim |
| Start-up, end of supply ramp to VREF within 0.5% | 1 us ramp | 58.2 | 67.1 | 90.7 | us | extracted core |
| Start-up, end of supply ramp to VREF within 0.5% | 1 ms ramp | 0 | 0 | 0 | us | extracted core |
| I0 | through MD's cascoded leg | 12.5 | 15.1 | 19.4 | nA | model bench, extracted ref_current |
| I0 against Oguey's formula, worst error | 0, 27, 70 C, 1.3 and 1.8 V | | 0.07 | 0.22 | % | model |
| Model VREF against the extracted core, worst error | 0, 27, 70 C, 1.3 and 1.8 V | 0.066 | 0.074 | 0.087 | mV | model |
| Output noise, 0.1 to 10 Hz | .noise estimate | 9.6 | 9.9 | 10.3 | uV rms | .noise estimate |
| Output noise, 10 Hz to 100 kHz | .noise estimate, 5 pF | 41.5 | 46.1 | 52.2 | uV rms | .noise estimate |

PSRR stays near 72 dB up to about 100 Hz, then falls by about 20 dB a decade to about 35 dB above 10 kHz (plot below).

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

VREF is the source of MF, a follower, with MS as its only sink. Its small-signal output impedance is 2.3 to 2.9 MOhm at 100 Hz, so with the 5 pF load the output settles with a time constant of about 13 us and has a pole near 12 kHz. MF sources microamps when VREF is pulled down, but MS sinks only I0, about 15 nA, when VREF is pushed up. A sampled load must therefore be discharged, never precharged above VREF, before it is connected. Charge sharing with a sampling capacitor C_S drops VREF by VREF C_S / (C_L + C_S) at once, 0.13 mV (0.1%) for C_S = 5 fF, and MF then restores it within a few time constants. For larger sampling capacitors, leave at least 100 us between samples, or buffer VREF.

## Layout

ref_current and ref_output are drawn by `layout/hopnap_core.py` from the kit's layers and are clean in Magic's full DRC and the kit's KLayout deck, and match their schematics in netgen LVS.

| Cell | Area | Size |
|---|---|---|
| ref_current | 6068.5 um2 | 230.8 x 26.3 um |
| ref_output | 2158.2 um2 | 180.4 x 12.0 um |
| ready_timer (VCCD domain, stock flow) | 1506.6 um2 | 38.8 x 38.8 um |

The K pair is one row of ten units with M1 on the centroid of M2's eight, and the three MR units are spread among the six MB units about one centre. The three mirror legs of ref_current share one centroid in one n-well. In ref_output MF's four lvt units sit in the middle of the threshold row, inside their isolated p-well with MF's cascode, and the MS and MD units are mirrored on both sides, so that MD, MS and MF share one centroid. Every row ends in dummies. ref_power and ref_startup are not drawn yet and are simulated from their schematics with estimated wire loads.

## Plots

The plots are made by `doc/datasheet_plots.py` and `doc/layout_png.py` from the run named above, and are generated files.

![VREF against temperature](vref_temperature.png)

![VREF against supply at 27 C](vref_supply.png)

![PSRR against frequency](psrr.png)

![Wake transient, VREF and READY (dotted)](wake.png)

![VREF under mismatch, 30 samples at each corner](mismatch.png)

![Drawn core, ref_current above and ref_output below](layout.png)
