# Design notes

Each entry is a failure met while the transistor cuts were designed, with its cause and the fix. Figures are from the schematic, run with `signoff sim` at the corner named, unless an entry names the extracted layout.

## Wake path, second cut

**Start-up held off by the supply ramp.** With the bias merged into the detector, every PMOS bias copies the degenerated diode line vp, and one start-up source (xsu) charges the follower gate while the node sen is low. On a 10 µs supply ramp the ramp coupled sen up to 1.33 V at tt, and the lvt leaker, which passes under 1 pA, took about 800 µs to pull it down, so IZ settled 984 µs after the supply passed 1.62 V at tt and not within 2.5 ms at ss. A 10 by 10 µm MIM capacitor (xcsen) now holds sen low through the ramp. Once IZ flows, the replica xrep lifts sen to within 5 µV of vdd at tt (45 µV at ff, 70 C), so xsu has no gate drive. The leaker then carries the whole leftover current of the start-up path, 19 to 27 pA at ff, 1.98 V, 70 C over five seeded samples (from the review runs listed in the design review).

**iz line charged at IZ.** The sinks gated by iz carry about 3,300 µm² of gate, and with IZ alone charging them the iz line took 570 µs at tt to reach its working point after the bias had settled, and the Z nodes settled about 1.1 ms after the supply at ss. The start-up signal now also drives xsui, which lifts the iz line above its working point while the bias starts, and the line then discharges through the reference diode, which is fast from above. Both Z nodes are within 5 mV of their working points 470 µs after the supply passes 1.62 V at tt and 690 µs at ss. Both flags still pulse three times while the line settles (the last rise 268 µs after 1.62 V at tt and up to 475 µs at ss), so rst_n must be held low until 1 ms after the supply has reached its final level.

**Start-up bench against a slow ramp.** On a 10 ms ramp, with u0 arriving as the supply passes 1.62 V, IZ was already within 5 % of U0/R0 when the supply passed 1.62 V at tt, ss and ff (settle_us = 0, state_ok = 1, on the extracted detector of the final cell), which shows that the bias starts without any capacitive kick. Each flag pulsed once, before 1.62 V at tt and ss, and at ff 1.8 ms after it, as the ramp ended. An earlier version of the bench ramped u0 together with the supply, so it measured the ramp of u0 rather than the bias, and it checked the Z nodes while the supply was still ramping at ff. The bench now brings u0 and the inputs to their levels as the supply passes 1.62 V and checks the final state one row time after the ramp ends. The 10 ms run is made with `signoff sim signoff/eggwake.toml startup --corner tt --at tramp=10000`.

**Sample 3 of the mismatch set.** Sample 3 of the 20 seeded samples stopped on a res_xhigh_po overflow (1.9e183) in gmin stepping with the first cut's separate bias cell. With the merged cell its operating point converges to the working state, and all 20 samples of the threshold and start-up benches run to their end at tt and ff without an ngspice error. The overflow was not traced further, because the circuit that produced it no longer exists.

**Trip found by DC sweeps.** A DC sweep of the input, which follows the branch of the previous point, was tried as a quasi-static trip measurement. Every point of the detector failed plain Newton iteration and fell back to gmin stepping, which lost the branch, so the flag state read at random across the sweep, and 200 points took 5.6 minutes. The threshold bench instead brackets each trip and release on a 4 V/s ramp and bisects held levels.

