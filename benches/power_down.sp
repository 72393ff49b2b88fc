power_down supplies removed while BIAS holds its charge

.include ../spice/davgate.spice
.include ../spice/bias_gen.spice
.include ../spice/gain_ladder.spice
.include ../spice/cmp_core.spice
.include ../spice/pump_drv.spice
.include ../spice/pump.spice
.include ../spice/bleed.spice
.include ../spice/ovp.spice
.include ctrl_cells.spice
.include apd_pair.spice

* ----------------------------------------------------------------------------
* Supplies, ramped to zero in 1 us from 0.5 us
* ----------------------------------------------------------------------------

vsupply  vdd_source  0 pwl(0 {vdd} 0.5u {vdd} 1.5u 0)
rsupply  vdd_source  vdd 0.5
vsupply3 vdd3_source 0 pwl(0 {vdd_pump} 0.5u {vdd_pump} 1.5u 0)
rsupply3 vdd3_source vdd3 0.5

* ----------------------------------------------------------------------------
* Clock, enable and pins
* ----------------------------------------------------------------------------

* Twenty cycles of regulation, then the clock stops low.
vclk  clk_source 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n 20)
rclk  clk_source clk 50

* Logic inputs come from gates on the same core rail, so they fall with it.
* EN is held low for the first four cycles, so the logic starts from reset.
ven    en_source 0 pwl(0 0 82n 0 82.15n {vdd} 0.5u {vdd} 1.5u 0)
ren    en_source en 1k
rgain0 gain0 0 1k
rgain1 vdd_source gain1 1k
rgain2 vdd_source gain2 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rtest  test 0 1k
rtp    tp 0 1k
rtn    tn 0 1k
cdout  dout 0 5p
rsar_go sar_go 0 1k
csar_done  sar_done  0 5p
csar_code0 sar_code0 0 5p
csar_code1 sar_code1 0 5p
csar_code2 sar_code2 0 5p
csar_code3 sar_code3 0 5p
csar_code4 sar_code4 0 5p
csar_code5 sar_code5 0 5p

* ----------------------------------------------------------------------------
* APD pair and bias pin, M = 40 near its regulated bias
* ----------------------------------------------------------------------------

xapd  vdd3 bias a1_apd a2_apd apd_pair
vma1  a1_apd a1 0
vma2  a2_apd a2 0
cbias bias 0 100p
.param bias_start=9.1
.include pump_rest.spice

xdut vdd3 vdd 0 clk en gain0 gain1 gain2 trim0 trim1 trim2 trim3 trim4 trim5
+ test tp tn dout bias a1 a2 sar_go sar_done sar_code0 sar_code1 sar_code2
+ sar_code3 sar_code4 sar_code5 davgate

* probes
.save v(bias) v(a2) v(vdd) v(vdd3) v(clk) v(en) v(test)
.save v(xdut.dec) v(xdut.ovp) v(xdut.bleed_en)
.save v(xdut.pump_en0) v(xdut.pump_en1) v(xdut.pump_en2)
.include ../build/hv/davgate_probes.spice
.include ../build/hv/davgate_thin.spice

.tran 1n 10u
.control
set num_threads=1
set filetype=binary
run
write power_down.raw
.endc
.end
