# eggwake_sar

eggwake_sar is a 10-bit, 62.5 kS/s differential SAR ADC hard macro for SKY130 sensor chips that run from harvested or coin-cell power. While the sensor is quiet, only a dual-threshold wake detector and its 5 nA bias are alive. When the differential input leaves a ±25 mV window, the detector wakes the controller, the converter delivers codes, and after a pin-set number of quiet conversions the macro returns to sleep.

```
            u0 (0.2 V)
               |
           +---v---+  iz (5 nA)  +------------+ hi, lo
           | bias  |------------>|  detector  |-----------+
           +-------+             +------------+           |
 vinp, vinn --------------------------^                   v
     |                                              +------------+  code[9:0]
     |   +---------+  top_p, top_n  +------------+  |            |  valid
     +-->| sampler |--------------->| comparator |->|  sar_ctrl  |  awake
         +---------+        ^       +------------+  |  (logic)   |
              ^             |             ^         |            |<- clk, rst_n
              |        +---------+        |         |            |<- quiet_exp[3:0]
              |        |  cdac   |<-- drivers <-----| dp, dn     |
              |        +---------+   (vref)         +------------+
              +------------------------- sample, cmp_clk --+
```

The wake detector is a precision dual-threshold comparator after R. L. Holyaka, "Dual-threshold comparators: novel elements for intelligent sensors" (section "Precision dual-threshold comparator", Fig. 2). Two folded flipped-voltage-follower halves with PMOS lvt inputs, each in its own n-well tied to its source, impress the input across RZ = 10 MΩ. Comparison mirrors at 1.5·IZ raise hi or lo when the RZ current passes 0.5·IZ, so the trip point is 0.5·U0·RZ/R0 = 25 mV and follows a resistor ratio. The converter samples on the top plates of two 511-unit cap_mim_m3_1 arrays, switches monotonically upwards, and decides with a StrongARM latch.

## Results

All figures below come from the schematic (no block is drawn yet) with the kit's device models, estimated wire loads and junction areas. No figure comes from the model or from an extracted layout. They were made by `make test` (that is, `signoff run signoff/eggwake.toml`) on a clean clone on 2026-12-25, and each is the figure that run printed for its row and corner.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| wake_threshold_high | 19 to 31 mV | 25.08 | 24.73 | 27.15 | met |
| wake_threshold_low | 19 to 31 mV | 25.08 | 24.73 | 27.15 | met |
| wake_threshold_high_mismatch | 19 to 31 mV, 20 samples at tt | 20.7 to 28.0 over 19 samples; sample 3 has no operating point | | | pending |
| wake_threshold_low_mismatch | 19 to 31 mV, 20 samples at tt | 22.0 to 31.2 over 19 samples (sample 7 misses); sample 3 has no operating point | | | pending |
| hysteresis (stretch) | 2 to 4 mV | 3.19 | 3.22 | 3.62 | met |
| main_function_typical | 1 | 1 | | | met |
| main_function | 1 | 1 | 1 | 1 | met |
| sleep_current | at most 250 nA, tt | 95.7 (logic 40.9) | | | met |
| wake_latency | at most 50 µs | 36.5 | 40.5 | 32.5 | met |
| static_accuracy | at most 8 LSB | 5 | 3 | 6 | met |
| active_current | at most 5 µA, tt | 1.43 (logic 1.01, reference 0.21) | | | met |
| bias_loop_stability | at least 45° | | | | pending, no bench |
| follower_loop_stability | at least 45° | | | | pending, no bench |
| bias_startup | at most 1000 µs | | | | pending, no bench (see below) |
| model_agreement | at most 2 LSB | | | | pending, no model |
| enob | at least 9.0 bit, ss 70 C | | | | pending, no model |
| dnl (stretch) | at most 0.5 LSB | | | | not measured, no model |
| logic_bench, logic_reset | 0 | | | | pending, not built |
| flow_setup_slack, flow_hold_slack, flow_route_violations | 0 ns, 0 ns, 0 | | | | pending, no flow |

The project's configuration adds four rows of its own.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| detector_recovery | at most 25 µs | 24.3 | 28.9 | 20.2 | pending (ss) |
| detector_spurious_flags | 0 | 0 | 0 | 0 | met |
| comparator_offset | 3σ at most 5.2 mV, 20 samples at tt | 4.03 | | | met |
| sampler_ron_spread | at most 1 kΩ, ss 70 C | | 779 | | met |


