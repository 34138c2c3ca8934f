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

The detector, with its bias, is drawn (layout/detector.tcl, 262 × 306 µm, 80,227 µm²), passes DRC in KLayout and Magic and matches its schematic in LVS. Every row that simulates the detector uses its extracted layout (capacitance only). The other blocks are simulated from their schematics with the kit's device models, estimated wire loads and junction areas. The controller runs from its RTL through d_cosim in the function benches (wake, levels, full scale), and on the kit cells' transistors of its routed netlist in the sleep and active benches, with the flow's clock tree, port buffers and the wire capacitance of its SPEF. The ENOB and DNL rows come from the real-number model (model/), whose parameters are characterised from the block schematics in the same run at the same corner, and the agreement row compares that model with the transistor levels deck. The figures below were printed by the `make test` run under .ci/run on a clean clone of commit cc85301 (2026-12-26), with ../shared beside it and an empty HOME; the commits after it change only README.md and doc/. Each is the figure that run printed for its row and corner. doc/datasheet.md gives the same figures as a user guide.

![Detector layout](doc/detector_layout.png)

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| wake_threshold_high | 19 to 31 mV | 25.06 | 24.49 | 25.57 | extracted | met |
| wake_threshold_low | 19 to 31 mV | 25.05 | 24.50 | 25.55 | extracted | met |
| wake_threshold_high_mismatch | 19 to 31 mV, 20 samples at tt | 22.13 to 27.36 | | | extracted | met |
| wake_threshold_low_mismatch | 19 to 31 mV, 20 samples at tt | 20.95 to 26.39 | | | extracted | met |
| hysteresis (stretch) | 2 to 4 mV | 3.03 | 2.78 | 3.21 | extracted | met |
| main_function_typical | 1 | 1 | | | schematic | met |
| main_function | 1 | 1 | 1 | 1 | schematic | met |
| sleep_current | at most 250 nA, tt (1.8 V, 27 C) | 99.4 (logic 41.6) | | | schematic, routed controller on cell netlists without junction areas, reads low | met |
| wake_latency | at most 50 µs | 25.5 | 26.5 | 24.5 | schematic | met |
| static_accuracy | at most 8 LSB | 4 | 3 | 6 | schematic | met |
| active_current | at most 5 µA, tt | 1.84 (logic 1.42, reference 0.21) | | | schematic, routed controller on cell netlists without junction areas, reads low | met |
| bias_loop_stability | at least 45° | 85.3 | 85.2 | 84.7 | extracted | met |
| follower_loop_stability | at least 45° | 59.8 | 67.2 | 48.1 | extracted | met |
| bias_startup | at most 1000 µs | 157 | 221 | 120 | extracted | met |
| model_agreement | at most 2 LSB | 1 | 1 | 1 | model and schematic | met |
| enob | at least 9.0 bit, ss 70 C | | 9.73 | | model | met |
| dnl (stretch) | at most 0.5 LSB | 0.15 | 0.17 | 0.21 | model | met |
| logic_bench | 0 | 0 | | | RTL and model | met |
| logic_reset | 0 | 0 | | | RTL | met |
| flow_setup_slack | at least 0 ns | 396.15 | | | routed controller | met |
| flow_hold_slack | at least 0 ns | 0.12 | | | routed controller | met |
| flow_route_violations | 0 | 0 | | | routed controller | met |

The sleep and active currents come from the routed netlist (build/sar_ctrl_routed.spice), whose logic has a supply source of its own, so the logic's share is printed beside the total. On the synthesised netlist, before the flow existed, the same benches read 98.7 nA (logic 40.9 nA) and 1.43 µA (logic 1.01 µA). The routed netlist adds the gated clock tree and the wire capacitance, and its free-running clock drives only the two synchroniser flops and the clock gate, with no buffer. The wire of clk itself (8.5 fF from the SPEF) is charged by your clock driver, not from the macro's supply, about 15 nA at 1.8 V and 1 MHz. The kit's cell netlists carry no junction areas or cell wiring, so the logic's share, and with it the sleep and active currents, read low.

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

That `make test` under .ci/run on a clean clone took 87 minutes (5239 s) on eight cores: 3782 s for the specification's rows, 1132 s for the three planted faults, and the rest for the detector's own sign-off, the flow and the builds. That is above the 30 minutes aimed for. The longest single runs, timed from each run folder's first and last file, are the wake bench (34 to 35 minutes a corner), the active bench (29 minutes), the agreement bench (25 to 26 minutes a corner, most of it the transistor levels deck), the levels and sleep benches (24 to 25 minutes each), and the fault runs, which repeat the model bench and the twenty ff samples of the threshold bench. The three planted faults were caught: the input wells tied to vdd (wake_threshold_high_mismatch_ff), a sampler of standard devices (enob, 8.74 bit at ss, 70 C against 9.73) and a clock-gate enable without awake (logic_bench). signoff/pending is empty, and only SIGNOFF PASS is signed off.

