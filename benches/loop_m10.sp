loop_m10 whole-circuit regulation at M = 10
.param gain0=0 gain1=0 gain2=0
.include ctrl_gates.spice
.include loop_common.spice
.end