A row marked pending is listed in signoff/pending with its measured figure. The verdict of the last run was SIGNOFF OPEN: every failing item is on that list. Only SIGNOFF PASS is signed off.

## Open points

- Start-up from zero does not work yet. Run once from a 10 µs supply ramp, the bias stayed off at ss and the detector settled in wrong states at tt and ff. The same weakness lets the operating point of some mismatch draws fall into a zero-current state, and sample 3 of the threshold set gets no operating point at all, so both mismatch rows stay pending. Sample 7 of the same set trips at −31.2 mV, just outside the limit, so the trip spread (σ about 2 mV) is also wider than the 1.45 mV budget.
- The detector needs 24 µs at tt and 27.6 µs at ss to flag a 60 mV step, against 18 µs in the latency budget, and it recovers in 28.9 µs at ss after its far half was driven open. The wake latency still meets 50 µs at every corner.
- The top-plate parasitic is about 0.78 % of the array at tt (37 fF) against 0.65 %, and the sampler's signal-dependent charge injection adds 2 to 3 LSB at ±1.1 V, so the static error reaches 6 LSB at ff of the 8 LSB allowed before any comparator offset.
- No block is drawn, and the model, the controller's self-checking bench and reset test, and the OpenROAD flow do not exist yet. signoff/pending lists each of them.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 1.2 V DAC reference |
| u0 | input | 0.2 V threshold reference, drives one gate only |
| vinp, vinn | analog input | ±1.2 V differential full scale, common mode 0.55 to 0.65 V, source impedance up to 10 kΩ |
| clk | input | 1 MHz, keeps running in sleep |
| rst_n | input | asynchronous reset, active low, puts the macro into sleep |
| quiet_exp[3:0] | input | sleep after 2^quiet_exp consecutive quiet conversions |
| code[9:0] | output | offset binary, 512 at zero input, LSB = 2·VREF/1024 = 2.344 mV |
| valid | output | high for one clock cycle when a new code is on code[9:0] |
| awake | output | high from wake until the return to sleep |

The ideal code of a differential input vd is floor(vd/LSB) + 512, clipped to 0 and 1023.

## Operation

While asleep, the samplers track the input onto the top plates, every bottom plate sits at vss, and only the bias, the detector, two synchroniser flops and the clock gate are active. When hi or lo rises, the synchronised flag enables the clock gate and the first conversion starts at its sampling cycle. A conversion takes 16 clock cycles: two tracking cycles, ten decisions, one cycle in which the code is registered and valid pulses while the bottom plates return to vss, and three more tracking cycles.

A conversion is quiet when both flags stayed low during all of its cycles and its code lies within 512 ± 20. The code condition keeps the macro awake for a fast signal outside the window, which can leave both flags low because the detector needs about 25 µs to follow. After 2^quiet_exp consecutive quiet conversions, awake falls at the end of cycle 15 and the gated clock stops in the tracking state.

## Getting started

The project needs the machine's own tools: `signoff` (the sign-off command, which judges every figure against the specification table), ngspice 45 with the XSPICE d_cosim code model and the Icarus plug-in, Icarus Verilog, Yosys with read_slang, tclsh, GNU make and patch, and the sky130A kit under `PDK_ROOT` (default /opt/pdk).

- `make` builds every view (the controller's Icarus image, its synthesised netlist and the SPICE netlist of its kit cells, the capacitor array) and runs the wake bench at tt, printing its codes and latency.
- `make test` builds everything from source and runs `signoff run signoff/eggwake.toml` whole. Its last line is the verdict. Only SIGNOFF PASS is signed off. On eight cores `make test` took 980 s (16 minutes) on a clean clone on 2026-12-25, and .ci/run adds well under a minute for its package checks.

## Folders

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a file, the generated capacitor array with its Tcl generator, and the analog top level eggwake_analog.spice |
| rtl/ | sar_ctrl.sv |
| benches/ | ngspice decks, the d_cosim wrapper of the controller |
| flow/ | Yosys synthesis script and the Tcl script that writes the kit-cell SPICE netlist |
| signoff/ | the configuration, the locked specification table (an exact copy, never edited) and the pending list |
| tests/ | faults/ for planted test bugs |
| doc/ | design review, design notes |

The documents in doc/ are design_review.rst (the review findings and what covers each one) and design_notes.md (each failure met in the design, with its cause and fix).
