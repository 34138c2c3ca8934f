# eggwake_sar

eggwake_sar is a 10-bit, 62.5 kS/s differential SAR ADC hard macro for SKY130 sensor chips that run from harvested or coin-cell power. While the sensor is quiet, only a dual-threshold wake detector and its 5 nA bias are alive. When the differential input leaves a ±25 mV window, the detector wakes the controller, the converter delivers codes, and after a pin-set number of quiet conversions the macro returns to sleep.

```
            u0 (0.2 V)
               |
           +---v----------------------------+ hi, lo
           | detector (bias, iz = 5 nA)     |-----------+
           +--------------------------------+           |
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

The wake detector is a precision dual-threshold comparator after R. L. Holyaka, "Dual-threshold comparators: novel elements for intelligent sensors" (section "Precision dual-threshold comparator", Fig. 2). Two folded flipped-voltage-follower halves with PMOS lvt inputs, each in its own n-well tied to its source through 4 MΩ, impress the input across RZ = 10 MΩ. Comparison mirrors at 1.5·IZ raise hi or lo when the RZ current passes 0.5·IZ, so the trip point is 0.5·U0·RZ/R0 = 25 mV and follows a resistor ratio. The bias, which forces U0 across R0 to make IZ, is part of the detector cell, because RZ and R0 are drawn as one interdigitated row of units. The converter samples on the top plates of two 511-unit cap_mim_m3_1 arrays, switches monotonically upwards, and decides with a StrongARM latch.

## Results

The detector, with its bias, is drawn (layout/detector.tcl, 262 × 306 µm, 80,227 µm²), passes DRC in KLayout and Magic and matches its schematic in LVS. Every row that simulates the detector uses its extracted layout (capacitance only). The other blocks are simulated from their schematics with the kit's device models, estimated wire loads and junction areas, and the controller from its synthesised netlist (sleep and active) or its RTL (wake and levels). No figure comes from a model. The figures below were printed by the `make test` run under .ci/run on a clean clone of commit d2ed188 (2026-12-25), whose sources are those of this commit, and each is the figure that run printed for its row and corner.

![Detector layout](doc/detector_layout.png)

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| wake_threshold_high | 19 to 31 mV | 25.06 | 24.49 | 25.57 | met |
| wake_threshold_low | 19 to 31 mV | 25.05 | 24.50 | 25.55 | met |
| wake_threshold_high_mismatch | 19 to 31 mV, 20 samples at tt | 22.13 to 27.36 | | | met |
| wake_threshold_low_mismatch | 19 to 31 mV, 20 samples at tt | 20.95 to 26.39 | | | met |
| hysteresis (stretch) | 2 to 4 mV | 3.03 | 2.78 | 3.21 | met |
| main_function_typical | 1 | 1 | | | met |
| main_function | 1 | 1 | 1 | 1 | met |
| sleep_current | at most 250 nA, tt | 98.7 (logic 40.9) | | | met |
| wake_latency | at most 50 µs | 25.5 | 26.5 | 24.5 | met |
| static_accuracy | at most 8 LSB | 4 | 3 | 6 | met |
| active_current | at most 5 µA, tt | 1.43 (logic 1.01, reference 0.21) | | | met |
| bias_loop_stability | at least 45° | 85.3 | 85.2 | 84.7 | met |
| follower_loop_stability | at least 45° | 59.8 | 67.2 | 48.1 | met |
| bias_startup | at most 1000 µs | 157 | 221 | 120 | met |
| model_agreement | at most 2 LSB | | | | pending, no model |
| enob | at least 9.0 bit, ss 70 C | | | | pending, no model |
| dnl (stretch) | at most 0.5 LSB | | | | not measured, no model |
| logic_bench, logic_reset | 0 | | | | pending, not built |
| flow_setup_slack, flow_hold_slack, flow_route_violations | 0 ns, 0 ns, 0 | | | | pending, no flow |

The project's configurations add rows of their own.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| detector_recovery | at most 25 µs | 17.1 | 21.5 | 13.7 | met |
| detector_spurious_flags | 0 | 0 | 0 | 0 | met |
| detector_extra_edges | 0 | 0 | 0 | 0 | met |
| wake_threshold_high_mismatch_ff, wake_threshold_low_mismatch_ff | 19 to 31 mV, 20 samples at ff | | | 22.76 to 27.82, 21.61 to 26.92 | met |
| bias_startup_mismatch | at most 1000 µs, 20 samples at tt | 154 to 162 | | | met |
| detector_startup_state | 1 | 1 | 1 | 1 | met |
| fullscale_accuracy | at most 8 LSB, 5 samples at tt | 4 to 5 | | | met |
| comparator_offset | 3σ at most 5.2 mV, 20 samples at tt | 4.03 | | | met |
| sampler_ron_spread | at most 1 kΩ, ss 70 C | | 535 | | met |
| sampler_ron_spread_cold | at most 1 kΩ, ss 0 C | | 770 | | met |
| detector_trip_high (detector.toml) | 19 to 31 mV | 25.06 | 24.49 | 25.57 | met |

The last timed `make test` under .ci/run on a clean clone took 39 minutes (2362 s) on eight cores: 1870 s for the specification's rows, 360 s for the planted faults and the rest for the detector's own sign-off and the builds. That is above the 30 minutes aimed for. An earlier run took 60 minutes (3620 s), while the threshold bench still bisected held levels and restarted the detector from its supply ramp for every probe (see doc/design_notes.md). The longest single runs are the wake bench (20 to 25 minutes a corner), the active bench (18 minutes), the levels and sleep benches (16 to 17 minutes each) and the full-scale deck (3 to 4 minutes a sample). The threshold bench takes about 2 minutes a run over its 43 runs (117 s alone at tt; each run starts from a supply ramp twice, once for its bracketing ramps and once for its staircases), the recovery bench about 40 s, the stability bench 21 s and the start-up bench 5 to 11 s. A row marked pending is listed in signoff/pending with its measured figure. Only SIGNOFF PASS is signed off. In the runs above every row was met except those on the pending list.

## Open points

- The first flag inverter switches near 1 V (1.05 V at tt) instead of near 0.37 V, because its 4/1 µm starving sink carries less than its PMOS stack. The rows are met, but at the smallest overdrive the hysteresis regenerates late (design notes).
- The top-plate parasitic is about 0.78 % of the array at tt (37 fF) against 0.65 %, and the sampler's signal-dependent charge injection adds 2 to 3 LSB at ±1.1 V. With the comparator's offset over five seeded samples, the full-scale levels read 4 to 5 LSB of the 8 LSB allowed.
- The model, the controller's self-checking bench and reset test, and the OpenROAD flow do not exist yet. signoff/pending lists each of them.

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

U0 must be present when vdd passes 1.62 V on power-up, because the detector's bias starts from the supply ramp and settles to U0/R0 within about 0.2 ms. The flags pulse while the detector settles (up to 0.5 ms after 1.62 V on a 10 µs ramp at ss, and once as a 10 ms ramp ends at ff), so hold rst_n low until 1 ms after the supply has reached its final level. The detector works for inputs from 0.1 to 0.95 V on each pin, which covers the specification's common mode of 0.55 to 0.65 V.

A conversion is quiet when both flags stayed low during all of its cycles and its code lies within 512 ± 20. The code condition keeps the macro awake for a fast signal outside the window, which can leave both flags low because the detector needs about 25 µs to follow. After 2^quiet_exp consecutive quiet conversions, awake falls at the end of cycle 15 and the gated clock stops in the tracking state.

## Getting started

The project needs the machine's own tools: `signoff` (the sign-off command, which judges every figure against the specification table), ngspice 45 with the XSPICE d_cosim code model and the Icarus plug-in, Icarus Verilog, Yosys with read_slang, Magic and Netgen (which signoff runs for DRC, LVS and extraction), KLayout's Python module under `$PYTHON_EXE` for the layout plot, tclsh, GNU make and patch, and the sky130A kit under `PDK_ROOT` (default /opt/pdk).

- `make` builds every view (the controller's Icarus image, its synthesised netlist and the SPICE netlist of its kit cells, the capacitor array) and runs the wake bench at tt, printing its codes and latency.
- `make layout` draws the detector from layout/detector.tcl into build/layout/ and plots it into doc/detector_layout.png.
- `make test` builds everything from source, including the detector's GDS, and runs `signoff run signoff/detector.toml` (DRC, LVS and extraction of the drawn detector) and `signoff run signoff/eggwake.toml` (every row of the specification, with the detector simulated from its extracted layout). Its last lines are the two verdicts. Only SIGNOFF PASS is signed off.
- `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (crossings/eggwake_crossings.toml). CI does not run it.

## Folders

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a file, the generated capacitor array with its Tcl generator, and the analog top level eggwake_analog.spice |
| layout/ | the Magic Tcl script that draws the detector, and its plot script |
| rtl/ | sar_ctrl.sv |
| benches/ | ngspice decks, the stability bench's Tcl script, the d_cosim wrapper of the controller |
| flow/ | Yosys synthesis script and the Tcl script that writes the kit-cell SPICE netlist |
| signoff/ | the configurations, the locked specification table (an exact copy, never edited) and the pending list |
| crossings/ | the configuration of the corner crossings |
| tests/ | faults/ for planted test bugs |
| doc/ | design review, design notes, the detector's layout plot, and the trip-sensitivity script in sigma/ |

The documents in doc/ are design_review.rst (the review findings and what covers each one) and design_notes.md (each failure met in the design, with its cause and fix, the trip-spread table and the crossings table).
