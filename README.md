# Mysplin

Mysplin is a 7-bit piecewise-linear SAR ADC macro for SKY130 microcontrollers that record ECG and other biosignals. It converts a differential input of ±0.8 V at 62.5 kS/s from a 1 MHz clock, and three 6-bit breakpoint pins place its resolution where the signal needs it: a segment of 8 units resolves 6.25 mV steps, while linear mode (breakpoints 16, 32 and 48) has 12.5 mV steps. The code is a 2-bit segment and a 5-bit fine word. The analog core shares its 1.8 V supply with the processor's logic.

Two thermometer-coded capacitor DACs of 64 units, each followed by a unity-gain reference buffer, set the low and high ends of the selected segment (the VREFL and VREFH buses). A binary fine CDAC then searches within the segment. Inputs below the first breakpoint or above the last use the bench references themselves, so neither buffer works near a rail.

```
VINP/VINN -- 100 ohm --> driver (ota + gainnet, gain -1) --> finedac P/N --> comparator --> controller
                                                      ^ VREFH bus   ^ VREFL bus                    |
VREFP/VREFN/VCM --> thermdac H --> refbuf H ----------+             |                              |
                    thermdac L --> refbuf L ------------------------+                              |
bias --> currents to ota, refbuf H/L, comparator                                                   |
controller --> sky130_fd_sc_hd drivers --> every switch <-------------------------------------------+
```

## Results

Every figure below comes from the whole `signoff run` of CI (`.ci/run` in a fresh clone of commit 481e31e, 2026-12-23, and again of commit 7a2bd73, which gave every figure the same; the commits after 481e31e change only documents, `signoff/pending`, one row's description and the layout scripts' shared helpers, which write the same GDS). Worst means the worst value over the corners tt, ss_cold and ff_hot, and over 20 fixed-seed mismatch samples where a row has them. Three cells are drawn, and every bench that holds them simulates their extracted layouts with wire capacitance: the ota core (`layout/ota.tcl`, 105.40 um by 110.56 um, 11674 um^2), the thermometer DAC (`layout/thermdac.tcl`, 155.60 um by 162.20 um, 25238 um^2, placed twice) and the reference buffer (`layout/refbuf.tcl`, 130.47 um by 204.03 um, 26620 um^2, placed twice). The bias, gain network, fine arrays and comparator are simulated from their schematic netlists, with estimated loads on the wires between blocks. Note that signoff prints "met on the schematic" for every row of `signoff/mysplin.toml`, because some of its blocks are schematics, so the View column says which netlists a row used. The model rows come from the same CI run, and the model's parameters from its block runs of the same netlists at each corner.