**Hold time of the trip bisection.** A level held for 3 ms read the static trip 24.375 mV at tt, and one held for 9 ms read 24.297 mV, which fits a trip that needs about 0.35 mV·ms of overdrive integral. The bench then held each level for 8 ms and halved the 2.5 mV bracket six times, so each figure was within about 0.07 mV of its static value at tt. It now climbs a staircase instead (see the entry on the threshold bench's run time).

**ngspice vectors lost between analyses.** Vectors made with `let` belong to the plot of the analysis that was current, so after a second `op` or `tran` they could no longer be read, and the first versions of the start-up and threshold benches stopped on "no such variable". Values that must survive an analysis are carried in `set` variables, and `let` comparisons use `lt` and `gt`, because `<` and `>` are read as redirections.

**Active bench without KLU.** With the sparse solver the active bench did not finish in 30 minutes at tt. It keeps KLU for speed, its input is now outside the window from the start, and it prints currents only with the bias at its working point. The sleep bench runs without KLU at every corner with the bias at its working point (90.7 nA at tt).

**Z clamps leaking at ff.** The lvt Z clamps, gated by vp, conducted within 0.1 V of the working point, and at ff, 70 C the far half's clamp carried 166 pA at the trip, which moved the ff trip from 24.5 to 26.1 mV. Standard-threshold 1/1 µm clamps fixed the trip (24.8 mV) but raised the recovery at ss from 31 to 37 µs, and lvt clamps of 4 and 10 µm did not move the recovery at all. The clamps are now standard 4/1 µm devices.

**Follower phase margin.** Opened at Z with both halves coupled through RZ, the follower had 35.6° at tt and 31.3° at ff, because M1's capacitance to its well sits on X. Each well is now tied to X through 4 MΩ, which takes that capacitance off X above the crossover, and the comparison cascodes are 1/2 µm instead of 2/4 µm, which cuts the capacitance on cp. Running M1 at 2·IZ gave only 35.1° at ff for 20 nA more.

**Step response against the margin.** On the first cut (before the well resistor), a 1 mV step on both inputs at 0.6 V common mode made xp overshoot by 9.3 % at tt, ringing at 22.0 kHz with a damping of 0.29 to 0.33, which a two-pole loop reads as 32° to 36°; the stability bench gave 35.6° for the coupled halves. At ss the ringing read 36° to 40° (bench 39.1°), and at ff 28° to 31° (bench 31.3°). A differential step rang with a damping of 0.63 (61°, bench 59.9° for the differential mode), so the bench's coupled view is the one that the transient follows. With the well resistor and the smaller cascodes the overshoot at tt and ff fell to 5.5 %. The runs were private copies of the stability bench's run folders with the loops closed, on the schematic, with the ringing fitted by Prony's method.

**Flag delay.** The delay after a 60 mV step was 26.5 µs at tt and 31.0 µs at ss, and recovery after the far half was driven open 31.2 µs at ss. Z slews at about IZ, and cp charges from the small difference between the copy and its sink. Doubling the currents of each half made ss slower (35 µs), because Z then sits 0.12 V lower. M2 and its copy are now 2/3 µm instead of 2/8 µm, which takes most of their gate capacitance off Z, and the hysteresis current is 0.065·IZ instead of 0.05·IZ, which also regenerates the comparison node harder. The delay is 21.3 µs at tt and 24.0 µs at ss, and recovery 24.1 µs at ss.

**Trip spread.** The sensitivity table below led to 4/16 µm devices for the vp reference, the iz source and the Z loads. Further attempts were recorded. M1 at 48/20 µm left the ss operating point out of its working state. Sinks of twice the area raised the delay at tt from 21 to 31 µs through their drain capacitance on Y. Z loads of 5/20 µm with a 4/16 µm reference moved every trip down by 2 mV through the systematic difference between the two lengths, and with the reference at 5/20 µm as well the follower margin at ff fell to 33°. The kit has no model bin above L = 20 µm.

**Wiring on the drawn detector.** The first drawn detector flagged a 60 mV step after 41.4 µs at tt against 25.7 µs on the schematic, and its hysteresis read 3.76 mV, because cp, ip and Z carried 13 to 39 fF of wiring each. Its full-scale steps also kicked s0 to 0.189 to 0.207 V through 17 fF between the RZ units, which swing with the inputs, and their R0 neighbours. The comparison chains now sit next to their Z devices, each RZ unit has a vss dummy on each side, and cp carries 5 fF.

**Recovery of the drawn detector.** On the extracted detector the flag delay after a 60 mV step was 26.3 µs at tt and 30.0 µs at ss, against 21.3 and 24.0 µs on the schematic, and recovery was 27.5 µs at tt and 30.8 µs at ss against 25 µs. Removing the wiring capacitors of one net group at a time from the extracted netlist (recovery bench at ss) showed where the time goes: the sink cascode nodes ycp and ycn (67 fF, 2.7 µs), ip and in (17 fF, 2.3 µs), cp and cn (9 fF, 1.6 µs), the hysteresis stack nodes (36 fF, 1.0 µs), and Y and Z (0.8 µs each). Three layout rounds brought recovery at tt from 43.9 µs to 34.7, 29.4 and 27.5 µs, with local metal3 for cp, ip and Z and quiet tracks beside the cascode nodes. With every wiring capacitor removed the extracted detector still reads 24.8 µs at ss, and each femtofarad on cp costs about 0.35 µs, so the last microseconds need a faster comparison in the schematic, not more wiring work. One such attempt was estimated on the extracted netlist of `make test` by editing its devices: copies of 4/3 µm with 10 MΩ of degeneration and twice the comparison and hysteresis sinks, which double the current into cp, read 31.7 µs at tt and 37.1 µs at ss, slower than before, because the larger copies load Z.

**Comparison node collapsed while the flag was low.** The waveforms of the recovery bench at ss (extracted) showed that the whole delay sat in the comparison, not in the follower. While a flag is low, the comparison sink with its hysteresis share (1.515·IZ) takes more than the copy gives (IZ), so cp, ycp and hp fell to about 20 mV, with the sink and its cascode in triode. After a step the copy overtook the sink within 6 µs, but about 100 fF of sink drain and wiring on ycp, hp and cp then had to be recharged from 20 mV to about 0.25 V, which took until 23 µs, and the two inverters another 6 µs. An NMOS of 1/2 µm from vdd to each comparison node, gated by vb3 (xccp, xccn), now supplies the difference at about the cascode's level, so the sink stays saturated, and the clamp is off long before cp reaches the first inverter's threshold. Each clamp carries about 0.5·IZ (2.6 nA) while its flag is low. On the extracted detector the recovery bench reads a delay of 12.7, 13.3 and 12.1 µs and a recovery of 17.1, 21.5 and 13.7 µs at tt, ss and ff, with no spurious flag and no extra edge (`signoff sim signoff/eggwake.toml recovery --corner C --samples 0`, on the final cell with the 30 MΩ shunts below).

**Follower margin on the drawn detector.** On an earlier layout the extracted detector's follower had 49.6° at tt and 60.8° at ss, but 40.6° at ff. The stability bench adds its 100 fF estimate on X only for a schematic, because an extracted X already carries its well and wiring. At ff the Y nodes' wiring (87 fF each, 19 fF of it between yp and yn) put a pole near the crossover: with the Y wiring capacitors removed from the extracted netlist the margin was 47.9°. The well resistor was already at its best at 4 MΩ (1, 2, 8 and 16 MΩ gave 24.3°, 32.6°, 35.8° and 23.2° at ff), and a Miller capacitor from Z to X gave only 42.8° with 10 fF and 44.3° with 25 fF. The last layout round cut the Y wiring to 76 fF and the yp–yn coupling to 12 fF, and the extracted margin in `make test` is 61.2° at tt, 70.3° at ss and 51.1° at ff. That margin did not survive the comparison clamps.

**Follower margin after the comparison clamps.** With the clamps the extracted follower margin fell from 61.2° to 49.0° at tt and from 51.1° to 38.1° at ff. The old figure had leaned on a parasitic path. With the comparison sink in triode, its large gate-to-drain capacitance coupled the copy's drain into the iz line, which gates M1's sinks, and that formed a leading path around the loop. In the opened loop at 10 kHz, iz moved by 1.9 % of the signal injected at Z without the clamp and by 0.07 % with it, and removing only the clamp of the opened half brought that half back from 58.3° to 75.3° at tt. A margin that rests on a sink in triode is not kept. M2 and its copy now take 30 MΩ of degeneration (thirty units) instead of 20 MΩ, which lowers the loop's transconductance and moves its crossover away from the poles at X and Y. The extracted margins are 59.8° at tt, 67.2° at ss and 48.1° at ff (`signoff sim signoff/eggwake.toml stability`), and 48.1° to 67.1° at the seven crossings of crossings/eggwake_crossings.toml on the extracted detector, the lowest at ff, 1.62 V, 70 C. The other candidates were estimated at ff on the opened extracted netlist by editing its devices: 25 MΩ gave 43.6°, the cascodes xm3p and xm3n at L = 1 µm gave 42.6° (and would move Y off the reference's drain voltage), and 10 fF from X to Z gave 37.4°. 40 MΩ gave 58.6°, but on the recovery bench at ss it raised the delay from 12.6 to 15.2 µs and produced one spurious flag, so it was not taken. The shunt degeneration also divides the mismatch of M2 and its copy further (see the table below). The cell grew from 70,088 to 80,227 µm².

