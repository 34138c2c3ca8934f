# Real-number model

The model stands in for the analog part of the macro (cells/eggwake_analog.spice) in Icarus Verilog, so that the real controller, rtl/sar_ctrl.sv, can convert thousands of samples in seconds. eggwake_analog_model.sv holds the detector, the two samplers, the two capacitor arrays, their drivers and the comparator. eggwake_macro_model.sv connects it to sar_ctrl with the comparator's outp as cmp, and model_tb.sv drives the macro and writes its codes. measure.tcl turns the codes into ENOB and DNL.

Every block follows one equation, with its values read from a parameter file at time 0.

| Block | Behaviour |
|---|---|
| Sampler | While sample is high, each top plate follows its input through source_r + Ron(v_top) into its whole capacitance. When sample falls, kT/C noise and the injection step at the held voltage are added. |
| Arrays | Each unit is drawn once with the relative sigma unit_sigma, and group k holds 2^k units whose nominal total is c_bit k. A bottom-plate step dVb of group k moves its floating top plate by c_k·dVb/C_total. |
| Drivers | d = 1 drives a bottom plate to vref, d = 0 to vss, with the time constant driver_ron·c_k. |
| Comparator | On the rising edge of cmp_clk, outp = 1 when top_p − top_n − comparator_offset plus a Gaussian draw of comparator_noise is positive. outn is its complement, and both hold until the next rising edge. |
| Detector | vinp − vinn passes a first-order low-pass of detector_tau. hi rises above +trip and falls below +(trip − hysteresis), lo likewise for the negative side, and every edge comes detector_delay after its crossing. |

The model leaves out the top plates' hold leakage, which the architecture budgets at 0.5 LSB at ff and 70 C, the comparator's kickback and the settling of vref through its pin. The agreement bench compares the model with the transistor levels deck at every corner, so these terms show there as disagreement.

The ports vinp and vinn are the sensor's voltages, each behind source_r. The model takes an input as held between its changes, so a testbench must update a moving input often. Every change and clock edge updates the model exactly, and while a top plate is more than 1 mV from its input, the sampler also steps every 4 ns so that Ron follows the plate. The random draws come from three streams (mismatch, sampling noise, comparator noise) seeded from +seed=N (default 1), so the array drawn for a seed does not depend on the length of the run.

## Running the model

`make build/model.vvp` compiles the testbench with sar_ctrl and the kit's cell models. You then run it with a parameter file, a mode and a file for the codes:

    vvp -n build/model.vvp +params=tests/cases/model_example.params +mode=sine +codes=sine.txt
    tclsh model/measure.tcl enob sine.txt 511 plots
    vvp -n build/model.vvp +params=tests/cases/model_example.params +mode=ramp +codes=ramp.txt
    tclsh model/measure.tcl dnl ramp.txt plots

| Mode | Stimulus | Codes written |
|---|---|---|
| sine | coherent sine of +bins cycles over +points conversions at +amplitude_dbfs of the 1.2 V full scale, from 10 µs | +points codes of consecutive conversions, after the first four codes of the wake |
| ramp | differential ramp from −1.2 V − 8 LSB to +1.2 V + 8 LSB, +hits conversions a code on average, started after four codes on the held start level | every code sampled during the ramp |
| levels | the eight levels of benches/levels.sp, 50 µs each from 10 µs with 1 µs edges | the last code that valid delivers 34 to 50 µs after each level's edge, one line a level |

| Option | Default | Meaning |
|---|---|---|
| +params=FILE | none | parameter file |
| +mode=MODE | none | sine, ramp or levels |
| +codes=FILE | none | file for the codes, one decimal code a line |
| +seed=N | 1 | seed of the model's draws |
| +points=N | 1024 | sine record length |
| +bins=J | 511 | sine cycles in the record |
| +amplitude_dbfs=A | −0.5 | sine amplitude |
| +hits=H | 16 | ramp conversions a code |
| +quiet_exp=N | 15, or 1 in levels mode | the macro's quiet_exp pins |

The clock runs at 1 MHz, reset is released at 2 µs, and the common mode is 0.6 V. The testbench stops with a non-zero exit status when an option is not a number, when any output of the macro is unknown after reset, when the samples of a sine or ramp are not exactly 16 µs apart (the macro slept or skipped a conversion), or when the codes do not come in time. The model stops likewise on a missing parameter file, an unknown or missing name, a second value of a name, a line it cannot parse, and values that no circuit can have (such as hysteresis at or beyond trip).

