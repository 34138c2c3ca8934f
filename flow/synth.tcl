# Controller synthesis

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Load the kit cells as black boxes, then the RTL
yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/sar_ctrl.sv --top sar_ctrl
yosys hierarchy -check -top sar_ctrl

# Synthesise and map the flops
yosys synth -top sar_ctrl -flatten
yosys dfflibmap -liberty $liberty

# Map the logic
# Clock buffers, delay cells and the low-power cells with extra supplies are left out.
set avoid {*clkbuf* *clkdlybuf* *dlygate* *clkinvlp* *lpflow* *probe* *_0}
set options {}
foreach pattern $avoid {
    lappend options -dont_use $pattern
}
yosys abc -liberty $liberty {*}$options
yosys opt_clean

# Drive the analog inputs through buffers
yosys iopadmap -bits -outpad sky130_fd_sc_hd__buf_4 A:X w:cmp_clk
yosys iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X w:sample w:dp w:dn

# Tie constants and clean up
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets
yosys opt_clean -purge
yosys check -assert
yosys tee -o $root/build/synth_stat.txt stat -liberty $liberty

# Write the gate netlist
yosys write_verilog -noattr -noexpr -nohex -nodec $root/build/sar_ctrl.v
