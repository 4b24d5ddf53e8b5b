# waktrim

waktrim is a 4-bit, 500 MS/s flash ADC hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for the receive path of a wireline serial link or a disk read channel. Full scale is 0.8 V differential peak-to-peak, so one LSB is 50 mV. Every trip point has two comparator slices (twins), and every slice carries a 16-code current-steering trim DAC that injects its current through the core's cascodes. After production trim a fuse pin per trip point keeps the twin that trimmed into range and powers the other down. The macro outputs a 15-bit thermometer word.

## 1. Block diagram

The signal path of one trip point is shown below; the ladder, bias and clock root are shared by all 15.

```
                 VREFP ── ladder (16 x rppd, MIM per tap) ── VREFN
                              │ taps t1..t15
VINP, VINM ──┬── slice A[k]: ref switches, preamp_latch + trim_dac, L1, L2, DFF ──┐
             │                                                                   ├─ twin_mux ── DOUT[k]
             └── slice B[k]: the same, with its own trim code                    ┘     (SEL[k], PD)
CLK ── clock_buffer (root) ── spine ── clock_buffer in each slice (gated by EN)
IBIAS, VREFP ── bias (PD) ── VBN, VBC, VBD, VBDC to every slice
```

## 2. Pins

The macro's pins are listed below. Digital pins swing between VSS and DVDD.

| Pin | Direction | Function |
|---|---|---|
| VINP, VINM | in | differential input, 0.5 to 0.9 V each, common mode 0.70 V |
| VREFP, VREFN | in | ladder ends, 0.90 V and 0.50 V from the system |
| IBIAS | in | 50 uA sunk by the macro |
| CLK | in | sampling clock, rising edge samples, 50% duty |
| PD | in | high powers the whole macro down |
| CAL | in | high opens the series reference switches and shunts each pair's reference gate to its input; inputs must then be held at their common mode |
| SEL1 to SEL15 | in | low keeps twin A of trip point k running, high twin B |
| A{k}C0 to A{k}C3, B{k}C0 to B{k}C3 | in | trim code of each twin, C0 the LSB |
| D1 to D15 | out | thermometer word; D{k} is high when VINP - VINM is above (k - 8) x 50 mV |
| AVDD, DVDD, VSS | supply | 1.08 to 1.32 V analog and digital supplies, common ground |

The trim code sets the comparator threshold. Code 0 forces the decision low, and each step up moves the threshold down by one trim step (3.8 to 4.7 mV over the corners, from a binary DAC of 2.55 uA units), over about +-30 mV. The calibration search relies on this polarity.

## 3. Results

All figures come from the schematic (no layout is drawn or extracted yet), simulated in ngspice with the kit's PSP models, wire loads estimated as pi segments of the kit's cparasitic and Metal3 resistance, and fixed-seed mismatch for the offset rows. They are the figures of one `signoff run signoff/waktrim.toml` on revision 925a75b, run by `.ci/run` in a clean clone with an empty HOME; later revisions changed only documents and the reasons written in `signoff/pending`. The table gives the worst value at each corner (tt: 1.2 V, 27 C; ss_cold: 1.08 V, -20 C; ff_hot: 1.32 V, 85 C). Rows marked own are the project's rows beside the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Ramp transition error, 128-cycle ramp, 500 MS/s | 0.5 LSB max | 0.111 LSB | 0.089 LSB | 0.110 LSB | met |
| Codes seen in the 128-cycle ramp | 16 | 16 | 16 | 16 | met on the schematic, extraction not done |
| Offset sigma before trim, 30 samples, trip 8 | 10 mV max | 2.58 mV | 2.55 mV | 3.06 mV | met |
| Offset sigma, trip 1 at 0.675 V and trip 15 at 0.725 V common mode (own) | 10 mV max | 2.09, 2.46 mV | 2.12, 2.42 mV | 2.55, 2.85 mV | met |
| Trim step by decision, 16 codes, trips 1, 8 and 15 | 3 to 5 mV | 4.15 to 4.38 mV | 3.80 to 4.15 mV | 4.50 to 4.74 mV | met, monotonic |
| Resolve time of a 5 mV input beyond the slice's threshold, after the opposite full scale | 2 ns max | 1.12 ns | 1.21 ns | 1.08 ns | met on the schematic, extraction not done |
| Power, 15 slices running, 500 MS/s | 20 mW max at tt | 10.87 mW | 8.47 mW | 13.62 mW | met |
| Codes seen at 1 GS/s (stretch) | 16 | 16 | | | met on the schematic, extraction not done |
| Core swing at CK falling, 5 mV input (own) | 80 mV min | 457 mV | 439 mV | 441 mV | met |
| Wrong decisions, late full-scale steps and small inputs (own) | 0 | 0 | 0 | 0 | met |
| Decision memory, trips 1, 8 and 15 (own) | 1 mV max | 2.50 mV | 4.06 mV | 2.19 mV | missed, open |
| Decision-dependent kick at the sampling instant (own) | 1 mV max | 1.29 mV | 1.69 mV | 1.23 mV | missed, open |
| CAL search codes of the four seeded twins (own) | 16, 1 to 15, 1 to 15, -1 | 16, 12, 5, -1 | 16, 12, 5, -1 | 16, 12, 5, -1 | met |
| Offset left after the CAL search, kept twins (own) | 4 mV max | 5.08 mV | 6.64 mV | 6.64 mV | missed, open |
| Ramp latency (own) | 1.5 to 2.0 periods | 1.68 | 1.77 | 1.61 | met |
| Ramp output words that are not thermometer words (own) | 0 | 0 | 0 | 0 | met |
| Least Vds - Vdsat at the sampling instant, signal path (own) | 30 mV min | -64.4 mV | -85.9 mV | -58.6 mV | missed, open |
| Current drawn by a cascode from the high output in regeneration (own) | 10 uA max | 6.3 uA | 5.7 uA | 7.8 uA | met |
| Worst series reference switch (own) | 1 kohm max | 262 ohm | 507 ohm | 181 ohm | met |
| Core output change on a repeated bisection point (own) | 1 uV max | 0 uV | 0 uV | 0 uV | met |
| DNL yield, ENOB yield, model agreement (model) | | | | | not built |
| Sequencer bench, reset test, slack, routing (logic) | | | | | not built |

