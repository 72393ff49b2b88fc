pump_unit pump chains, drivers and bleed at fixed bias
* ----------------------------------------------------------------------------
* pump_unit.sp    pump, driver and bleed figures at fixed bias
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
.subckt pump_unit_dut VDD VDD3 VDD3_DRV VSS SUB CLK EN0 EN1 EN2 BIAS_SOURCE bias_start=9.0
vrail VDD3_DRV drv_rail 0
xdrv  VDD drv_rail VSS CLK EN0 EN1 EN2 ph1_0 ph2_0 pg1_0 pg2_0 ph1_1 ph2_1 pg1_1 pg2_1
+ ph1_2 ph2_2 pg1_2 pg2_2 pump_drv
xpump VDD3 SUB bias ph1_0 ph2_0 pg1_0 pg2_0 ph1_1 ph2_1 pg1_1 pg2_1
+ ph1_2 ph2_2 pg1_2 pg2_2 pump
* The chains start with their nodes rising evenly from VDD3 to the bias,
* because the boost of each switch gate is relative to its own nodes and a
* chain that starts with its nodes out of order stays weak.
.ic v(xpump.xchain0.n1)={vdd_pump + 1*(bias_start - vdd_pump)/5} v(xpump.xchain0.g1)={vdd_pump + 1*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain0.n2)={vdd_pump + 2*(bias_start - vdd_pump)/5} v(xpump.xchain0.g2)={vdd_pump + 2*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain0.n3)={vdd_pump + 3*(bias_start - vdd_pump)/5} v(xpump.xchain0.g3)={vdd_pump + 3*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain0.n4)={vdd_pump + 4*(bias_start - vdd_pump)/5} v(xpump.xchain0.g4)={vdd_pump + 4*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain0.n5)={vdd_pump + 5*(bias_start - vdd_pump)/5} v(xpump.xchain0.g5)={vdd_pump + 5*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain0.g6)={bias_start}
.ic v(xpump.xchain1.n1)={vdd_pump + 1*(bias_start - vdd_pump)/5} v(xpump.xchain1.g1)={vdd_pump + 1*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain1.n2)={vdd_pump + 2*(bias_start - vdd_pump)/5} v(xpump.xchain1.g2)={vdd_pump + 2*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain1.n3)={vdd_pump + 3*(bias_start - vdd_pump)/5} v(xpump.xchain1.g3)={vdd_pump + 3*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain1.n4)={vdd_pump + 4*(bias_start - vdd_pump)/5} v(xpump.xchain1.g4)={vdd_pump + 4*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain1.n5)={vdd_pump + 5*(bias_start - vdd_pump)/5} v(xpump.xchain1.g5)={vdd_pump + 5*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain1.g6)={bias_start}
.ic v(xpump.xchain2.n1)={vdd_pump + 1*(bias_start - vdd_pump)/5} v(xpump.xchain2.g1)={vdd_pump + 1*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain2.n2)={vdd_pump + 2*(bias_start - vdd_pump)/5} v(xpump.xchain2.g2)={vdd_pump + 2*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain2.n3)={vdd_pump + 3*(bias_start - vdd_pump)/5} v(xpump.xchain2.g3)={vdd_pump + 3*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain2.n4)={vdd_pump + 4*(bias_start - vdd_pump)/5} v(xpump.xchain2.g4)={vdd_pump + 4*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain2.n5)={vdd_pump + 5*(bias_start - vdd_pump)/5} v(xpump.xchain2.g5)={vdd_pump + 5*(bias_start - vdd_pump)/5}
.ic v(xpump.xchain2.g6)={bias_start}
* bias pin wiring and pad
rbias bias BIAS_SOURCE 10
cpad  bias VSS 2p
.ends pump_unit_dut

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

vsupply   vdd_source  0 {vdd}
rsupply   vdd_source  vdd 0.5
vsupply3  vdd3_source 0 {vdd_pump}
rsupply3  vdd3_source vdd3 0.5

