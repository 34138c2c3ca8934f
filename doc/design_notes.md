# Design notes

Each entry is a failure met while the transistor cuts were designed, with its cause and the fix. Figures are from the schematic, run with `signoff sim` at the corner named, unless an entry names the extracted layout.

## Wake path, second cut

**Start-up held off by the supply ramp.** With the bias merged into the detector, every PMOS bias copies the degenerated diode line vp, and one start-up source (xsu) charges the follower gate while the node sen is low. On a 10 µs supply ramp the ramp coupled sen up to 1.33 V at tt, and the lvt leaker, which passes under 1 pA, took about 800 µs to pull it down, so IZ settled 984 µs after the supply passed 1.62 V at tt and not within 2.5 ms at ss. A 10 by 10 µm MIM capacitor (xcsen) now holds sen low through the ramp. Once IZ flows, the replica xrep lifts sen to within 5 µV of vdd at tt (45 µV at ff, 70 C), so xsu has no gate drive. The leaker then carries the whole leftover current of the start-up path, 19 to 27 pA at ff, 1.98 V, 70 C over five seeded samples (from the review runs listed in the design review).

**iz line charged at IZ.** The sinks gated by iz carry about 3,300 µm² of gate, and with IZ alone charging them the iz line took 570 µs at tt to reach its working point after the bias had settled, and the Z nodes settled about 1.1 ms after the supply at ss. The start-up signal now also drives xsui, which lifts the iz line above its working point while the bias starts, and the line then discharges through the reference diode, which is fast from above. Both Z nodes are within 5 mV of their working points 470 µs after the supply passes 1.62 V at tt and 690 µs at ss. Both flags still pulse three times while the line settles (the last rise 268 µs after 1.62 V at tt and up to 475 µs at ss), so rst_n must be held low until 1 ms after the supply has reached its final level.

**Start-up bench against a slow ramp.** On a 10 ms ramp, with u0 arriving as the supply passes 1.62 V, IZ was already within 5 % of U0/R0 when the supply passed 1.62 V at tt, ss and ff (settle_us = 0, state_ok = 1, on the extracted detector of the final cell), which shows that the bias starts without any capacitive kick. Each flag pulsed once, before 1.62 V at tt and ss, and at ff 1.8 ms after it, as the ramp ended. An earlier version of the bench ramped u0 together with the supply, so it measured the ramp of u0 rather than the bias, and it checked the Z nodes while the supply was still ramping at ff. The bench now brings u0 and the inputs to their levels as the supply passes 1.62 V and checks the final state one row time after the ramp ends. The 10 ms run is made with `signoff sim signoff/eggwake.toml startup --corner tt --at tramp=10000`.

**Sample 3 of the mismatch set.** Sample 3 of the 20 seeded samples stopped on a res_xhigh_po overflow (1.9e183) in gmin stepping with the first cut's separate bias cell. With the merged cell its operating point converges to the working state, and all 20 samples of the threshold and start-up benches run to their end at tt and ff without an ngspice error. The overflow was not traced further, because the circuit that produced it no longer exists.

**Trip found by DC sweeps.** A DC sweep of the input, which follows the branch of the previous point, was tried as a quasi-static trip measurement. Every point of the detector failed plain Newton iteration and fell back to gmin stepping, which lost the branch, so the flag state read at random across the sweep, and 200 points took 5.6 minutes. The threshold bench instead brackets each trip and release on a 4 V/s ramp and bisects held levels.

**Hold time of the trip bisection.** A level held for 3 ms read the static trip 24.375 mV at tt, and one held for 9 ms read 24.297 mV, which fits a trip that needs about 0.35 mV·ms of overdrive integral. The bench holds each level for 8 ms and halves the 2.5 mV bracket six times, so each figure is within about 0.07 mV of its static value at tt.

**ngspice vectors lost between analyses.** Vectors made with `let` belong to the plot of the analysis that was current, so after a second `op` or `tran` they could no longer be read, and the first versions of the start-up and threshold benches stopped on "no such variable". Values that must survive an analysis are carried in `set` variables, and `let` comparisons use `lt` and `gt`, because `<` and `>` are read as redirections.

