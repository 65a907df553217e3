# hopnap

hopnap is a nanopower voltage-reference hard macro for SKY130 (sky130A). It is an all-subthreshold threshold-difference reference: a self-biased loop makes a bias current I0 of about 16 nA, and an output branch turns it into VREF, the difference between the gate-source voltages of an nfet_01v8 (MS) and an nfet_01v8_lvt (MF) that carry the same current. The threshold row sits in one deep n-well tied to VREF, with every MF unit in a p-well pocket on VREF, so MF has no body effect. VREF is about 141 mV at the mid trim code and drives a 5 pF load. A one-time trim at 27 C, TRIM[6:0], adds follower units beside MF and takes sink units from beside MS to set VREF on each die. The macro runs from one 1.3 to 1.8 V rail over 0 to 70 C, draws about 91 nA awake and a few pA asleep, and sleeps while EN is low. The datasheet is `doc/datasheet.md`, with the trim's production procedure. A small ready timer in SystemVerilog, placed in the chip's always-on digital domain, tells the system when VREF is good.

```
 VDD ──┬──────────────────────────────────────────────────────────┐
   ref_power ── VDDA (switched) ──┬─────────────┬────────────────┤
   EN ─► inverter ─► SLEEP, HOLD_N, HOLD ───────┼──► clamps in every block
                          ref_startup ──► ref_current ──► ref_output ──► VREF ──┬── 5 pF
                          (kick, sense,   (M1 M2 MR MB,    (MD MS MF,           │
                           VREF release)   pfet mirror)     trim banks)        VSS
   TRIM[6:0] ─► ref_trim (decoder on VDDA) ─► 22 lines ─────────┘
 VCCD: CLK32K, EN, RST_N, CYCLES[4:0] ──► ready_timer (RTL) ──► READY
```

## Results

The core, ref_current and ref_output, is drawn by `layout/hopnap_core.py` and is clean in Magic's and the kit's KLayout DRC and in netgen LVS (`signoff run signoff/hopnap_core.toml`, SIGNOFF PASS). In ref_output the fixed units of the threshold pair are interleaved one unit a p-well pocket in a deep n-well tied to VREF, and the two trim banks and 10 pF of MIM capacitance on VREF sit between the halves.

| Cell | Area | Size |
|---|---|---|
| ref_current | 6068.5 um2 | 230.8 x 26.3 um |
| ref_output | 12751.0 um2 | 267.9 x 47.6 um |

![Drawn core: ref_current above, ref_output below](doc/layout.png)