* separate rails for the driver under measurement
vdrv      vdd_drv_source  0 {vdd}
rdrv      vdd_drv_source  vdd_drv 0.5
vdrv3     vdd3_drv_source 0 {vdd_pump}
rdrv3     vdd3_drv_source vdd3_drv 0.5

* 50 MHz, rising edges at 5 ns + k 20 ns
vclk      clk_source 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclk      clk_source clk 50

* Enables change 0.5 ns after a falling edge, as loop_ctrl sets them.
* run: high from 15.5 ns, so every chain that uses it pumps from 25 ns on
* stop: as run, then low at 895.5 ns, so the last cycle ends at 905 ns
vrun      run_source  0 pwl(0 0 15.5n 0 15.65n {vdd})
rrun      run_source  run 1k
vstop     stop_source 0 pwl(0 0 15.5n 0 15.65n {vdd} 895.5n {vdd} 895.65n 0)
rstop     stop_source stop 1k
rlow      low 0 1k

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* chain 0 alone at 9.0 and 8.0 V
xunit9    vdd vdd3 vdd3 0 sub9 clk run low low bias9_source pump_unit_dut bias_start=9.0
vsub9     sub9 0 0
vbias9    bias9_source 0 9.0
xunit8    vdd vdd3 vdd3 0 sub8 clk run low low bias8_source pump_unit_dut bias_start=8.0
vsub8     sub8 0 0
vbias8    bias8_source 0 8.0

* all chains at 8.0 V, driver on its own rails
xall8     vdd_drv vdd3 vdd3_drv 0 0 clk run run run all8_source pump_unit_dut bias_start=8.0
vall8     all8_source 0 8.0

* all chains at 10.5 V, gated off after cycle 45
xall10    vdd vdd3 vdd3 0 0 clk stop stop stop all10_source pump_unit_dut bias_start=10.5
vall10    all10_source 0 10.5

* bleed at 9.0 V, enabled at 400.5 ns
vbleed_en bleed_en_source 0 pwl(0 0 395.5n 0 395.65n {vdd})
rbleed_en bleed_en_source bleed_en 1k
ibb       ibb 0 2u
xbleed    vdd vdd3 0 bleed_bias bleed_en ibb bleed
rbleed    bleed_bias bleed_source 10
vbleed    bleed_source 0 9.0

.tran 100p 1205n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
run

* windows, 20 full cycles at the end, the run and rest of xall10
let late    = time ge 805n
let settled = time ge 405n
let running = (time ge 405n) * (time le 905n)
let resting = time ge 905n
define top(a, b) (a + b + abs(a - b)) / 2
define bottom(a, b) (a + b - abs(a - b)) / 2
define pgs(d, g, s) abs(g - top(d, s))
define ngs(d, g, s) abs(g - bottom(d, s))
define pair(top_plate, middle, bottom_plate) top(abs(top_plate - middle), abs(middle - bottom_plate))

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

* driver current, all chains running
meas tran idrv avg i(vdrv) from=805n to=1205n
meas tran idrv3 avg i(vdrv3) from=805n to=1205n
let drv_current = -(idrv + idrv3) * 1e6
echo "drv_current_ua = $&drv_current"