**Step response against the margin.** A 1 mV step on the series source of each Z break, with the loops closed, gives the return side's −T/(1+T). The common-mode step (both breaks) overshoots by 5.0 % at tt, 3.8 % at ss and 8.5 % at ff, and the single-half and differential steps by 0.7 % to 3.3 %. A two-pole loop reads these as 65°, 66° and 60° for the common mode, against the bench's 59.8°, 67.2° and 48.1° for the coupled halves. The order of the corners agrees, but the step also carries a direct feedthrough of about 69 % through the gate capacitance of M2 and its copy, so at ff the two-pole reading is optimistic and the bench's figure is the one held. The runs were private copies of the stability bench's run folders (extracted detector), with the step in place of the AC sources.

**Threshold bench hung in three ff samples.** With the clamps and the 30 MΩ shunts, three of the twenty ff samples (3, 10 and 19) did not finish within 30 minutes. Sample 19 was traced in a private copy of its run folder. Its sixth hold probe of the positive trip sat 0.02 mV past the static trip, so cp crept to 1.26 V and the first inverter's output fell at about 0.65 V/ms. When that output crossed about 0.46 V, 2.86 ms into the probe, one 10 ns step accepted a false solution with iz at −0.3 V and vp above vdd, and the run crawled on from there. With reltol = 1e-5 (or a 1 µs step ceiling, or without KLU) the same probe stays on the physical branch, and samples 3 and 19 then finish in under two minutes. Sample 2 at tt, which had stopped on "a flag did not switch on the bracketing ramps", also runs through with reltol = 1e-5 (trips of 26.30 and 23.92 mV). With reltol = 1e-5 for the whole bench, however, sample 7 at tt and sample 12 at ff stopped on "timestep too small" at the first time point after the operating point, and neither a 1e-14 abstol nor 50 iterations a time point cleared them. Sample 10 at ff had never reached the ramps: its operating point converged with hi high and the Z nodes at 0.62 and 1.31 V, and the same sample's operating point moved to the working state when the clamps were removed or the shunts set back to 20 MΩ, so the operating point of these samples follows the numerics, not the circuit. Every run of the threshold bench now starts from zero (uic) on a 10 µs supply ramp, as the start-up bench does, and its cases begin after 1.5 ms, with reltol = 1e-5. All 43 runs then finish, with the same trips at the three corners to 0.001 mV, and a run takes about 3 minutes instead of 1 to 1.5.

