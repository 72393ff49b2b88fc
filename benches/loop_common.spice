* ----------------------------------------------------------------------------
* loop_common.spice    whole-circuit regulation bench, less the gain code
* ----------------------------------------------------------------------------

.include loop_circuit.spice

* APD pair, bias pin from 8.0 V
xapd  vdd3 bias a1_apd a2_apd apd_pair
.param bias_start=8.0
.include pump_rest.spice

.tran 0.5n 4.08u
.control
set num_threads=1
* ngspice cuts trtol to 1 for the whole circuit once it holds an XSPICE
* device, which doubled the time points of a run with the d_cosim logic for
* the same result within 0.3 mV
set xtrtol=7
set filetype=binary
run
write loop.raw
.endc
