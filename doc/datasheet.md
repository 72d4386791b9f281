# Mysplin datasheet

Mysplin is a 7-bit successive-approximation ADC macro for SKY130 microcontrollers that record ECG and other biosignals. Its transfer function is piecewise linear: three breakpoint inputs split the 1.6 Vpp differential range into four segments, and each segment gets 32 codes whatever its width. You place the resolution where your signal needs it, down to 6.25 mV steps in an 8-unit segment, at 62.5 kS/s from a 1 MHz clock. The macro shares the 1.8 V supply with the processor's logic.

The converter samples the differential input on a binary fine capacitor array. Two 64-unit thermometer capacitor DACs, each driving a unity-gain reference buffer, set the low and high ends of the selected segment (VREFL and VREFH), and the fine array then resolves five bits between them. A fully differential two-stage driver buffers the input, and a preamp-latch comparator with a 6-bit offset trim makes every decision.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, shared with the processor's logic |
| VINP, VINN | analog in | Input, 0.5 V to 1.3 V each around VCM |
| VREFP, VREFN, VCM | analog in | References of 1.3 V, 0.5 V and 0.9 V |
| CLK | in | 1 MHz conversion clock |
| RST_N | in | Active-low reset, asserted asynchronously, released through two flip-flops on CLK |
| BP1[5:0], BP2[5:0], BP3[5:0] | in | Breakpoints in units of 25 mV at x, read at clock 0 of each conversion |
| TRIM[5:0] | in | Comparator trim, offset binary (32 adds nothing), static |
| CODE[6:0] | out | Segment in CODE[6:5], fine word in CODE[4:0], held until the next result |
| VALID | out | High for one clock when a new CODE is registered |
| MAP_ERR | out | The breakpoints break the 8-unit rule, so the linear map is in use |

## Transfer function

The input is x = VINP − VINN, from −0.8 V to +0.8 V. The range is divided into 64 units of 25 mV, and unit k starts at x = (k/32 − 1) × 0.8 V. The breakpoints B1 < B2 < B3 mark the unit at which segments 1, 2 and 3 start, so segment s spans the units from its lower edge E(s) to its upper edge E(s+1), with E(0) = 0 and E(4) = 64. The code is

CODE = 32 s + floor(32 (x − x(E(s))) / (x(E(s+1)) − x(E(s))))

clipped to 0 below the range and to 127 above it. A segment of w units therefore has an LSB of w × 25 mV / 32: 12.5 mV in linear mode (16 units), 6.25 mV in the narrowest legal segment (8 units) and 31.25 mV in the widest (40 units).

![Transfer function](transfer.png)

The linearity of the linear map comes from the real-number model, whose parameters are measured by block runs at each corner (driver gain and offset, each thermometer DAC's gain, the buffers' offsets, the fine array's weights, the comparator's offset, trim step and noise). The model's codes agree with the transistors' at the same inputs and corner.

![DNL and INL](linearity.png)

## Choosing a map

A map is legal when B1 ≥ 8, B2 − B1 ≥ 8, B3 − B2 ≥ 8 and B3 ≤ 56, so every segment is at least 8 units wide. An illegal map is never converted as set: the converter uses the linear map (16, 32, 48) and raises MAP_ERR until a legal map is read.

For an ECG trace, place the narrowest segment where the baseline and the P and T waves sit, and give the QRS complex a wide segment. With a baseline near x = 0, for example, the map (24, 32, 40) gives 6.25 mV steps from −0.2 V to +0.2 V around it, and 18.75 mV steps over the rest of the range. Note that a DC offset at the input moves the signal across your segments, so set the map after the front end's offset is known, or leave margin around the baseline.

The breakpoints are read at clock 0 of each conversion, so a new map takes effect from the next conversion on. Every code of one conversion follows one map.

## Conversion timing