The table below is `build/signoff/hopnap/spec/table.md` from the CI run (`.ci/run` in a fresh clone) on commit e90573e, the circuit that CI signs off. The datasheet's figures come from `make signoff` on commit de2b4f2, the same circuit, whose table differs from this one only in the least trimmed error at 27 C (0.00025949%), where the trim bench has since started from the shared operating point. Every figure of the macro is simulated with ref_current and ref_output extracted from their layout (capacitance only, from `signoff extract`) and with ref_power, ref_startup and ref_trim from their hand-written schematics, at the corners typical (tt, 1.55 V, 27 C), slow_cold (ss, 1.3 V, 0 C) and fast_hot (ff, 1.8 V, 70 C), with TRIM at the mid code except on the trim rows. The sign-off command marks such a row "met on the schematic", because three of the five blocks are not drawn. The model's row compares the model with the extracted core, and the timer's rows come from its Icarus benches and the stock OpenROAD flow. The rows after the stretch rows are the project's own. The skew rows repeat wake and tc at every combination of plus and minus 13 mV on the kit's independent threshold shifts of the two nfet flavours (dsvt and dlvt), which the corners leave at zero. The trim rows run the production procedure at 27 C and 1.55 V on 30 fixed-seed mismatch samples of each skew case, (dsvt, dlvt) = (+13, -13) and (-13, +13) mV, at each corner, and sweep every code on two samples a corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF settled after enable, typical corner | at least 0.1, at most 0.4 | 0.14092 | V | typical | 0.14092 | 0.14092 | met on the schematic |
| VREF settled after enable, every corner | at least 0.08, at most 0.45 | 0.13832 | V | slow_cold | 0.13832 | 0.14345 | met on the schematic |
| TC by box method, 0 to 70 C, extracted | at most 250 | 100.21 | ppm/C | slow_cold | 14.109 | 100.21 | met on the schematic |
| Line sensitivity, 1.3 to 1.8 V at 27 C, extracted | at most 1.5 | 0.13905 | %/V | slow_cold temp=27 | 0.12858 | 0.13905 | met on the schematic |
| PSRR at 100 Hz, at 1.3 V and 1.8 V, extracted | at least 40 | 73.331 | dB | slow_cold vdd=1.3 | 73.331 | 75.478 | met on the schematic |
| VREF sigma over mean before trim, under mismatch | at most 0.02 | 0.011393 |  | typical, sigma/mean of 30 samples | 0.011071 | 0.011393 | met on the schematic |
| Awake supply current, typical, 1.8 V, 27 C, transistors | at most 200 | 90.626 | nA | typical temp=27 vdd=1.8 | 90.626 | 90.626 | met on the schematic |
| Sleep supply current, every corner and at 70 C, transistors | at most 10 | 0.012999 | nA | fast_hot temp=70 | 0.0052071 | 0.012999 | met on the schematic |
| Enable to VREF within 0.5% of its settled value, 5 pF load, transistors | at most 500 | 307.26 | us | slow_cold | 160.17 | 307.26 | met on the schematic |
| READY at its default count rises after VREF is within 0.5% | at least 0 | 227.06 | us | slow_cold | 227.06 | 374.15 | met on the schematic |
| Supply ramp of 1 us and 1 ms, end of ramp to VREF within 0.5%, transistors | at most 500 | 307.29 | us | slow_cold t_ramp=1e-06 | 0 | 307.29 | met on the schematic |
| Model against transistors, VREF at 0, 27 and 70 C, worst error | at most 1 | 0.10279 | mV | slow_cold | 0.099221 | 0.10279 | met |
| Ready timer, self-checking bench against its model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Ready timer, reset test in Icarus, unknown outputs | at most 0 | 0 |  | typical | 0 | 0 | met |
| Ready timer, worst setup slack at slow and fast corners, 5% derate | at least 0 | 995.04 | ns | typical | 995.04 | 995.04 | met |
| Ready timer, worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.2079 | ns | typical | 0.2079 | 0.2079 | met |
| Ready timer, routing violations after the stock flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Stretch: PSRR at 100 Hz, at 1.3 V and 1.8 V | at least 55 | 73.331 | dB | slow_cold vdd=1.3 | 73.331 | 75.478 | met on the schematic (stretch) |
| Stretch: line sensitivity, 1.3 to 1.8 V at 27 C | at most 0.5 | 0.13905 | %/V | slow_cold temp=27 | 0.12858 | 0.13905 | met on the schematic (stretch) |
| Overshoot of VREF above its settled value at wake | at most 0.5 | 0.016556 | % | slow_cold | 0 | 0.016556 | met on the schematic |
| PSRR at 1 kHz, at 1.3 V and 1.8 V | at least 60 | 67.263 | dB | slow_cold vdd=1.3 | 67.263 | 70.21 | met on the schematic |
| READY after VREF is within 0.5%, after a 5 us EN-low pulse | at least 0 | 235.32 | us | slow_cold | 235.32 | 378.65 | met on the schematic |
| VREF after a supply ramp, within the VREF window of every corner | at least 0.08, at most 0.45 | 0.13832 | V | slow_cold t_ramp=1e-06 | 0.13832 | 0.14345 | met on the schematic |
| VREF excursion while VDD steps from 1.8 to 1.3 V and back in 10 us | at most 0.5 | 0.46657 | % | fast_hot | 0.44925 | 0.46657 | met on the schematic |
| READY stays high while VDD steps from 1.8 to 1.3 V and back | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| Off current of the start-up kick into the running loop, share of I0, 70 C | at most 0.1 | 0.00080983 | % | slow_cold temp=70 | 0.00071078 | 0.00080983 | met on the schematic |
| VREF settled after enable, at die-to-die threshold skews of 13 mV | at least 0.08, at most 0.45 | 0.10893 | V | slow_cold dlvt=13 dsvt=-13 | 0.10893 | 0.1729 | met on the schematic |
| Enable to VREF within 0.5%, at die-to-die threshold skews of 13 mV | at most 500 | 334.02 | us | slow_cold dlvt=13 dsvt=13 | 145.91 | 334.02 | met on the schematic |
| READY after VREF is within 0.5%, at die-to-die threshold skews of 13 mV | at least 0 | 200.3 | us | slow_cold dlvt=13 dsvt=13 | 200.3 | 388.41 | met on the schematic |
| TC by box method, 0 to 70 C, at die-to-die threshold skews of 13 mV | at most 250 | 133.54 | ppm/C | slow_cold dlvt=13 dsvt=13 | 20.57 | 133.54 | met on the schematic |
| Worst VSD minus 4 Vt of the pfet mirror units, 1.3 V | at least 0 | 111.56 | mV | slow_cold temp=0 | 111.56 | 194 | met on the schematic |
| Worst VDS minus 4 Vt of the pfet and nfet cascodes, 1.3 V | at least 0 | 162.59 | mV | fast_hot temp=70 | 162.59 | 207.2 | met on the schematic |
| Worst VDS minus 4 Vt of the nfet sinks (M2, MS, MF and the bias sink), 1.3 V | at least 0 | 19.069 | mV | slow_cold temp=70 | 19.069 | 49.302 | met on the schematic |
| Output impedance of VREF at 100 Hz, without the load capacitor | at most 5000 | 2002.3 | kOhm | slow_cold | 1503 | 2002.3 | met on the schematic |
| Trimmed VREF against the target at 27 C, worst die | at most 0.25 | 0.27527 | % | typical skew=-13 temp=27 vdd=1.55 sample 13 | 0.00025898 | 0.27527 | missed on the schematic |
| Trimmed VREF against the target over 0 to 70 C, worst die | at most 1 | 3.5363 | % | fast_hot skew=13 temp=27 vdd=1.55 sample 5 | 1.3936 | 3.5363 | missed on the schematic |
| TC after trim by box method, 0 to 70 C, worst die | at most 250 | 764.19 | ppm/C | fast_hot skew=13 temp=27 vdd=1.55 sample 5 | 321 | 764.19 | missed on the schematic |
| Dice that the search leaves at an end code more than half a step from the target | at most 0 | 0 |  | typical skew=-13 temp=27 vdd=1.55 sample 1 | 0 | 0 | met on the schematic |
| Largest code step of a sweep of every code, against the nominal step | at most 1.5 | 1.4873 |  | fast_hot temp=27 vdd=1.55 sample 2 | 1.2663 | 1.4873 | met on the schematic |
| Smallest code step of the sweep, against the nominal step | at least 0 | 0.66335 |  | fast_hot temp=27 vdd=1.55 sample 1 | 0.66335 | 0.70692 | met on the schematic |
| VREF at code 0 against the mid code | at most -22 | -26.2 | % | slow_cold temp=27 vdd=1.55 sample 1 | -28.475 | -26.2 | met on the schematic |
| VREF at code 127 against the mid code | at least 22 | 26.227 | % | slow_cold temp=27 vdd=1.55 sample 1 | 26.227 | 29.128 | met on the schematic |
| Nominal step, (VREF(127) - VREF(0)) / 127, against the mid code | at most 0.35 | 0.45357 | % | fast_hot temp=27 vdd=1.55 sample 2 | 0.41281 | 0.45357 | missed on the schematic |

