# waktrim

waktrim is a 4-bit, 500 MS/s flash ADC hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for the receive path of a wireline serial link or a disk read channel. Full scale is 0.8 V differential peak-to-peak, so one LSB is 50 mV. Every trip point has two comparator slices (twins), and every slice carries a 16-code current-steering trim DAC that injects its current through the core's cascodes. After production trim a fuse pin per trip point keeps the twin that trimmed into range and powers the other down. The macro outputs a 15-bit thermometer word. A calibration block on the kit's standard cells (waktrim_ctrl) runs the trim search and holds the 135-bit trim register, and a real-number SystemVerilog model of the macro runs the same search over 500 mismatch instances for the linearity figures. The front end of each slice (the preamp-latch core, its trim DAC and its reference switches) is drawn in Magic, and every whole-ADC and slice figure below is simulated on its extracted netlist in all 30 slices.

## 1. Block diagram

The signal path of one trip point is shown below; the ladder, bias and clock root are shared by all 15.

```
                 VREFP ── ladder (16 x rppd, MIM per tap) ── VREFN
                              │ taps t1..t15
VINP, VINM ──┬── slice A[k]: ref switches, preamp_latch + trim_dac, L1, L2, DFF ──┐
             │                                                                   ├─ twin_mux ── DOUT[k]
             └── slice B[k]: the same, with its own trim code                    ┘     (SEL[k], PD)
CLK ── clock_buffer (root) ── spine ── clock_buffer in each slice (gated by EN)
IBIAS, VREFP, VREFN ── bias (PD) ── VBN, VBC, VBD, VBDC to every slice
waktrim_ctrl: D ── synchronisers ── search ── CAL, SEL, codes ── trim register ── SDO, SDI
```

The drawn front end is shown below (`make layout-png`, from the GDS that `make layout` writes). It is 66.4 um wide with its two reference-gate MIM capacitors and 224 um tall, stacked from the tails and clock logic at the bottom, through the input pairs, cascodes, equalisers, cross-coupled pair and loads, to the reference switches and the trim DAC at the top. The design note on the front-end layout gives the matching arrangement and the extraction.

<img src="doc/figures/front_end_layout.png" alt="front_end layout" width="110">

## 2. Pins

The macro's pins are listed below. Digital pins swing between VSS and DVDD.

| Pin | Direction | Function |
|---|---|---|
| VINP, VINM | in | differential input, 0.5 to 0.9 V each, common mode 0.70 V |
| VREFP, VREFN | in | ladder ends, 0.90 V and 0.50 V from the system |
| IBIAS | in | 50 uA sunk by the macro into one diode, pin at 0.65 V or less; open in power-down |
| CLK | in | sampling clock, rising edge samples, 50% duty |
| PD | in | high powers the whole macro down |
| CAL | in | high opens the series reference switches and shunts each pair's reference gate to its input; inputs must then be held at their common mode |
| SEL1 to SEL15 | in | low keeps twin A of trip point k running, high twin B |
| A{k}C0 to A{k}C3, B{k}C0 to B{k}C3 | in | trim code of each twin, C0 the LSB |
| D1 to D15 | out | thermometer word; D{k} is high when VINP - VINM is above (k - 8) x 50 mV |
| AVDD, DVDD, VSS | supply | 1.08 to 1.32 V analog and digital supplies, common ground |

The trim code sets the comparator threshold. Code 0 forces the decision low, and each step up moves the threshold down by one trim step, over about +-30 mV. The DAC unit is set by a replica of one core pair whose gates sit 1/8 of VREFP - VREFN apart, so the step follows the pairs' transconductance and stays between 3.2 and 4.8 mV over the whole supply and temperature range. The calibration search relies on this polarity. The ports of waktrim_ctrl, its timing and the fuse map are in the datasheet and the trim procedure.

## 3. Results

The figures come from one `.ci/run` in a clean clone with an empty HOME, on revision 08b05d5: `signoff run` on `signoff/waktrim.toml`, `signoff/front_end.toml` and `signoff/crossings.toml`. Every slice runs the extracted front end (Magic, capacitance only, in all 30 slices); the ladder, bias, clock buffers, latches, flip-flops and muxes are schematic, with their wire loads estimated as pi segments of the kit's cparasitic and Metal3 resistance. The margin and bias benches simulate their cells directly, so their rows are schematic figures. The model rows come from the real-number model, with parameters from block runs of the same sign-off run at tt, over three mismatch samples of 500 instances each. The logic rows come from Icarus and from the OpenROAD flow. The table gives the worst value at each corner (tt: 1.2 V, 27 C; ss_cold: 1.08 V, -20 C; ff_hot: 1.32 V, 85 C). Rows marked own are the project's rows beside the specification's.