**Active bench without KLU.** With the sparse solver the active bench did not finish in 30 minutes at tt. It keeps KLU for speed, its input is now outside the window from the start, and it prints currents only with the bias at its working point. The sleep bench runs without KLU at every corner with the bias at its working point (90.7 nA at tt).

**Z clamps leaking at ff.** The lvt Z clamps, gated by vp, conducted within 0.1 V of the working point, and at ff, 70 C the far half's clamp carried 166 pA at the trip, which moved the ff trip from 24.5 to 26.1 mV. Standard-threshold 1/1 µm clamps fixed the trip (24.8 mV) but raised the recovery at ss from 31 to 37 µs, and lvt clamps of 4 and 10 µm did not move the recovery at all. The clamps are now standard 4/1 µm devices.

**Follower phase margin.** Opened at Z with both halves coupled through RZ, the follower had 35.6° at tt and 31.3° at ff, because M1's capacitance to its well sits on X. Each well is now tied to X through 4 MΩ, which takes that capacitance off X above the crossover, and the comparison cascodes are 1/2 µm instead of 2/4 µm, which cuts the capacitance on cp. Running M1 at 2·IZ gave only 35.1° at ff for 20 nA more.

**Step response against the margin.** On the first cut (before the well resistor), a 1 mV step on both inputs at 0.6 V common mode made xp overshoot by 9.3 % at tt, ringing at 22.0 kHz with a damping of 0.29 to 0.33, which a two-pole loop reads as 32° to 36°; the stability bench gave 35.6° for the coupled halves. At ss the ringing read 36° to 40° (bench 39.1°), and at ff 28° to 31° (bench 31.3°). A differential step rang with a damping of 0.63 (61°, bench 59.9° for the differential mode), so the bench's coupled view is the one that the transient follows. With the well resistor and the smaller cascodes the overshoot at tt and ff fell to 5.5 %. The runs were private copies of the stability bench's run folders with the loops closed, on the schematic, with the ringing fitted by Prony's method.

**Flag delay.** The delay after a 60 mV step was 26.5 µs at tt and 31.0 µs at ss, and recovery after the far half was driven open 31.2 µs at ss. Z slews at about IZ, and cp charges from the small difference between the copy and its sink. Doubling the currents of each half made ss slower (35 µs), because Z then sits 0.12 V lower. M2 and its copy are now 2/3 µm instead of 2/8 µm, which takes most of their gate capacitance off Z, and the hysteresis current is 0.065·IZ instead of 0.05·IZ, which also regenerates the comparison node harder. The delay is 21.3 µs at tt and 24.0 µs at ss, and recovery 24.1 µs at ss.

**Trip spread.** The sensitivity table below led to 4/16 µm devices for the vp reference, the iz source and the Z loads. Further attempts were recorded. M1 at 48/20 µm left the ss operating point out of its working state. Sinks of twice the area raised the delay at tt from 21 to 31 µs through their drain capacitance on Y. Z loads of 5/20 µm with a 4/16 µm reference moved every trip down by 2 mV through the systematic difference between the two lengths, and with the reference at 5/20 µm as well the follower margin at ff fell to 33°. The kit has no model bin above L = 20 µm.

**Wiring on the drawn detector.** The first drawn detector flagged a 60 mV step after 41.4 µs at tt against 25.7 µs on the schematic, and its hysteresis read 3.76 mV, because cp, ip and Z carried 13 to 39 fF of wiring each. Its full-scale steps also kicked s0 to 0.189 to 0.207 V through 17 fF between the RZ units, which swing with the inputs, and their R0 neighbours. The comparison chains now sit next to their Z devices, each RZ unit has a vss dummy on each side, and cp carries 5 fF.

