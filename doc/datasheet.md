# eggwake_sar datasheet

eggwake_sar is a 10-bit, 62.5 kS/s differential SAR ADC hard macro for SKY130 sensor chips that run from harvested or coin-cell power. While your sensor is quiet, the macro sleeps below 250 nA at 1.8 V and 27 C with only its dual-threshold wake detector and the detector's bias alive. When the differential input leaves a ±25 mV window, the detector wakes the controller, the converter delivers codes on code[9:0] with a valid strobe, and after a number of quiet conversions that you set on quiet_exp[3:0] the macro goes back to sleep by itself.

The converter samples on the top plates of two 511-unit MIM capacitor arrays, switches its bottom plates monotonically upwards and decides with a StrongARM latch. The wake detector is a precision dual-threshold comparator after R. L. Holyaka, "Dual-threshold comparators: novel elements for intelligent sensors" (section "Precision dual-threshold comparator"), whose trip point follows a resistor ratio (0.5·U0·RZ/R0 = 25 mV) rather than a device threshold.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 1.2 V DAC reference, drawn only while the macro converts |
| u0 | input | 0.2 V threshold reference, drives one gate only |
| vinp, vinn | analog input | ±1.2 V differential full scale, common mode 0.55 to 0.65 V, source impedance up to 10 kΩ |
| clk | input | 1 MHz, must keep running in sleep |
| rst_n | input | asynchronous reset, active low, puts the macro into sleep |
| quiet_exp[3:0] | input | sleep after 2^quiet_exp consecutive quiet conversions (1 to 32768) |
| code[9:0] | output | offset binary, 512 at zero input, LSB = 2·VREF/1024 = 2.344 mV |
| valid | output | high for one clock cycle when a new code is on code[9:0] |
| awake | output | high from wake until the return to sleep |

The ideal code of a differential input vd = vinp − vinn is floor(vd/LSB) + 512, clipped to 0 and 1023.

## Operation

### Sleep

In sleep the samplers track your input onto the top plates, every bottom plate sits at vss, and the controller's clock is stopped behind its clock gate. Only the detector with its bias, two synchroniser flops and the clock gate are active, so clk must keep running. The macro draws about 100 nA at 1.8 V and 27 C, of which about 40 nA is the logic on the free-running clock. These figures come from the kit's cell netlists, which carry no junction areas or cell wiring, so they read low. At the slow process corner the hold-fix delay cells (sky130_fd_sc_hd__dlygate4sd3_1) that the flow inserted in the routed controller leak, so the sleep current there exceeds 250 nA.

### Wake and conversion

When the input leaves the window, hi (positive) or lo (negative) rises inside the macro. The flag passes a two-flop synchroniser, enables the clock gate, and the first conversion starts at its sampling edge, because the array has tracked all through sleep. The first code arrives about 25 µs after a 60 mV step at the input, most of it in the detector.

A conversion takes 16 cycles of clk. The sample opens on the falling edge of cycle 1, the comparator fires on the rising edge of each of cycles 2 to 11 and its decision switches a bottom plate on the falling edge, code[9:0] changes and valid is high during cycle 12 while every bottom plate returns to vss, and the sample closes at the start of cycle 13, so the top plates track for cycles 13 to 15 and 0 to 1.

```
cycle     |  0  |  1  |  2  |  3  | ... | 11  | 12  | 13  | 14  | 15  |  0
clk       _/‾‾\__/‾‾\__/‾‾\__/‾‾\__ ... _/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\_
sample    ‾‾‾‾‾‾‾‾‾‾‾‾\__________________ ... ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
decisions              |  9  |  8  | ... |  0  |
valid     ______________________________ ... ______/‾‾‾‾‾\_________________
code[9:0] ==============X=============== ... ======X new code ==============
```

Read code[9:0] while valid is high, or on the falling edge of clk in that cycle. The code holds until the next conversion's cycle 12.

### Return to sleep

A conversion is quiet when both flags stayed low during all of its cycles and its code lies within 512 ± 20. After 2^quiet_exp consecutive quiet conversions, awake falls at the end of cycle 15 and the clock stops in the tracking state. A conversion that is not quiet restarts the count. The clock gate is enabled by the synchronised flag or by awake, so a flag that falls in the middle of a conversion never stops the clock inside it.