| Row | View | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Ramp transition error, 128-cycle ramp, 500 MS/s, nominal devices, every slice at code 8 | extracted | 0.5 LSB max | 0.076 LSB | 0.086 LSB | 0.079 LSB | met |
| Codes seen in the 128-cycle ramp | extracted | 16 | 16 | 16 | 16 | met |
| Offset sigma before trim, 30 samples, trip 8 | extracted | 10 mV max | 1.94 mV | 1.94 mV | 2.25 mV | met |
| Offset sigma, trip 1 at 0.675 V and trip 15 at 0.725 V common mode (own) | extracted | 10 mV max | 2.78, 2.23 mV | 2.89, 2.14 mV | 3.24, 2.55 mV | met |
| Trim step by decision, 16 codes, trips 1, 8 and 15 | extracted | 3 to 5 mV | 3.45 to 3.68 mV | 3.45 to 3.68 mV | 3.21 to 3.80 mV | met, monotonic |
| Resolve time of a 5 mV input beyond the slice's threshold, after the opposite full scale | extracted | 2 ns max | 1.12 ns | 1.205 ns | 1.08 ns | met |
| DNL after trim within 0.25 LSB, share of 500 instances, least of 3 samples | model | 95% min | 100.0% | | | met |
| ENOB after trim of 3.7 bits or more at 100.2 MHz, share of instances | model | 95% min | 100.0% | | | met |
| Power, 15 slices running, 500 MS/s | extracted | 20 mW max at tt | 11.52 mW | 8.99 mW | 14.41 mW | met |
| Codes seen at 1 GS/s (stretch) | extracted | 16 | 16 | | | met |
| ENOB of 3.85 bits or more at 10.1 MHz, share of instances (stretch) | model | 95% min | 100.0% | | | met |
| Offset sigma after trim (stretch) | model | | 1.07 to 1.10 mV | | | printed |
| Model and transistors, largest difference of the 15 transitions | model, extracted | 0.1 LSB max | 0.025 LSB | | | met |
| Sequencer testbench failures | logic | 0 | 0 | | | met |
| Output bits unknown after reset | logic | 0 | 0 | | | met |
| Worst setup slack, slow and fast, 5% derate | flow | 0 ns min | 2.465 ns | | | met |
| Worst hold slack, slow and fast, 5% derate | flow | 0 ns min | 0.126 ns | | | met |
| Routing, DRC and antenna violations | flow | 0 | 0 | | | met |
| CAL search run by waktrim_ctrl on trip 1 through d_cosim: A code, flags, SEL, B code, shift and pin errors (own) | extracted, logic | 0, high, B, 1 to 15, 0, 0 | A 0 high, B 2, 0, 0 | A 0 high, B 2, 0, 0 | A 0 high, B 3, 0, 0 | met |
| Core swing at CK falling, 5 mV input (own) | extracted | 80 mV min | 416 mV | 361 mV | 399 mV | met |
| Wrong decisions, late full-scale steps and small inputs (own) | extracted | 0 | 0 | 3 | 0 | missed at ss_cold, open |
| Decision memory, trips 1, 8 and 15 (own) | extracted | 1 mV max | 2.50 mV | 2.19 mV | 2.19 mV | missed, open |
| Decision-dependent kick at the sampling instant (own) | extracted | 1 mV max | 1.79 mV | 2.48 mV | 1.99 mV | missed, open |
| CAL search codes of the four seeded twins (own) | extracted | 16, 1 to 15, 1 to 15, -1 | 16, 12, 4, -1 | 16, 12, 4, -1 | 16, 12, 4, -1 | met |
| Offset left after the CAL search, kept twins (own) | extracted | 4 mV max | 3.52 mV | 4.30 mV | 3.52 mV | missed at ss_cold, open |
| Ramp latency, core clock edge inside the macro to D (own) | extracted | 1.5 to 2.0 periods | 1.68 | 1.79 | 1.61 | met |
| Ramp output words that are not thermometer words (own) | extracted | 0 | 0 | 0 | 0 | met |
| Least Vds - Vdsat at the sampling instant, input at the trip point (own) | schematic | 30 mV min | 7.5 mV | -28.1 mV | 20.9 mV | missed, open |
| Least Vds - Vdsat at the sampling instant, full-scale inputs (own) | schematic | 30 mV min | -62.5 mV | -84.5 mV | -60.5 mV | missed, open |
| Current drawn by a cascode from the high output in regeneration (own) | schematic | 10 uA max | 6.5 uA | 5.8 uA | 8.3 uA | met |
| Worst series reference switch (own) | schematic | 1 kohm max | 262 ohm | 507 ohm | 181 ohm | met |
| IBIAS pin with 50 uA from a host PMOS mirror (own) | schematic | 0.65 V max | 0.387 V | 0.526 V | 0.310 V | met |
| IBIAS pin current in power-down (own) | schematic | 100 nA max | 0.4 nA | 0.004 nA | 18 nA | met |
| Core output change on a repeated bisection point (own) | extracted | 1 uV max | 0 uV | 0 uV | 0 uV | met |