| Figure | Worst | Limit | Bench | Corners | View |
|---|---|---|---|---|---|
| Code error, record of 8 conversions across every segment with a map change | 0 LSB | ±1 LSB | record | tt | drawn cells extracted |
| Code error, three DC inputs in linear mode | 0 LSB | ±1 LSB | dc_linear | all | drawn cells extracted |
| Code error, three DC inputs in map 16/24/32 | 0 LSB | ±1 LSB | dc_pwl | all | drawn cells extracted |
| Code error, maps 8/48/56 and 8/16/56 (40-unit steps of DAC L) | 0 LSB | ±1 LSB | convert | all | drawn cells extracted |
| Offset at x after trim | -0.53 mV | ±1.5 mV | offset | all, 20 samples | extracted ota |
| Offset at x at trim code 32 (printed) | -8.4 to 9.1 mV | none | offset | all, 20 samples | extracted ota |
| Offset sigma at x at trim code 32 | 4.18 mV | 12 mV | offset | all, 20 samples | extracted ota |
| Trim step at x | 0.88 to 1.01 mV | 1.6 mV | offset | all, 20 samples | extracted ota |
| Offset at x = ±0.7 V with the code trimmed at x = 0 | 0.95 mV | ±1.5 mV | offset | all, 20 samples | extracted ota |
| Offset at x = 0 held at 1.62 V and 1.98 V (open) | 1.96 mV | ±1.5 mV | offset | all, 20 samples | extracted ota |
| Code shift under 61 to 83 mVpp supply ripple with 1 ns edges, trim code 8 | 0 LSB | ±1 LSB | ripple | all | drawn cells extracted |
| Rippled supply range | 1.625 V to 1.969 V | 1.62 V to 1.98 V | ripple | all | drawn cells extracted |
| Bias current, slow ramp over fast ramp, and each over the live operating point | 1.00 | 0.9 to 1.1 | startup | all | drawn cells extracted |
| Clocks from conversion start to VALID | 15 | 16 | startup | all | drawn cells extracted |
| Total power, references and the routed controller included | 218 uW | 350 uW | power | tt | drawn cells extracted |
| Driver differential phase margin | 68.9 deg | 60 deg | ota_loop | all | extracted ota |
| Driver common-mode phase margin | 63.4 deg | 55 deg | ota_loop | all | extracted ota |
| Driver settling to 1 mV of a 1.6 V step | 651 ns | 1000 ns | ota_step | all | extracted ota |
| Driver PSRR at 100 kHz | 65.3 dB | 50 dB | ota_psrr | all, 20 samples | extracted ota |
| Driver PSRR at 1 MHz (stretch, unmet) | 46.8 dB | 50 dB | ota_psrr | all, 20 samples | extracted ota |
| Ota open-loop DC gain, alone (`signoff/ota.toml`) | 75.8 dB | 70 dB | ota_open | all | extracted ota |
| Reference buffer phase margin with the P array and the DAC guard | 69.5 deg | 60 deg | refbuf_loop | all | extracted buffer and DAC |
| Reference buffer open-loop gain | 77.3 dB | 66 dB | refbuf_loop | all | extracted buffer and DAC |
| Reference buffer phase margin, alone into 2 pF (`signoff/refbuf.toml`) | 64.7 deg | 60 deg | refbuf_cell | all | extracted buffer |
| Buffer L minus H offset, sigma at 0.6 V, 0.9 V and 1.2 V, and at 1.62 V and 1.98 V | 0.567 mV | 0.8 mV | refbuf_offset | all, 20 samples | extracted buffer |
| Bus settling to 0.5 mV before each strobe, 40-unit steps included (open) | 1265 ns | 400 ns | convert | all | drawn cells extracted |
| Bus error at each strobe | 0.18 mV | ±0.5 mV | convert | all | drawn cells extracted |
| Buffer L settling after 40-unit steps of DAC L (open) | 1116 ns | 400 ns | refbuf_step | all | extracted buffer and DAC |
| Thermometer DAC top-plate parasitic share, buffer input included | 0.204 % | 0.25 % | thermdac_levels | all | extracted buffer and DAC |
| Thermometer DAC level error at codes 8, 32 and 56 | 0.049 unit | 0.1 unit | thermdac_levels | all | extracted buffer and DAC |
| Thermometer DAC alone, top parasitic and level error (`signoff/thermdac.toml`) | 0.037 %, 0.011 unit | 0.25 %, 0.1 unit | thermdac_cell | all | extracted DAC |
| Model DNL, linear-mode ramp of about 100 hits a code | -0.08 to 0.09 LSB | ±0.5 LSB | model | all | model |
| Model INL against the transfer function, same ramp | -0.135 LSB | ±0.75 LSB | model | all | model |
| Model SNDR, sine filling segment 1 of map 24/32/40 (stretch) | 31.67 dB | 29 dB | model | all | model |
| Model code minus transistor code, three inputs of map 8/28/56 | 0 | ±1 code | model | all | model, drawn cells extracted |
| Noise at x, estimate from `.noise` of the driver and the preamp (printed) | 0.46 to 0.59 mV rms | none | model | all | extracted ota, schematic preamp |
| Logic bench failures, 10032 checks of codes, maps, resets and release latency | 0 | 0 | logic | none | RTL and ideal model |
| Outputs unknown after reset | 0 | 0 | logic | none | RTL |
| Routing and antenna violations of the controller | 0 | 0 | flow | none | routed netlist |
| Controller setup and hold slack, slow and fast Liberty, 5 % derate | 296.7 ns, 0.099 ns | 0 | flow | slow, fast | routed netlist |
| Flip-flops that RST_N reaches directly (printed) | 2 | none | flow | none | routed netlist |
| Controller power at tt, input activity 0.1 (printed) | 11.3 uW | none | flow | tt | routed netlist |

The co-simulated controller draws no current, so the power bench adds the routed controller's 11.3 uW from the flow bench, which fails if its own figure grows past that by 10 %. The ota's open-loop gain is 75.8 dB alone, and 67.1 dB at ff_hot with the gain network as its load (extracted first layout, a run recorded in `doc/design_notes.md`). The loop and settling rows include that load. Each drawn cell's own configuration prints SIGNOFF PASS, with zero DRC errors and an LVS match. The rows that are still open stand in `signoff/pending` with their reasons.