* peak gate-source voltage, every thick-oxide device of pump and drivers
define inv(out, in, rail) top(pgs(out, in, rail), ngs(out, in, 0))
foreach case xall8 xall10
  let vgs_peak = 0
  let vds_peak = 0
  foreach chain 0 1 2
    let n0 = v(vdd3)
    let n1 = v({$case}.xpump.xchain{$chain}.n1)
    let n2 = v({$case}.xpump.xchain{$chain}.n2)
    let n3 = v({$case}.xpump.xchain{$chain}.n3)
    let n4 = v({$case}.xpump.xchain{$chain}.n4)
    let n5 = v({$case}.xpump.xchain{$chain}.n5)
    let n6 = v({$case}.bias)
    let g1 = v({$case}.xpump.xchain{$chain}.g1)
    let g2 = v({$case}.xpump.xchain{$chain}.g2)
    let g3 = v({$case}.xpump.xchain{$chain}.g3)
    let g4 = v({$case}.xpump.xchain{$chain}.g4)
    let g5 = v({$case}.xpump.xchain{$chain}.g5)
    let g6 = v({$case}.xpump.xchain{$chain}.g6)
    * diode, switch and gate restore of each stage
    let worst = top(top(pgs(n0, n1, n1), pgs(n0, g1, n1)), pgs(g1, n0, n1))
    let worst = top(worst, top(top(pgs(n1, n2, n2), pgs(n1, g2, n2)), pgs(g2, n1, n2)))
    let worst = top(worst, top(top(pgs(n2, n3, n3), pgs(n2, g3, n3)), pgs(g3, n2, n3)))
    let worst = top(worst, top(top(pgs(n3, n4, n4), pgs(n3, g4, n4)), pgs(g4, n3, n4)))
    let worst = top(worst, top(top(pgs(n4, n5, n5), pgs(n4, g5, n5)), pgs(g5, n4, n5)))
    let worst = top(worst, top(top(pgs(n5, n6, n6), pgs(n5, g6, n6)), pgs(g6, n5, n6)))
    let vgs_peak = top(vgs_peak, vecmax(worst * settled))
    * drain-source, also drain-bulk since every well sits on the output node
    let span = top(top(top(abs(n1 - n0), abs(n2 - n1)), top(abs(n3 - n2), abs(n4 - n3))), top(abs(n5 - n4), abs(n6 - n5)))
    let span = top(span, top(top(top(abs(g1 - n1), abs(g2 - n2)), top(abs(g3 - n3), abs(g4 - n4))), top(abs(g5 - n5), abs(g6 - n6))))
    let vds_peak = top(vds_peak, vecmax(span * settled))
    * shifter, non-overlap and gate-phase logic, buffers
    let rail = v({$case}.drv_rail)
    let p1 = v({$case}.ph1_{$chain})
    let p2 = v({$case}.ph2_{$chain})
    let q1 = v({$case}.pg1_{$chain})
    let q2 = v({$case}.pg2_{$chain})
    let hv = v({$case}.xdrv.xchain{$chain}.run_hv)
    let hv_n = v({$case}.xdrv.xchain{$chain}.run_hv_n)
    let lv = v({$case}.xdrv.xchain{$chain}.run)
    let lv_n = v({$case}.xdrv.xchain{$chain}.run_n)
    let in1 = v({$case}.xdrv.xchain{$chain}.ph1_in)
    let in2 = v({$case}.xdrv.xchain{$chain}.ph2_in)
    let pre1 = v({$case}.xdrv.xchain{$chain}.pg1_pre)
    let pre2 = v({$case}.xdrv.xchain{$chain}.pg2_pre)
    let st1 = v({$case}.xdrv.xchain{$chain}.xnor1.stack)
    let st2 = v({$case}.xdrv.xchain{$chain}.xnor2.stack)
    let st3 = v({$case}.xdrv.xchain{$chain}.xpg1_nand.stack)
    let st4 = v({$case}.xdrv.xchain{$chain}.xpg2_nand.stack)
    let mid1 = v({$case}.xdrv.xchain{$chain}.xbuf1.mid)
    let mid2 = v({$case}.xdrv.xchain{$chain}.xbuf2.mid)
    let mid3 = v({$case}.xdrv.xchain{$chain}.xpg1_buf.mid)
    let mid4 = v({$case}.xdrv.xchain{$chain}.xpg2_buf.mid)
    let worst = top(top(pgs(hv_n, hv, rail), pgs(hv, hv_n, rail)), top(ngs(hv_n, lv, 0), ngs(hv, lv_n, 0)))
    let worst = top(worst, top(top(pgs(st1, hv_n, rail), pgs(in1, p2, st1)), top(ngs(in1, hv_n, 0), ngs(in1, p2, 0))))
    let worst = top(worst, top(top(pgs(st2, hv, rail), pgs(in2, p1, st2)), top(ngs(in2, hv, 0), ngs(in2, p1, 0))))
    let worst = top(worst, top(top(pgs(pre1, hv, rail), pgs(pre1, q2, rail)), top(ngs(pre1, hv, st3), ngs(st3, q2, 0))))
    let worst = top(worst, top(top(pgs(pre2, hv_n, rail), pgs(pre2, q1, rail)), top(ngs(pre2, hv_n, st4), ngs(st4, q1, 0))))
    let worst = top(worst, top(top(inv(mid1, in1, rail), inv(p1, mid1, rail)), top(inv(mid2, in2, rail), inv(p2, mid2, rail))))
    let worst = top(worst, top(top(inv(mid3, pre1, rail), inv(q1, mid3, rail)), top(inv(mid4, pre2, rail), inv(q2, mid4, rail))))
    let vgs_peak = top(vgs_peak, vecmax(worst * settled))
  end
  let vgs_{$case} = vgs_peak
  let vds_{$case} = vds_peak