The model's figures before trim are printed beside them: DNL within 0.25 LSB in 60.4 to 100.0% of the instances (worst 0.515 LSB, after trim 0.099 LSB), ENOB of 3.7 bits or more in 100.0% (least 3.755 bits, after trim 3.943 bits), offset sigma 2.50 to 5.04 mV (after trim 1.07 to 1.10 mV). At tt and 500 MS/s the power splits into 8.32 mW from AVDD, 2.99 mW from DVDD, 0.20 mW in the ladder and 0.02 mW at IBIAS. The ramp at tt is plotted below (extracted front end, sign-off run of ed9d4b3, drawn by `benches/plot_ramp.py`).

![Codes against differential input at tt](doc/figures/ramp_tt.png)

The range crossings that the three sign-off corners leave out are judged in `signoff/crossings.toml` (same run): ss_hot (slow, 1.08 V, 85 C, worst-case passives), ff_hot_low (fast, 1.08 V, 85 C) and ff_cold (fast, 1.32 V, -20 C). Its rows are the project's own, with the limits of the sign-off rows.

| Row | View | Limit | ss_hot | ff_hot_low | ff_cold | Status |
|---|---|---|---|---|---|---|
| Trim step by decision, trips 1, 8 and 15 | extracted | 3 to 5 mV | 3.80 to 4.27 mV | 4.03 to 4.73 mV | 3.21 to 3.45 mV | met, monotonic |
| Resolve time, 5 mV beyond the slice's threshold | extracted | 2 ns max | 1.28 ns | 1.14 ns | | met |
| Wrong decisions, late full-scale steps and small inputs | extracted | 0 | 4 | 2 | | missed, open |
| Core swing at CK falling | extracted | 80 mV min | 57.2 mV | 120.5 mV | | missed at ss_hot, open |
| Decision memory | extracted | 1 mV max | 5.94 mV | 1.88 mV | | missed, open |
| Decision-dependent kick | extracted | 1 mV max | no figure | no figure | | open: the bench's input check stops it |
| Offset left after the CAL search | extracted | 4 mV max | 1.95 mV | 5.08 mV | | missed at ff_hot_low, open |
| Least Vds - Vdsat, input at the trip point | schematic | 30 mV min | -83.8 mV | -96.3 mV | | missed, open |
| Least Vds - Vdsat, full-scale inputs | schematic | 30 mV min | -157.5 mV | -177.6 mV | | missed, open |
| Cascode draw in regeneration | schematic | 10 uA max | 11.2 uA | 14.3 uA | | missed, open |

The front end's own configuration gives the figures below, on the extracted front end alone with its first latch as load (same run). DRC runs the kit's KLayout deck on the GDS and LVS compares the extracted netlist with the schematic.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DRC violations | 0 | 0 | | | met |
| LVS | match | 69 devices and 20 ports match | | | met |
| Core resolve time, 5 mV beyond the front end's own threshold after the opposite full scale | 2 ns max | 1.12 ns | 1.205 ns | 1.08 ns | met |
| Area (with the two MIM capacitors) | | 14,889 um2, 66.4 x 224.1 um | | | |
| Extracted wiring capacitance | | 726 fF | | | |

The planted faults of the run are listed below, each with the row it must fail.

| Fault | Slip | Row it fails | Caught |
|---|---|---|---|
| dac_reference_short_finger | DAC reference diode with two of its four fingers | trim_step | yes: steps of 6.61 to 7.20 mV at tt and ss_cold and 6.61 to 7.08 mV at ff_hot against 5 mV |
| ladder_segment_long | one ladder segment 2.65 um long where the others are 1.65 um | dnl_yield (model) | yes: 72.8 to 78.8% of instances within 0.25 LSB |
| b_failure_side_from_a | twin A's failure side copied into twin B's flag | sequencer_bench (logic) | yes: 12 failures |
| reference_gates_crossed | reference gate wires crossed in the drawn front end | LVS (front_end configuration) | yes (front_end configuration of the same run, SIGNOFF PASS) |

