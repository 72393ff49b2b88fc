loop_m40 whole-circuit regulation at M = 40
.param gain0=0 gain1=1 gain2=1
.include ctrl_cells.spice
.include loop_common.spice
.end