## Quick start

On a fresh machine with the tools below, run one demonstration conversion in each end segment at the typical corner (about five minutes):

```
make demo
```

Run the tests and the whole sign-off, which is what CI runs:

```
make check
```

`.ci/run` installs the Python packages of `requirements.txt` and any missing Debian tool, then calls `make check`.

Other targets run outside CI and write their results under `build/`:

| Target | What it does |
|---|---|
| `make layout` | Draws the ota core, the thermometer DAC and the reference buffer from `layout/ota.tcl`, `layout/thermdac.tcl` and `layout/refbuf.tcl` into `build/layout/` (part of `make all`), and prints their centroid and mirror checks and the extracted device counts of the DAC and the buffer |
| `make layout-png` | Renews `doc/ota_layout.png`, `doc/thermdac_layout.png` and `doc/refbuf_layout.png` from those layouts |
| `make redraw-check` | Compares each hand-drawn leaf schematic but the reference buffer, whose sizes have changed since, in netgen with the netlist of the generated schematic it replaced (`tests/cases/<cell>_generated.spice`) |
| `make crossings` | Runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (`signoff/crossings/mysplin.toml`) |

## Real-number model

`rtl/mysplin_model.sv` replaces the analog core behind the switch controls of `mysplin_ctrl`, and `rtl/mysplin_rnm.sv` joins the two behind the converter's own pins, with VINP and VINN as real ports in volts. The model samples x = VINP - VINN as the array tops open, computes both tops from charge on every falling CLK edge, and sets CMP high when TOPN - TOPP reaches the comparator's offset. Compile it with the controller and your bench:

```
iverilog -g2012 -o build/rnm.vvp rtl/mysplin_rnm.sv rtl/mysplin_model.sv rtl/mysplin_ctrl.sv BENCH.sv
vvp -n build/rnm.vvp +model_params=FILE +model_seed=1
```

Without `+model_params` the model is ideal and gives the transfer function exactly, with no noise. A parameter file holds one name and value a line in volts, and `#` starts a comment. An unknown name, a line that is not a name and a value, or a file that cannot be opened stops the simulation. Noise is drawn from `+model_seed` (1 by default), so a run repeats.

| Parameter | Ideal | Meaning |
|---|---|---|
| vrefp, vrefn, vcm | 1.3, 0.5, 0.9 | Bench references |
| drv_gain, drv_offset | 1, 0 | Driver: VON - VOP = drv_gain x + drv_offset |
| drv_noise | 0 | Driver noise at x, rms, drawn once a sample |
| therm_low_gain, therm_high_gain | 1 | Level gain of DAC L and DAC H about VCM (top parasitic) |
| therm_low_offset, therm_high_offset | 0 | Level error of each DAC at its reset code |
| refbuf_level_low, _mid, _high | 0.6, 0.9, 1.2 | Buffer input levels of the offsets below |
| refbuf_l_offset_low, _mid, _high | 0 | Buffer L output minus input at those levels, a parabola between them |
| refbuf_h_offset_low, _mid, _high | 0 | The same for buffer H |
| fine_share_4 to fine_share_0, fine_share_term | 1/2 to 1/32, 1/32 | Step of TOPP - TOPN over the step of a P bit's bottom plate |
| neg_share | 1/2 | Step of TOPN - TOPP over the step of the N array's sampled bottom plate |
| cmp_cm_low, _mid, _high | 0.7, 0.9, 1.1 | Comparator common modes of the offsets below |
| cmp_offset_low, _mid, _high | 0 | TOPN - TOPP at which the comparator trips, trim code 32 |
| cmp_trim_step | 0 | Change of that offset per trim code |
| cmp_noise | 0 | Comparator noise at its input, rms, drawn at every strobe |

The `model` bench (`benches/model.py`) measures every parameter at its corner from block runs in its own folder, then runs the model in Icarus with `benches/model_bench.sv` and converts three of the same inputs on transistors:

