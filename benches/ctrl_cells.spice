* ----------------------------------------------------------------------------
* ctrl_cells.spice    davgate_ctrl as its mapped kit cells
* ----------------------------------------------------------------------------

.include ../build/spice/davgate_ctrl.spice

* The kit's cell netlists have no junction areas, so a flip-flop's storage
* node holds about 3 fC, under the default charge tolerance, and trapezoidal
* steps can upset a register between clock edges. Gear integration resolves
* those nodes.
.option method=gear

* KLU factors the 13,382 equations that the cells bring about twice as fast as
* the default solver, with the same time points on a 40-cycle cut at tt
.option klu
