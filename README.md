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

All figures below come from the schematic (no block is drawn yet) with the kit's device models, estimated wire loads and junction areas. No figure comes from the model or from an extracted layout. RUN_NAME

RESULTS_TABLE

A row marked pending is listed in signoff/pending with its measured figure. The verdict of the last run was SIGNOFF OPEN: every failing item is on that list. Only SIGNOFF PASS is signed off.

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
- `make test` builds everything from source and runs `signoff run signoff/eggwake.toml` whole. Its last line is the verdict. Only SIGNOFF PASS is signed off. CI_TIME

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
