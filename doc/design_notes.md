# Design notes

Each entry is a failure met while the converter was designed, with its symptom, cause and fix. Figures come from schematic runs with `signoff sim` unless an entry says otherwise.

## Controller under d_cosim

**Simulation hangs at time zero.** Symptom: ngspice printed the initial solution and never advanced when the controller drove its thermometer outputs. Cause: the Icarus shim of d_cosim carries each Verilog port in one 32-bit word. A wider port is read past that word, and a high bit among the first word's top bits sends the shim's output loop round for ever, while bits above 32 are lost. Fix: the wrapper `mysplin_cosim` has one input vector of 21 bits and five output vectors of 32 bits, each declared `[0:31]` so that node i of a list is bit i. The single output vector of the plan cannot pass through this shim.

**Node lists read backwards.** Symptom: with the first wrapper, control outputs landed on the wrong nodes. Cause: the shim maps the first node of a port to its leftmost bit. Fix: every port counts upwards from the left, in node-list order.

## Drawn leaf schematics

**Start-up and model benches lost their probes.** Symptom: in CI, every start-up run failed on `no such vector as v(xdut.xcore.xbias.nr)`, and the model bench's comparator sweeps on `v(xcmp.pa)`. Cause: the drawn bias and comparator schematics carried NR, PA and PB only as wire attributes, which xschem does not use as names, so the nets came out as net1 and net2. netgen compares topology and cannot see a lost name. Fix: wire labels NR, PA and PB. One run of `startup` at ss_cold, tt and ff_hot and of `model` at tt, ss_cold and ff_hot followed.

## Controller through the flow

The flow bench (`benches/flow.py`) takes `mysplin_ctrl` through the stock sky130hd flow with CORNERS = slow fast (ss at -40 C and 1.60 V, ff at -40 C and 1.95 V), a 5 % derate and the 1 MHz clock, then times the routed netlist with its extracted parasitics in OpenSTA, one corner at a time. A run on 2026-12-23 (one core, 294 s) gave 976 cells, no routing or antenna violation, a worst setup slack of 296.7 ns and a worst hold slack of 0.099 ns (fast), and 11.3 uW at tt with an input activity of 0.1. RST_N reaches exactly the two synchroniser flip-flops directly.

**Hold repair filled the block with delay cells.** Symptom: 178 delay gates and 171 delay buffers in a block of 800 cells. Cause: a clock uncertainty of 1 ns, which applies to hold as well as setup. Fix: 0.25 ns.

**The first VALID moved by two clocks.** The reset release now passes two flip-flops on CLK, so every conversion after a release starts two clocks later (the 17th rising edge after the release brings VALID). Every converter bench now releases RST_N 0.3 us before the first rising edge of its clock run, so the two flip-flops take the first two edges and every conversion keeps its old time (sampling instants at 6.5, 22.5 and 38.5 us). One run of each converter bench at tt on the new fixture gave code error 0, 15 clocks, no ripple code shift and 207.8 uW.

**Start-up count read 17.** Cause: counted from the release, the count gains the two synchroniser clocks. Fix: the count starts at clock 0, the rising edge before the one that opens the thermometer reset.

**Fixture comment was wrong.** It said the release came 0.3 us before the second rising edge, but it sat 0.8 us before the third. Fix: the release moved ahead of the first edge and the comment was rewritten.

**`$isunknown` read true on known values.** Cause: in Icarus 13.0, `$isunknown` of a concatenation returns 1 even when every bit is known. Fix: the logic bench tests whether the XOR reduction of the outputs is x.

## Leaf cells

**Fine CDAC netlist fails with no message.** Symptom: xschem exited with status 10 and wrote a netlist. Cause: the two segment-rail gates closed on the complement of a control, and the generator appended `B` to a name that already ended in one, leaving `ENDLBB` undriven. xschem's log (`-l`) named the node. Fix: the gate helper takes the complement's name explicitly.

**Bias stuck near 8 nA at ss_cold.** Symptom: the start-up left the beta multiplier in its zero-current state. Cause: the first start-up device joined the PMOS gate to the NMOS gate, and with a PMOS threshold of about 1.1 V at ss_cold neither mirror could conduct. Fix: the start-up pulls the PMOS gate to VSS, and the PMOS mirror uses low-threshold devices.

**Bias current nearly flat over corners.** Symptom: 0.4 to 1.3 times the tt current in weak inversion. Cause: core devices too wide for 1 uA. Fix: W/L of 1/8 puts them in strong inversion. The cell now gives 0.76 times the tt current at ss_cold and 1.31 times at ff_hot, a narrower spread than the plan's 0.55 and 1.8.

**Reference buffer phase margin 33 degrees.** Cause: the Miller right-half-plane zero and the 1.7 pF array pole. Fix: about 41 kOhm of res_high_po in series with the Miller capacitor, which gives 72 to 74 degrees.

**Reference buffer drew 23 uA.** Cause: the short-channel output load conducted twice its ratio. Fix: a narrower load, then 14.4 uA at tt. The third buffer below draws 17.9 uA.

**No model for long native devices.** Symptom: ngspice found no model bin. Cause: nfet_03v3_nvt has models only up to L = 0.6 um, and pfet L = 40 um has none. Fix: nfet_05v0_nvt for the buffer input pair and L = 20 um for the start-up pull-up.

**Driver outputs stuck at 0.04 V.** Cause: half of each first-stage load was a fixed mirror. Low outputs pulled the summing nodes to 0.47 V, starved the tail, and the common-mode loop could only turn off its own half. Fix: all load current goes through the common-mode mirror.

**Driver loop gain read with the wrong sign.** Cause: a sign convention of Tian's method. Fix: the formula was checked on a small circuit with a known return ratio, and the bench uses T = -1/(1 - 1/D).

**Driver open-loop gain only 57 dB.** Cause: the input pair's output conductance at L = 1 um and the 100 kOhm feedback resistors loading the second stage. Fix: cascoded input pair whose cascode gate rides on the tail, longer loads and a wider second-stage device.

**Driver gain error 0.27 %.** Cause: each resistor of the gain network came out at 50 kOhm. Fix: longer segments. Wider resistors would match better but cost 17 degrees of phase margin through their capacitance on the summing nodes, so W = 1.41 um was kept.

**Driver output common mode 24 mV off.** Cause: the common-mode error pair left its tail node at 0.14 V, in triode. Fix: a 4/2 low-threshold pair with 20 kOhm degeneration, which also brought the common-mode phase margin at ff_hot from 50 to 65 degrees.

**Ota schematic unreadable.** Symptom: the generated `ota.sch` placed every device on a grid with a label on each pin and no wire, so the topology could not be followed on the sheet. Cause: the sheet was written by a program. Fix: the sheet is drawn by hand in signal-flow order (bias, second stage, first stage, common-mode feedback, sense strings), with wires on every signal path and labels only for supplies and bias. `make redraw-check` compares its netlist with the generator's last netlist (`tests/cases/ota_generated.spice`), and netgen reports that the circuits match uniquely. The generator was removed.

**Other leaf schematics unreadable.** Symptom: bias, gainnet, refbuf, thermdac, finedac and comparator had the same grid of labelled pins as the ota. Fix: each sheet is drawn by hand like the ota, with arrays as vector instances (`C[0:63]`, `CP4[0:15]`, `MT[0:15]` and so on). Before each sheet was replaced, its generated netlist was kept in `tests/cases/<cell>_generated.spice`, and `make redraw-check` now compares every leaf with its reference in netgen. Every leaf reports that the circuits match uniquely. The generators were removed.

**Comparator tail split into eight nets.** Symptom: netgen counted 122 devices against 89 after parallel merging, with eight tail nets. Cause: an unnamed net that reaches only vector pins becomes a bus as wide as the first vector on it, so the 16 tail units of `MT[0:15]` were shared out over the eight sources of `M1[0:7]`. Fix: the nets TAIL, TK4 and TK5 carry labels, so they stay single nets.

**Thermometer unit controls as one port.** Symptom: xschem exited with status 10 while it wrote the thermdac netlist. Cause: one input pin labelled `UB0,...,UB63` does not match the 64 separate pins of `thermdac.sym`. Fix: one input pin per unit control, and the same list as a bus label on the switch gates.

The device order decides each device's mismatch draw, so the new netlists keep the order of the generated ones. Bias, gainnet, refbuf, finedac and comparator keep it exactly, and runs of two samples (`signoff sim` at tt with `--samples 2`, the smallest count it accepts, on the schematics with the extracted ota) give the same figures as before to every printed digit for `refbuf_offset`, `offset` and `ota_psrr`. The thermometer DAC cannot keep it, because its units are now three vector instances (all capacitors, then all P switches, then all N switches) where the generator interleaved them per unit. Its nominal figures are unchanged, and its mismatch figures move as follows (`thermdac_levels`, tt, schematic):

| Sample | Level error at code 8 | Level error at code 56 | Top parasitic |
|---|---|---|---|
| 1, before | 0.04856 unit | -0.04320 unit | 0.1912 % |
| 1, after | 0.04537 unit | -0.04496 unit | 0.1882 % |
| 2, before | 0.04762 unit | -0.04320 unit | 0.1892 % |
| 2, after | 0.04607 unit | -0.04648 unit | 0.1928 % |

No row of the sign-off draws samples of the thermometer DAC, so no row figure changes.

## Reference buffer mismatch and the thermometer unit

The budget is sigma(L - H) of at most 0.8 mV with a thermometer top parasitic of at most 0.25 % of the array, buffer input included. Each attempt was judged by `refbuf_offset` (20 fixed-seed samples at 0.6, 0.9 and 1.2 V) and `thermdac_levels`, both on the schematic with `signoff sim`.

| Attempt | Input pair and unit | sigma(L - H) at 0.6 / 0.9 / 1.2 V, tt | Top parasitic, tt / ss_cold / ff_hot | Breakpoint error |
|---|---|---|---|---|
| 1 | native nfet_05v0_nvt 10/4, 50 fF unit | 2.10 / 2.08 / 2.08 mV | 0.55 % at tt | 0.14 unit |
| 2 | nfet_01v8_lvt 80/4 with its body on the tail, 50 fF unit | 1.04 / 1.02 / 1.01 mV | 0.98 / 0.86 / 1.15 % | 0.21 to 0.28 unit |
| 3 | nfet_01v8_lvt 56/7 in 4 fingers, body on the tail, series fold sources, degenerated mirror, 295 fF unit | 0.680 / 0.674 / 0.670 mV | 0.188 / 0.177 / 0.212 % | 0.043 to 0.052 unit |