**Threshold bench's run time.** With every run started from a supply ramp, `make test` under .ci/run on a clean clone took 3620 s, 2613 s of it for the specification's rows, twice the 30 minutes aimed for. In a private copy of the tt run folder, the 1.5 ms start-up took 8.4 s of analysis time and one 8 ms hold probe after it 0.7 s, and each of the 24 probes of the bisection repeated the start-up. The bench now finds each static figure on a staircase in one second run after the bracketing ramps: each trip staircase climbs 24 steps of 25 µV, held for 8 ms each, from 1.1 mV below its ramp edge, and each release staircase first sets its flag at 40 mV and then descends from 0.8 mV above its edge. The figure is the level of the step in which the flag switches, and a flag that switches on a staircase's first step or not at all fails the run. Over the three corners and the 40 mismatch samples of the bisection runs, the ramp lag was 0.76 to 0.84 mV for trips and 0.45 to 0.53 mV for releases, and in the staircase runs every figure fell on step 7 to 17 of 0 to 23. At tt a staircase of 16 ms steps read the same four figures as one of 8 ms steps. Against the bisection, at tt, ff and their 40 samples, the staircase reads trips 0.013 mV lower to 0.040 mV higher and hysteresis 0.003 to 0.086 mV wider, because its releases come after a slow approach rather than a jump from 40 mV that had armed the flag for 100 µs. A run takes 117 s alone at tt, and 21 runs on eight cores took 6 to 7 minutes (`signoff sim signoff/eggwake.toml threshold --corner tt` and `--corner ff`, extracted detector). The first version of the staircase's edge search took the smallest of time plus 1 s over the points without an edge, which fails once a run lasts longer than 1 s. The 16 ms staircase run does, and it stopped on the bench's own first-step check; the offset is now 1000 s.