At tt and 500 MS/s the power splits into 7.74 mW from AVDD, 2.89 mW from DVDD, 0.20 mW in the ladder and 0.04 mW at IBIAS. The mean offsets of the 30 samples are about -2.4 mV at trip 8, half a trim step because code 8 lies above the DAC's middle, and about -6 mV at trips 1 and 15, which the trim range of about +-30 mV absorbs. The ramp at tt is plotted below (schematic, same run, drawn by `benches/plot_ramp.py`).

![Codes against differential input at tt](doc/figures/ramp_tt.png)

Open items, each with its reason, are listed in `signoff/pending`: the headroom, decision-memory, kick and CAL-residual rows, every row of the model and of the calibration logic, and the parts not built or run yet (model, calibration logic and its flow, front-end layout, the remaining planted faults, the range crossings and the datasheet). The whole sign-off run takes about 85 minutes on 8 cores, over the aim of 30 minutes, because each 128-cycle ramp takes about an hour of CPU (bench record in `doc/benches.rst`).

## 4. Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3.11 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off tool of this workplace. `signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

Two commands cover the set-up and the work:

| Command | What it does |
|---|---|
| `make ramp` | installs the Python packages, simulates the whole ADC over a 128-cycle ramp at the typical corner (at 500 MS/s, and at 1 GS/s for the stretch row) and writes `build/ramp_tt.png` (codes against input at 500 MS/s) |
| `make test` | installs the Python packages, runs the measurement tests (pytest) and `signoff run` on every configuration in `signoff/` |

`make offset`, `make trim`, `make resolve`, `make memory`, `make margin`, `make kick` and `make cal` run one bench at one corner (`CORNER=ss_cold` picks another), and `make core-resolve` runs the front end's own resolve bench the same way. The runs that continuous integration does not make are listed below, and their results are in the benches record (`doc/benches.rst`).

| Command | What it does |
|---|---|
| `make offset-split` | offset sigma with mismatch on one device group at a time, in copies under `build/split/` |
| `make offset-300` | the offset bench with 300 mismatch samples at ff_hot |
| `make resolve-seeds` | the resolve bench at ff_hot over five mismatch samples |
| `make crossings` | margin, resolve and memory at the range crossings of `benches/crossings.toml`, common mode 25 mV off both ways |
| `make fault-polarity` | the cal bench at tt on a copy with the trim DAC's polarity reversed |

## 5. Files

The repository is laid out as follows.

| Path | Holds |
|---|---|
| `spice/` | one subcircuit a file: the leaf cells and the levels above them (front_end, comparator, trip_point, waktrim); `waktrim.sp` is generated by `make_waktrim.py` |
| `benches/` | ngspice decks, their post scripts, shared fixtures, the offset-split script and the range-crossing configuration |
| `waktrim/` | the Python measurement package |
| `tests/` | pytest for the measurement code; `tests/faults/` planted-fault patches |
| `signoff/` | `waktrim.toml` and `front_end.toml`, the locked `waktrim.limits.toml` and `front_end.limits.toml`, and `pending` |
| `doc/` | design review table, design notes with each failure, cause and fix, figures |