Open items, each with its reason, are listed in `signoff/pending`: the two headroom rows (three recorded attempts each, and an analysis that shows the trip-point stack cannot close at 1.08 V and 85 C with the present front end), the late-step, decision-memory, kick and CAL-residual rows, and at the crossings the same rows and the cascode draw. The trim step meets 3 to 5 mV over the whole range but not the aim of 3.5 to 4.5 mV, because it still grows about 18% from 1.32 to 1.08 V at 85 C (design note on the bias cell). The whole `.ci/run` took 59 minutes and 394 CPU minutes on 8 cores (waktrim.toml 40 minutes for its rows and 7 for its faults, crossings.toml 12 minutes beside it), inside the budget of 100 and the 120 of CI but not the aim of 30 (bench record). A second run on revision 6fd02ad, whose trim bench runs its decks through the shared deck runner, gave the same figures in 63 minutes. An earlier revision took 47 minutes on one machine and 79 on another, so on the slower kind this run may take about 1.7 times as long, near 100 minutes. The 128-cycle ramps (34 to 37 minutes at 500 MS/s, 23 at 1 GS/s) set most of it.

## 4. Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 (with d_cosim), Magic 8.3, Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3.11 with numpy, scipy, matplotlib, pytest and the klayout module, and `signoff`, the sign-off tool the project needs. `signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

Two commands cover the set-up and the work:

| Command | What it does |
|---|---|
| `make ramp` | installs the Python packages, draws and extracts the front end, simulates the whole ADC over a 128-cycle ramp at the typical corner (at 500 MS/s, and at 1 GS/s for the stretch row) and writes `build/ramp_tt.png` (codes against input at 500 MS/s) |
| `make test` | installs the Python packages, runs the measurement tests (pytest), draws and extracts the front end, and runs `signoff run` on every configuration in `signoff/`: `waktrim.toml` first, then `front_end.toml` and `crossings.toml` beside it once it leaves cores idle |

`make layout` draws the front end (`build/layout/front_end.gds`) and writes its extracted netlist (`build/layout/front_end.spice`), which every bench simulates. `make offset`, `make trim`, `make resolve`, `make memory`, `make margin`, `make kick`, `make cal`, `make bias` and `make cal-logic` run one bench at one corner (`CORNER=ss_cold` picks another), and `make core-resolve` runs the front end's own resolve bench the same way. `make model` builds the model's Verilator testbench, `make logic` runs the sequencer testbench and the reset test in Icarus, and `make flow` takes waktrim_ctrl through the OpenROAD flow and times it at the slow and fast corners. The runs that continuous integration does not make are listed below, and their results are in the bench record (waktrim benches and CPU use).

| Command | What it does |
|---|---|
| `make offset-split` | offset sigma with mismatch on one device group at a time, in copies under `build/split/` |
| `make offset-300` | the offset bench with 300 mismatch samples at ff_hot |
| `make resolve-seeds` | the resolve bench at ff_hot over five mismatch samples |
| `make crossings` | margin, resolve and memory at the five range crossings of `benches/crossings.toml`, resolve and memory at tt with the common mode 25 mV off both ways, and trim at trip 15 at the hot crossings |
| `make fault-polarity` | the cal bench at tt on a copy whose layout has the trim DAC's output cascodes drawn onto the opposite core sides |
| `make cal-sine` | one slice in CAL with a 100.2 MHz full-scale sine against static inputs, at tt and ss_cold |
| `make model-figures` | the model's DNL, offset and ENOB-against-frequency curves of the datasheet, from the first mismatch sample of a sign-off run |

## 5. Files

The repository is laid out as follows.

| Path | Holds |
|---|---|
| `layout/` | the Magic script that draws the front end, its extraction script, the scripts that finish its GDS and netlist, and the layout picture's script |
| `spice/` | one subcircuit a file: the leaf cells and the levels above them (front_end, comparator, trip_point, waktrim); `waktrim.sp` is generated by `make_waktrim.py` |
| `benches/` | ngspice decks, their post scripts, shared fixtures, the model bench and its plots, the offset-split script, and the configurations of the runs outside CI |
| `rtl/` | waktrim_ctrl, the trim search and trim register |
| `model/` | the real-number model of the macro |
| `tb/` | the sequencer testbench, the reset test, the model's testbench and the d_cosim wrapper of waktrim_ctrl |
| `flow/` | the OpenROAD flow configuration, constraints and the script that runs it |
| `waktrim/` | the Python measurement package |
| `tests/` | pytest for the measurement code; `tests/cases/` own inputs, `tests/faults/` planted-fault patches |
| `signoff/` | `waktrim.toml`, `front_end.toml` and `crossings.toml`, the locked `waktrim.limits.toml` and `front_end.limits.toml`, and `pending` |
| `doc/` | datasheet, trim procedure, design review table, bench record, design notes with each failure, cause and fix, figures |