**Recovery of the drawn detector (open).** On the extracted detector the flag delay after a 60 mV step is 26.3 µs at tt and 30.0 µs at ss, against 21.3 and 24.0 µs on the schematic, and recovery is 27.5 µs at tt and 30.8 µs at ss against 25 µs. Removing the wiring capacitors of one net group at a time from the extracted netlist (recovery bench at ss) showed where the time goes: the sink cascode nodes ycp and ycn (67 fF, 2.7 µs), ip and in (17 fF, 2.3 µs), cp and cn (9 fF, 1.6 µs), the hysteresis stack nodes (36 fF, 1.0 µs), and Y and Z (0.8 µs each). Three layout rounds brought recovery at tt from 43.9 µs to 34.7, 29.4 and 27.5 µs, with local metal3 for cp, ip and Z and quiet tracks beside the cascode nodes. With every wiring capacitor removed the extracted detector still reads 24.8 µs at ss, and each femtofarad on cp costs about 0.35 µs, so the last microseconds need a faster comparison in the schematic, not more wiring work. One such attempt was estimated on the extracted netlist of `make test` by editing its devices: copies of 4/3 µm with 10 MΩ of degeneration and twice the comparison and hysteresis sinks, which double the current into cp, read 31.7 µs at tt and 37.1 µs at ss, slower than now, because the larger copies load Z. A regenerative stage ahead of the first inverter is the next candidate.

**Follower margin on the drawn detector.** On an earlier layout the extracted detector's follower had 49.6° at tt and 60.8° at ss, but 40.6° at ff. The stability bench adds its 100 fF estimate on X only for a schematic, because an extracted X already carries its well and wiring. At ff the Y nodes' wiring (87 fF each, 19 fF of it between yp and yn) put a pole near the crossover: with the Y wiring capacitors removed from the extracted netlist the margin was 47.9°. The well resistor was already at its best at 4 MΩ (1, 2, 8 and 16 MΩ gave 24.3°, 32.6°, 35.8° and 23.2° at ff), and a Miller capacitor from Z to X gave only 42.8° with 10 fF and 44.3° with 25 fF. The last layout round cut the Y wiring to 76 fF and the yp–yn coupling to 12 fF, and the extracted margin in `make test` is 61.2° at tt, 70.3° at ss and 51.1° at ff.

**Node shunts and the follower margin.** A 1e12 Ω shunt on every node, tried to stop the resistor overflow, lowered the schematic follower margin at ff from 47° to 31°, because Z is a node of teraohms. The benches use 1e15 Ω, which stops the overflow in all 60 seeded samples of the threshold and start-up benches and leaves the margin at ff at 47.0°. At tt the 1e15 Ω shunt itself moves the schematic margin from 46.9° to 65.1°, so the figure rests on the Z node's leakage and should be read with that spread in mind.

**Planted well fault and the static trip.** With the trip measured statically, the planted fault that ties both input wells to vdd reads 30.44 mV at ff, inside the row. It is now aimed at the 20-sample mismatch row at ff, whose spread carries the faulty trip past 31 mV.

## Trip spread by device

The table gives each device's share of the trip's σ on the schematic of the current cell. `tclsh doc/sigma/sensitivity.tcl RUNFOLDER OUTFILE` shifts each MOS gate by 2 mV through a series source (and stretches each resistor by 2 %), takes the trip of the positive half on a 4 V/s ramp, and multiplies the sensitivity by the kit's σVth for the device's area (σ of R in % for resistors). It was run on the threshold run folders of `signoff sim signoff/eggwake.toml threshold --corner tt` and `--corner ff`. The ramp's lag is common to every run, so it cancels in the differences. Three runs at tt and one at ff gave no trip (two R0 units, xmf, and xsui at ff) and count as zero, while their siblings give 0.004 mV or less. Devices under 0.05 mV at both corners are summed in one row.