The two rows on the drawn blocks alone come from `signoff run signoff/hopnap_core.toml`, on the extracted cells:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| I0 of ref_current alone, read through a bench mirror leg | at least 10, at most 25 | 13.688 | nA | slow_cold | 13.688 | 21.013 | met |
| VREF of ref_output alone, biased from a bench I0 of 15 nA | at least 0.08, at most 0.45 | 0.13896 | V | slow_cold | 0.13896 | 0.1407 | met |

Every row of the specification is met. Four of the project's own trim rows are missed and stand in `signoff/pending` with their best figures, so `signoff run signoff/hopnap.toml` ends SIGNOFF OPEN:

- the trimmed error over 0 to 70 C (1.4 to 3.5% against 1%) and the TC after trim (321 to 764 ppm/C against 250) of the dice of the skew cases, because each trim step is PTAT while the error it removes is a threshold offset;
- the trimmed error at 27 C, 0.275% at worst against 0.25% on 5 of the 180 dice, which is half a local step near the ends of the range;
- the nominal step, 0.41 to 0.45% against 0.35%, because seven bits must span the -26 to +26% that the skew cases need.

`doc/failures.md` records what was tried for each. `doc/crossings.md` holds the short benches at the crossings of supply, temperature and process, which `make crossings` runs outside CI (50 runs on this circuit, no row missed, worst sink margin 17.6 mV and worst TC 112 ppm/C), and `make mismatch200` runs the 200-sample mismatch check of the model, also outside CI (figures in the datasheet).

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDD | supply | | 1.3 to 1.8 V |
| VSS | ground | | |
| EN | input | VDD | High is awake, low is asleep |
| VREF | output | VDD | Reference voltage, 0 V while asleep, drives up to 5 pF |
| TRIM[6:0] | input | VDD | Static trim code from the chip's trim register, 64 at the mid code |
| CLK32K | input | VCCD | 32.768 kHz clock of the timer |
| RST_N | input | VCCD | Power-on reset, low until VCCD and VDD are valid |
| CYCLES[4:0] | input | VCCD | Periods from EN to READY, strapped to 17 by default |
| READY | output | VCCD | High from CYCLES periods after EN rises until EN falls |

