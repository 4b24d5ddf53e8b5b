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

The figures come from one `.ci/run` in a clean clone with an empty HOME, on revision 46f8752: `signoff run signoff/waktrim.toml` and `signoff run signoff/front_end.toml`. Every slice runs the extracted front end (Magic, capacitance only, in all 30 slices); the ladder, bias, clock buffers, latches, flip-flops and muxes are schematic, with their wire loads estimated as pi segments of the kit's cparasitic and Metal3 resistance. The margin bench (headroom, cascode draw, reference switch) simulates preamp_latch and trim_dac directly, so its rows are schematic figures. The model rows come from the real-number model, with parameters from block runs of the same sign-off run at tt, over three mismatch samples of 500 instances each. The logic rows come from Icarus and from the OpenROAD flow. The table gives the worst value at each corner (tt: 1.2 V, 27 C; ss_cold: 1.08 V, -20 C; ff_hot: 1.32 V, 85 C). Rows marked own are the project's rows beside the specification's.

| Row | View | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Ramp transition error, 128-cycle ramp, 500 MS/s | extracted | 0.5 LSB max | 0.091 LSB | 0.086 LSB | 0.128 LSB | met |
| Codes seen in the 128-cycle ramp | extracted | 16 | 16 | 16 | 16 | met |
| Offset sigma before trim, 30 samples, trip 8 | extracted | 10 mV max | 2.38 mV | 2.27 mV | 2.67 mV | met |
| Offset sigma, trip 1 at 0.675 V and trip 15 at 0.725 V common mode (own) | extracted | 10 mV max | 2.61, 2.25 mV | 2.27, 2.11 mV | 2.60, 2.51 mV | met |
| Trim step by decision, 16 codes, trips 1, 8 and 15 | extracted | 3 to 5 mV | 4.03 to 4.27 mV | 3.80 to 4.03 mV | 4.50 to 4.62 mV | met, monotonic |
| Resolve time of a 5 mV input beyond the slice's threshold, after the opposite full scale | extracted | 2 ns max | 1.12 ns | 1.20 ns | 1.08 ns | met |
| DNL after trim within 0.25 LSB, share of 500 instances, least of 3 samples | model | 95% min | 100.0% | | | met |
| ENOB after trim of 3.7 bits or more at 100.2 MHz, share of instances | model | 95% min | 100.0% | | | met |
| Power, 15 slices running, 500 MS/s | extracted | 20 mW max at tt | 11.39 mW | 8.91 mW | 14.25 mW | met |
| Codes seen at 1 GS/s (stretch) | extracted | 16 | 16 | | | met |
| ENOB of 3.85 bits or more at 10.1 MHz, share of instances (stretch) | model | 95% min | 100.0% | | | met |
| Offset sigma after trim (stretch) | model | | 1.22 to 1.26 mV | | | printed |
| Model and transistors, largest difference of the 15 transitions | model, extracted | 0.1 LSB max | 0.032 LSB | | | met |
| Sequencer testbench failures | logic | 0 | 0 | | | met |
| Output bits unknown after reset | logic | 0 | 0 | | | met |
| Worst setup slack, slow and fast, 5% derate | flow | 0 ns min | 2.465 ns | | | met |
| Worst hold slack, slow and fast, 5% derate | flow | 0 ns min | 0.126 ns | | | met |
| Routing, DRC and antenna violations | flow | 0 | 0 | | | met |
| CAL search run by waktrim_ctrl on trip 1 through d_cosim: A code, flags, SEL, B code, shift and pin errors (own) | extracted, logic | 0, high, B, 1 to 15, 0, 0 | A 0 high, B 3, 0, 0 | A 0 high, B 3, 0, 0 | A 0 high, B 4, 0, 0 | met |
| Core swing at CK falling, 5 mV input (own) | extracted | 80 mV min | 418 mV | 365 mV | 400 mV | met |
| Wrong decisions, late full-scale steps and small inputs (own) | extracted | 0 | 0 | 3 | 0 | missed at ss_cold, open |
| Decision memory, trips 1, 8 and 15 (own) | extracted | 1 mV max | 2.50 mV | 2.50 mV | 2.19 mV | missed, open |
| Decision-dependent kick at the sampling instant (own) | extracted | 1 mV max | 1.76 mV | 2.62 mV | 1.94 mV | missed, open |
| CAL search codes of the four seeded twins (own) | extracted | 16, 1 to 15, 1 to 15, -1 | 16, 12, 4, -1 | 16, 12, 4, -1 | 16, 11, 4, -1 | met |
| Offset left after the CAL search, kept twins (own) | extracted | 4 mV max | 5.08 mV | 3.52 mV | 1.95 mV | missed at tt, open |
| Ramp latency (own) | extracted | 1.5 to 2.0 periods | 1.68 | 1.79 | 1.61 | met |
| Ramp output words that are not thermometer words (own) | extracted | 0 | 0 | 0 | 0 | met |
| Least Vds - Vdsat at the sampling instant, signal path (own) | schematic | 30 mV min | -64.9 mV | -86.0 mV | -59.5 mV | missed, open |
| Current drawn by a cascode from the high output in regeneration (own) | schematic | 10 uA max | 6.2 uA | 5.6 uA | 7.7 uA | met |
| Worst series reference switch (own) | schematic | 1 kohm max | 262 ohm | 507 ohm | 181 ohm | met |
| Core output change on a repeated bisection point (own) | extracted | 1 uV max | 0 uV | 0 uV | 0 uV | met |