A conversion takes 16 clocks of CLK, with actions on rising edges and comparator decisions on falling edges. The input is sampled at the rising edge of clock 4, when the array tops open. The inputs are released at its falling edge. CODE is registered and VALID goes high for one clock at clock 14, and clock 0 of the next conversion follows clock 15, so at 1 MHz you get one code every 16 µs (62.5 kS/s).

| Clock | Action |
|---|---|
| 0 | Track starts, breakpoints read, array tops reset to VCM |
| 1 to 3 | Thermometer tops released, DAC L set to B2, tracking continues |
| 4 | Array tops open (sampling instant), and the inputs open at the falling edge |
| 5 to 7 | Two coarse decisions choose the segment |
| 8 | The segment's ends are set on DAC L and DAC H |
| 9 to 13 | Five fine decisions |
| 14 | CODE registered, VALID high |
| 15 | Idle |

The release of RST_N passes two flip-flops on CLK, so clock 0 of the first conversion is the third rising edge after the release, and its VALID comes on the 17th. A release close to a rising edge therefore never starts the sequence part-way. Asserting RST_N at any time returns every switch to tracking at once and clears VALID and CODE.

Hold RST_N low while VDD comes up, and release it at least 50 µs after VDD is within its range, as the start-up testbench does. A conversion that starts a few microseconds after a fast supply ramp is wrong by a few codes, because the reference buffers' bias is still settling. The macro has no power-on reset, so assert RST_N again after any loss of VDD.

## Offset trim

The comparator's offset is trimmed from the TRIM pins, in steps of about 1 mV at x. To find the code for a part, apply x = 0 and search TRIM for the code whose output flips nearest the middle of a code, for example by a binary search on the share of codes at or above 64 over a few hundred conversions. The code is found at 1.8 V and holds across the input range. Across the supply range it moves by up to 2.0 mV at x (see the held offset below).

![Offset before and after trim](offset.png)

## Electrical characteristics