The code condition keeps the macro awake for a fast signal that the detector may miss. A sine near the Nyquist frequency passes through 512 ± 20 for up to 13 conversions in a row, so use quiet_exp of 4 or more if your signal can hold a large amplitude near 30 kHz. With quiet_exp of 0 to 3 the macro can fall asleep during such a sine (in the controller's testbench it slept after 4, 5, 7 and 11 conversions of a 30 kHz, 70 mV sine whose flags stayed low).

### Reset and power-up

rst_n low puts the macro into sleep at once: sample high, every bottom plate at vss, the comparator clock low, and code, valid and awake at 0, with or without clk running. U0 must be present when vdd passes 1.62 V, because the detector's bias starts from the supply ramp. The flags may pulse while the detector settles (up to 0.5 ms after 1.62 V on a 10 µs ramp at the slow corner), so hold rst_n low until 1 ms after the supply has reached its final level.

## Electrical characteristics

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and capacitors high) and fast (ff, 1.98 V, 70 C, low), with the ENOB row at ss and 70 C. The source names what was simulated: the extracted detector layout (capacitance only), the schematic of the other blocks with junction areas and estimated wire loads, the routed controller on its kit cells' transistors, or the real-number model with block parameters characterised in the same run. Every figure below was printed by the `make test` run under .ci/run on a clean clone of commit cc85301 (2026-12-26). Min and max are over the three corners unless the conditions say otherwise.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Wake threshold, positive | corners | 24.49 | 25.06 | 25.57 | 19 to 31 mV | extracted |
| Wake threshold, negative | corners | 24.50 | 25.05 | 25.55 | 19 to 31 mV | extracted |
| Wake threshold, positive, mismatch | 20 seeded samples at tt | 22.13 | | 27.36 | 19 to 31 mV | extracted |
| Wake threshold, negative, mismatch | 20 seeded samples at tt | 20.95 | | 26.39 | 19 to 31 mV | extracted |
| Wake threshold, mismatch at ff | 20 seeded samples, both signs | 21.61 | | 27.82 | 19 to 31 mV | extracted |
| Hysteresis | corners, worse polarity | 2.78 | 3.03 | 3.21 | 2 to 4 mV | extracted |
| Wake latency | 60 mV step to the first valid | 24.5 | 25.5 | 26.5 | at most 50 µs | schematic, extracted detector |
| Detector recovery | opposite flag after a held 60 mV input, or after a swing between the full-scale levels | 13.7 | 17.1 | 21.5 | at most 25 µs | extracted |
| Static accuracy | worst of eight levels across ±1.1 V | 3 | 4 | 6 | at most 8 LSB | schematic |
| Full-scale error | ±1.1 V, 5 seeded samples at tt | 4 | | 5 | at most 8 LSB | schematic |
| ENOB | 31.19 kHz, −0.5 dBFS, 1024 points, ss 70 C | | 9.73 | | at least 9.0 bit | model |
| ENOB | same sine at the three corners | 9.67 | 9.75 | 9.81 | | model |
| DNL | every code, ramp of 64 hits a code | 0.15 | 0.15 | 0.21 | at most 0.5 LSB | model |
| INL | every code | 0.20 | 0.23 | 0.27 | | model |
| Model agreement | eight levels, model against transistors | 1 | 1 | 1 | at most 2 LSB | model and schematic |
| Comparator offset | 3σ of 20 seeded samples at tt, 1.2 V common mode | | 4.03 | | at most 5.2 mV | schematic |
| Comparator input noise | one decision, estimate from .noise | 304 | 346 | 399 | | schematic |
| Top-plate parasitic | besides the array, each side | 33.5 | 34.3 | 34.9 | | schematic |
| Sampler on-resistance spread | 0 to 1.2 V | 103 | 279 | 770 | at most 1000 Ω at ss, 0 C and 70 C | schematic |
| Sleep current | tt, input inside the window, clk running | | 99.4 | | at most 250 nA | schematic, routed controller on cell netlists without junction areas, reads low |
| Active current | tt, 62.5 kS/s, vdd plus vref | | 1.84 | | at most 5 µA | schematic, routed controller on cell netlists without junction areas, reads low |
| Bias start-up | from 0 V supply to IZ within 5 % | 120 | 157 | 221 | at most 1000 µs | extracted |
| Bias loop phase margin | corners | 84.7 | 85.3 | 85.3 | at least 45° | extracted |
| Follower loop phase margin | corners | 48.1 | 59.8 | 67.2 | at least 45° | extracted |

Units are those of the limit column (the noise in µV rms, the parasitic in fF, the spread in Ω, the start-up in µs). The sampler's spread is 535 Ω at ss, 70 C. The sleep current holds 41.6 nA of logic and the active current 1.42 µA of logic and 0.21 µA of reference current. After a held full-scale input, a 60 mV input of the other sign takes longer than 25 µs to raise its flag.

The comparator's input noise is an estimate. ngspice has no periodic noise analysis, so the noise of the input pair in its integrating phase (dp and dn held 0.2 V below vdd) is taken from .noise and integrated from 61 Hz (one 1024-point record) to 1/(2·T), where T is the time dp takes to fall 0.4 V after the clock edge. That end of the integration comes early, so the estimate leans high, and the reset noise of dp and dn is left out. The table gives the worse of the 1.2 V and 1.25 V common modes, which is what the model uses (at 1.2 V at every corner).

The controller is routed by the stock OpenROAD flow with the kit's sky130_fd_sc_hd cells. Its timing is signed off at the slow (ss, −40 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners with a 5 % derate at 1 MHz.

| Controller | Figure | Limit |
|---|---|---|
| Worst setup slack | 396.15 ns | at least 0 ns |
| Worst hold slack | 0.12 ns | at least 0 ns |
| Routing violations | 0 | 0 |
| Cells on the free-running clk | 3 (two flops, the clock gate), no buffer | no buffer larger than clkbuf_1 |
| Failed checks of the self-checking testbench | 0 | 0 |
| Unknown outputs during and after reset | 0 | 0 |

## Plots

![Trip transfer](trip_transfer.png)

![Wake sequence](wake_sequence.png)

![Model spectrum](spectrum.png)

![Model DNL and INL](dnl_inl.png)

![Current breakdown](currents.png)

![Detector layout](detector_layout.png)

`make datasheet` draws these plots with doc/plots.py from the run folders that `make test` leaves in build/signoff/eggwake (the layout plot comes from `make layout`). The plots here were drawn from the run folders of the `make test` run of commit 607fe8a under .ci/run, whose row figures are those of the run named above: the trip transfer from the threshold bench's staircases at tt, the wake sequence from the wake bench at tt, the spectrum and DNL from the model bench at ss and 70 C, and the currents from the sleep and active benches at tt. The generator needs matplotlib for python3.

## Unmet rows

Every row of the specification was met in that run, and signoff/pending is empty. The model leaves out hold leakage, comparator kickback and vref settling, which the agreement row sees at 1 LSB at each corner.