end
echo "vgs_peak_8v0_v = $&vgs_xall8"
echo "vgs_peak_10v5_v = $&vgs_xall10"
echo "vds_peak_8v0_v = $&vds_xall8"
echo "vds_peak_10v5_v = $&vds_xall10"

* largest voltage on one MIM capacitor at 10.5 V, running and at rest
let mim_run = 0
let mim_rest = 0
foreach chain 0 1 2
  let n1 = v(xall10.xpump.xchain{$chain}.n1)
  let n2 = v(xall10.xpump.xchain{$chain}.n2)
  let n3 = v(xall10.xpump.xchain{$chain}.n3)
  let n4 = v(xall10.xpump.xchain{$chain}.n4)
  let n5 = v(xall10.xpump.xchain{$chain}.n5)
  let n6 = v(xall10.bias)
  let p1 = v(xall10.ph1_{$chain})
  let p2 = v(xall10.ph2_{$chain})
  let q1 = v(xall10.pg1_{$chain})
  let q2 = v(xall10.pg2_{$chain})
  * stage capacitors and their pairs
  let across = abs(n1 - p1)
  let across = top(across, pair(n2, v(xall10.xpump.xchain{$chain}.m2), p2))
  let across = top(across, pair(n3, v(xall10.xpump.xchain{$chain}.m3), p1))
  let across = top(across, pair(n4, v(xall10.xpump.xchain{$chain}.m4), p2))
  let across = top(across, pair(n5, v(xall10.xpump.xchain{$chain}.m5), v(xall10.xpump.xchain{$chain}.m5b)))
  let across = top(across, abs(v(xall10.xpump.xchain{$chain}.m5b) - p1))
  * gate boost capacitors
  let across = top(across, abs(v(xall10.xpump.xchain{$chain}.g1) - q2))
  let across = top(across, pair(v(xall10.xpump.xchain{$chain}.g2), v(xall10.xpump.xchain{$chain}.mb2), q1))
  let across = top(across, pair(v(xall10.xpump.xchain{$chain}.g3), v(xall10.xpump.xchain{$chain}.mb3), q2))
  let across = top(across, pair(v(xall10.xpump.xchain{$chain}.g4), v(xall10.xpump.xchain{$chain}.mb4), q1))
  let across = top(across, pair(v(xall10.xpump.xchain{$chain}.g5), v(xall10.xpump.xchain{$chain}.mb5), q2))
  let across = top(across, pair(v(xall10.xpump.xchain{$chain}.g6), v(xall10.xpump.xchain{$chain}.mb6), q1))
  let mim_run = top(mim_run, vecmax(across * running))
  let mim_rest = top(mim_rest, vecmax(across * resting))
end
let mim_peak = top(mim_run, mim_rest)
echo "mim_peak_v = $&mim_peak"
echo "mim_rest_v = $&mim_rest"

* bleed, off then on
meas tran bleed_off avg i(vbleed) from=200n to=395n
meas tran bleed_on avg i(vbleed) from=805n to=1205n
let bleed = -bleed_on * 1e6
let bleed_off_na = -bleed_off * 1e9
echo "bleed_ua = $&bleed"
echo "bleed_off_na = $&bleed_off_na"
.endc

.end