Every figure is the worst over the corners tt (27 °C, 1.8 V), ss_cold (−40 °C, 1.62 V) and ff_hot (85 °C, 1.98 V), and over 20 mismatch samples where the row names them, with the row of the sign-off run that holds it and the netlists that it used in the last column. Extracted means that the drawn cells (the driver's ota, both thermometer DACs and both reference buffers) are simulated from their extracted layouts, while the bias, gain network, fine arrays and comparator are schematics with estimated wire loads between the blocks.

| Parameter | Conditions | Value | Limit | Row, view |
|---|---|---|---|---|
| Resolution | | 7 bits, 32 codes a segment | | |
| Conversion rate | CLK 1 MHz | 62.5 kS/s | | |
| Code error | three DC inputs, linear map | 0 LSB | ±1 LSB | dc_linear, extracted |
| Code error | three DC inputs, map 16/24/32 | 0 LSB | ±1 LSB | dc_pwl, extracted |
| Code error | end segments of maps 8/48/56 and 8/16/56 | 0 LSB | ±1 LSB | convert, extracted |
| DNL, linear map | ramp of about 100 hits a code | −0.08 to 0.09 LSB | ±0.5 LSB | model_dnl, model |
| INL, linear map | same ramp, against the transfer function | −0.135 to 0.095 LSB | ±0.75 LSB | model_inl, model |
| SNDR | sine filling segment 1 of map 24/32/40 | 31.7 dB | 29 dB (stretch) | model_sndr, model |
| Model code minus transistor code | three inputs of map 8/28/56 | 0 codes | ±1 code | model_agreement, model and extracted |
| Noise at x, rms | driver and comparator, `.noise` estimate | 0.46 to 0.59 mV | | model bench, estimate |
| Offset at x after trim | 20 samples | −0.53 mV | ±1.5 mV | offset_trimmed, extracted |
| Offset at x before trim | 20 samples, TRIM = 32 | −8.4 to 9.1 mV | | offset_untrimmed, extracted |
| Offset at x = ±0.7 V | trimmed at x = 0 | 0.95 mV | ±1.5 mV | offset_ends, extracted |
| Offset at 1.62 V and 1.98 V | trimmed at 1.8 V | 1.96 mV (not met) | ±1.5 mV | offset_held, extracted |
| Trim step at x | | 0.88 to 1.01 mV | 1.6 mV | offset_trim_step, extracted |
| Code shift under supply ripple | 61 to 83 mVpp, 1 ns edges | 0 LSB | ±1 LSB | ripple_code_shift, extracted |
| Driver settling | 1.6 V step to 1 mV | 651 ns | 1000 ns | ota_settling, extracted |
| Driver phase margin | differential, common mode | 68.9°, 63.4° | 60°, 55° | ota_pm_diff, ota_pm_cm, extracted |
| Driver PSRR | 100 kHz, 20 samples | 65.3 dB | 50 dB | ota_psrr, extracted |
| Driver PSRR | 1 MHz, 20 samples | 46.8 dB (not met) | 50 dB (stretch) | ota_psrr_1meg, extracted |
| Reference buffer phase margin | with the P array and the DAC guard | 69.5° | 60° | refbuf_pm, extracted |
| Reference buffer open-loop gain | | 77.3 dB | 66 dB | refbuf_gain, extracted |
| Buffer L minus H offset, sigma | 0.6 V to 1.2 V, at 1.62 V to 1.98 V, 20 samples | 0.567 mV | 0.8 mV | refbuf_mismatch_*, extracted |
| Bus settling to 0.5 mV | every trial, 40-unit DAC steps included | 1265 ns (not met) | 400 ns | refbuf_settling, extracted |
| Bus error at each strobe | | 0.18 mV | ±0.5 mV | refbuf_strobe_error, extracted |
| Thermometer DAC top parasitic | buffer input included | 0.204 % | 0.25 % | thermdac_parasitic, extracted |
| Thermometer DAC level error | codes 8, 32 and 56 | 0.049 unit | 0.1 unit | thermdac_breakpoint, extracted |
| Clocks to the first VALID | after a slow supply ramp, from clock 0 | 15 | 16 | conversion_clocks, extracted |
| Total power | tt, references and the routed controller included | 218 µW | 350 µW | power, extracted |
| Controller power | tt, routed netlist, input activity 0.1 | 11.3 µW | | flow bench |
| Controller timing | slow and fast Liberty, 5 % derate | setup slack 296.7 ns, hold slack 0.099 ns | ≥ 0 | flow_setup, flow_hold |

The figures come from the whole sign-off run of CI in a fresh clone of commit 481e31e on 2026-12-23 (`.ci/run`), the model figures from its model bench and the controller figures from its flow bench. The plots are made by `python3 -m mysplin.plots` from that run: the transfer function and the linearity from the model bench at tt, the loop gain from the CI run's `ota_loop` bench, and the offsets from its `offset` bench. The driver's loop gain at the three corners is below.

![Driver loop gain](loop_gain.png)

## Layout

Three cells are drawn, each by a short Magic script with the matching that it needs, and each passes DRC in KLayout's deck and Magic's full rules and matches its schematic in LVS. The rest of the core is not drawn yet.

| Cell | Size | Area | Matching |
|---|---|---|---|
| ota (driver core) | 105.40 µm × 110.56 µm | 11674 µm² | Input pair in common centroid over two rows with dummies, loads and CMFB diodes in one common centroid, the two sides mirrored about one axis |
| thermdac (placed twice) | 155.60 µm × 162.20 µm | 25238 µm² | 64 units in an 8 × 8 array in a ring of 36 dummies, switched in a centre-symmetric order, dummies and a guard between the plates driven by the buffer's output |
| refbuf (placed twice) | 130.47 µm × 204.03 µm | 26620 µm² | Input pair ABBA over two rows in a p-well on its tail, fold sources and degeneration resistors interleaved, the input wiring guarded by the tail and the output |

![Ota layout](ota_layout.png)

![Thermometer DAC layout](thermdac_layout.png)

![Reference buffer layout](refbuf_layout.png)
