* ----------------------------------------------------------------------------
* loop_circuit.spice    whole circuit with its supplies, pins and probes
* ----------------------------------------------------------------------------

.include ../spice/davgate.spice
.include ../spice/bias_gen.spice
.include ../spice/gain_ladder.spice
.include ../spice/cmp_core.spice
.include ../spice/pump_drv.spice
.include ../spice/pump.spice
.include ../spice/bleed.spice
.include ../spice/ovp.spice
.include apd_pair.spice

* supplies
vsupply  vdd_source  0 {vdd}
rsupply  vdd_source  vdd 0.5
vsupply3 vdd3_source 0 {vdd_pump}
rsupply3 vdd3_source vdd3 0.5

* clock and enable
* EN is held low for the first four cycles, then 200 cycles run.
vclk  clk_source 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclk  clk_source clk 50
ven   en_source 0 pwl(0 0 82n 0 82.15n {vdd})
ren   en_source en 1k

* static pins
vgain0 gain0_source 0 {gain0 * vdd}
rgain0 gain0_source gain0 1k
vgain1 gain1_source 0 {gain1 * vdd}
rgain1 gain1_source gain1 1k
vgain2 gain2_source 0 {gain2 * vdd}
rgain2 gain2_source gain2 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rtest  test 0 1k
vtest_input test_input 0 0.2
rtp    test_input tp 1k
rtn    test_input tn 1k
cdout  dout 0 5p
rsar_go sar_go 0 1k
csar_done  sar_done  0 5p
csar_code0 sar_code0 0 5p
csar_code1 sar_code1 0 5p
csar_code2 sar_code2 0 5p
csar_code3 sar_code3 0 5p
csar_code4 sar_code4 0 5p
csar_code5 sar_code5 0 5p

* APD ammeters and bias pin
vma1  a1_apd a1 0
vma2  a2_apd a2 0
cbias bias 0 100p

xdut vdd3 vdd 0 clk en gain0 gain1 gain2 trim0 trim1 trim2 trim3 trim4 trim5
+ test tp tn dout bias a1 a2 sar_go sar_done sar_code0 sar_code1 sar_code2
+ sar_code3 sar_code4 sar_code5 davgate

* probes
.save v(bias) i(vsupply) i(vsupply3) i(vma1) i(vma2)
.save v(vdd) v(clk) v(en) v(test) v(xdut.dec) v(xdut.ovp) v(xdut.bleed_en)
.save v(xdut.pump_en0) v(xdut.pump_en1) v(xdut.pump_en2)
.include ../build/hv/davgate_probes.spice

