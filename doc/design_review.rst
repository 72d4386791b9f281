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
       is 2.1 mV at tt), and the third ``record`` input. The model is not
       built yet.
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
     - Own rows ``refbuf_mismatch_low``, ``_mid`` and ``_high`` (open); the
       model's use of the offsets is not built yet.
   * - C3
     - Ripple edges only 20 ns to 100 ns before a strobe miss the window in
       which the first fine trial can go wrong.
     - Serious
     - Bank edges of both polarities at 100, 80, 50, 35, 20, 12, 7, 4 and
       2 ns before the fine strobes and 3 ns after them.
     - ``ripple`` bench.
