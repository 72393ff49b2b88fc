# ----------------------------------------------------------------------------
# synth_gates.tcl    Yosys mapping of the logic to generic gates
# ----------------------------------------------------------------------------

yosys -import

set root   [file dirname [file dirname [file normalize [info script]]]]
set output $root/build/ctrl
if {[info exists ::env(GATES_OUT)]} {
    set output $::env(GATES_OUT)
}
file mkdir $output

read_verilog -sv $root/rtl/loop_ctrl.sv $root/rtl/trim_sar.sv $root/rtl/davgate_ctrl.sv
synth -top davgate_ctrl -flatten -noabc

# Registers
# Every register takes the falling edge and resets low, so only those two
# flip-flop types are allowed, and enables become multiplexers.
dfflegalize -cell {$_DFF_NN0_} 0 -cell {$_DFF_NN1_} 0
opt_clean

# Gates
abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX
opt_clean -purge
check -assert

tee -o $output/davgate_ctrl_gates.stat.txt stat
write_json $output/davgate_ctrl_gates.json
