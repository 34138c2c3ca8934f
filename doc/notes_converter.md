# Converter design notes

## Comparator decisions followed the time step, not the input
With 1 to 2 ns maximum steps the StrongARM answered the same way for inputs of either sign up to 10 mV, and the answer changed with the step size. The latch regenerated inside the 5 ns clock edge, so one trapezoidal step jumped straight into a latched state.
The tail was lengthened (0.42/4 um), so a decision now takes 17 to 51 ns at tt, and every deck with the comparator sets `.option trtol=1` with a 1 ns maximum step. Decisions at ±0.1 mV agree with runs at 0.1 ns steps.

## Zero-volt probe on the comparator input stopped the transient
A series probe measuring the comparator's input charge made ngspice abort with "timestep too small" at a PWL corner late in the run, with either integration method. The cause was not found.
The input capacitance is now measured in its own short testbench (benches/comparator_cin.sp), with the comparator driven through 100 ohm, and the offset testbench has no probe.

## Control-language totals disappeared between transients
Vectors made by `let` belong to the current plot, so after the next `tran` they could no longer be read and the echoed figures were empty. Totals across cases are kept in `set` variables. Control-mode `meas` does not accept `v(a,b)`, so differences are made with `let` first.

## Comparator offset above the pair's share
With a 10 um² pair (4/2.5 um) twenty seeded samples gave a sigma of 2.24 mV at 1.2 V common mode (3 sigma 6.1 mV against 5.2 mV), where the pair alone accounts for 1.57 mV. Gate offsets inserted one at a time showed that the minimum-size precharge pfets on dp and dn reach the input divided by only about 50, and the latch nfets divided by about 12.
The precharge pfets now have 1 um channels, the latch nfets are 1/1 um, and the pair is 4/3.5 um. A pfet holds the tail at vdd in reset, so the pair is fully off between decisions. On the 10 um² pair this took the reset-phase input capacitance at 0.6 V common mode from 24 fF to 17 fF, and the larger pair gave part of it back (23 fF). The new set gave 3 sigma of 4.0 mV over the same twenty samples.

## Input pair against top-plate parasitic
With a 12 um² input pair and a floating tail the top-plate parasitic rose from 0.65 % to 0.80 % of the array, and two decisions of the ±60 mV check disagreed with the ideal code. The tail precharge above was added to win back part of that capacitance.

## Sampler on-resistance against charge injection
A 4 um nfet with a 12 um pfet meets the 1 kOhm spread at ss, 70 C (779 Ohm) but reaches 1241 Ohm at ss, 0 C. A 16 um pfet gives 589 and 988 Ohm, but its extra channel charge raised the static error at ±1.1 V and ff from 6.9 to 7.7 LSB, so the 12 um pfet was kept and the spread at 0 C is left above 1 kOhm.

## Signal-dependent charge injection (open)
At ±1.1 V the sampled differential is larger than the input by 2.2 LSB at tt and 3.2 LSB at ff, because the pfet's channel charge lands on the high top plate and the nfet's on the low one. The static budget allows 0.5 LSB. Slowing the gate edge helps only when it exceeds about 200 ns, and a narrower pfet trades against the on-resistance spread. Together with the top-plate parasitic, the residue before the last decision at ±1.1 V is off by 5.1 LSB at tt and 6.9 LSB at ff, against 8 LSB for the whole static error.

## Comparator kick turned differential by soft bottom plates
At tt and ff the ±60 mV cases decided bit 1 the wrong way on a residue of -0.40 mV, while the comparator testbench showed +0.09 mV of offset and 0.1 ns steps gave the same wrong decision. The evaluation phase kicks both top plates down by several millivolts, and the bottom plates, held through driver resistances that differ between vref and vss and between the two sides, let that common-mode kick through as up to 1.6 mV of differential error.
The b8 to b5 drivers were made four times wider (b8 8/4 um), which brought the kick's differential part down to a few tenths of a millivolt, and every decision of the ±60 mV cases now agrees with the ideal code.

## integ over short windows
`meas ... integ` of the input probe current returned 1.5 fC over a 120 ns window where `avg` gave 0.46 pA, so the capacitance testbench takes the mean current times the window instead.