## Open points

- The first flag inverter switches near 1 V (1.05 V at tt) instead of near 0.37 V, because its 4/1 µm starving sink carries less than its PMOS stack. The rows are met, but at the smallest overdrive the hysteresis regenerates late (design notes).
- The top-plate parasitic is about 0.72 % of the array at tt (34 fF, from the model's characterisation) against 0.65 %, and the sampler's signal-dependent charge injection adds 2 to 3 LSB at ±1.1 V. With the comparator's offset over five seeded samples, the full-scale levels read 4 to 5 LSB of the 8 LSB allowed.
- The model leaves out hold leakage, comparator kickback and vref settling (model/README.md). It agrees with the transistor levels deck within 1 LSB at every corner, and its comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis.
- The drawn detector follows a 30 kHz, 70 mV sine at ss with its flags (design notes), so the controller's near-Nyquist case runs on a first-order detector fitted to the extracted detector's step delays, which leaves the flags low and tests the code condition alone.
- CI takes 66 minutes on eight cores, more than twice the 30 minutes aimed for.
- The controller's timing uses the kit's ss −40 C 1.60 V and ff −40 C 1.95 V Liberty, the nearest files to the specification's corners. The routed controller's GDS was not checked by DRC or LVS, because no configuration of the project judges it yet and the flow's own `make lvs` fails as installed.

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

The project needs the machine's own tools: `signoff` (the sign-off command, which judges every figure against the specification table), ngspice 45 with the XSPICE d_cosim code model and the Icarus plug-in, Icarus Verilog, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `FLOW_HOME` (default /opt/orfs/flow), Magic and Netgen (which signoff runs for DRC, LVS and extraction), KLayout and its Python module under `$PYTHON_EXE` for the layout plot, tclsh, GNU make and patch, and the sky130A kit under `PDK_ROOT` (default /opt/pdk). The datasheet plots need matplotlib for python3.

- `make` builds every view (the controller's Icarus image, its synthesised netlist, the routed controller from the stock OpenROAD flow with its SPICE netlist, the capacitor array) and runs the wake bench at tt, printing its codes and latency. The flow takes about 2.5 minutes.
- `make layout` draws the detector from layout/detector.tcl into build/layout/ and plots it into doc/detector_layout.png.
- `make test` builds everything from source, including the detector's GDS and the model's Icarus image, runs the tests of the model and of its ENOB and DNL code (tests/measure.test, tests/model.test), and then `signoff run signoff/detector.toml` (DRC, LVS and extraction of the drawn detector) and `signoff run signoff/eggwake.toml` (every row of the specification, with the detector simulated from its extracted layout). Its last lines are the two verdicts. Only SIGNOFF PASS is signed off.
- `make datasheet` draws the datasheet's plots (doc/*.png) from the run folders that the last `make test` left in build/signoff/eggwake.
- `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (crossings/eggwake_crossings.toml). CI does not run it.

## Folders

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a file, the generated capacitor array with its Tcl generator, and the analog top level eggwake_analog.spice |
| layout/ | the Magic Tcl script that draws the detector, and its plot script |
| rtl/ | sar_ctrl.sv |
| model/ | the real-number SystemVerilog model of the analog part, its testbench, and measure.tcl (ENOB and DNL) |
| benches/ | ngspice decks (macro.spice holds what the whole-macro decks share), the Tcl command benches (stability, model, agreement, logic, flow) with the model's characterisation deck, the controller's testbenches, the d_cosim wrapper of the controller |
| flow/ | Yosys synthesis script, the OpenROAD flow's configuration, constraints, hooks and clock check, and the Tcl script that writes the kit-cell SPICE netlists |
| signoff/ | the configurations, the locked specification table (an exact copy, never edited) and the pending list |
| crossings/ | the configuration of the corner crossings |
| tests/ | the tests of the model and its measurement code, cases/ for their own inputs, faults/ for planted test bugs |
| doc/ | datasheet, design review, design notes, plots and their generator, and the trip-sensitivity script in sigma/ |

The documents in doc/ are datasheet.md (the user guide with the electrical characteristics), design_review.rst (the review findings and what covers each one) and design_notes.md (each failure met in the design, with its cause and fix, the trip-spread table and the crossings table).