| Device | Model | W/L (µm) | σVth (mV) | Sensitivity at tt (mV/mV) | σ at tt (mV) | σ at ff (mV) |
|---|---|---|---|---|---|---|
| xmcp | pfet_01v8 | 2/3 | 2.391 | 0.308 | 0.735 | 0.723 |
| xm2p | pfet_01v8 | 2/3 | 2.391 | −0.307 | 0.733 | 0.721 |
| xmskp | nfet_01v8 | 40/20 | 0.119 | −4.160 | 0.494 | 0.512 |
| xm1p | pfet_01v8_lvt | 24/20 | 0.497 | −1.000 | 0.497 | 0.497 |
| xm1n | pfet_01v8_lvt | 24/20 | 0.497 | 1.000 | 0.497 | 0.497 |
| xpzp | pfet_01v8 | 4/16 | 0.732 | −0.533 | 0.390 | 0.397 |
| xmskn | nfet_01v8 | 40/20 | 0.119 | 2.374 | 0.282 | 0.269 |
| xmscp | nfet_01v8 | 29/20 | 0.139 | 1.892 | 0.264 | 0.229 |
| xpzn | pfet_01v8 | 4/16 | 0.732 | 0.258 | 0.189 | 0.201 |
| xpa, xpb (each) | pfet_01v8 | 4/5 | 1.309 | ∓0.124 | 0.163 | 0.166 |
| xna, xnb (each) | nfet_01v8 | 2/12 | 0.685 | ∓0.165 | 0.113 | 0.101 |
| xmnr | nfet_01v8 | 20/20 | 0.168 | 0.636 | 0.107 | 0.093 |
| xpiz | pfet_01v8 | 4/16 | 0.732 | 0.140 | 0.102 | 0.098 |
| xpref | pfet_01v8 | 4/16 | 0.732 | 0.136 | 0.100 | 0.099 |
| xrzsp | res_xhigh_po_0p35 | 0.35/2716 | 0.150 % | −0.658 per % | 0.099 | 0.101 |
| xrscp | res_xhigh_po_0p35 | 0.35/2716 | 0.150 % | 0.584 per % | 0.088 | 0.087 |
| xrs2p | res_xhigh_po_0p35 | 0.35/2716 | 0.150 % | −0.572 per % | 0.086 | 0.085 |
| 40 R0 and 10 RZ units | res_xhigh_po_0p35 | 0.35/135.8 | 0.673 % | | 0.059 | 0.059 |
| every other device | | | | | 0.076 | 0.067 |
| **total** | | | | | **1.52** | **1.50** |

The twenty seeded samples of the threshold bench (schematic) read σ = 1.29 mV (positive trip) and 1.54 mV (negative trip) at tt, and 1.24 and 1.51 mV at ff, which agrees with the table. The table's total misses the 1.45 mV aimed for by 0.05 to 0.07 mV. M2 and its copy lead it, because they were shortened to 2/3 µm to meet the recovery row; the attempts to take the area elsewhere are in "Trip spread" above. The twenty samples still trip between 21.1 and 27.5 mV at tt and between 21.7 and 27.9 mV at ff.

## Corner crossings

`make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives that the specification's ranges allow (crossings/eggwake_crossings.toml, kept out of signoff/ so that CI does not run it), on the schematic. The sampler's two rows fix their own temperatures, so its column gives the spread at 70 C and at 0 C at each crossing's process and supply. No block stopped working at any crossing. The sampler's spread at the slow corner and 0 C misses 1 kΩ, which the project row sampler_ron_spread_cold now holds and the pending list carries.

| Crossing | Start-up settle_us, state_ok | Trip (mV) | Hysteresis (mV) | Sampler spread 70 C / 0 C (Ω) | Comparator decision at 1.2 V (ns) |
|---|---|---|---|---|---|
| ff, 1.62 V, 70 C | 129.7, 1 | 25.42 | 3.10 | 349 / 460 | 20.3 |
| ff, 1.62 V, 0 C | 134.7, 1 | 25.21 | 3.04 | 349 / 460 | 18.3 |
| ss, 1.62 V, 70 C | 209.4, 1 | 24.74 | 2.91 | 779 / 1241 | 27.1 |
| ss, 1.98 V, 0 C | 160.0, 1 | 24.51 | 2.74 | 261 / 344 | 14.7 |
| ff, 1.98 V, 0 C | 105.1, 1 | 25.34 | 3.07 | 126 / 167 | 11.1 |
| ss devices, low R and C, 1.62 V, 0 C | 137.9, 1 | 24.37 | 2.76 | 779 / 1241 | 24.9 |
| ff devices, high R and C, 1.98 V, 70 C | 163.6, 1 | 25.53 | 3.12 | 126 / 167 | 11.7 |

## Bias and detector (first cut)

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
