# Clock tree setup

source $::env(EGGWAKE_FLOW)/tie_padding.tcl

# Leave the free-running clock out of the tree
# Its only loads are the two synchroniser flops and the clock gate, and the
# gated clock has a tree of its own from the generated clock at the gate.
set_cts_config -skip_nets {clk}
