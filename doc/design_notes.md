# Design notes

Each entry is a failure met while the first transistor cut was designed, with its cause and the fix. Figures are from the schematic, run with `signoff sim` at the corner named.

## Bias and detector

**Comparison node settled resistively.** Without a cascode, the 1.45·IZ comparison sink (L = 20 µm, weak inversion) changed by about 12 % per volt of drain voltage, so the flag tripped about 8 mV late on a ramp. The sink is now cascoded from vb3, and the first flag inverter has a low threshold.

**First flag inverter switched near 1.0 V.** Its PMOS starving device carried more than the NMOS one. A stack of two 0.42/20 µm PMOS devices and an lvt input device put the threshold near 0.37 V at tt, just above the point where the cascoded sink saturates.

**False solution of res_xhigh_po.** At a flag edge a transient converged to a solution in which the internal nodes of a 20-unit degeneration string reached ±1e5 V, where the unit's voltage coefficient makes it negative, and the detector latched with both flags high. The threshold bench uses Gear integration with reltol = 1e-4 and abstol = 1e-15. Each 20 MΩ degeneration is now one element twenty units long, which removes the internal nodes that ran away and makes the detector five times faster to simulate (see below).

**Release chatter.** The node between the hysteresis switch and its stacked sink devices floated up to 1 V while the switch was open and dumped its charge when it closed, so the release chattered three times. The switch now sits on the drain side of the stack.

**Bias lines kicked by the flags.** Flag edges coupled into vp and vb3 through the gate-drain capacitance of the starving devices and the comparison cascode, which moved both Z nodes by 30 to 50 mV. A 1 pF MIM capacitor holds each of vp and vb3.

**Slow recovery after a held step.** After +60 mV held for 200 µs, the far half's Z climbed to 1.67 V at tt, the opposite step 10 µs after the return was flagged after 30 µs, and a spurious hi pulse followed the return to zero. An lvt PMOS clamp from Z to vss, with its gate at vp, holds Z within about 0.3 V of its working point. A 10/1 µm clamp already conducted at the working point at ff, 70 C and moved the trip to 28.3 mV, so the clamp is 1/1 µm.

**Full-scale swing kicked X above vdd.** On a +1.1 V to −1.1 V swing the far half's M1 went into strong inversion with Y near X, its 480 µm² gate kicked X above vdd, and lo came 37 µs late at tt. A Y clamp holds Y below about 1 V, and the swings are flagged within 16 µs at tt.

**Bias current.** The OTA tail took 11 nA from a two-device stack and the bias drew 21 nA. A four-device stack gives 4 nA, and the bias draws 14 nA.

**Start-up node without DC path.** A start-up node held high by an off PMOS had no DC conductance at ss, 0 C, and the operating point failed. A follower from vdd to the OTA tail, gated by vpb, replaced it and cuts off once the loop runs.

**Whole-macro benches too slow.** With every degeneration drawn as a string of 20 units, the detector alone took 70 s for 60 µs of a 10 ns-step transient, almost all of it in the resistor model's load, and the wake bench did not finish within its 30-minute limit. Each string is now one element of twenty unit lengths (RZ and R0 stay as units, because their ratio sets the trip). The detector takes 14 s for the same 60 µs and the threshold bench 26 s instead of about 100 s, with the same trips. Netgen merges series resistors, so a drawn string of units still matches the single element.

**Bias start-up (open).** Sample 3 of the 20-sample threshold set got no operating point, because gmin stepping drove a res_xhigh_po element to 1.9e183 V. With KLU the sample converged, but the ss corner then settled with the bias off (0.08 nA), and a 1e15 Ω shunt on every node left sample 3 itself with the bias off. Nodesets at the working point did not change either result. Started from a 10 µs supply ramp, the bias stayed off at ss (0.9 nA), because the tail follower from vdd lifts the OTA tail only to about vpb minus an NMOS threshold, which at ss leaves the PMOS pair below its own threshold. Each of the following mended one case and broke another, so none was kept. An lvt follower from vpb to the OTA output gf started the bias from the ramp and cleared all twenty samples, but leaked 5 nA into the bias at ff, 70 C and moved the ff trip to 31.8 mV. The same follower with a standard 0.42/20 µm device cleared the twenty samples and held ff at 27.9 mV, but the ss operating point then overflowed in the resistor model. An lvt tail follower left at least one sample with the bias off (0.6 nA) and four negative trips of the set outside 19 to 31 mV. The detector also settled in wrong states at tt and ff after the ramp. The start-up row and both mismatch rows stay open.

