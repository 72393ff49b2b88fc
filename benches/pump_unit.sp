pump_unit pump chain 0 strength and substrate charge, and the bleed
* ----------------------------------------------------------------------------
* pump_unit.sp    pump chain 0 strength, substrate and bleed
* ----------------------------------------------------------------------------

.include ../spice/pump_drv.spice
.include ../spice/pump.spice
.include ../spice/bleed.spice

* ----------------------------------------------------------------------------
* Pump with its drivers
* ----------------------------------------------------------------------------

* The pump's VSS is brought out alone so the PNP collectors can be summed,
* and the driver has a VDD3 pin of its own so its current is kept apart from
* the chain input.
.subckt pump_unit_dut VDD VDD3 VDD3_DRV VSS SUB CLK EN0 EN1 EN2 BIAS_SOURCE
vrail VDD3_DRV drv_rail 0
xdrv  VDD drv_rail VSS CLK EN0 EN1 EN2 ph1_0 ph2_0 pg1_0 pg2_0 ph1_1 ph2_1 pg1_1 pg2_1
+ ph1_2 ph2_2 pg1_2 pg2_2 pump_drv
xpump VDD3 SUB bias ph1_0 ph2_0 pg1_0 pg2_0 ph1_1 ph2_1 pg1_1 pg2_1
+ ph1_2 ph2_2 pg1_2 pg2_2 pump
* bias pin wiring and pad
rbias bias BIAS_SOURCE 10
cpad  bias VSS 2p
.ends pump_unit_dut

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

* The cases share VDD and VDD3 through 0.5 ohm, so their figures depend on
* which cases sit in the deck. Chain 0's substrate share follows the VDD3
* bounce most.
vsupply   vdd_source  0 {vdd}
rsupply   vdd_source  vdd 0.5
vsupply3  vdd3_source 0 {vdd_pump}
rsupply3  vdd3_source vdd3 0.5

* 50 MHz, rising edges at 5 ns + k 20 ns
vclk      clk_source 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclk      clk_source clk 50

* Enables change 0.5 ns after a falling edge, as loop_ctrl sets them.
* run: high from 15.5 ns, so every chain that uses it pumps from 25 ns on
vrun      run_source  0 pwl(0 0 15.5n 0 15.65n {vdd})
rrun      run_source  run 1k
rlow      low 0 1k

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* chain 0 alone at 9.0 and 8.0 V
xunit9    vdd vdd3 vdd3 0 sub9 clk run low low bias9_source pump_unit_dut
vsub9     sub9 0 0
vbias9    bias9_source 0 9.0
xunit8    vdd vdd3 vdd3 0 sub8 clk run low low bias8_source pump_unit_dut
vsub8     sub8 0 0
vbias8    bias8_source 0 8.0

* chain 0 alone at 9.2 V on rails of its own, the regulation load
xunit92   vdd_c0 vdd3_c0 vdd3_c0 0 0 clk run low low bias92_source pump_unit_dut
vbias92   bias92_source 0 9.2
vc0       vdd_c0_source 0 {vdd}
rc0       vdd_c0_source vdd_c0 0.5
vc03      vdd3_c0_source 0 {vdd_pump}
rc03      vdd3_c0_source vdd3_c0 0.5

* Bleed at 9.0 V. BLEED_EN pulses of one, two and three cycles start at
* 95.5, 195.5 and 295.5 ns, and it stays on from 395.5 ns.
vbleed_en bleed_en_source 0 pwl(0 0 95.5n 0 95.65n {vdd} 115.5n {vdd} 115.65n 0
+ 195.5n 0 195.65n {vdd} 235.5n {vdd} 235.65n 0 295.5n 0 295.65n {vdd} 355.5n {vdd}
+ 355.65n 0 395.5n 0 395.65n {vdd})
rbleed_en bleed_en_source bleed_en 1k
ibb       ibb 0 2u
xbleed    vdd vdd3 0 bleed_bias bleed_en ibb bleed
rbleed    bleed_bias bleed_source 10
vbleed    bleed_source 0 9.0

* The step of 0.5 ns also caps the time step, as in the loop decks. At 100 ps
* the run passed 30 minutes at ss_cold.
.tran 0.5n 1205n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
run

* chain 0 output and substrate charge
meas tran i9 avg i(vbias9) from=805n to=1205n
meas tran i8 avg i(vbias8) from=805n to=1205n
meas tran sub9 avg i(vsub9) from=805n to=1205n
let unit_current = i9 * 1e6
let v_open = 9.0 + i9 * (9.0 - 8.0) / (i8 - i9)
let substrate = 100 * sub9 / i9
echo "unit_current_ua = $&unit_current"
echo "v_open_v = $&v_open"
echo "substrate_pct = $&substrate"

* chain 0 with its drivers at 9.2 V, both rails
meas tran ic0 avg i(vc0) from=805n to=1205n
meas tran ic03 avg i(vc03) from=805n to=1205n
let chain0_vdd = -ic0 * 1e6
let chain0_vdd3 = -ic03 * 1e6
echo "chain0_vdd_ua = $&chain0_vdd"
echo "chain0_vdd3_ua = $&chain0_vdd3"
* Bleed, off and on, and the charge that each BLEED_EN pulse removes over
* 80 ns from its rising edge, less the off current
meas tran bleed_off avg i(vbleed) from=40n to=95n
meas tran bleed_on avg i(vbleed) from=805n to=1205n
meas tran bleed_q1 integ i(vbleed) from=95.5n to=175.5n
meas tran bleed_q2 integ i(vbleed) from=195.5n to=275.5n
meas tran bleed_q3 integ i(vbleed) from=295.5n to=375.5n
let bleed = -bleed_on * 1e6
let bleed_off_na = -bleed_off * 1e9
let bleed_1_pc = -(bleed_q1 - bleed_off * 80n) * 1e12
let bleed_2_pc = -(bleed_q2 - bleed_off * 80n) * 1e12
let bleed_3_pc = -(bleed_q3 - bleed_off * 80n) * 1e12
echo "bleed_ua = $&bleed"
echo "bleed_off_na = $&bleed_off_na"
echo "bleed_1_cycle_pc = $&bleed_1_pc"
echo "bleed_2_cycle_pc = $&bleed_2_pc"
echo "bleed_3_cycle_pc = $&bleed_3_pc"

* bleed turn-on, BLEED_EN at 0.8 V to half the on current
let bleed_half = bleed_on / 2
meas tran bleed_on_time trig v(bleed_en) val=0.8 td=380n rise=1 targ i(vbleed) val=$&bleed_half td=380n fall=1
let bleed_on_ns = bleed_on_time * 1e9
echo "bleed_on_ns = $&bleed_on_ns"
.endc

.end
