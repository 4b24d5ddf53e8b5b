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
IBIAS ── bias (PD) ── VBN, VBC, VBD, VBDC to every slice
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

The trim code sets the comparator threshold. Code 0 forces the decision low, and each step up moves the threshold down by one trim step (about 4 mV, two units of 3 uA against the pair transconductance), over about +-30 mV. The calibration search relies on this polarity.

## 3. Results

All figures come from the schematic (no layout is extracted yet), simulated in ngspice with the kit's PSP models, estimated wire loads from the kit's cparasitic, and fixed-seed mismatch for the offset row. They are the figures of one `signoff run signoff/waktrim.toml` on revision 27f7b00, run by `.ci/run` in a clean clone; later revisions changed only documents. The table gives the worst value over the three corners (tt: 1.2 V, 27 C; ss_cold: 1.08 V, -20 C; ff_hot: 1.32 V, 85 C) unless a corner is named.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Ramp transition error, 128-cycle ramp, 500 MS/s | 0.5 LSB max | 0.078 LSB | 0.083 LSB | 0.130 LSB | met |
| Codes seen in the 128-cycle ramp | 16 | 16 | 16 | 16 | met |
| Offset sigma before trim, 30 samples, trip 8 | 10 mV max | 4.68 mV | 3.40 mV | 9.84 mV | met (ff_hot with little margin) |
| Trim step, 16 codes, trips 1, 8 and 15 | 3 to 5 mV | 3.85 to 4.67 mV | 3.56 to 4.41 mV | 4.27 to 4.72 mV | met, monotonic |
| Resolve time of a 5 mV input after the opposite full scale | 2 ns max | 1.13 ns | 1.21 ns | 1.09 ns | met |
| Power, 15 slices running, 500 MS/s | 20 mW max at tt | 10.50 mW | 8.17 mW | 13.27 mW | met |
| Codes seen at 1 GS/s (stretch) | 16 | 16 | | | met |
| Wrong decisions, late full-scale steps and small inputs (own) | 0 | 0 | 0 | 0 | met |
| Ramp output words that are not thermometer words (own) | 0 | 0 | 0 | 0 | met |
| Least Vds - Vdsat, core, cascode, latch, DAC output (own) | 30 mV min | -131 mV | -115 mV | -137 mV | missed, open |
| Worst series reference switch (own) | 1 kohm max | 269 ohm | 549 ohm | 186 ohm | met |
| Core output change on a repeated bisection point (own) | 1 uV max | 0.05 uV | 0.05 uV | 0.05 uV | met |
| DNL yield, ENOB yield, model agreement (model) | | | | | not built |
| Sequencer bench, reset test, slack, routing (logic) | | | | | not built |

At tt and 500 MS/s the power splits into 7.35 mW from AVDD, 2.91 mW from DVDD, 0.20 mW in the ladder and 0.04 mW at IBIAS. The ramp at tt is plotted below (schematic, same run).

![Codes against differential input at tt](doc/figures/ramp_tt.png)

Open items, each with its reason, are listed in `signoff/pending`: the headroom row, every row of the model and of the calibration logic, and the parts not built yet (model, calibration logic and its flow, front-end layout, the remaining planted faults, the CAL-mode and kick benches, the range crossings and the datasheet).

## 4. Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3.11 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off tool of this workplace. `signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

Two commands cover the set-up and the work:

| Command | What it does |
|---|---|
| `make ramp` | installs the Python packages, simulates the whole ADC over a 128-cycle ramp at the typical corner (at 500 MS/s, and at 1 GS/s for the stretch row) and writes `build/ramp_tt.png` (codes against input at 500 MS/s) |
| `make test` | installs the Python packages, runs the measurement tests (pytest) and `signoff run` on every configuration in `signoff/` |

`make offset`, `make trim`, `make resolve` and `make margin` run one bench at one corner (`CORNER=ss_cold` picks another).

## 5. Files

The repository is laid out as follows.

| Path | Holds |
|---|---|
| `spice/` | one subcircuit a file: the leaf cells and the levels above them (front_end, comparator, trip_point, waktrim); `waktrim.sp` is generated by `make_waktrim.py` |
| `benches/` | ngspice decks, their post scripts and shared fixtures |
| `waktrim/` | the Python measurement package |
| `tests/` | pytest for the measurement code; `tests/faults/` planted-fault patches |
| `signoff/` | `waktrim.toml`, the locked `waktrim.limits.toml` and `pending` |
| `doc/` | design review table, design notes with each failure, cause and fix, figures |
