Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a
second reading later added three cases (C1 to C3). Each row gives the failing
case, its severity, the fix and what covers it. A row marked open is still
listed in ``signoff/pending`` or awaits a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Blocks sized at ss_cold and summed at tt draw about 238 uA, 464 uW
       against the limit of 350 uW.
     - Serious
     - Currents set at tt (150 uA in all). Speed figures must hold at ss_cold
       with the lower current.
     - ``power`` bench at tt; speed rows (``ota_step``, conversions) at ss_cold.
   * - R2
     - A thermometer top released on the edge that moves its units loses
       charge to VCM; map 16/48/56 moves codes near B3 by up to 2.
     - Serious
     - Tops released at clock 1, DAC L set at clock 2. The P array joins the
       bus only after the inputs open, through a break-before-make pair of
       standard cells.
     - ``record`` bench (map change to 16/48/56); the controller's sequence
       test is not built yet and stays open.
   * - R3
     - A start-up bench with a running clock over 1 ms costs about two CPU
       hours a corner.
     - Serious
     - CLK static and RST_N asserted during both ramps, one conversion after.
     - ``startup`` bench, CPU time in the design notes.
   * - R4
     - A trim step set at the comparator is 1.5 to 2.25 mV at x, leaving
       up to 1.1 mV of residual before noise.
     - Serious
     - Trim step 1.3 to 2.0 mV at x over Cp and corners, range at least
       40 mV.
     - ``offset`` bench at every corner (trimmed row met; the step is
       1.6 to 2.5 mV at x, so its budget stays open).
   * - R5
     - An NMOS buffer input is cut off at 0.6 V at ss_cold, a PMOS one at
       1.2 V on 1.62 V.
     - Serious
     - Native NMOS input pair in a folded-cascode buffer.
     - ``convert`` bench, map 8/28/56, at every corner.
   * - R6
     - Supply ripple passes through a Miller buffer to the bus, 56 mV at x.
     - Serious
     - NMOS output device with its Miller capacitor on its gate, referred to
       VSS, and a PMOS load whose gate is held to VDD by a capacitor, so a
       supply edge leaves both gate-source voltages steady. Bus error budget
       1.5 mV before a strobe.
     - ``ripple`` bench at every corner.
   * - R7
     - Fed from 1.62 V through a real impedance, the rippled rail dips below
       the range at ss_cold and rings above it at ff_hot.
     - Serious
     - The ripple bench centres its source per corner.
     - ``ripple_supply_low`` and ``ripple_supply_high`` rows.
   * - R8
     - Buffer L sets the coarse decision at B2 and buffer H ends segment 1;
       4.5 mV between them turns code 65 into 63 in map 24/32/40.
     - Serious
     - Budget of 0.8 mV for sigma(L - H), and L - H as a model parameter.
     - ``refbuf_offset`` bench with 20 samples at each corner (open: sigma
       is 2.1 mV at tt), and the third ``record`` input. The model takes
       each buffer's offset at 0.6 V, 0.9 V and 1.2 V from the ``model``
       bench's block run, which has no mismatch, so L - H is zero there.
   * - R9
     - A thermometer top-plate parasitic of 1 % moves an input near X(8) by
       one finest LSB.
     - Serious
     - Parasitic at most 0.25 % with the buffer input, about 50 fF units.
     - Block run at codes 8, 32 and 56, recorded outside CI (open: 0.55 %
       at tt with the native buffer input, 0.14 unit at code 8).
   * - R10
     - About 80 conversions at 2 CPU minutes exceed the CI time, and a
       2-core machine passes 120 minutes.
     - Serious
     - At most 1.5 CPU minutes a conversion and 150 CPU minutes in all.
     - CPU time of every bench, recorded in the design notes.
   * - C1
     - A bias that stays at zero current after both ramps gives a ratio of
       1.0, and the clock count passes whatever the comparator does.
     - Serious
     - The start-up bench holds each ramp's bias current to the live
       operating point within 10 % and the code after each ramp to 1 LSB.
     - Own rows ``startup_live`` and ``startup_code``.
   * - C2
     - No run measures buffer mismatch, so sigma(L - H) of 4.2 mV would
       pass every row.
     - Serious
     - Fixed-seed mismatch of both buffers at three levels and every corner.
     - Own rows ``refbuf_mismatch_low``, ``_mid`` and ``_high`` (open). The
       model reads each buffer's offset at three levels as its own
       parameters.
   * - C3
     - Ripple edges only 20 ns to 100 ns before a strobe miss the window in
       which the first fine trial can go wrong.
     - Serious
     - Bank edges of both polarities at 100, 80, 50, 35, 20, 12, 7, 4 and
       2 ns before the fine strobes and 3 ns after them.
     - ``ripple`` bench.