**Current benches started with the bias off.** The sleep and active benches carry the controller's 2,800 kit-cell transistors, and with the default solver their operating point fell back to a transient start that left the bias off, so the macro never woke. With KLU the operating point converges at the sleep input. At the active bench's 0.3 V input it still failed, so that bench finds its operating point inside the window and then steps the input out, as in use.

## Converter

**Comparator decisions followed the time step.** With 1 to 2 ns maximum steps the StrongARM answered the same way for inputs of either sign up to 10 mV, because the latch regenerated inside the 5 ns clock edge and one trapezoidal step jumped into a latched state. The tail was lengthened (0.42/4 µm), so a decision takes 17 to 51 ns at tt. The comparator's own benches set trtol = 1 with a 1 ns maximum step, and their decisions at ±0.1 mV agree with runs at 0.1 ns steps.

**Comparator offset above its share.** With a 10 µm² pair, twenty seeded samples gave σ = 2.24 mV at 1.2 V common mode (3σ of 6.1 mV against 5.2 mV). The minimum-size precharge devices reached the input divided by only about 50, and the latch NMOS devices divided by about 12. The precharge devices now have 1 µm channels, the latch NMOS devices are 1/1 µm and the pair is 4/3.5 µm, which gives 3σ of 4.0 mV over the same samples.

**Input pair against top-plate parasitic.** A larger pair with a floating tail raised the top-plate parasitic from 0.65 % to 0.80 % of the array. A PMOS now holds the tail at vdd in reset, so the pair is fully off between decisions, and its reset-phase input capacitance is about 20 fF.

**Comparator kick turned differential.** At tt and ff the ±60 mV cases decided bit 1 wrongly on a −0.40 mV residue. The evaluation phase kicks both top plates down by several millivolts, and bottom plates held through unequal driver resistances let up to 1.6 mV of it through as a differential error. The b8 to b5 drivers were made four times wider, and every decision of the ±60 mV cases now agrees with the ideal code.

**Sampler spread at 0 C.** A 4 µm NMOS with a 12 µm PMOS meets the 1 kΩ spread at ss, 70 C (779 Ω) but reaches 1241 Ω at ss, 0 C. A 16 µm PMOS gives 988 Ω there, but its channel charge raised the static error at ±1.1 V and ff from 6.9 to 7.7 LSB, so the 12 µm device was kept.

**Signal-dependent charge injection.** At ±1.1 V the sampled differential is larger than the input by 2.2 LSB at tt and 3.2 LSB at ff, because the PMOS channel charge lands on the high top plate and the NMOS charge on the low one. The static budget allows 0.5 LSB. This is still open.

**Measurement traps.** A zero-volt probe in series with the comparator input stopped the transient with "timestep too small", so the input capacitance has its own bench. `meas ... integ` over a 120 ns window gave a wrong charge, so that bench uses the mean current times the window.

## Controller

**Output vector wider than 32 bits.** A 33-bit output vector of the d_cosim wrapper came out of ngspice as all zeros, because the Icarus plug-in carries one 32-bit word for each port. The wrapper keeps its 32 outputs in one vector and gives `unknown` a port of its own.

**Initial values at time zero.** With a d_cosim delay of 10 ps ngspice warned of an output scheduled with an impossible delay, because Icarus reports its initial values at time zero. The delay is 300 ps, about a flop's clock-to-output delay at tt.

**Counter stepped on both clock edges.** On kit cell transistors the cycle counter advanced on both edges and valid never came, while the same gate netlist counted correctly in Icarus. ngspice crossed a whole 5 ns clock edge in one or two time steps and the latches inside the flops resolved to the wrong state. A tighter charge tolerance did not cure the whole controller. The current benches drive clk with a PWL that has a breakpoint every 0.5 ns along each edge, which costs a third of a 1 ns step ceiling and reads a sleep current within 2 % of a run with a 0.2 ns ceiling.

**Gated clock too slow.** The clock gate drove the clock pins of 54 flops directly, with edges of several ns. A clkbuf_8 after the gate now drives them. It is still on the gated side, so it draws no dynamic current in sleep.

**Sleep current window.** The first transistor-level sleep figure read 28 nA, because time steps that spanned a clock edge missed the short-circuit current of the clock inputs. A later window that still held the 1 µs rise of hi read 72 nA. The sleep bench now averages over twenty cycles with the input steady inside the window and the breakpoint clock.
