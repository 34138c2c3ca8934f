# Converter design notes

## Comparator decisions followed the time step, not the input
With 1 to 2 ns maximum steps the StrongARM answered the same way for inputs of either sign up to 10 mV, and the answer changed with the step size. The latch regenerated inside the 5 ns clock edge, so one trapezoidal step jumped straight into a latched state.
The tail was lengthened (0.42/4 um), so a decision now takes 10 to 40 ns at tt, and every deck with the comparator sets `.option trtol=1` with a 1 ns maximum step. Decisions at ±0.1 mV agree with runs at 0.1 ns steps.

## Zero-volt probe on the comparator input stopped the transient
A series probe measuring the comparator's input charge made ngspice abort with "timestep too small" at a PWL corner late in the run, with either integration method. The cause was not found.
The capacitance steps now come at the start of each common-mode segment, ahead of the ramps, and the run completes.

## Control-language totals disappeared between transients
Vectors made by `let` belong to the current plot, so after the next `tran` they could no longer be read and the echoed figures were empty. Totals across cases are kept in `set` variables. Control-mode `meas` does not accept `v(a,b)`, so differences are made with `let` first.

## Input pair against top-plate parasitic
With a 12 um² input pair the top-plate parasitic rose from 0.65 % to 0.80 % of the array, and two decisions of the ±60 mV check disagreed with the ideal code. The pair is 10 um² (4/2.5 um), which gives a pair sigma of about 1.5 mV and a parasitic near 0.7 %.

## Sampler on-resistance at ss, 0 C
A 4 um nfet with a 12 um pfet met the 1 kOhm spread at ss, 70 C (779 Ohm) but reached 1241 Ohm at ss, 0 C. The pfet was widened to 16 um, which gives 589 Ohm at 70 C and 988 Ohm at 0 C.

## Signal-dependent charge injection (open)
At ±1.1 V the sampled differential is about 2.6 LSB larger than the input, because the pfet's channel charge lands on the high top plate and the nfet's on the low one. The static budget allows 0.5 LSB. Slowing the gate edge helps only when it exceeds about 200 ns, and a narrower pfet trades against the on-resistance spread.