| Block run | Deck | Method |
|---|---|---|
| Driver | `benches/model_driver.sp` | DC sweep of x from -0.7 V to 0.7 V with the fine arrays in track as load, a line fit. `.noise` of VON - VOP integrated from 1 Hz to 1 GHz |
| Thermometer DACs and buffers | `benches/model_refs.sp` | Transient of both DACs with their buffers at codes 32, 8 and 56. Gain from codes 8 and 56, buffer offset as bus minus top at each code |
| Fine arrays | `benches/model_fine.sp` | Transient with the comparator's inputs and the wire loads on the tops: each bit in turn and the N array's input stepped by 0.1 V near VCM, and the low rail under the terminating unit alone |
| Comparator | `benches/model_comparator.sp` | DC sweeps of the input with the latch in reset, preamp outputs equal at the trip point: at common modes 0.7 V, 0.9 V and 1.1 V, and at trim codes 16 and 48. `.noise` of the preamp output over its gain |

The noise figures are estimates from `.noise`, printed at x as `noise_driver_x_mv`, `noise_comparator_x_mv` and their root sum of squares `noise_x_mv`. The records are a ramp in linear mode from -0.81 V to 0.81 V in steps of 0.125 mV (about 100 hits a code), and a coherent sine of 2048 samples and 67 cycles that fills segment 1 of map 24/32/40 to within a quarter of its LSB. DNL and INL are in LSB of each code's segment, and INL is taken against the transfer function itself, with no gain or offset removed, because the breakpoints are absolute levels. The transistor conversions use map 8/28/56 with x = -703.1 mV (segment 0), -596.9 mV (3.1 mV above the join at B1) and 696.9 mV (segment 3), and `code_diff` is the model's code minus the transistor code for each. Each transistor conversion is one single-threaded ngspice run in its own folder (`convert_1` to `convert_3`); the three start together before the block runs, so the bench uses up to four cores for about a minute and a half. The bench prints its CPU time, all runs added, as `cpu_s`.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. It runs every bench at every corner and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with XSPICE d_cosim | Every bench, with the controller co-simulated in Icarus Verilog |
| xschem | Netlists the leaf cells |
| Magic and netgen | Draw and extract the ota core, the thermometer DAC and the reference buffer, and compare netlists |
| KLayout | DRC of the drawn cells and their pictures |
| Icarus Verilog | Compiles the controller for d_cosim and runs the logic testbench |
| OpenROAD flow scripts, Yosys and OpenSTA | Take the controller through the stock sky130hd flow (`$FLOW_HOME`) and time and power its routed netlist |
| sky130A | Device models and sky130_fd_sc_hd cells, under `$PDK_ROOT` |
| Python 3 with numpy, scipy and pytest | Measurements and their tests |
| matplotlib | The datasheet's plots (`python3 -m mysplin.plots RUN_FOLDER doc`) |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, shared with the processor's logic |
| VINP, VINN | analog in | Input, 0.5 V to 1.3 V each around VCM |
| VREFP, VREFN, VCM | analog in | Bench references of 1.3 V, 0.5 V and 0.9 V |
| CLK | in | 1 MHz conversion clock |
| RST_N | in | Active-low reset, asserted asynchronously and released through two flip-flops on CLK, so the first VALID comes on the 17th rising CLK edge after the release. Hold it low through power-up (see the datasheet) |
| BP1_5..0, BP2_5..0, BP3_5..0 | in | Breakpoints, read at the start of each conversion |
| TRIM5..0 | in | Comparator trim, offset binary (32 adds nothing), static |
| CODE6..0 | out | Segment and fine word, held until the next result |
| VALID | out | High for one clock when a new code is registered |
| MAP_ERR | out | The breakpoints break the 8-unit rule, so the linear map is used |

A map is legal when B1 ≥ 8, B2 − B1 ≥ 8, B3 − B2 ≥ 8 and B3 ≤ 56.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols, every one drawn by hand |
| `layout/` | Magic Tcl scripts of the ota core, the thermometer DAC and the reference buffer, the helpers that they share (`common.tcl`), and the script of their pictures |
| `spice/` | Driver, core and the `mysplin` top level, hand-written |
| `rtl/` | Controller, its d_cosim wrapper, and the real-number model with its converter view |
| `benches/` | ngspice decks, their shared fixture, the offset trim search, the logic testbench and the flow bench with its configuration in `benches/flow/` |
| `mysplin/` | Python measurements |
| `tests/` | Tests of the measurements, with planted faults in `tests/faults` |
| `signoff/` | Sign-off configurations (`mysplin.toml` for the converter, `ota.toml`, `thermdac.toml` and `refbuf.toml` for the drawn cells), the copied limits, the crossing configuration and the pending list |
| `doc/` | Datasheet and its plots, design review table, design notes and the layout pictures |
