loop_open APD2 opens while the loop regulates at M = 60
* ----------------------------------------------------------------------------
* loop_open.sp    APD2 opens while regulating at M = 60
* ----------------------------------------------------------------------------

.param gain0=1 gain1=1 gain2=1
.include ctrl_gates.spice
.include loop_circuit.spice

* ----------------------------------------------------------------------------
* APD pair with APD2 opened
* ----------------------------------------------------------------------------

* The pair is a bench model, so an ideal switch stands for the broken APD2
* connection. It opens at 0.8 us, about 36 cycles after EN, once the loop
* has come down from 9.9 V.
xapd1  vdd3 a1_apd apd_device
xapd2  apd2_cathode a2_apd apd_device
sopen  bias apd2_cathode open_control 0 apd_contact
vopen  open_control 0 pwl(0 1 0.8u 1 0.801u 0)
.model apd_contact sw vt=0.5 vh=0.1 ron=1 roff=1e13

.param bias_start=9.9
.include pump_rest.spice

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(xdut.ovp) v(vdd)
.tran 0.5n 2.0u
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
.end