**First inverter's threshold (open).** The trace above also showed that the first flag inverter switches far higher than it was sized for. Its 4/1 µm starving sink, gated by iz, carries 5.9 nA at tt, 4.6 nA at ss and 7.8 nA at ff, 70 C, while its stack of two 0.42/20 µm PMOS devices, gated by vp, carries 10.5, 13.7 and 8.5 nA. The pull-down can only win once cp has nearly cut off the inverter's PMOS, so a DC sweep of a replica inverter on the detector's own bias lines switches at 1.05 V at tt, 0.82 V at ss and 1.24 V at ff, not near 0.37 V. A 16/1 µm sink would bring it to 0.38, 0.47 and 0.29 V, but at ff that is within about 0.05 V of the level at which the comparison clamp holds cp while the flag is low. The detector meets its rows with the high threshold, because cp swings to near vdd once the copy wins. The cost is a slow decision at the smallest overdrive, where the hysteresis switch (gated by the first inverter's output) only starts to regenerate after that output has slewed down by more than a volt. No change was made. The replica runs are private decks on the operating point of the threshold bench at each corner (schematic bias).

**Start-up reference on a second solution.** Of the twenty seeded start-up samples at tt, sample 14 printed state_ok = 0. Its reference, the plain operating point at full supply that the bench compares the end of the run with, converged with both Z nodes near 1.56 V, while the transient from zero ended at zp = 0.745 V and zn = 0.792 V, within 5 mV of the other samples. The row detector_startup_state holds state_ok only at the three corners, where the reference is the working point, so the miss stands in no row. The bench's reference was not changed.

**Node shunts and the follower margin.** A 1e12 Ω shunt on every node, tried to stop the resistor overflow, lowered the schematic follower margin at ff from 47° to 31°, because Z is a node of teraohms. The benches use 1e15 Ω, which stops the overflow in all 60 seeded samples of the threshold and start-up benches and leaves the margin at ff at 47.0°. At tt the 1e15 Ω shunt itself moves the schematic margin from 46.9° to 65.1°, so the figure rests on the Z node's leakage and should be read with that spread in mind.

**Planted well fault and the static trip.** With the trip measured statically, the planted fault that ties both input wells to vdd reads 30.44 mV at ff, inside the row. It is now aimed at the 20-sample mismatch row at ff, whose spread carries the faulty trip past 31 mV.

## Trip spread by device

The table gives each device's share of the trip's σ on the schematic of the current cell. `tclsh doc/sigma/sensitivity.tcl RUNFOLDER OUTFILE` shifts each MOS gate by 2 mV through a series source (and stretches each resistor by 2 %), takes the trip of the positive half on a 4 V/s ramp, and multiplies the sensitivity by the kit's σVth for the device's area (σ of R in % for resistors). It was run on the threshold run folders of `signoff sim signoff/eggwake.toml threshold --schematic --samples 0` at tt and at ff. The ramp's lag is common to every run, so it cancels in the differences. At ff three of the +2 mV runs gave no trip on the ramp (xm3p, xmscp and xm3n). For xmscp and xm3p the figure comes from a −2 mV shift run by hand in the script's work folder. xm3n gave no trip with either sign and is counted at its tt figure (0.015 mV). Devices under 0.05 mV at both corners are summed in one row, counting a pair as two devices.