The model's figures before trim are printed beside them: DNL within 0.25 LSB in 99.6 to 100.0% of the instances (worst 0.317 LSB, after trim 0.111 LSB), ENOB of 3.7 bits or more in 100.0% (least 3.903 bits, after trim 3.939 bits), offset sigma 1.75 to 2.52 mV (after trim 1.22 to 1.26 mV). At tt and 500 MS/s the power splits into 8.17 mW from AVDD, 2.99 mW from DVDD, 0.20 mW in the ladder and 0.04 mW at IBIAS. The ramp at tt is plotted below (extracted front end, sign-off run of ed9d4b3, drawn by `benches/plot_ramp.py`).

![Codes against differential input at tt](doc/figures/ramp_tt.png)

The front end's own configuration gives the figures below, on the extracted front end alone with its first latch as load (same run). DRC runs the kit's KLayout deck on the GDS and LVS compares the extracted netlist with the schematic.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DRC violations | 0 | 0 | | | met |
| LVS | match | 69 devices and 20 ports match | | | met |
| Core resolve time, 5 mV beyond the front end's own threshold after the opposite full scale | 2 ns max | 1.12 ns | 1.21 ns | 1.08 ns | met |
| Area (with the two MIM capacitors) | | 14,889 um2, 66.4 x 224.1 um | | | |
| Extracted wiring capacitance | | 726 fF | | | |

The planted faults of the run are listed below, each with the row it must fail.

| Fault | Slip | Row it fails | Caught |
|---|---|---|---|
| dac_reference_short_finger | DAC reference diode with three of its four fingers | trim_step | yes: steps of 5.32 to 5.67 mV at tt, 4.97 to 5.32 mV at ss_cold and 5.91 to 6.14 mV at ff_hot against 5 mV |
| ladder_segment_long | one ladder segment 2.65 um long where the others are 1.65 um | dnl_yield (model) | yes: 69.2 to 73.8% of instances within 0.25 LSB |
| b_failure_side_from_a | twin A's failure side copied into twin B's flag | sequencer_bench (logic) | yes: 12 failures |
| reference_gates_crossed | reference gate wires crossed in the drawn front end | LVS (front_end configuration) | yes (front_end configuration of the same run, SIGNOFF PASS) |

Open items, each with its reason, are listed in `signoff/pending`: the headroom, late-step, decision-memory, kick and CAL-residual rows, and the misses at the range crossings (headroom, cascode draw, late step, core swing, decision memory and trim step at low supply and 85 C), which were run once outside CI. The spec check of the run took 66 minutes on 8 cores and the fault check 12 more, and the whole `.ci/run` took 79 minutes and 589 CPU minutes, so it misses the aim of 30 minutes and the budget of 60 (bench record, and the design note on the continuous-integration time for how it came down from 144). The 128-cycle ramps (62, 57 and 62 minutes at 500 MS/s, 34 at 1 GS/s) set most of it and miss the 45 minutes allowed a run, and the model bench (23 CPU minutes nominal, 9 a sample) and the cal_logic bench (12 to 13 a corner) miss their own budgets.

## 4. Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 (with d_cosim), Magic 8.3, Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3.11 with numpy, scipy, matplotlib, pytest and the klayout module, and `signoff`, the sign-off tool of this workplace. `signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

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
