* ----------------------------------------------------------------------------
* pump_rest.spice    rest state of the pump chains at the start of a run
* ----------------------------------------------------------------------------

* Every chain starts gated off with its nodes evenly spaced from VDD3 to the
* bench's starting BIAS, as a chain left at rest after regulating. The DC
* operating point alone leaves the nodes on leakage, and the state it finds
* moved with unrelated netlist changes (chain 0 at ff_hot put 4.96 V on its
* first capacitor from one such state).
.ic v(xdut.xpump.xchain0.n1)={vdd_pump + 1 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain0.n2)={vdd_pump + 2 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain0.n3)={vdd_pump + 3 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain0.n4)={vdd_pump + 4 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain0.n5)={vdd_pump + 5 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain1.n1)={vdd_pump + 1 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain1.n2)={vdd_pump + 2 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain1.n3)={vdd_pump + 3 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain1.n4)={vdd_pump + 4 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain1.n5)={vdd_pump + 5 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain2.n1)={vdd_pump + 1 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain2.n2)={vdd_pump + 2 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain2.n3)={vdd_pump + 3 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain2.n4)={vdd_pump + 4 * (bias_start - vdd_pump) / 6}
.ic v(xdut.xpump.xchain2.n5)={vdd_pump + 5 * (bias_start - vdd_pump) / 6}
.ic v(bias)={bias_start}
