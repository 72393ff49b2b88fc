* ----------------------------------------------------------------------------
* pump_rest.spice    rest state of the pump chains at the start of a run
* ----------------------------------------------------------------------------

* Every chain starts gated off with node k at VDD3 + (k - 1)(BIAS - VDD3)/5,
* the level that its input switch leaves it at in regulation, for the bench's
* starting BIAS. The DC operating point alone leaves the nodes on leakage,
* and the state it finds moved with unrelated netlist changes. Nodes spaced
* evenly up to BIAS put 4.65 V on the first capacitor at ff_hot from the
* start, and 4.98 V once chain 1 ran (loop_open).
.ic v(xdut.xpump.xchain0.n1)={vdd_pump + 0 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain0.n2)={vdd_pump + 1 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain0.n3)={vdd_pump + 2 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain0.n4)={vdd_pump + 3 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain0.n5)={vdd_pump + 4 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain1.n1)={vdd_pump + 0 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain1.n2)={vdd_pump + 1 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain1.n3)={vdd_pump + 2 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain1.n4)={vdd_pump + 3 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain1.n5)={vdd_pump + 4 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain2.n1)={vdd_pump + 0 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain2.n2)={vdd_pump + 1 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain2.n3)={vdd_pump + 2 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain2.n4)={vdd_pump + 3 * (bias_start - vdd_pump) / 5}
.ic v(xdut.xpump.xchain2.n5)={vdd_pump + 4 * (bias_start - vdd_pump) / 5}
.ic v(bias)={bias_start}