| Device | Model | W/L (µm) | σVth (mV) | Sensitivity at tt (mV/mV) | σ at tt (mV) | σ at ff (mV) |
|---|---|---|---|---|---|---|
| xmcp | pfet_01v8 | 2/3 | 2.391 | 0.224 | 0.536 | 0.528 |
| xm2p | pfet_01v8 | 2/3 | 2.391 | −0.223 | 0.534 | 0.527 |
| xmskp | nfet_01v8 | 40/20 | 0.119 | −4.250 | 0.504 | 0.520 |
| xm1p | pfet_01v8_lvt | 24/20 | 0.497 | −1.000 | 0.497 | 0.497 |
| xm1n | pfet_01v8_lvt | 24/20 | 0.497 | 1.000 | 0.497 | 0.497 |
| xpzp | pfet_01v8 | 4/16 | 0.732 | −0.534 | 0.391 | 0.397 |
| xmskn | nfet_01v8 | 40/20 | 0.119 | 2.374 | 0.282 | 0.269 |
| xmscp | nfet_01v8 | 29/20 | 0.139 | 1.892 | 0.264 | 0.219 |
| xpzn | pfet_01v8 | 4/16 | 0.732 | 0.259 | 0.189 | 0.201 |
| xpa, xpb (each) | pfet_01v8 | 4/5 | 1.309 | ∓0.124 | 0.163 | 0.167 |
| xna, xnb (each) | nfet_01v8 | 2/12 | 0.685 | ∓0.166 | 0.113 | 0.101 |
| xmnr | nfet_01v8 | 20/20 | 0.168 | 0.636 | 0.107 | 0.093 |
| xpiz | pfet_01v8 | 4/16 | 0.732 | 0.140 | 0.102 | 0.099 |
| xpref | pfet_01v8 | 4/16 | 0.732 | 0.137 | 0.100 | 0.099 |
| xrzsp | res_xhigh_po_0p35 | 0.35/2716 | 0.150 % | −0.658 per % | 0.099 | 0.101 |
| xrscp | res_xhigh_po_0p35 | 0.35/4074 | 0.123 % | 0.632 per % | 0.078 | 0.077 |
| xrs2p | res_xhigh_po_0p35 | 0.35/4074 | 0.123 % | −0.619 per % | 0.076 | 0.076 |
| 40 R0 and 10 RZ units | res_xhigh_po_0p35 | 0.35/135.8 | 0.673 % | | 0.059 | 0.059 |
| every other device | | | | | 0.076 | 0.081 |
| **total** | | | | | **1.34** | **1.33** |

The table's total is 1.34 mV at tt and 1.33 mV at ff, within the 1.45 mV aimed for. With 20 MΩ on M2 and its copy it was 1.52 and 1.50 mV, and M2 and its copy led it at 0.73 mV each. The 30 MΩ taken for the follower's margin divides their threshold mismatch further, which brings each to 0.53 mV. The measured spread of the 20 seeded samples on the extracted detector (the threshold runs of `make test` under .ci/run, 2026-12-25) is σ = 1.16 mV for the high trip and 1.49 mV for the low trip at tt, and 1.14 and 1.43 mV at ff. The table covers the positive half only, on the schematic; the negative half's table was not run. A σ taken from 20 samples has a standard error of about 16 %, so the low trip's 1.49 mV at tt lies within one standard error of the table's 1.34 mV; the difference between the two halves was not traced to a device.

## Corner crossings