The third attempt meets both budgets at every corner (sigma(L - H) 0.666 mV to 0.687 mV). A sensitivity run of the second attempt (1 mV on each gate, weighted by the kit's threshold mismatch) showed that the 12/8 fold sources added about 0.41 mV each, as much as the pair. Its parasitic came from the pair's gate-drain overlap (about 19 fF at W = 80 um) and from the pair's gate-source voltage moving by 5 mV over the range. Note that about 30 um^2 per thin-oxide device does not reach 0.8 mV on this kit, because nfet_01v8_lvt's mismatch coefficient is about 5.5 mV um.

**Thin-oxide standard NMOS cannot reach 0.6 V at ss_cold.** nfet_01v8 needs 0.53 V at 1 uA even at W/L = 100, which leaves no tail headroom, so the pair is low-threshold. A complementary pair was not used, because a pair that turns off returns its gate charge to the rail and no longer follows the input.

**Operating point failed with the pair's deep n-well junction.** Symptom: with the kit's pw2dn diode between TAIL and VDD the operating point did not converge. The junction only loads TAIL, so it is left out, and the schematic says so.

**Phase margin 35 degrees with the thin-oxide pair.** Cause: the fold-node pole from the wide pair's drain perimeter and a mirror pole near 0.75 MHz from 40 um^2 mirror gates. Fix: the pair in fingers, a small degenerated mirror, and the Miller capacitor and zero resistor tuned again. The margin is now 68.7 to 72 degrees.

**Bus 33 mV short at ss_cold.** Symptom: code 56 of `thermdac_levels` read 1.167 V for 2 us. Cause: the tail current (4.8 uA) exceeded the fold current (2.9 uA), so while slewing only 2 I_fold - I_tail reached the Miller capacitor and the degenerated mirror pinned the first-stage output. Fix: the tail halved to 2.2 uA, below the fold current.

**No model bin at ff.** Symptom: pfet_01v8 at W = 7 um, L = 18 um gives a non-positive Pclm at ff. Fix: W = 8 um.

**Open-loop gain 55 dB at 0.6 V at ff_hot.** Cause: the degenerated mirror device entered triode because the output device's gate-source voltage is low there. Fix: a wider 4/6 mirror, less degeneration and an 8/1 output device, giving at least 76 dB at every corner.

**Buffer current differs outside signoff.** Symptom: 25 uA under `signoff sim`, 19 uA in plain ngspice on the same deck. Cause: signoff runs ngspice with `ngbehavior=hsa`, which changes the PMOS currents. Fix: scratch decks set the same behaviour in `.spiceinit`.

**Buffer phase margin 57 degrees with slow devices and low passives.** Symptom: the crossing run (`make crossings`, schematic) gave `refbuf_pm` 57.2 to 58.7 degrees at ss with res and cap low. Cause: the low Miller capacitor raised the unity-gain frequency to 2.7 MHz while the slow devices kept the second pole low, and the low zero resistor gave less phase lead. Fix: the zero resistor lengthened from 34 um to 44 um. The margin is now 63.0 to 65.1 degrees there, 74.9 to 76.1 at tt, 75.1 to 76.5 at ss_cold and 69.2 to 70.9 at ff_hot (`signoff sim`, schematic). The case cannot be an `at` on a corner, because res and cap are corner settings, so it stays a row of the crossing configuration, `signoff/crossings/mysplin.toml`.

**Large steps settle slowly.** A scratch step test (schematic, 1.8 pF load) settled a 0.3 V step to 0.5 mV in 481 ns to 702 ns at tt and ss_cold against the plan's 400 ns, and 50 mV steps in 179 ns to 330 ns. The first buffer took 445 ns to 665 ns for the same step. The `refbuf_settling` row now reads both buses in the `convert` bench's two conversions: each trial is judged over the half clock after the edge that sets it (`mysplin/bus.py`). On the committed design at ss_cold (`signoff sim signoff/mysplin.toml convert --corner ss_cold`, schematic ota) the first coarse trial settles in 227 ns to 234 ns and every fine trial in at most 232 ns, but the DAC steps do not settle within the half clock: DAC L moving 20 units to B1 (coarse 2), DAC H 24 units to B1 (fine 1) and DAC L 28 units to B3 read 493 ns to 495 ns, that is, still 6.9 mV, 13.1 mV and 9.8 mV from their level at the strobe 498 ns after the step. A clock after the step they are within 0.19 mV, and those trials' strobes come 1.5 us after it, so the codes are right at every corner. The 20-unit step of DAC L shows about 140 ns of slewing at about 1.4 V/us, a plateau near 33 mV from about 200 ns to 300 ns (see the probes below), and then a decay with the loop's time constant (1.94 MHz at ss_cold, 82 ns). Five attempts on a scratch copy of the schematic netlist, each judged by `refbuf_loop` at tt, ss_cold and ff_hot and by `convert` at ss_cold (`signoff sim`):

| Attempt | Change | refbuf_settling at ss_cold | Phase margin, worst | Current at tt |
|---|---|---|---|---|
| committed | | 495.4 ns | 69.2 deg (ff_hot) | 17.9 uA |
| 1 | Miller capacitor 28 by 28 um to 20 by 20 um | not judged: its scratch `convert` run did not start, and the loop fails first | 26.5 deg (ff_hot), 33.1 deg at tt | 17.9 uA |
| 2 | mirror 4/6 to 4/3 and its degeneration halved, for a faster mirror pole | 498.1 ns; the first coarse trial slows to 394 ns | 81.6 deg | 17.9 uA |
| 3 | tail and fold sources 1.5 times, output source 18 um to 14 um to hold the current | 498.0 ns (487.3 ns in the first conversion) | 58.7 deg at tt | 18.9 uA |
| 4 | a 1 pF MIM capacitor (22 by 22 um) from each bus to VSS in the core, so that the pair's gate-source capacitance kicks the bus less | 498.1 ns | not run | 17.9 uA |
| 5 | the same with 2 pF (31 by 31 um) | 498.1 ns; the first coarse trial 170 ns to 329 ns | not run | 17.9 uA |

Attempt 1's loop figures are from plain ngspice runs of the signoff decks with `ngbehavior=hsa`, the others from `signoff sim`. Probes of buffer L in the committed design's run showed why the DAC steps are slow: the DAC top falls within 20 ns, the pair's gate-source capacitance (56/7 devices) drags the tail and the bus down 85 mV at once, the bus then overshoots, the left fold node collapses from 1.39 V to 0.40 V for about 100 ns while the mirror starves, and only then does the output slew and settle; the tail node reaches its final level within 12 mV only about 400 ns after the step. Attempts 4 and 5 show that bus capacitance does not shorten this. None meets the row, and attempts 1 and 3 lose the phase margin row. By the estimate of slewing and decay above, a 0.3 V step to 0.5 mV in 400 ns at ss_cold needs about twice the slew rate and loop bandwidth, that is, about twice the current at that corner's 0.55 times current, against the 20 uA budget. The row stays in `signoff/pending` with the committed design's figure.

**Settling figure cut off by its window.** Symptom: `refbuf_settling` printed 480 ns to 498 ns at every corner, just under the half clock, while scratch step runs took 0.55 us to 0.82 us. Cause: each trial was judged only over the half clock after its start, against the bus level 2 ns before the next edge, so a bus still moving read as the window's length and a slow tail as settled. Fix: `mysplin/bus.py` now reads each trial from its start to its strobe, against the bus level just before the rising edge that ends the trial's hold (half a clock after the strobe), and prints the bus error at the strobe as `bus_strobe_error_mv`, held by the own row `refbuf_strobe_error`. The strobe itself kicks the buses by about 1.7 mV (the latch's kickback through the P array), which is over within about 100 ns and is not counted. `convert` now uses maps 8/48/56 and 8/16/56, so DAC L makes the largest legal steps, 40 units down and 40 units up. On the committed buffer (`signoff sim signoff/mysplin.toml convert`, schematic blocks, extracted ota) the 40-unit steps settle in 1139 ns to 1147 ns at ss_cold, 1185 ns to 1205 ns at tt and 1224 ns to 1283 ns at ff_hot, DAC H's 24-unit step in about 1.08 us and the first coarse trial in 624 ns to 641 ns at ss_cold. Every code is right and the worst strobe error is 0.16 mV (ff_hot), because those steps have 1.5 us to their strobes.

## Ota layout

The ota core is drawn by `layout/ota.tcl` from the kit's own Magic device generators, in rows with a channel of metal3 tracks above each row and metal4 trunks between channels. The two sides of the differential path are mirror images about one vertical axis. The input pair is four 4/2 units a side in a common centroid over two rows, with dummies at both ends, and the first-stage loads share one common centroid with the CMFB diodes. It measures 105.40 um by 110.56 um (11674 um^2), mostly routing channels.

**Metal3 below minimum area at the capacitor top-plate vias.** Symptom: 12 met3.6 errors in Magic and 4 m3.6 in KLayout. Cause: the stacked via2 and via3 pad was only 0.14 um^2. Fix: a 0.7 um by 0.5 um metal3 pad at each stack.

**MIM too close to another capacitor's bottom plate.** Symptom: 38 capm.11 errors. Cause: CS1 was 1.09 um from the metal3 of CC2, against 1.34 um. Fix: CC2, CS1 and CS2 moved right by 0.5 um to 1.5 um.

**Magic exits 0 when its script fails.** The `layout` target therefore reads Magic's log for the script's closing line and fails without it.

**Ota gain with the driver's network as load.** The `ota_gain` row holds the ota loaded by its own sense strings (75.8 dB worst, at ff_hot, extracted). Loaded by the 100 kOhm gain network as in the driver, the gain at ff_hot is 67.1 dB extracted and 68.1 dB on the schematic, below the plan's 70 dB, and the driver's loop gain at DC is 65.1 dB there. The driver's rows are met with it.

**Extracted PSRR lower than the schematic's.** On the first drawn layout, the worst of 20 samples at ss_cold is 61.3 dB at 100 kHz and 42.4 dB at 1 MHz extracted, against 66.6 dB and 47.7 dB on the schematic. Removing all 292 wiring capacitors from the worst samples raises PSRR by only 0.4 dB to 0.8 dB, so the difference is mostly another mismatch draw, because the extracted netlist has one instance a finger.

**Planted Miller fault no longer caught.** Symptom: with the ota's layout key, a schematic patch that moved CC1 to the wrong output left `ota_pm_diff` at 72.9 degrees. Cause: the converter benches simulate the extracted ota, so a schematic change no longer reaches them. Fix: the circuit fault is now a slip in the hand-written driver level (feedback taken from the opposite outputs), aimed at `ota_settling`. The same run showed that the settling bench passed a latched driver (284 ns), because it measured settling to whatever level the output reached. The bench now also requires the final level within 20 mV of the inverted input, and prints that error.

### Matched loads and mirrored sides

The first drawn ota matched only its input pair, and only by unit counts: a pair drawn D A A B B D in both rows kept its widths, so it passed DRC and LVS with its two centroids 12.4 um apart. ML1 and ML2 were mirror images 39 um apart with CMC fed from one end, and CMS coupled more to OUTN than to OUTP because the OUTN track ran next to it. The layout now differs as follows:

- ML1, ML2, MED1 and MED2 are split into equal 6/4 units, placed ML1 ML2 ML2 ML1 MED2 MED1 MED1 MED2 ML1 ML2 ML2 ML1 in one row, so all four groups share one centroid. MED1, which makes CMC, sits on the axis, and the CMC trunk meets the row 0.3 um left of the axis to stay clear of a gate via.
- CS1 and CS2 sit between the Miller capacitors, mirrored about the axis (the kit cell is flipped by `mim_mirrored`), and the metal3 tracks of the capacitor row run OUTP, CMS, OUTN.
- MO1 and MO2, MS1 and MS2, MC1 and MC2, CC1 and CC2, and the sense, zero and CMFB degeneration resistors are mirror pairs about the axis. The tail source and the input pair are centred on it.
- Before it writes the GDS, the script checks every common-centroid group with `check_centroids` and every mirrored pair with `check_mirror`. If you move a device of a matched group, the build stops with "centroid check failed:" or "mirror check failed:".

Two planted faults guard the layout. `ota_pair_centroid_slip` draws both pair rows D A A B B D, and `make layout` refuses it (with the centroid check removed, the same layout passes DRC and LVS). `ota_cascode_source_crossed` takes the source of MC2 to the D1 track, which keeps every centroid and mirror, and LVS catches it.

| Extracted figure | First layout | Matched layout |
|---|---|---|
| Size | 93.72 um by 110.56 um (10394 um^2) | 105.40 um by 110.56 um (11674 um^2) |
| Wiring capacitance CMS to OUTP | 5.97 fF | 5.59 fF |
| Wiring capacitance CMS to OUTN | 9.54 fF | 5.60 fF |

The coupling comes from `build/extracted/ota.spice` after `signoff extract signoff/ota.toml ota`. The row of twelve separate load units is wider than the two multi-finger loads were, so the cell grew by 12 %.

Every row below was run on the extracted ota of the matched layout. `ota_gain` comes from `signoff run signoff/ota.toml`, which also passes DRC, LVS and both faults. The others come from `signoff sim signoff/mysplin.toml ota_loop ota_step --corner tt,ss_cold,ff_hot` and `signoff sim signoff/mysplin.toml ota_psrr --corner tt,ss_cold,ff_hot --samples 20 -j 2`, where PSRR is the worst of the 20 samples. The same commands on the first layout (commit 45db7e5) gave the figures in parentheses.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| `ota_gain` (dB) | 83.2 (83.2) | 84.7 (84.7) | 75.8 (75.8) |
| `ota_pm_diff` (degrees) | 72.7 (72.9) | 78.5 (78.7) | 68.9 (69.2) |
| `ota_pm_cm` (degrees) | 69.2 (69.5) | 76.6 (76.9) | 63.4 (63.7) |
| `ota_settling` (ns) | 454.5 (454.2) | 651.2 (650.3) | 329.2 (329.3) |
| `ota_psrr` at 100 kHz (dB) | 70.9 (66.6) | 65.3 (61.3) | 75.9 (71.3) |
| `ota_psrr_1meg` (dB) | 51.5 (46.7) | 46.8 (42.4) | 56.0 (51.0) |

Every row is met except the stretch row `ota_psrr_1meg` at ss_cold. PSRR rose by about 4 dB at every corner. Part of that rise can be another mismatch draw, because the extracted device list changed with the layout.

**VCASN shorted to VSS in the first matched draft.** Symptom: LVS found one net fewer in the layout, with VCASN joined to VSS, and `ota_gain` read -70 dB. Cause: once the rows were centred on the axis, the tap strip of the second pair row began only 1.26 um left of MC1, so the tap's VSS stub fell 0.16 um (centre to centre) from the gate stub of MC1 and the two metal2 stubs merged. Fix: that tap strip starts 3 um left of MC1 and the sink row's strip 2 um left of MNR, which leaves at least 0.9 um between a tap stub and a gate stub.

## Benches

**Converter waveform unreadable.** Symptom: the code measurement found no header. Cause: ngspice's `wrdata` writes neither names nor a single time column by default. Fix: the decks set `wr_singlescale` and `wr_vecnames`.

**Fine array dead at ss_cold.** Symptom: at ss_cold both end-segment conversions gave codes 63 and 64, and the array tops sat 60 mV below VCM while they were reset. Cause: standard-threshold transmission gates barely conduct at mid-rail on 1.62 V at -40 C (PMOS threshold about 1.1 V), so the top reset and the bus switches stayed almost open. Fix: every switch of the fine arrays uses low-threshold devices (nfet_01v8_lvt at L = 0.15 um, pfet_01v8_lvt at L = 0.35 um), after which the same conversion gives the expected code at ss_cold.

**Bias start-up device has no valid ss model.** Symptom: plain ngspice stops at the ss corner with a non-positive Pclm in the start-up pull-up. Cause: pfet_01v8 at W = 0.42 um, L = 20 um falls in a model bin whose ss parameters are broken. Fix: W = 0.5 um, which checks clean.

## Comparator and offset trim

**Trim step changed with device width.** Symptom: the step between trim codes 31 and 32 was 2.2 times the others. Cause: ngspice picks the model bin by total width, so a wide device does not match its unit. Fix: every ratioed device is a fingered multiple of one finger size, with every device in the same width bin.

**Decisions depended on the previous one.** Cause: the set-reset gates loaded the two latch nodes differently with the stored state. Fix: buffer inverters ahead of a NOR set-reset latch.

**Slow recovery after a large input.** Symptom: a 1 mV input 500 ns after a 100 mV one was decided wrongly, with a time constant of about 240 ns. Cause: the input units were 64 um wide where 1 um fingers were meant, so 4096 um^2 of gate a side loaded the preamp and its tail. At ss_cold the weak trim gate drivers also let the preamp swing kick the trim pair gates. Fix: smaller input units and two-device rail drivers for the trim gates; the preamp time constant is now about 30 ns.

**Latch resolved wrongly by the simulator.** Symptom: decisions of 0.2 to 1 mV were wrong at every corner at the default reltol of 1e-3, and the flip point moved with the time step. Fix: a stronger latch tail and 16 um^2 MIM capacitors on the latch nodes slow regeneration to a few ns, and every bench runs at reltol 1e-4, which costs about 1.7 times the CPU time.

**Trim step at x too large.** Symptom: the offset bench measured 20 to 27 mV a code at x with the first input pair, and 3.7 to 3.9 mV with 512 um^2 a side. Cause: the input pair's gate capacitance is part of Cp, so a step counts 2 (1 + Cp/32C) times at x, up to five times here. Fix: input units at L = 0.15 um (77 um^2 a side) and a smaller divider step. Because the divider runs from VDD, the step still spreads by about 1.5 times from ss_cold to ff_hot.

**Raw offset set by the latch.** Symptom: raw offset sigma of 22 mV to 25 mV at x, against a trim range of about 62 mV. Cause: sensitivity runs on the first comparator (`benches/offset_sensitivity.py`: each device group moved by its own sigma from the kit's mismatch model, alone, at tt, schematic) named the latch's cross-coupled NMOS as the dominant contributor.

| Contributor, first comparator | Sigma at x | Share of variance |
|---|---|---|
| Latch cross-coupled NMOS (1/0.15) | 14.67 mV | 87.0 % |
| Latch inputs (4/0.5) | 3.54 mV | 5.1 % |
| Input pair | 2.63 mV | 2.8 % |
| Trim pairs | 2.41 mV | 2.4 % |
| Driver and fine arrays | 2.33 mV | 2.2 % |
| Latch PMOS | 1.06 mV | 0.5 % |
| Trim tails | 0.43 mV | 0.1 % |
| Resets, buffers, loads and latch capacitors | below 0.2 mV | below 0.1 % |

The groups add up to 15.7 mV against the 22.5 mV of CI's 20 samples, so this linear estimate reads low. The preamp gain was about 5, and the trim pairs carried as much current as the input pair. Fix: latch inputs 8/1, latch NMOS 8/2 and PMOS 4/2, the main pair at twice the current density of the trim units (128 tail units, 4.5 uA), and 120 kOhm loads for a preamp gain of about 8. The raw sigma is now 3.5 mV to 5.3 mV at x (tt to ff_hot, 20 samples of `signoff sim ... offset` on the schematic).

**Trim followed the supply.** Cause: the trim divider ran from VDD, so a correction scaled with the supply and its ripple. Fix: the divider runs between VREFP and VREFN (0.27 uA, VA - VB = (VREFP - VREFN)/45), with a 0.5 pF MIM on each of its rails. The step is now 0.88 mV to 0.99 mV at x.

**Trim step read 1.725 mV in one sample.** Cause: the step was fitted over neighbouring codes, so the search resolution of 0.25 mV and the carry between codes 31 and 32 set it. Fix: a run at a code 16 away from 32 sets the step.

**Ends read -1.1 mV and +0.9 mV with no mismatch.** Cause: the driver's gain error of about 0.16 % (the 100 Ohm source and the finite loop gain). Fix: the residual at the ends is referred to the driver's own output at the sampling instant, so a gain error is not counted as offset. About 0.2 mV remains with no mismatch.

**Offset moved with the supply.** Symptom: in samples with comparator mismatch alone, the residual moved by up to -4 mV per volt of supply. Cause: sensitivity runs at 1.62 V and 1.98 V showed the latch NMOS (ss_cold) and the latch PMOS (ff_hot) changing their share, the PMOS from 0.56 mV to 1.94 mV per sigma. Fix: both cross-coupled pairs enlarged twice. A systematic slope of about +2 mV/V remains with no mismatch at all, and its source is not named yet.

**Input pair near triode at ff_hot and 1.62 V.** Symptom: with 150 kOhm loads, the held residual reached 14 mV and the ends 8.9 mV. Fix: the load drop is kept below 0.5 V.

**Trim correction moved with the input common mode.** Symptom: with no mismatch at code 8, the residual at the two ends differed by 1.4 mV. Fix: each input and trim pair has its body on its own source, which brought the spread to 0.9 mV. Note that a drawn comparator needs a p-well in deep n-well for each pair.

**Check labels clashed with node names.** Symptom: lines labelled "low" and "high" printed by ngspice failed to parse. Fix: the labels were renamed.

**Comparator drew 16.6 uA at tt.** Fix: the bias mirror scaled by 0.75, with the loads scaled to keep their drop, giving 13.4 uA.

**Held offset missed at ff_hot (pending).** The row `offset_held` asks each sample, trimmed at 1.8 V, to stay within 1.5 mV at 1.62 V and 1.98 V. Attempts, each a 20-sample run of the offset bench on the schematic:

| Attempt | Change | Worst held residual |
|---|---|---|
| 1 | trim taken from VREFP and VREFN, loads raised to 150 kOhm for more preamp gain | 14 mV at ff_hot (input pair near triode at 1.62 V) |
| 2 | latch cross-coupled pairs enlarged | 2.45 mV |
| 3 | loads at 90 kOhm, trim step of about 0.95 mV | 1.55 mV |
| final | tail bias at 0.75 of its former value, loads at 120 kOhm for the power | 1.73 mV at ff_hot sample 20 (1 of 40 values outside; ss_cold and tt within) |

In the final ff_hot run (`signoff sim signoff/mysplin.toml offset --corner ff_hot --samples 20`, 3.0 min wall on 8 cores, 18 CPU-min) the residual at 1.98 V minus that at 1.62 V averages +0.98 mV (+2.7 mV/V) over the 20 samples and reaches +3.0 mV (+8.3 mV/V) in sample 20, whose trimmed residual is only +0.11 mV. The trim itself no longer follows the supply, so what remains is the untrimmed circuit's own supply dependence: a systematic slope, about +2 mV/V in the run with no mismatch noted above, plus a part that follows each sample's mismatch. Its source is not named yet; candidates are the latch, whose inputs sit at VDD less the load drop, and the charge that the VDD-swing switch gates inject into the arrays. The row stays in `signoff/pending` with its best figure, 1.55 mV (attempt 3) and 1.73 mV on the committed design. In CI's run the row lists 106 of its 120 values, because signoff keeps one of two equal values of a sample. Every sample printed both, and in 14 samples at tt and ss_cold the two supplies gave the same residual at the search's resolution of 0.25 mV.

**200-sample run.** `make offset200 OFFSET_JOBS=2` ran the committed comparator at tt on 2026-12-23 (schematic blocks, extracted ota, two samples at a time beside other work, about 107 minutes of wall time; it started before the leaf schematics were redrawn and before the KLU option, so it used the former, identical netlists and the default solver). All 200 samples finished. The raw sigma is 4.17 mV at x (mean +1.94 mV), the trim step 0.909 mV to 0.978 mV, no sample lies outside the trim range, the worst trimmed residual is -0.541 mV, the worst at the ends -0.834 mV and the worst held at 1.62 V and 1.98 V -1.377 mV, so the held row is met at tt in all 200 samples. The sensitivity runs name the contributors of the raw offset:

| Contributor | Sigma at x | Share of variance |
|---|---|---|
| Input pair | 2.95 mV | 50.2 % |
| Driver and fine arrays | 2.22 mV | 28.3 % |
| Trim pairs | 1.42 mV | 11.5 % |
| Latch inputs | 1.11 mV | 7.0 % |
| Latch NMOS | 0.71 mV | 2.9 % |
| Latch PMOS, latch buffers | below 0.1 mV | below 0.1 % |
| Trim tails, loads, latch resets and capacitors | below 0.01 mV | below 0.01 % |

An earlier run of the same target was stopped after 122 samples to free the machine, with nearly the same figures.

**Offset search read stale results.** Symptom: after a new transient every trial read the same output, and a new trim code had no effect. Cause: a `stop` from the previous run stayed set, and `reset` reloads the deck, undoing earlier `alter` commands. Fix: `delete all` and `reset` before each run, then apply the trim code and level.

**Record bench read the second map from the start.** Symptom: the first four conversions of `record` reported map 24/48/56 instead of 24/32/40. Cause: ngspice pastes a braced expression into a B-source without parentheses, so `{a} + {b - c} * ramp` became `a + b - c * ramp`. Fix: every braced term of the map sources sits in its own parentheses, and a short check deck showed the step at the change time.

**Power bench lost its reference currents.** Symptom: the power bench failed in CI on a missing vector. Cause: the bench references became B-sources so that they can follow a supply profile, and the deck still probed the old voltage sources. Fix: the deck probes the B-sources' currents.

**Offset search level.** The trim search drives the VREFL bus from a bench source through 1 kOhm, in place of the thermometer DAC and its buffer, because it needs levels finer than the 12.5 mV DAC step. Every other block of the signal path is the converter's own.

## Crossing runs

`make crossings` runs each block's shortest bench once, outside CI, at four crossings of the specification's ranges: ss at -40 C and 1.98 V (ss_cold_hv), ff at 85 C and 1.62 V (ff_hot_lv), ss at -40 C and 1.62 V with res and cap low (ss_rc_low), and ff at 85 C and 1.98 V with res and cap high (ff_rc_high). Mismatch benches run two fixed-seed samples. The table is the run of 2026-12-23 on the drawn reference path: the ota, both thermometer DACs and both buffers are extracted layouts (the ota in its matched layout), and the bias, gain network, fine arrays and comparator are schematics. It took 5.3 minutes of wall time with eight runs at a time. An earlier run, with only the ota drawn, had found `refbuf_pm` at 57.2 degrees at ss_rc_low, which was mended by a longer zero resistor, and the buffer's later rework for headroom moved that margin again.

| Block | Bench and figure | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|---|
| bias | `bias_ramp` slow over fast ramp, and each over live | 1.00 | 1.00 | 1.00 | 1.00 | 0.9 to 1.1 |
| bias | `bias_ramp` ota current | 1.66 uA | 2.56 uA | 2.52 uA | 1.61 uA | none |
| ota | `ota_loop` differential phase margin | 76.4 deg | 69.5 deg | 73.2 deg | 74.3 deg | 60 deg |
| ota | `ota_loop` common-mode phase margin | 76.9 deg | 62.4 deg | 70.9 deg | 69.3 deg | 55 deg |
| ota, gainnet | `ota_step` settling to 1 mV | 577 ns | 343 ns | 335 ns | 653 ns | 1000 ns |
| ota | `ota_psrr` at 100 kHz, worst of 2 samples | 71.3 dB | 76.5 dB | 76.8 dB | 71.1 dB | 50 dB |
| ota | `ota_psrr` at 1 MHz (stretch), worst of 2 samples | 51.7 dB | 56.1 dB | 56.9 dB | 50.8 dB | 50 dB |
| refbuf | `refbuf_loop` phase margin, worst level | 79.3 deg | 68.7 deg | 60.4 deg | 83.6 deg | 60 deg |
| refbuf | `refbuf_loop` open-loop gain, worst level | 76.7 dB | 82.1 dB | 67.2 dB | 90.8 dB | 66 dB |
| thermdac, refbuf | `thermdac_levels` top parasitic | 0.169 % | 0.214 % | 0.236 % | 0.157 % | 0.25 % |
| thermdac, refbuf | `thermdac_levels` breakpoint error | 0.043 unit | 0.052 unit | 0.059 unit | 0.039 unit | 0.1 unit |
| comparator | `offset` trimmed, worst of 2 samples | -0.24 mV | -0.53 mV | -0.35 mV | 0.18 mV | 1.5 mV |
| comparator | `offset` at the ends of the range | -0.38 mV | -0.46 mV | -0.69 mV | 0.62 mV | 1.5 mV |
| comparator | `offset` held at 1.62 V and 1.98 V | -0.36 mV | -0.66 mV | -0.72 mV | 0.30 mV | 1.5 mV |
| comparator | `offset` trim step at x | 0.93 mV | 1.00 mV | 1.07 mV | 0.87 mV | 1.6 mV |
| finedac, whole converter | `convert` code error, maps 8/48/56 and 8/16/56 | 0 | 0 | 0 | 0 | 1 LSB |
| refbuf, whole converter | `convert` bus settling to each strobe (unmet, pending) | 1242 ns | 1210 ns | 1125 ns | 1264 ns | 400 ns |
| refbuf, whole converter | `convert` bus error at the strobes | -0.11 mV | 0.04 mV | 0.03 mV | 0.06 mV | 0.5 mV |

Every row is met except the bus settling, which misses at every corner as well and stays in `signoff/pending`, so the target exits with an error. The buffer's phase margin at ss_rc_low has the least room: 60.4 degrees on the extracted cell against 63.3 degrees on its schematic, because the drawn wiring adds capacitance on the fold and mirror nodes (see "Reference buffer layout"). With every wiring capacitor removed the extracted netlist gives about 62 degrees there, so the layout can win back at most about 2 degrees. The top parasitic at ss_rc_low reads 0.236 % as extracted, but by hand it is about 0.248 % once the 12.7 fF that Magic puts between each unit's top contact and its own bottom plate is taken out of the array (4.9 % of a unit with low capacitors), and 0.254 % to 0.266 % with 1 fF to 3 fF of the plate fringe that Magic does not extract (see "Thermometer DAC layout"). That estimate misses the 0.25 % at this crossing, so it is listed in `signoff/pending`. At the three sign-off corners the same correction gives at most 0.232 % (ff_hot). Every row also stands in `signoff/crossings/mysplin.toml`, which `make crossings` judges.

## Real-number model

**Fine shares far below one half.** Symptom: the first fine-array block run gave bit 4 a share of 0.39 of its top and all shares a sum of 0.78, with the terminating unit 1.6 times bit 0. Cause: the comparator's input pair loads each top by about a quarter of the array, and its gate-source capacitance through the common tail couples the two tops, so a step on the P array moved TOPN by about a fifth as much. The 0.4 V steps of that run also steered the pair fully, which changed its capacitance between bits. Fix: the run measures the difference TOPP - TOPN, since only that reaches the comparator, with bottom steps of 0.1 V and the tops reset near VCM before the terminating unit's step. The shares then sum to 0.60 at tt (bit 4 at 0.299), and the trim step that the comparator run gives at its input (0.279 mV) becomes 0.93 mV at x, as the offset bench finds.

**Noise analysis not run.** Symptom: ngspice printed "no data saved for Noise analysis". Cause: a `save` line ahead of `noise` restricted the saved vectors to node voltages. Fix: the noise decks have no `save` line.

**No plot named noise2.** Symptom: the comparator's noise totals were missing after five DC sweeps. Cause: ngspice numbers plots of every kind with one counter, so the integrated noise was `noise6` there. Fix: the totals are printed from the current plot, which is the integrated one after `noise`.

**Parameter names unreadable in Icarus.** Symptom: `VVP ERROR: %cmp/u operand width mismatch` for each parameter line. Cause: Icarus 13 compiles a `case` on a `string` but cannot run it. Fix: an `if` chain of string comparisons.

**Slow ramp.** Symptom: the 12961-conversion ramp took 28 s in Icarus. Cause: every decision counted the 64 units of both thermometer words. Fix: the counts are kept in blocks that run only when a word changes, and the ramp takes 6.5 s.

The model bench took 502 s of CPU time at tt, 488 s at ss_cold and 464 s at ff_hot (`signoff sim`, one corner a run, two runs side by side). The three transistor conversions took 462 s, 450 s and 422 s of it, the five block runs 31 s to 33 s and the three Icarus runs about 8 s. The planted fault `tests/faults/thermdac_top_load_unit.patch` (7 pF in place of 7 fF on the top of DAC L in `spice/core.sp`) gave `code_diff` of -7, -7 and -8 at x = 696.9 mV and +1 at the join, at tt, ss_cold and ff_hot. signoff ran the bench at all three corners for it (416 s, 434 s and 404 s of CPU time, 824 s of wall time with `-j 2`), so the fault costs as much as the bench itself. Run alone as `signoff run --only faults`, the check then started every specification row on a clean copy (`--only =spec` with an empty item list), which is the whole specification run, and that part was stopped after its first benches.

## CPU time of the benches

**Time step cut sevenfold by the controller's bridges.** Symptom: the whole CI run over its 30 minutes, with `convert` at tt running 12968 accepted and 4327 rejected time points in 144 s of analysis (ngspice `rusage all`, one run alone). Cause: ngspice prints "Reducing trtol to 1 for xspice 'A' devices" and so judges the truncation error seven times more strictly wherever an XSPICE device is present, here the d_cosim controller and its bridges. The benches without one (offset, block runs) already run at the default trtol of 7. Fix: `xtrtol=7` in the `[spice]` options, which ngspice reports as "Override trtol to 7". Check: the same `convert` deck at tt run both ways, side by side outside signoff: 7348 accepted time points and 94 s of analysis against 12968 and 143 s; the same codes; the array tops' difference just before each of the 64 clock edges differs by at most 9 uV between the two where it is held (0.05 mV where it still moves, just after a DAC step), and the VREFL, VREFH and driver outputs by at most 0.09 mV. With the option, `ripple` at tt took 409 s alone (`signoff sim`, ota schematic; code_shift 0, 75.0 mV peak to peak; no trtol-1 run of it was made to compare) and `convert` at ss_cold 121 s (codes as expected).

**KLU solver tried and dropped.** `option klu` made `convert` at tt about 15 % faster in a side-by-side pair of runs (169 s against 199 s, same codes), but in CI with eight runs at once the converter benches were no faster, and ngspice refuses `.noise` with KLU ("Noise simulation is not (yet) supported"), which the model bench needs. Every bench runs on the default solver.

Each figure is the time of one single-threaded ngspice run, as printed in its log by ngspice ("Total elapsed time"), or, for the offset search and the model bench, by the script (the model bench's figure adds its block runs, Icarus and the three transistor conversions). They come from the whole `.ci/run` in a fresh clone of commit 481e31e on this 8-core machine (2026-12-23, HOME empty), with every bench at reltol 1e-4, xtrtol 7 and a 20 ns time-step cap, the ota, both thermometer DACs and both buffers extracted and every other block from its schematic. Eight runs or more shared the eight cores, so a figure is above the time of the same run alone.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| record (8 conversions) | 917 s | not run (tt row) | not run (tt row) |
| ripple (3 conversions and the bank) | 984 s | 906 s | 1006 s |
| startup (two ramps, two conversions) | 483 s | 427 s | 457 s |
| dc_pwl (3 conversions) | 386 s | 372 s | 394 s |
| dc_linear (3 conversions) | 383 s | 373 s | 385 s |
| convert (2 conversions) | 289 s | 277 s | 258 s |
| power (1 conversion) | 375 s | not run (tt row) | not run (tt row) |
| offset, 20 samples | 1214 s (45 s to 83 s a sample) | 1354 s (56 s to 77 s) | 1466 s (62 s to 96 s) |
| model (block runs, Icarus records, 3 transistor conversions side by side) | 643 s | 636 s | 675 s |
| model fault (`thermdac_top_load_unit`, the model bench on a patched copy) | 454 s | 455 s | 458 s |
| flow (no corners, one core; the 2026-12-23 run of the flow bench alone, not read from this CI run) | 294 s | | |

The whole `.ci/run` took 41.7 minutes of wall time (2499 s), over the 30 minutes that the plan allows: the specification rows of the converter 2168 s and its faults 281 s in signoff's own count, and the three drawn cells' configurations about 20 s each. A second `.ci/run` in a fresh clone of commit 7a2bd73 (the same netlists and GDS) took 39.4 minutes (2362 s; specification rows 2018 s, faults 310 s) with every figure the same. The small benches (ota_loop, ota_step, ota_psrr, refbuf_loop, refbuf_offset, refbuf_step, thermdac_levels) print no elapsed time and took a few seconds a run. Added up, the runs took about 267 CPU minutes: the seven converter benches 145, the offset search 67, the model bench 33 and its fault 23. On 2 cores such a run would take about 134 minutes, over CI's 120.

**Converter benches 38 % slower with the drawn reference path.** Symptom: `convert` at tt took 289 s in CI against 185 s in the CI run of commit 7840d86, and every converter bench grew by about as much. Cause: not the number of time points, which barely changed, but the cost of each one. Two `convert` runs at tt side by side, one on commit c373cb8 (thermometer DACs and buffers from their schematics, first ota layout) and one on the drawn reference path, took 215 s and 296 s for 7374 and 7405 accepted time points and 40596 and 40983 iterations. With the buffer's schematic in place of its extraction the same run took 252 s, so the extracted buffers cost about 10 % and the rest comes with the extracted DACs. Taking all 1106 coupling capacitors of each extracted DAC out of the netlist gained only 5 % (239 s against 253 s for the same deck, the two run side by side), so the wiring capacitance is not the cause, and the cause within the DACs was not found. Fix: none yet. The offset search, the largest item, is to be shortened before more cells are extracted, and `ci_time` stays in `signoff/pending`.

**Benches timed out on a slower machine.** Symptom: the whole `.ci/run` in a fresh clone of commit f9a1ed5 (2026-12-24, HOME empty, the same netlists as 7a2bd73) ended in SIGNOFF FAIL after 95.7 minutes of wall time and 650 CPU minutes. `record` at tt passed its 30-minute time-out, `startup` its 20 minutes at every corner and `power` its 10 minutes, so those rows had no value, while every other row gave the same figure as before. Cause: the machine, an 8-core AMD EPYC of family 23 under KVM with 8 MiB of shared L3 cache. Each converter run, with seven others beside it, took 1.7 to 2.7 times as long as on the earlier machine (`convert` 702 s against 289 s at tt). Alone, the `startup` deck of that run at tt took 529 s (ngspice's elapsed time, run by hand outside signoff), against 483 s in CI on the earlier machine, so running side by side costs more here. `ripple` at ff_hot took 1751 s, 97 % of its 30 minutes, and `flow` 926 s, 77 % of its 20. Fix: every converter bench, `flow`, `offset` and `model` has a time-out of at least twice its longest run on this machine, or of twice an estimate of 2.5 times the earlier run where the bench was cut off. The time-outs catch a hung run. They judge nothing. The runs themselves are as slow as before, and `ci_time` stays in `signoff/pending`.

| Bench, run of f9a1ed5 | tt | ss_cold | ff_hot | time-out |
|---|---|---|---|---|
| ripple | 1706 s | 1603 s | 1751 s | 60 min |
| dc_pwl | 1014 s | 988 s | 1082 s | 40 min |
| dc_linear | 1015 s | 974 s | 1050 s | 40 min |
| convert | 702 s | 689 s | 723 s | 30 min |
| record | cut off at 30 min | not run (tt row) | not run (tt row) | 80 min |
| startup | cut off at 20 min | cut off at 20 min | cut off at 20 min | 50 min |
| power | cut off at 10 min | not run (tt row) | not run (tt row) | 40 min |
| offset, 20 samples (CPU time) | 4635 s (142 s to 277 s a sample) | 4350 s | 3865 s | 15 min a sample |
| model (CPU time) | 1294 s (718 s of wall time) | 1281 s | 1277 s | 45 min |
| flow (wall time, no corners) | 926 s | | | 40 min |

## Thermometer DAC layout

The thermometer DAC is drawn by `layout/thermdac.tcl`. Its 64 units of cap_mim_m3_1, 12 um by 12 um, sit on a grid of 13.6 um by 13.8 um sites inside a ring of 36 dummies. The pitch is set by capm.11 (1.34 um from a plate to any other metal3), and the rows are 0.2 um further apart because each unit's via tab runs along one edge of its bottom plate. The plates are painted by the script itself (metal3, capm and the capm contact to metal4), since the kit's generator puts a bottom-plate contact in metal4 beside every top plate. Units 2j and 2j+1 are mirrored through the array's centre, taken ring by ring from the inside out. The script checks that the units of codes 8, 32 and 56 have the whole array's centroid and stops with "centroid check failed" otherwise. It also extracts a flat copy and stops when the device count passes its ceiling of 240.

TOP is the units' own top plates joined by minimum-width metal4 straps along each row and a spine of short straps up the fourth column. A strap across the central gap at the last column leads it out through the dummy ring to the reset switch at the right edge, where the TOP and GUARD ports are placed for the buffer's input. The last strap of row 3 is left out, so that the guard in the right half of the central gap reaches the ring. Each bottom plate runs down in metal2 under its own column, below the other units' bottom plates, to its switch pair: rows 0 to 3 to the bank below the array and rows 4 to 7 to the bank above it. The references and supplies stay in those banks and in metal4 trunks outside the array, and the unit gates leave each bank at its outer edge.

| Port | Connection in the core | Function |
|---|---|---|
| TOP | buffer input (TOPL, TOPH) | Thermometer top |
| GUARD | buffer output (VREFL for DAC L, VREFH for DAC H) | Both plates of every dummy and the metal4 guard between the plates |
| UB0 to UB63 | thermometer drivers | Low puts the unit on VREFP |

The guard follows TOP, so its 276 fF of coupling to TOP does not scale the levels. It adds about 0.43 pF to the bus that the buffer drives: 289 fF to the units' bottom plates, 136 fF to VSS and 8 fF to VREFP. The schematic carries only the GUARD pin, because netgen drops the shorted dummies.

| Figure | Value | Source |
|---|---|---|
| Size | 155.60 um by 162.20 um (25238 um^2) | layout script, `signoff run signoff/thermdac.toml` |
| Devices | 230 extracted (64 units, 36 dummies, 128 switches, 2 reset devices), 194 compared after the dummies are dropped | layout script, LVS |
| TOP to fixed nets | 4.9 fF: VSS 2.67 fF, VCM 1.55 fF, VDD 0.35 fF, RSTB 0.19 fF, RST 0.12 fF | `signoff extract`, capacitance only |
| TOP to GUARD | 276 fF | `signoff extract` |
| TOP to each unit's own bottom plate, besides the device | 12.61 fF to 12.84 fF | `signoff extract` |

The rows below come from `signoff sim signoff/mysplin.toml thermdac_levels` and its crossing run in `signoff/crossings/mysplin.toml`, with the extracted DAC and the schematic buffer and bias, and from `signoff run signoff/thermdac.toml` for the DAC alone (`thermdac_cell`, GUARD stepped with each code). The earlier figures in "Reference buffer mismatch and the thermometer unit" and "Crossing runs" came from the schematic with a 7 fF estimate on the top.

| Corner | Top parasitic, extracted | Breakpoint error, extracted | DAC alone, parasitic and breakpoint |
|---|---|---|---|
| tt | 0.169 % | 0.041 unit | 0.034 %, 0.011 unit |
| ss_cold | 0.158 % | 0.039 unit | 0.031 %, 0.010 unit |
| ff_hot | 0.189 % | 0.046 unit | 0.037 %, 0.011 unit |
| ss_rc_low | 0.209 % | 0.050 unit | not run |
| ss_cold_hv | 0.157 % | 0.041 unit | not run |
| ff_hot_lv | 0.198 % | 0.048 unit | not run |
| ff_rc_high | 0.146 % | 0.036 unit | not run |

The limits are 0.25 % and 0.1 unit. One `convert` run at tt on the extracted DACs (`signoff sim signoff/mysplin.toml convert --corner tt`, run alone) gave code error 0 and a bus settling figure of 474 ns to 493 ns, against 476 ns to 478 ns in the same run with the DACs' schematic (both read with the former half-clock window, before "Settling figure cut off by its window"), so the `refbuf_settling` row stays open. The guard's 0.43 pF on each bus is the likely cause of the difference, which was not run apart. The run took 164.6 s of ngspice time against 157.6 s with the schematic, 4.5 % more. The model bench at tt on the extracted DACs (`signoff sim signoff/mysplin.toml model --corner tt`, on two cores) gave `code_diff` 0, DNL of -0.05 to 0.07 LSB, INL of -0.105 to 0.055 LSB and an SNDR of 31.7 dB, in 384 s of CPU time.

**Unit capacitance.** An ngspice AC run of one cap_mim_m3_1 of 12 um by 12 um at tt gives 295.9 fF, and the kit's parameters give 258.3 fF with low and 334.2 fF with high capacitors. The extracted unit carries another 12.6 fF to 12.8 fF between the metal4 of its top contact and its own bottom plate (4.3 % at tt, 4.9 % with low capacitors). Magic counts it although the capm plate, which lies between them and is tied to the metal4, screens that field in silicon. It is equal in every unit within 0.23 fF (0.08 % of a unit), so the ratios hold, but the extracted array is too large by that share, and the parasitic figures above read low by the same factor. Corrected, the worst figures are 0.176 % at tt, 0.198 % at ff_hot and 0.219 % at ss_rc_low.

**Plate fringe.** Magic's rules carry no capacitance for the capm layer, so the fringe of the top plates' own edges is not extracted. The capm plate sits a few tens of nanometres above its bottom plate (2 fF/um^2), the bottom plate reaches 0.2 um beyond it on every side, and the metal4 contact covers it to 0.2 um from its edge. Its edge field therefore ends on its own bottom plate (the kit's perimeter term, part of the device), on the neighbouring bottom plates (array nodes), and on the guard and the dummies, which follow TOP. The outer edges facing the dummies (384 um at 1.6 um to 1.8 um) couple about 30 aF/um to 45 aF/um, 12 fF to 17 fF, to GUARD, which a fixed dummy net would have taken from TOP. Only the slots between bottom plates, which the guard covers from above, open onto the substrate. By hand, that share is taken as no more than the extracted fringe of the metal4 edges beside it, about 1 aF/um, which gives about 1 fF and at most 3 fF over the 2970 um of unit plate edge. With 3 fF added to the corrected ss_rc_low figure the top parasitic is 0.237 %, and about 2 fF remain there for the buffer's input. The buffer's drawn gate wiring must therefore be guarded by a node that follows TOP as well.

**Kit generator blocked the top straps.** Symptom: a metal4 strap could not leave a unit to the right, and capm.11 would have set a 15 um pitch. Cause: the generator of cap_mim_m3_1 draws its bottom-plate contact as a via3 strip with metal4 along one side of the plate, and widens the bottom plate there. Fix: the script paints the plates itself, with no bottom-plate contact beside the top plate.

**Top plate took 22 fF to the substrate.** Symptom: the first extraction gave TOP 21.8 fF to VSS, which with the buffer would have put the top parasitic at about 0.27 % at tt. Cause: Magic puts the fringe of the top contact's metal4 edges on the substrate even over the bottom plate. Moving the contact's edge 0.8 um or 1.8 um further inside the plate, before the guard was drawn, gave 22.7 fF and 24.0 fF. Fix: a metal4 guard in every gap between plates, 0.45 um from the top metal, joined to the dummies on GUARD. TOP to VSS fell to 2.7 fF.

**Metal4 errors at the corners of the array.** Symptom: the first guard gave 8 m4.1 errors in KLayout and 4 met4.1 and 8 met4.5a errors in Magic, all at the four corners of the array, where the guard lines overlapped the corner dummies and met each other. Cause: those corner pieces left slivers under 0.3 um wide, and spacings of 0.4 um or less beside the wide plates, where met4.5a asks for 0.4 um. Fix: the guard keeps 0.45 um from the top metal and clear of the corner dummies, which removed the width errors, and the outer column lines end level with the unit plates, which removed the rest.

**Estimated load gone from the model fault.** Symptom: `tests/faults/thermdac_top_load_unit.patch` changed the 7 fF estimate on TOPL in `spice/core.sp`, which the layout removed, so it could no longer apply. Fix: the patch adds its 7 pF load on TOPL as a new line. On a patched copy, `signoff sim signoff/mysplin.toml model --corner tt` gave `code_diff` from -7 to 1, so `model_agreement` misses as before. The other corners and signoff's own fault run were not repeated.

**Redraw check failed on GUARD.** Symptom: `make redraw-check` reported "Netlists match uniquely with port errors" for thermdac. Cause: its reference, the netlist of the former generated schematic, has no GUARD port. Fix: the port was added to the reference's subcircuit line by hand, and the check matches again.

## Reference buffer headroom and settling

The buffer keeps its topology (low-threshold pair with its body on the tail, series fold sources, degenerated mirror, Miller capacitor with a zero resistor). Its PMOS mirror family now has four times its former W/L and about half its former overdrive, so that the bias sink for IRBL keeps its drain in saturation at 1.62 V and -40 C, and the output stage and compensation were resized for speed. bias.sch is unchanged, so IOTA and ICMP are unchanged. The changes are listed below.

| Device | Before | Now | Reason |
|---|---|---|---|
| MP0 (IREF diode) | 4/12 | 8/6 | Vsg 1.31 V instead of 1.46 V at ss_cold |
| MP1, MP1B (tail reference) | 8/18 | 16/9 | same ratio to MP0 |
| MP3, MP3B, MP4, MP4B (fold sources) | 20/18 | 80/18, four fingers | same ratio, four times the area for matching at the lower overdrive |
| MN6, MN7 (mirror) | 4/6 | 4/5 | faster mirror pole |
| RS1, RS2 (degeneration) | 350 um | 300 um | faster mirror pole |
| MP7 (output load) | 18/12 | 54/6, two fingers | 13 uA at tt, so the rise is no longer held back by the pull-up |
| MN8 (output device) | 8/1 | 12/1, two fingers | output pole |
| RZ (zero resistor) | 44 um | 34 um | see "Closed loop slower than its unity-gain frequency" |

The bias sink for IRBL now has 0.31 V at ss_cold (0.16 V before) and 0.27 V at ss with low resistors (0.12 V before), against a saturation voltage of about 0.17 V to 0.21 V. It gives 1.52 uA at ss_cold and 2.42 uA at ss with low resistors (1.43 uA and 1.85 uA before). MP3B, the half of the fold source at the fold node, has 0.20 V against its 0.10 V saturation voltage at ss_cold (0.16 V against 0.18 V before). These operating points come from `op` runs of the `refbuf_loop` deck at 0.6 V input (schematic).

### Step bench

`benches/refbuf_step.sp` drives DAC L from PWL sources through the kit's inverters (the core's `thermdrive`), with its top reset to VCM at code 32 until 1 us. The code then steps to 48, to 8 at 3.5 us (40 units down), to 16 and to 56 at 7.5 us (40 units up). Buffer L drives the P array with every unit on the bus and the 50 fF bus wire. `mysplin/step.py` reads the waveform and prints, for each 40-unit step, the last time the bus is more than 0.5 mV from the level that it holds 1.5 us after the step (`settle_fall_ns`, `settle_rise_ns`, and the worse of the two as `settle_ns`). It fails when a step is missing or when the bus does not move by 40 units within 25 mV. Its tests are in `tests/test_step.py`.

### Final figures

Schematic, `signoff sim` at each corner (`refbuf_loop`, `refbuf_step`, `thermdac_levels`, and `refbuf_offset` with 20 samples). Ranges are over the three input levels, and each sigma is the worst of the three levels.

| Corner | Step settling, fall / rise | UGF | Phase margin | A0 | Current | sigma(L - H), corner supply / 1.62 V / 1.98 V | Top parasitic | Breakpoint error |
|---|---|---|---|---|---|---|---|---|
| tt | 726.6 / 624.9 ns | 3.50 to 3.54 MHz | 81.5 to 81.9 deg | 81.9 dB | 22.4 uA | 0.748 / 0.752 / 0.743 mV | 0.189 % | 0.046 unit |
| ss_cold | 956.5 / 819.0 ns | 2.35 to 2.45 MHz | 79.2 to 80.5 deg | 77.1 dB | 16.9 uA | 0.774 / 0.774 / 0.763 mV | 0.178 % | 0.043 unit |
| ff_hot | 531.4 / 426.1 ns | 4.96 to 5.01 MHz | 76.5 to 77.2 deg | 81.4 dB | 29.6 uA | 0.732 / 0.739 / 0.732 mV | 0.213 % | 0.052 unit |
| ss_cold_hv | 934.7 / 824.5 ns | 2.78 to 2.81 MHz | 81.4 to 82.2 deg | 76.5 dB | 18.0 uA | not run | 0.174 % | 0.044 unit |
| ff_hot_lv | 544.0 / 396.9 ns | 4.34 to 4.40 MHz | 74.7 to 76.0 deg | 82.2 dB | 28.1 uA | not run | 0.223 % | 0.056 unit |
| ss_rc_low | 463.3 / 488.0 ns | 4.82 to 5.09 MHz | 63.3 to 67.8 deg | 67.0 dB | 27.0 uA | not run | 0.245 % | 0.063 unit |
| ff_rc_high | 1048.5 / 949.0 ns | 2.02 to 2.07 MHz | 86.4 to 86.9 deg | 90.9 dB | 17.8 uA | not run | 0.162 % | 0.039 unit |

`convert` at ss_cold (`signoff sim signoff/mysplin.toml convert --corner ss_cold`, schematic blocks, extracted ota) gives code error 0 in both conversions on the final design, and its `bus_settle_ns`, still read with the former half-clock window in that run, 498.1 ns.

The current is that of one buffer from its own supply, the 2 uA of its IREF diode included. Two buffers draw about 9 uA more than before at tt, about 17 uW, which puts the converter near 219 uW against the 350 uW limit (an estimate from the 202 uW of the last power run; the power bench was not run again).

### Attempts

Each attempt was a scratch copy of the schematic netlist, judged with `signoff sim` by `refbuf_step` and `refbuf_loop` at tt, ss_cold and ff_hot and by `refbuf_loop` at ss_rc_low. sigma(L - H) is from 20 samples of `refbuf_offset` at tt and 0.9 V unless the row says otherwise. The worst phase margin covers the three corners and ss_rc_low where it was run.

| Attempt | Change | Step settling at ss_cold, fall / rise | UGF at ss_cold | Worst phase margin | Current at tt | sigma(L - H) | Top parasitic |
|---|---|---|---|---|---|---|---|
| committed | | 1084.9 / 843.2 ns | 1.94 to 2.00 MHz | 63.0 deg (ss_rc_low) | 17.9 uA | 0.674 mV | 0.212 % (ff_hot), 0.233 % (ss_rc_low) |
| 1 | Slew boost with no current limit: a PMOS gated by fold node F1 into X, a PMOS gated by F2 onto the bus | not measured, the bus fell to 20 mV (tt 1337.9 / 865.6 ns) | 1.94 to 2.00 MHz | 69.1 deg (ff_hot) | 17.9 uA | not run | not run |
| 2 | Boost limited to about 10 uA at tt by a PMOS source from IREF: F1 gates a PMOS into X, F2 a PMOS into the mirror diode | 940.4 / 840.5 ns (tt 607.8 / 919.5 ns) | not run | not run | 17.9 uA at balance | not run | not run |
| 3 | PMOS mirror family at four times W/L (MP0 8/6, MP1 16/9, fold sources 40/9, MP7 36/6), cascode-bias diode MP2 at L = 20 um | 1064.2 / 905.5 ns | 2.80 to 3.01 MHz | 72.8 deg (ff_hot) | 18.0 uA | 0.864 mV | not run |
| 4 | Attempt 3 with RZ 16 um | 814.3 / 826.7 ns | 1.86 to 1.91 MHz | 56.1 deg (ff_hot) | 18.0 uA | not run | not run |
| 5 | Attempt 3 with indirect compensation: the Miller capacitor from the bus to fold node F2, RZ 2 um | not measured, the bus wanders by about 100 mV | 2.28 to 2.59 MHz | 78.4 deg (ff_hot) | 18.0 uA | not run | not run |
| 6 | Attempt 3 with MP7 54/6, MN8 12/1, CC 25 um, RZ 29 um, mirror 4/3 in two fingers with 175 um degeneration | 768.4 / 597.1 ns | 2.88 to 3.02 MHz | 61.6 deg (ss_rc_low) | 22.2 uA | 1.14 mV, 1.21 mV at ss_cold | not run |
| 7 | Attempt 6 with fold sources 80/18 and the committed mirror | 690.2 / 755.2 ns | 2.57 to 2.66 MHz | 45.7 deg (ss_rc_low) | 22.2 uA | 0.695 mV | not run |
| final | Attempt 7 with mirror 4/5, 300 um degeneration, CC 28 um, RZ 34 um, fold sources in four fingers, MP7 and MN8 in two | 956.5 / 819.0 ns | 2.35 to 2.45 MHz | 63.3 deg (ss_rc_low) | 22.4 uA | 0.748 mV, 0.774 mV at ss_cold | 0.213 % (ff_hot), 0.245 % (ss_rc_low) |
| 8 | Final with the tail 1.5 times (MN1 8/8, MN2 4/8, MN3 24/8), fold sources 120/18 in six fingers, 200 um degeneration, MP7 72/6, MN8 16/1, CC 32 um, RZ 26 um | 794.0 / 679.6 ns | 2.78 to 2.92 MHz | 66.0 deg (ss_rc_low) | 29.6 uA | 0.726 mV at ss_cold | 0.219 % (ff_hot), 0.253 % (ss_rc_low) |
| 9 | Final with fold sources 120/18 in six fingers and 200 um degeneration | 901.5 / 758.1 ns | 2.20 to 2.28 MHz | 61.7 deg (ss_rc_low) | 25.4 uA | 0.919 mV | not run |

The final design holds every row except `refbuf_step_settling` (956.5 ns at ss_cold against 400 ns) and reaches 2.35 MHz at ss_cold, not the 2.75 MHz that a 58 ns time constant asks. Attempt 6 reaches 2.88 MHz and settles in 768 ns, but misses sigma(L - H) by half. Attempt 8 reaches 2.78 MHz and 794 ns and holds sigma(L - H), but its top parasitic is 0.253 % at ss_rc_low. Attempts 8 and 9 start from the final design. The crossings above were run on the final design only, and `refbuf_step` gave the committed design 1012.3 ns at ss_cold_hv, 611.8 ns at ff_hot_lv, 634.4 ns at ss_rc_low and 1108.6 ns at ff_rc_high for comparison.

**Slew boost fired on the DAC edges.** Symptom: with attempt 1 the bus fell to 20 mV after the falling step, and with attempt 2 it fell to 0.11 V at the start of the rising step, although that step goes up. Cause: every thermometer edge moves TAIL through the pair's gate capacitance (about 3 pF a device, since the body sits on TAIL), and the pair's drain junctions pull both fold nodes down by up to 1 V for 10 ns to 20 ns. A boost gated by a fold node therefore fires at the start of every step, in either direction. Without a limit, the boost into X is multiplied by the output device and overshoots to the rail. Fix: none found that the edges do not trigger, so the boosts were dropped.

**Bias sink in triode at 1.62 V.** Symptom: IRBL gave 1.43 uA at ss_cold and 1.85 uA at ss with low resistors. Cause: the 4/12 IREF diode needed 1.46 V to 1.50 V, leaving the sink 0.16 V and 0.12 V. Fix: the whole PMOS mirror family at four times W/L (attempt 3). At equal area this doubles the fold sources' gm and raised sigma(L - H) from 0.674 mV to 0.864 mV, so the fold sources were then made four times larger (80/18 in four fingers of 20/18).

**Closed loop slower than its unity-gain frequency.** Symptom: attempt 3 crosses at 2.8 MHz to 3.0 MHz at ss_cold, yet the last 100 mV of a step decays with a time constant of about 125 ns, not 55 ns. Cause: the zero resistor puts a left-half-plane zero at 1/(RZ CC) close to the crossover, and gm1 RZ is about 1.2. The loop gain then flattens near 0 dB above the zero, and the closed-loop pole lies at the unity-gain frequency divided by (1 + gm1 RZ). The AC figure of `refbuf_loop` does not show this. Fix: a shorter RZ (attempt 4) speeds the decay but takes the phase lead away, which leaves 56 degrees at ff_hot. The final design uses 34 um, where the decay time constant is about 95 ns at ss_cold.

**Indirect compensation unstable with the DAC top.** Symptom: with the Miller capacitor on fold node F2, `refbuf_loop` gave 78 to 84 degrees, but in `refbuf_step` the bus wandered by about 100 mV and never settled. The loop bench drives IN from an ideal source, while the step bench leaves it on the floating DAC top, which couples to TAIL through the pair. The mechanism was not traced further. Fix: back to Miller compensation at X.

**A faster mirror costs matching.** Symptom: attempt 6 met the phase margin at ss_rc_low but gave sigma(L - H) of 1.21 mV at ss_cold. A run with only the mirror changed (4/3 in two fingers, 175 um degeneration) gave 0.95 mV at tt. Cause: at ss with low resistors the bias gives 2.4 uA, the loop crosses at about 5 MHz, and the degenerated mirror's pole (about 4 MHz) lies below the crossover. Speeding the mirror up raises its effective gm, and its threshold mismatch reaches the input as sigma(Vt) gm_mirror / gm1. Fix: the final mirror (4/5, 300 um) sits between the two, with 63.3 degrees at ss_rc_low and 0.774 mV at ss_cold. Note that the committed design's 63 degrees at ss_rc_low partly came from its starved bias sink, which kept the current 23 % low there.

**Top parasitic follows the pair current.** Symptom: attempt 8 gave 0.253 % at ss_rc_low. Cause: the share of the top charge that the pair's gate takes changes with level more at a higher pair current. The committed design had 0.233 % there with its sink starved, the final design has 0.245 %, and a tail of twice the length (MN1 16/16, MN3 48/16) still gave 0.254 %, so the tail's output conductance is not the cause. Fix: the tail stays at 2.15 uA at tt.

**Step bench read a 450 mV step at ff_hot.** Cause: the level before the step was read at the control edge, where the kick of the DAC edge already moved the bus by 50 mV. Fix: the level is read 10 ns before the edge.

### Why 400 ns is out of reach here

At ss_cold the falling step of the final design takes about 50 ns of kick (TAIL follows the DAC top through the pair's gate capacitance, the fold node F2 collapses and the bus first moves up by about 12 mV), about 300 ns of slewing at 1.3 V/us, and about 600 ns of linear decay from 115 mV to 0.5 mV with a time constant of about 95 ns. The rise slews at the same 1.3 V/us, so it is limited by the Miller capacitor and no longer by the class-A pull-up. The slew rate is the fold current over CC, and the unity-gain frequency is gm1 over CC. With the pair in weak inversion, their ratio is set by the fold current over the tail current, so 400 ns needs about 4 V/us and a 50 ns time constant together, that is, about 2.5 times the fold current with a mirror pole above the crossover at ss_rc_low. At the present gm1 the sigma(L - H) budget does not allow that mirror, and a slew boost must be one that the DAC edges do not trigger. The row stays unmet with its best figure, 956.5 ns at ss_cold on the final design (768.4 ns in attempt 6, which fails sigma(L - H), and 794.0 ns in attempt 8, which fails the top parasitic at ss_rc_low). The output stage stays class A, with 13 uA at tt.

### Rows added

`refbuf_step_settling` (`refbuf_step.settle_ns`, at most 400 ns at tt, ss_cold and ff_hot), `refbuf_gain` (`refbuf_loop.a0_db`, at least 66 dB) and six mismatch rows at the supply limits, `refbuf_mismatch_low_lv` to `refbuf_mismatch_high_hv`. signoff takes one value a sample for a sigma, so each level at each supply limit has its own figure (`l_minus_h_low_lv_mv` and so on) and its own row. `make redraw-check` no longer compares the buffer, because its sizes now differ from the generated netlist that it replaced, and that netlist was removed.

## Reference buffer layout

The reference buffer is drawn by `layout/refbuf.tcl` as one cell that the core places twice, for buffer L and buffer H. The NMOS bias and mirror row lies along the bottom, the input pair above it in an isolated p-well, and the PMOS rows above the pair: the fold cascade halves (rows c and d), the fold sources at VDD (rows a and b), and at the top the IREF diode, the tail reference, the cascode-bias diode and the output load. The degeneration and zero resistors form a column at the left edge with the Miller capacitor and the decoupling capacitor over them. Each row has a channel of metal3 tracks, and metal4 trunks join a net's tracks across channels.

| Group | Placement | Check in the script |
|---|---|---|
| Input pair MN4 (A), MN5 (B) | eight 14/7 units over two rows, D A B B A D below and D B A A B D above, with the end dummies on TAIL | `check_centroids` |
| Fold sources MP3, MP4 and MP3B, MP4B | sixteen 20/18 units in four rows of four, MP3 MP4 MP4 MP3 over MP4 MP3 MP3 MP4, and the same for the cascade halves | `check_centroids` for each pair of rows and for the two sides |
| Degeneration RS1, RS2 | two 150 um segments a side, D A B B A D, dummies shorted to VSS | `check_centroids` |
| Mirror MN6, MN7 and cascodes MP5, MP6 | side by side | `check_mirror` |

If you move a device of a matched group, the build stops with "centroid check failed:" or "mirror check failed:". The script also extracts a flat copy and stops when the device count passes its ceiling of 60, which was set before the cell was drawn.

### Input wiring and its guard

The pair sits in a p-well on deep n-well, tied to TAIL by tap strips above and below the rows, so every poly head and gate strap of the pair lies over a well that follows TOP. The lower row has its gate contacts at its top edge and the upper row is flipped, so that the two rows face each other with their gates. Only gate lines run between the rows: three metal3 tracks, TAIL, IN and OUT, with IN (0.3 um, minimum width) between the two nets that follow TOP. IN runs from the pair to the IN port at the right edge of the cell, and TAIL and OUT run beside it to the edge. Where IN crosses the well ring and leaves the cell, a metal2 plate on TAIL lies under it. Sources and drains leave the pair outward, away from the gate lines, so no drain track runs beside IN.

The kit's device cell with full-length contacts puts about 1.2 fF of wiring between gate and drain in each 14 um unit (contact strips and first metal beside the gate), as a scratch extraction of the kit cell alone in Magic shows. The pair units therefore carry contacts and first metal on the middle fifth of each strip only, and each drain is taken out 0.75 um clear of the gate. The same is done for the fold units, where full strips would add 1.8 fF from gate to drain and 0.9 fF from drain to well on each unit.

| Coupling of IN in `build/extracted/refbuf.spice` (`signoff extract signoff/refbuf.toml refbuf`, capacitance only) | Value |
|---|---|
| to TAIL | 16.27 fF |
| to OUT | 5.10 fF |
| to F2, the drain of MN5 | 1.78 fF |
| to VSS | 0.39 fF |
| to VDD | 0.19 fF |
| to S2, IREF, F1 and S1 together | 0.18 fF |

Of the 23.9 fF on IN, 21.4 fF is to TAIL and OUT, which follow TOP and so do not scale the levels, and 2.5 fF is to nets that do not follow it. With the extracted buffer the top parasitic is lower than with the schematic buffer at every corner (table below). The cause was not traced.

### Size and devices

| Figure | Value | Source |
|---|---|---|
| Size | 130.47 um by 204.03 um (26620 um^2) | layout script, `signoff run signoff/refbuf.toml` |
| Devices | 56 extracted against a ceiling of 60: 46 transistors (the 12 pair units among them), 8 resistor segments and 2 capacitors. The 4 pair dummies and 2 resistor dummies are dropped in LVS | layout script, LVS |
| DRC | no errors in KLayout's deck or in Magic's full rules | `signoff run signoff/refbuf.toml` |
| LVS | match | `signoff run signoff/refbuf.toml` |

The cell's own row, `refbuf_cell_pm`, holds the loop phase margin of the buffer alone as a follower into 2 pF, fed 2 uA at IREF, at 0.6 V, 0.9 V and 1.2 V (`benches/refbuf_cell.sp`, limit 60 degrees). `signoff run signoff/refbuf.toml` gives 75.2 to 76.3 degrees at tt, 64.7 to 66.9 degrees at ss_cold and 70.8 to 71.4 degrees at ff_hot, and SIGNOFF PASS. The picture of the layout is `doc/refbuf_layout.png`, written by `make layout-png`.

### Figures of the extracted buffer

Every figure below comes from the extracted buffer, with the bias and fine arrays from their schematics and the extracted thermometer DACs and ota, in runs under `/work/runs/refbuf-layout`. The corners come from `signoff sim signoff/mysplin.toml refbuf_loop thermdac_levels --corner tt,ss_cold,ff_hot`, the crossings from `signoff sim signoff/crossings/mysplin.toml refbuf_loop thermdac_levels --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high --samples 0`. Phase margin is the range over the three input levels and gain is the lowest of the three. The schematic figures in parentheses are those of "Final figures" in "Reference buffer headroom and settling".

| Corner | `refbuf_pm` (deg) | `refbuf_gain` (dB) | `thermdac_parasitic` | `thermdac_breakpoint` |
|---|---|---|---|---|
| tt | 77.3 to 77.8 (81.5 to 81.9) | 81.9 (81.9) | 0.184 % (0.189 %) | 0.045 unit (0.046 unit) |
| ss_cold | 77.4 to 78.7 (79.2 to 80.5) | 77.3 (77.1) | 0.172 % (0.178 %) | 0.042 unit (0.043 unit) |
| ff_hot | 69.5 to 70.1 (76.5 to 77.2) | 81.3 (81.4) | 0.204 % (0.213 %) | 0.049 unit (0.052 unit) |
| ss_cold_hv | 79.3 to 80.1 (81.4 to 82.2) | 76.7 (76.5) | 0.169 % (0.174 %) | 0.043 unit (0.044 unit) |
| ff_hot_lv | 68.7 to 70.3 (74.7 to 76.0) | 82.1 (82.2) | 0.214 % (0.223 %) | 0.052 unit (0.056 unit) |
| ss_rc_low | 60.4 to 64.3 (63.3 to 67.8) | 67.2 (67.0) | 0.236 % (0.245 %) | 0.059 unit (0.063 unit) |
| ff_rc_high | 83.6 to 84.2 (86.4 to 86.9) | 90.8 (90.9) | 0.157 % (0.162 %) | 0.039 unit (0.039 unit) |

The unity-gain frequency at ss_cold fell from 2.35 to 2.45 MHz on the schematic to 2.20 to 2.28 MHz. About 74 fF of the extracted wiring lies between the Miller capacitor's metal4 top-plate connection and its bottom plate, which adds about 5 % to CC.

sigma(L - H) of 20 samples, `signoff sim signoff/mysplin.toml refbuf_offset --corner tt,ss_cold,ff_hot --samples 20`, in mV at each level and supply:

| Corner | low | mid | high | low, 1.62 V | mid, 1.62 V | high, 1.62 V | low, 1.98 V | mid, 1.98 V | high, 1.98 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.521 | 0.515 | 0.512 | 0.526 | 0.521 | 0.517 | 0.516 | 0.511 | 0.508 |
| ss_cold | 0.567 | 0.557 | 0.552 | 0.567 | 0.557 | 0.552 | 0.552 | 0.542 | 0.538 |
| ff_hot | 0.495 | 0.491 | 0.489 | 0.503 | 0.499 | 0.497 | 0.495 | 0.491 | 0.489 |

On the schematic the worst was 0.774 mV at ss_cold. The extracted netlist has one device a finger, each with its own mismatch draw, and a new set of draws, so the figure moves by more than its sampling error. Which of the two moved it was not traced.

`refbuf_step` (`signoff sim signoff/mysplin.toml refbuf_step --corner tt,ss_cold,ff_hot`) settles the 40-unit steps, fall and rise, in 831.0 / 560.4 ns at tt, 1116.2 / 683.5 ns at ss_cold and 614.6 / 540.3 ns at ff_hot (schematic 726.6 / 624.9, 956.5 / 819.0 and 531.4 / 426.1 ns). `refbuf_step_settling` stays unmet, now at 1116.2 ns at ss_cold. The fall is slower with the lower unity-gain frequency.

`signoff sim signoff/mysplin.toml convert --corner tt`, run alone with both buffers extracted, gives code error 0 in both conversions, `refbuf_settling` 1203.6 ns to 1207.7 ns (still unmet, as on the schematic) and a bus error at the strobes of 0.077 mV to 0.109 mV. It took 3 minutes 43 seconds.

### Failures met

**P-diffusion too far from a well tap.** Symptom: 15 LU.3 errors in Magic on the fold rows, and nwell.2a, hvi.5 and diff/tap.10 errors at their right end. Cause: a 20 um finger is more than 15 um long, so one tap strip above the row did not reach its lower part, and the tap strips ran 0.3 um past the well. Fix: a tap strip below every PMOS row as well, ending inside the well.

**Drain wiring on the input.** Symptom: the first draft put 4.98 fF between IN and F2. Cause: the kit's device cell carries contacts and first metal the whole length of each strip beside the gate. Fix: contacts on the middle fifth of each strip and the drain taken out 0.75 um from the gate, which left 1.78 fF.

**Phase margin lost at ss with low resistors.** Symptom: `refbuf_pm` read 53.4 degrees at ss_rc_low on the first layout (63.3 degrees on the schematic). Cause: the cascodes sat in the top row, so the fold nodes, the mirror node and X ran the whole 200 um height on metal4 trunks 0.6 um apart, which put 41 fF between F1 and F2 and 27 fF between the mirror node and X. The `refbuf_loop` deck of that run, rerun by hand at ss_rc_low with wiring capacitors taken out of the extracted netlist, gave 62.1 degrees with all of them removed, 58.5 degrees with only those on F1 and F2 removed, and 58.5 degrees with only those on the mirror and degeneration nodes removed. Fix: the cascodes moved to a pocket of the PMOS well beside the pair, the mirror to the left end of the bias row, the capacitors to the foot of the resistor column, the fold and mirror trunks beside the cascodes with F1 and F2 3 um apart, an empty track slot beside each fold node, and partial contacts on the fold units. The margin is now 60.4 degrees there.

**Gate shorted to the fold nodes in a draft.** Symptom: LVS found IREF joined to F1 and F2. Cause: a fold unit's drain, taken out 0.75 um to the right, landed 0.26 um from the next unit's gate via at its left. Fix: each fold unit's gate is tied at the middle of its contact.