## Parameter file

Each line holds a name and its values in SI units, and `#` starts a comment. Every name must be given.

| Name | Values | Meaning |
|---|---|---|
| vdd | V | supply, which vref must not exceed |
| vref | V | level of a driven bottom plate |
| temp | °C | temperature of the kT/C noise |
| c_bit_p, c_bit_n | bit, F | capacitance of bit k's group (k = 0 to 8, 2^k units), one line a bit |
| c_top_p, c_top_n | F | top-plate capacitance to ground besides the groups |
| unit_sigma | relative | sigma of one unit capacitor |
| ron | V, Ω | sampler on-resistance at that voltage, increasing voltages, held flat beyond the ends |
| injection | V, V | top-plate step when the sampler opens at that input voltage, increasing voltages |
| driver_ron | bit, Ω | bottom-plate driver resistance, one line a bit |
| comparator_offset | V | top_p − top_n at which the decision flips |
| comparator_noise | V rms | input-referred noise of one decision |
| trip | V | detector trip point of either sign |
| hysteresis | V | release this far inside the trip |
| detector_tau | s | time constant ahead of the trip comparison |
| detector_delay | s | delay from a crossing to its flag edge |
| source_r | Ω | sensor source resistance on each side |

tests/cases/model_ideal.params describes an ideal converter. It has no noise, mismatch, injection or offset, and its temperature is absolute zero so that the hold adds no kT/C noise. Its top plate holds exactly one unit besides the groups (the dummy that completes 512 units), because with 511 units alone b8 would move the plate by more than VREF/2 and the codes would carry a gain error of 1/512. tests/cases/model_example.params is an example set for trying the model, and not a characterisation of any corner.

## Measurement

`tclsh model/measure.tcl enob CODES BINS [FOLDER]` takes the FFT of a coherent record, whose length must be a power of two, and prints signal_dbfs, sinad_db and enob_bits. SINAD is the power of bin BINS over the power of every other bin but DC, and ENOB = (SINAD − 1.76)/6.02. The command fails when another bin carries more power than bin BINS, which is how a dead converter shows.

`tclsh model/measure.tcl dnl CODES [FOLDER]` builds the histogram of a ramp record and prints mean_hits, missing_codes, dnl_lsb and inl_lsb. Each code from 1 to 1022 has DNL = count/mean − 1, with the mean taken over those codes, and INL is the running sum of DNL at each code's upper edge. dnl_lsb and inl_lsb are the largest magnitudes. The command fails when the record does not reach both code 0 and code 1023, or holds fewer than 8 hits a code on average.

Either command fails on a missing or empty file, a line that is not a decimal code, or a code outside 0 to 1023. With a folder it also writes spectrum.txt (bin, dBFS) or dnl.txt (code, DNL, INL) there.

## Tests

`make measure-test` runs tests/measure.test. It checks ENOB on quantised sines with seeded Gaussian noise of 2 and 4 LSB rms against the closed form (within 0.1 bit each, and the step between them), DNL and INL read back from ramps with known code widths (a code 1.5 LSB wide, a missing code, and the larger of a positive and a negative error in either order), and the failures on bad records.

`make model-test` runs tests/model.test on build/model.vvp. It checks that the ideal set gives exactly floor(vd/LSB) + 512 at the eight levels, quantisation-limited ENOB and a flat histogram, that an offset of 10 LSB shifts every level by 10 codes, that 1 LSB rms of comparator noise gives the ENOB of a bare SAR with the same noise on every decision, that a seed repeats its codes, and that bad parameter files and options stop the run.

Both test files list cases that may fail without failing the run in known_misses, which is empty.

## Figures

These figures come from runs of the parameter files in tests/cases with seed 1, on one core of the build machine.

| Set | ENOB, 1024-point sine at bin 511 | DNL, ramp of 16 hits a code | INL | Run time, sine and ramp |
|---|---|---|---|---|
| model_ideal.params | 9.93 bit | 0.00 LSB | 0.00 LSB | 12 s and 14 s |
| model_example.params | 9.68 bit | 0.38 LSB | 0.34 LSB | 12 s and 15 s |

A quantisation-limited converter gives 9.92 bit at −0.5 dBFS. Without its comparator noise the example set's ramp reads 0.12 LSB of DNL, so most of its 0.38 LSB is the spread that 0.4 mV rms of noise (0.17 LSB) gives a histogram of 16 hits a code.
