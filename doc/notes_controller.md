# Controller design notes

A 33-bit output vector of the d_cosim wrapper came out of ngspice as all zeros. The Icarus plug-in carries one 32-bit word for each port, so wider ports are lost. The wrapper keeps its 32 outputs in one vector and gives `unknown` a scalar port of its own.

With a d_cosim delay of 10 ps, ngspice warned of an output scheduled with an impossible delay at its first time step, because Icarus reports its initial values at time zero. The delay is now 300 ps, about a flop's clock-to-output delay at tt.

The first rising edge of sample in the sequence check was found at 0.8 ns, because the output bridge starts at zero and sample comes up out of reset. The measure of the sample closing now starts after the wake.

On kit cell transistors the controller's cycle counter stepped on both clock edges and valid never came, although the same gate netlist counted correctly in Icarus. ngspice stepped over a whole 5 ns clock edge in one or two time steps, and its step control let the latches inside the flops resolve to the wrong state within such a step. A charge tolerance of 1e-18 C mended a small counter but not the whole controller. The clock in the current bench is now a PWL with a breakpoint every 0.5 ns along each edge, which gives the right sequence at a third of the cost of a 1 ns step ceiling, and a sleep current within 2 % of a run with a 0.2 ns ceiling (41.1 against 40.4 nA over three cycles).

The first current run saved every node at a 1 ns step and grew to 3.9 GB. The bench now saves only the vectors that it measures.

The first sleep figure on transistors read 28 nA with plain pulse clock edges, because a time step that spans a 5 ns edge misses the short-circuit current of the clock inputs. With the breakpoint clock it read 72 nA, because the window still held the 1 us rise of hi, which draws short-circuit current in the gate that the flag drives, and the comparator input toggled through sleep, which the unclocked comparator never does. The window now closes before hi starts to move, and the comparator input stands still until the wake.
