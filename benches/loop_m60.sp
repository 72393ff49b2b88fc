loop_m60 whole-circuit regulation at M = 60
.param gain0=1 gain1=1 gain2=1
.include ctrl_gates.spice
.include loop_common.spice
.end