`make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives that the specification's ranges allow (crossings/eggwake_crossings.toml, kept out of signoff/ so that CI does not run it), on the schematic. The sampler's two rows fix their own temperatures, so its column gives the spread at 70 C and at 0 C at each crossing's process and supply. No block stopped working at any crossing. The table is from the final cells (comparison clamps, 30 MΩ shunts, well-switched sampler), with the threshold bench's earlier bisection of held levels; its staircase reads trips within 0.04 mV and hysteresis up to 0.09 mV wider (see the entry on the threshold bench's run time), and the crossings were not rerun with it. The sampler's spread at the slow corner and 0 C, which first missed 1 kΩ here (1241 Ω), is held by the project row sampler_ron_spread_cold. The follower's margin at the crossings, on the extracted detector, is in the entry on the comparison clamps above.

| Crossing | Start-up settle_us, state_ok | Trip (mV) | Hysteresis (mV) | Sampler spread 70 C / 0 C (Ω) | Comparator decision at 1.2 V (ns) |
|---|---|---|---|---|---|
| ff, 1.62 V, 70 C | 130.7, 1 | 25.47 | 3.01 | 287 / 376 | 20.3 |
| ff, 1.62 V, 0 C | 134.0, 1 | 25.29 | 3.03 | 287 / 376 | 18.3 |
| ss, 1.62 V, 70 C | 209.6, 1 | 24.78 | 2.78 | 535 / 770 | 27.1 |
| ss, 1.98 V, 0 C | 159.9, 1 | 24.57 | 2.75 | 191 / 259 | 14.7 |
| ff, 1.98 V, 0 C | 104.9, 1 | 25.34 | 3.01 | 103 / 145 | 11.1 |
| ss devices, low R and C, 1.62 V, 0 C | 138.1, 1 | 24.45 | 2.74 | 535 / 770 | 24.9 |
| ff devices, high R and C, 1.98 V, 70 C | 163.4, 1 | 25.56 | 3.04 | 103 / 145 | 11.7 |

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

**Sampler spread at 0 C.** A 4 µm NMOS with a 12 µm PMOS met the 1 kΩ spread at ss, 70 C (779 Ω) but reached 1241 Ω at ss, 0 C, where the lvt thresholds are highest and the PMOS body effect raises the peak near 0.8 V. Four further attempts were run with `signoff sim` on private copies of the cell (sampler bench at ss, levels at ff, fullscale at tt, one sample each). In these runs the unchanged cell read 5 LSB on the levels bench at ff and 4 LSB on the fullscale deck at tt.

| Attempt | ss, 70 C (Ω) | ss, 0 C (Ω) | fullscale, tt (LSB) | levels, ff (LSB) |
|---|---|---|---|---|
| 16 µm PMOS (earlier record) | | 988 | | 7.7 against 6.9 |
| NMOS at L = 0.15 µm | 1031 | 1612 | 4 | 5 |
| NMOS 3 µm, PMOS 16 µm | 831 | 1172 | 4 | 6 |
| PMOS 18 µm with half-size dummies | 568 | 917 | 6 | 8 |
| PMOS well switched to the input, lvt well switch | 535 | 770 | 4 | 5 |
| PMOS well switched to the input, standard well switches | 535 | 770 | 4 | 6 |

At L = 0.15 µm the lvt NMOS has a higher threshold, so the peak near 0.8 V rose while Ron at 0 V fell. The balanced pair equalised Ron at 0 and 1.2 V but left the peak at 1668 Ω. The dummies conduct during the hold and add 20 to 45 fF to each top plate, a gain error larger than the injection they cancel. The PMOS now sits in its own n-well, tied to the input while the sampler tracks and to vdd while it holds, so its body effect is gone near 0.8 V. The well's pull-up closes one inverter delay after the switch opens. The lvt well switch leaked about 200 nA from vdd into each input while holding at ff, 70 C, into the same inputs that the detector reads, so both well switches are standard 0.42/0.15 µm devices. The switched well's capacitance to the substrate is not in the schematic. Adding 20 or 50 fF to it moved the injection by less than 0.1 LSB in a private deck. At the start of tracking the well's charge, about 60 fC for an estimated 50 fF of well, flows into the input through the well switch. With this cell the operating point of seeded sample 4 of the full-scale deck ran a res_xhigh_po unit of the detector to 6.6e191 V in gmin stepping, an ngspice error, although the run went on to read 4 LSB. The deck now sets a 1e15 Ω shunt on every node, as the detector's own benches do, and its five samples read 4 to 5 LSB. The figures of the final cell are in the README.

**Signal-dependent charge injection.** At ±1.1 V the sampled differential is larger than the input by 2.2 LSB at tt and 3.2 LSB at ff, because the PMOS channel charge lands on the high top plate and the NMOS charge on the low one. The static budget allows 0.5 LSB. This is still open.

**Measurement traps.** A zero-volt probe in series with the comparator input stopped the transient with "timestep too small", so the input capacitance has its own bench. `meas ... integ` over a 120 ns window gave a wrong charge, so that bench uses the mean current times the window.

## Controller

**Output vector wider than 32 bits.** A 33-bit output vector of the d_cosim wrapper came out of ngspice as all zeros, because the Icarus plug-in carries one 32-bit word for each port. The wrapper keeps its 32 outputs in one vector and gives `unknown` a port of its own.

**Initial values at time zero.** With a d_cosim delay of 10 ps ngspice warned of an output scheduled with an impossible delay, because Icarus reports its initial values at time zero. The delay is 300 ps, about a flop's clock-to-output delay at tt.

**Counter stepped on both clock edges.** On kit cell transistors the cycle counter advanced on both edges and valid never came, while the same gate netlist counted correctly in Icarus. ngspice crossed a whole 5 ns clock edge in one or two time steps and the latches inside the flops resolved to the wrong state. A tighter charge tolerance did not cure the whole controller. The current benches drive clk with a PWL that has a breakpoint every 0.5 ns along each edge, which costs a third of a 1 ns step ceiling and reads a sleep current within 2 % of a run with a 0.2 ns ceiling.

**Gated clock too slow.** The clock gate drove the clock pins of 54 flops directly, with edges of several ns. A clkbuf_8 after the gate now drives them. It is still on the gated side, so it draws no dynamic current in sleep.

**Sleep current window.** The first transistor-level sleep figure read 28 nA, because time steps that spanned a clock edge missed the short-circuit current of the clock inputs. A later window that still held the 1 µs rise of hi read 72 nA. The sleep bench now averages over twenty cycles with the input steady inside the window and the breakpoint clock.

## Model, controller testbench and routed controller

**Model too slow on a fixed step.** A plain 4 ns step cost about 10 µs of CPU a step in Icarus, which put a 16,640-conversion ramp well past a minute. The model now updates its state exactly at every input change and clock edge, and steps at 4 ns only while a top plate is more than 1 mV from its input, so that Ron follows the plate. Steps of 1 and 4 ns gave the same ENOB to four decimals, and a ramp takes about 16 s. A testbench must then update a moving input often: the sine mode updates it every 10 ns while sample is high, at the middle of each step, because values from the start of each step lost about 0.05 bit.

**Ideal parameter set one code off.** With 511 units and no other top-plate capacitance, b8 carries 256/511 of VREF rather than half of it, and ±1.1 V read one code off the ideal. The ideal set gives each top plate one unit more (the dummy that the top-plate parasitic stands in for in the circuit), and it sets the temperature to 0 K, because kT/C at 27 C (41 µV differential) exceeded the 30 µV margin at the 0.157 V level.

**Tie at an exact code edge.** The model's comparator decided a tie as low, so an input exactly on a code edge at or below zero read one code low (511 for vd = 0). The decision is now `>=`, as the ideal code floor(vd/LSB) + 512 requires.

**Unknown check on a concatenation.** In this Icarus, `$isunknown({a, b})` returned 1 with every bit known. The model's testbench packs its outputs into one vector before the check, as the d_cosim wrapper already does.

**Detector at ss follows a 30 kHz sine.** The controller's testbench needs a 30 kHz, 70 mV sine that leaves both flags low at ss, so that the code condition alone keeps the macro awake. The extracted detector does not leave them low: in a private deck at ss (bias and detector, input through 10 kΩ) it flagged every half cycle of that sine about 9 µs after the peak, so in the macro the flags themselves hold it awake. The same run gave flag delays of 23.7 µs for a 35 mV step and 12.8 µs for a 60 mV step, which a first-order detector matches with a 16 µs time constant and a 4.4 µs delay. That linear detector stays below its trip on the sine (22.0 mV against 24.49 mV), so tests/cases/logic_ss_detector.params uses it, and the testbench checks that both flags stayed low, which makes the case a test of the code condition alone.

**Free-running clock buffered by the stock flow.** The stock clock tree synthesis put 14 clkbuf_16 on clk, six of them as delay buffers, about ten times the 10 nA budget of the clock root, and the flow's port buffer on clk was a delay cell (clkdlybuf4s15). The SDC now defines a generated clock on the clock gate's output, the tree is built behind the gate only (clk is skipped), and the port buffers are buf_2. flow/clock_check.tcl reads the routed netlist and fails unless clk drives only the two synchroniser flops and the clock gate, through no buffer larger than clkbuf_1. In the routed netlist clk has exactly those three loads and no buffer. The flow's remove_buffers also took out the RTL's clkbuf_8, whose place the gated tree of clkbuf_4 takes.
