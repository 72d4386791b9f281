# Design notes

Each entry is a failure met while the converter was designed, with its symptom, cause and fix. Figures come from schematic runs with `signoff sim` unless an entry says otherwise.

## Controller under d_cosim

**Simulation hangs at time zero.** Symptom: ngspice printed the initial solution and never advanced when the controller drove its thermometer outputs. Cause: the Icarus shim of d_cosim carries each Verilog port in one 32-bit word. A wider port is read past that word, and a high bit among the first word's top bits sends the shim's output loop round for ever, while bits above 32 are lost. Fix: the wrapper `mysplin_cosim` has one input vector of 21 bits and five output vectors of 32 bits, each declared `[0:31]` so that node i of a list is bit i. The single output vector of the plan cannot pass through this shim.

**Node lists read backwards.** Symptom: with the first wrapper, control outputs landed on the wrong nodes. Cause: the shim maps the first node of a port to its leftmost bit. Fix: every port counts upwards from the left, in node-list order.

## Leaf cells

**Fine CDAC netlist fails with no message.** Symptom: xschem exited with status 10 and wrote a netlist. Cause: the two segment-rail gates closed on the complement of a control, and the generator appended `B` to a name that already ended in one, leaving `ENDLBB` undriven. xschem's log (`-l`) named the node. Fix: the gate helper takes the complement's name explicitly.

**Bias stuck near 8 nA at ss_cold.** Symptom: the start-up left the beta multiplier in its zero-current state. Cause: the first start-up device joined the PMOS gate to the NMOS gate, and with a PMOS threshold of about 1.1 V at ss_cold neither mirror could conduct. Fix: the start-up pulls the PMOS gate to VSS, and the PMOS mirror uses low-threshold devices.

**Bias current nearly flat over corners.** Symptom: 0.4 to 1.3 times the tt current in weak inversion. Cause: core devices too wide for 1 uA. Fix: W/L of 1/8 puts them in strong inversion. The cell now gives 0.76 times the tt current at ss_cold and 1.31 times at ff_hot, a narrower spread than the plan's 0.55 and 1.8.

**Reference buffer phase margin 33 degrees.** Cause: the Miller right-half-plane zero and the 1.7 pF array pole. Fix: about 41 kOhm of res_high_po in series with the Miller capacitor, which gives 72 to 74 degrees.

**Reference buffer drew 23 uA.** Cause: the short-channel output load conducted twice its ratio. Fix: a narrower load, now 14.4 uA at tt.

**No model for long native devices.** Symptom: ngspice found no model bin. Cause: nfet_03v3_nvt has models only up to L = 0.6 um, and pfet L = 40 um has none. Fix: nfet_05v0_nvt for the buffer input pair and L = 20 um for the start-up pull-up.

**Driver outputs stuck at 0.04 V.** Cause: half of each first-stage load was a fixed mirror. Low outputs pulled the summing nodes to 0.47 V, starved the tail, and the common-mode loop could only turn off its own half. Fix: all load current goes through the common-mode mirror.

**Driver loop gain read with the wrong sign.** Cause: a sign convention of Tian's method. Fix: the formula was checked on a small circuit with a known return ratio, and the bench uses T = -1/(1 - 1/D).

**Driver open-loop gain only 57 dB.** Cause: the input pair's output conductance at L = 1 um and the 100 kOhm feedback resistors loading the second stage. Fix: cascoded input pair whose cascode gate rides on the tail, longer loads and a wider second-stage device.

**Driver gain error 0.27 %.** Cause: each resistor of the gain network came out at 50 kOhm. Fix: longer segments. Wider resistors would match better but cost 17 degrees of phase margin through their capacitance on the summing nodes, so W = 1.41 um was kept.

**Driver output common mode 24 mV off.** Cause: the common-mode error pair left its tail node at 0.14 V, in triode. Fix: a 4/2 low-threshold pair with 20 kOhm degeneration, which also brought the common-mode phase margin at ff_hot from 50 to 65 degrees.

**Ota schematic unreadable.** Symptom: the generated `ota.sch` placed every device on a grid with a label on each pin and no wire, so the topology could not be followed on the sheet. Cause: the sheet was written by a program. Fix: the sheet is drawn by hand in signal-flow order (bias, second stage, first stage, common-mode feedback, sense strings), with wires on every signal path and labels only for supplies and bias. `make redraw-check` compares its netlist with the generator's last netlist (`tests/cases/ota_generated.spice`), and netgen reports that the circuits match uniquely. The generator was removed.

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

**Offset search read stale results.** Symptom: after a new transient every trial read the same output, and a new trim code had no effect. Cause: a `stop` from the previous run stayed set, and `reset` reloads the deck, undoing earlier `alter` commands. Fix: `delete all` and `reset` before each run, then apply the trim code and level.

**Record bench read the second map from the start.** Symptom: the first four conversions of `record` reported map 24/48/56 instead of 24/32/40. Cause: ngspice pastes a braced expression into a B-source without parentheses, so `{a} + {b - c} * ramp` became `a + b - c * ramp`. Fix: every braced term of the map sources sits in its own parentheses, and a short check deck showed the step at the change time.

**Power bench lost its reference currents.** Symptom: the power bench failed in CI on a missing vector. Cause: the bench references became B-sources so that they can follow a supply profile, and the deck still probed the old voltage sources. Fix: the deck probes the B-sources' currents.

**Offset search level.** The trim search drives the VREFL bus from a bench source through 1 kOhm, in place of the thermometer DAC and its buffer, because it needs levels finer than the 12.5 mV DAC step. Every other block of the signal path is the converter's own.

## CPU time of the benches

Each figure is the time of one single-threaded ngspice run, as printed by the deck's `rusage` (or, for the offset search, by the script for each sample), taken from the whole `signoff run` of CI in a fresh clone on this 8-core machine, with every bench at reltol 1e-4 and a 20 ns time-step cap. Runs shared the cores, so a figure is close to the CPU time of its run. Benches not listed take a few seconds.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| record (8 conversions) | 599 s | not run (tt row) | not run (tt row) |
| dc_linear (3 conversions) | 263 s | 253 s | 225 s |
| dc_pwl (3 conversions) | 237 s | 236 s | 221 s |
| convert (2 conversions) | 168 s | 175 s | 149 s |
| startup (two ramps, two conversions) | 285 s | 263 s | 234 s |
| ripple (3 conversions and the bank) | 628 s | 602 s | 606 s |
| power (1 conversion) | 93 s | not run (tt row) | not run (tt row) |
| offset, each of 20 samples | 9 to 28 s | 10 to 26 s | 9 to 29 s |

One conversion takes about 75 s at tt in the record run, within the 1.5 minutes of the CPU budget, and the offset search stays within 30 s a sample. The whole `signoff run` took 19 minutes of wall time on 8 cores.
