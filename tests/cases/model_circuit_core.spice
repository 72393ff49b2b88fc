* ----------------------------------------------------------------------------
* model_circuit_core.spice    stand-in netlist of cmp_core for deck tests
* ----------------------------------------------------------------------------

.subckt cmp_core VDD VSS CLK V1 V2 TP TN TEST SEARCH TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TRIM5 IBP IBT DEC DOUT
rstandin_core DEC VSS 1k
.ends cmp_core
