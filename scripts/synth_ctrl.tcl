# ----------------------------------------------------------------------------
# synth_ctrl.tcl    Yosys mapping of the logic to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  $root/build/ctrl
file mkdir $output

# Cells left out
# Low-power, keeper and probe cells carry extra power pins or models that the
# plain transistor netlist can not bias, so they are kept away from ABC.
set avoid {*lpflow* *probe* *bushold* *dlygate* *dlymetal* *clkdly* *buf_16 *inv_16 *einv* *ebuf*}
set dont_use {}
foreach pattern $avoid {
    lappend dont_use -dont_use $pattern
}

# loop_ctrl alone for its netlist test, davgate_ctrl for the macro
foreach top {loop_ctrl davgate_ctrl} {
    design -reset
    read_liberty -lib $liberty
    read_verilog -sv $root/rtl/loop_ctrl.sv $root/rtl/trim_sar.sv $root/rtl/davgate_ctrl.sv
    synth -top $top -flatten
    dfflibmap -liberty $liberty {*}$dont_use
    opt_clean
    abc -liberty $liberty {*}$dont_use
    opt_clean -purge
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    opt_clean -purge
    check -assert
    tee -o $output/$top.stat.txt stat -liberty $liberty
    write_json $output/$top.json
    write_verilog -noattr $output/${top}_mapped.v
}