RST_N must be released only once both VDD and VCCD are valid.

## Commands

```
make            # builds the timer for d_cosim and runs the wake bench at typical
make layout     # types the trim banks into spice/ref_output.spice, then draws build/gds/ref_current.gds and build/gds/ref_output.gds
make test       # the project's tests, then signoff run on each configuration in signoff/
make crossings  # the short benches at the crossings, written to doc/crossings.md
make mismatch200 MISMATCH_CORNER=typical  # 200 fixed-seed mismatch samples against the model
make flow       # the ready timer through the stock OpenROAD flow (flow/run.sh)
```

The datasheet is `doc/datasheet.md`. Its plots are redrawn from the run folders of the last `signoff run signoff/hopnap.toml` by `python3 doc/datasheet_plots.py` (matplotlib) and `$PYTHON_EXE doc/layout_png.py`.

`make` draws the core and prints VREF (vref_v), the settle time after EN (t_settle_us) and READY's margin over it (ready_margin_us). CI runs it first on its clean checkout. `make test` is the test command that CI (`.ci/run`) calls. It runs the netlist rule check (`tools/netlist_rules.py`) and the pytest tests, draws the core, and then runs `signoff run` whole on both configurations: every bench at every corner on the extracted core, the fixed-seed mismatch run, the model, the timer's testbench and reset test in Icarus, the timer's flow, DRC, LVS and extraction of the drawn cells, and the planted faults.

## Tools

- `signoff`, the sign-off command installed on the machine, is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. `signoff/hopnap_core.toml` ends SIGNOFF PASS, and `signoff/hopnap.toml` ends SIGNOFF OPEN, with the four trim rows of `signoff/pending` missed and nothing else.
- ngspice 45 with XSPICE and d_cosim, including its Icarus bridge (`ivlng`).
- Icarus Verilog 13 (`iverilog`, `vvp`).
- OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys (with its built-in `read_slang`), for the timer's flow on sky130hd.
- The sky130A PDK under `$PDK_ROOT`.
- KLayout's Python module (`klayout.db`, under `$PYTHON_EXE`), which draws the core, and Magic and netgen, which the sign-off command runs for DRC, LVS and extraction.
- Python 3.11 with pytest and NumPy, GNU make and patch, which `.ci/run` installs from the package registries. The datasheet plots also need matplotlib, which CI does not run.

## Layout of the tree

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, hand-written except the trim banks of `ref_output.spice`, which `tools/trim_banks.py` types out, and `hopnap.spice`, which only connects them |
| `rtl/` | `ready_timer.sv` |
| `tb/` | the timer's self-checking testbench, its reset test and the script that runs both |
| `flow/` | the timer's flow script, its configuration and SDC |
| `model/` | `hopnap_model.py`, the model of errors and noise |
| `benches/` | plain ngspice decks, one a bench, with `process.inc`, which every deck includes for the die-to-die threshold shifts dsvt and dlvt (mV, 0 by default), `trim_mid.inc`, which ties TRIM to the mid code in every bench but the trim benches, and `live_op.inc`, which starts an operating point from the running loop |
| `layout/` | `hopnap_core.py`, which draws ref_current and ref_output |
| `signoff/` | the macro's configuration with the locked limits, the drawn core's configuration, and the pending list |
| `tools/`, `tests/` | the trim banks' description, the netlist rule check, the crossings runner, the 200-sample mismatch band, their tests and test inputs, and the planted faults |
| `doc/` | the datasheet with its plots and their scripts, the design review table, the notes on design failures and the crossings |