The first converter was reviewed again as it landed, and the fixes were then
checked against the plan with the figures of its CI run. Findings L1 to L5 come
from that review, V1, V2 and V5 from the check of its fixes, and L6, L7, V3 and V4
from the same review of the controller's benches and the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The array tops, and so the comparator's input common mode, follow x
       (0.74 V at x = -0.70 V, 1.05 V at x = +0.70 V at ss_cold). A trim found
       at x = 0 leaves more than 1.5 mV at the ends if the preamp's offset
       moves by 0.4 mV over that swing.
     - Serious
     - A comparator whose offset at x moves by at most 0.3 mV over the range
       after a trim at x = 0.
     - Own row ``offset_ends``, 20 samples at every corner.
   * - L2
     - The trim divider runs from VDD, so a 50 mV correction found at 1.8 V
       is off by about 5 mV at x at 1.62 V or 1.98 V, and supply ripple
       modulates it.
     - Serious
     - Trim voltages taken from the references, not from VDD.
     - Own row ``offset_held`` (trim at 1.8 V, held at 1.62 V and 1.98 V);
       ``ripple`` bench at a trim code far from 32. The row is still open at
       1.73 mV (ff_hot, one sample of 20) after three recorded attempts,
       because the untrimmed circuit moves by about 2.7 mV/V, and stands in
       ``signoff/pending``.
   * - L3
     - Raw offset sigma 22.5 mV at x at tt against a trim range of about
       62 mV, so about one part in 170 cannot be trimmed.
     - Serious
     - Dominant contributor named first, then raw sigma at most 12 mV at x
       and a step of at most 1.6 mV at x at every corner.
     - Own rows on the raw sigma and the trim step (20 samples of CI); the
       200-sample run at tt outside CI (``make offset200``), recorded in the
       design notes.
   * - L4
     - sigma(L - H) of the reference buffers is 2.1 mV against 0.8 mV, so a
       join in an 8-unit segment is off by a third of a finest LSB in a typical
       part.
     - Serious
     - Buffer input and thermometer unit sized together, in two more recorded
       attempts.
     - Own rows ``refbuf_mismatch_low``, ``_mid`` and ``_high``, and
       ``thermdac_parasitic`` and ``thermdac_breakpoint`` from the thermometer
       DAC block run.
   * - L5
     - Every leaf schematic was written by a program as a grid of labelled
       devices with no wire, so no topology could be read from it.
     - Serious
     - Each schematic drawn by hand in signal-flow order with wires, and its
       netlist shown equal to the old one by netgen. All seven leaves are
       drawn and the generators are removed.
     - ``make redraw-check`` for every leaf (netgen: circuits match uniquely
       against ``tests/cases/<cell>_generated.spice``).
   * - L6
     - RST_N was released straight into the controller's asynchronous resets,
       so a release within the recovery time before a rising CLK edge could
       leave some phase bits in reset and others counted.
     - Moderate
     - Release synchronised to CLK by two flip-flops, assertion still
       asynchronous. The first VALID comes on the 17th rising edge after the
       release. Every converter bench releases RST_N 0.3 us before its first
       clock edge, so each conversion keeps its time.
     - ``logic`` bench (row ``logic_bench``): first VALID exactly on the 17th
       edge for releases 10 ps before and after a rising edge, 250 ns after
       it, on the falling edge and 250 ns before the next rising edge. The
       planted fault ``logic_release_unsynchronised`` bypasses the
       synchroniser and fails that row. ``flow`` bench: RST_N reaches
       exactly two flip-flops directly in the routed netlist.
   * - L7
     - No bench estimates noise, although the driver and the comparator's
       resistor-loaded preamp count at x against a finest LSB of 6.25 mV.
     - Moderate
     - Noise at x from ``.noise`` of the driver and the preamp at each corner,
       said to be an estimate, and used by the model.
     - ``model`` bench: printed as ``noise_driver_x_mv``,
       ``noise_comparator_x_mv`` and ``noise_x_mv`` (0.46 mV to 0.58 mV rms
       over the corners), drawn in the model's ramp and sine.
   * - V1
     - A 6-bit trim cannot span 4 sigma of today's raw offset and still leave
       1.5 mV: 4 sigma at ff_hot needs a step of 3.28 mV at x.
     - Serious
     - Raw sigma brought to about 12 mV at x before the step is set (L3).
     - As L3.
   * - V2
     - An allowance of 0.3 mV at the comparator counts 0.66 mV to 0.70 mV at
       x, and the supply drift had no share.
     - Serious
     - One budget at x: half a step of at most 0.8 mV, 0.3 mV for the drift
       with common mode and 0.3 mV for the drift with supply.
     - As L1 and L2.
   * - V3
     - Two synchroniser flip-flops put VALID on the 17th rising edge after the
       release, so a count taken from the release reads 17 against 16, and the
       start-up bench's first clock burst ended before VALID.
     - Serious
     - ``conversion_clocks`` counted from clock 0 of the conversion, the
       rising edge before the one that opens the thermometer reset. The
       release now comes before the burst, so its 18 clocks hold the two
       clocks of latency and one whole conversion.
     - ``startup`` bench, with known-answer tests of the count in
       ``tests/test_codes.py``.
   * - V4
     - In zero-delay RTL every phase bit sees the same release, so releases at
       several offsets pass with or without a synchroniser, and the flow's
       recovery check has hundreds of ns of slack either way.
     - Serious
     - Check the synchroniser's exact latency, count the flip-flops that RST_N
       reaches in the routed netlist, and plant the bypass as the logic fault.
     - As L6.
   * - V5
     - Closing sigma(L - H) by area alone takes 6.9 times the input area,
       which puts the thermometer top parasitic at 2.2 % to 3.8 % and the
       model's INL out of its limit.
     - Serious
     - Buffer input and thermometer unit sized together (L4).
     - As L4.
   * - N8
     - The ota's planted layout fault was caught only because a swapped unit
       changed the device widths. A pair drawn D A A B B D in both rows keeps
       its widths and passes DRC and LVS with its centroids 12.4 um apart. The
       first-stage loads were mirror images 39 um apart fed from one end, and
       CMS coupled 9.5 fF to OUTN against 6.0 fF to OUTP.
     - Moderate
     - Loads and CMFB diodes in one common centroid fed at the axis, sense
       capacitors mirrored between the Miller capacitors with the tracks in
       the order OUTP, CMS, OUTN (5.59 fF and 5.60 fF extracted). The layout
       script checks every common-centroid group and mirrored pair and stops
       on a difference.
     - ``make layout``; the planted faults ``ota_pair_centroid_slip`` (the
       centroid check) and ``ota_cascode_source_crossed`` (LVS) in
       ``signoff/ota.toml``; the ota rows on the extracted layout.
   * - N12
     - The bus-settling figure was cut off by its half-clock window (480 ns to
       498 ns), while the buses took 0.55 us to 0.82 us after the steps of
       ``convert``, and no bench converted the largest legal step, 40 units of
       DAC L (maps 8/48/56 and 8/16/56).
     - Serious
     - Settling read from each trial's start to its strobe against the bus
       level at the end of the trial's hold, with no shorter window, and the
       error at each strobe held by an own row. ``convert`` now takes the
       40-unit steps of DAC L in both directions at every corner.
     - Own rows ``refbuf_settling`` and ``refbuf_strobe_error`` from
       ``convert``, with tests in ``tests/test_bus.py``.
   * - W6
     - The settling bench compared each bus with its own level 2 ns before the
       next edge, so a slow tail still 1.1 mV off at its strobe read as
       settled.
     - Serious
     - As N12: the reference level is the bus at the end of the hold, half a
       clock after the strobe, and the strobe error is a row of its own. The
       output load now carries 13 uA at tt, so a rise slews at the same
       Miller-limited 1.3 V/us as a fall at ss_cold. The unity-gain frequency
       reached 2.35 MHz at ss_cold, short of 2.75 MHz (W2).
     - As N12; ``refbuf_step`` for the 40-unit steps of the buffer alone.
   * - N9
     - The thermometer DAC's top parasitic is 0.213 % worst against 0.25 %
       (47 fF of an 18.9 pF array), and the devices already take about 33 fF.
       Straps over an 8 by 8 array, a 100 um run to the reset switch and the
       buffer, and vias would add 14 fF to 20 fF, and a dummy ring joined to
       TOP 10.7 pF.
     - Serious
     - The DAC drawn with TOP on the units' own top plates, minimum-width
       straps and a short spine, the reset switch and the TOP port at the
       array's edge, bottom plates routed under their own columns, supplies
       and unit controls kept off TOP, and the units switched in a
       centre-symmetric order whose centroids the layout script checks at
       codes 8, 32 and 56.
     - ``thermdac_parasitic`` and ``thermdac_breakpoint`` on the extracted
       DAC at every corner and at the crossings; ``signoff/thermdac.toml``
       with the planted fault ``thermdac_unit_swapped``.
   * - W7
     - The 36 dummies face 384 um of top-plate edge and would take 12 fF to
       17 fF on a fixed net, and Magic extracts no fringe of a MIM plate.
     - Serious
     - Both plates of every dummy, and a metal4 guard in every gap between
       plates, on GUARD, which the core ties to the buffer's output. The
       guard's load on the bus (about 0.43 pF) is in ``refbuf_loop`` and
       ``refbuf_step``, and the plate fringe that extraction omits is
       estimated by hand in the design notes (at most 3 fF).
     - As N9.
   * - N13
     - At ss_cold the bias sink for IRBL sat at 0.162 V against its 0.166 V
       saturation voltage, and at ss with low resistors at 0.116 V against
       0.207 V, so the buffer's current followed VDD. The fold source had
       0.162 V against 0.185 V, and the open-loop gain was 64.7 dB at
       ss_cold.
     - Serious
     - The buffer's PMOS mirror family at four times its W/L, so that the
       IREF diode needs less voltage. The sink now has 0.31 V at ss_cold and
       0.27 V at ss with low resistors, the fold source 0.20 V.
     - Own rows ``refbuf_gain`` (at least 66 dB) and
       ``refbuf_mismatch_*_lv`` and ``_hv`` at 1.62 V and 1.98 V, every
       corner; the crossing runs.
   * - W2
     - A slew boost on the input stage leaves the last 50 mV to the quiescent
       gm, and a second matched input device adds about 13 fF to the
       thermometer top.
     - Serious
     - No input boost was kept: boosts gated by the fold nodes fire on every
       DAC edge in either direction. The loop's unity-gain frequency rose
       from 1.94 MHz to 2.35 MHz at ss_cold. The settling rows stay unmet
       with their best figures and the analysis in the design notes.
     - ``refbuf_step_settling`` and ``refbuf_settling``, both listed in
       ``signoff/pending``.
   * - W3
     - The buffer's drawn gate wiring (poly heads, straps between the ABBA
       rows, a metal1 link) adds about 12 fF to the thermometer top, which
       would put it at 0.275 % to 0.30 %.
     - Serious
     - The input pair sits in a p-well on its own tail, IN runs at minimum
       width between the TAIL and OUT tracks to the cell's edge, and the
       pair's contacts cover only the middle of each strip. Of the 23.9 fF
       extracted on IN, 21.4 fF goes to TAIL and OUT, which follow TOP.
     - ``thermdac_parasitic`` on the extracted DAC and buffer at every
       corner (0.204 % worst) and at the crossings; the hand estimate at
       ss_rc_low (0.254 % to 0.266 %) is listed in ``signoff/pending``.
   * - D1
     - The datasheet put sampling at the falling edge of clock 4 and named no
       wait or reset after power-up.
     - Moderate
     - Rising edge stated. RST_N held low through power-up, released 50 us
       later.
     - Datasheet text.
