pump_stress pump chains and drivers at 8.0 and 10.5 V, from the operating point
* ----------------------------------------------------------------------------
* pump_stress.sp    pump and driver stress at 8.0 and 10.5 V
* ----------------------------------------------------------------------------

.include ../spice/pump_drv.spice
.include ../spice/pump.spice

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

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* all chains at 8.0 V, driver on its own rails
xall8     vdd_drv vdd3 vdd3_drv 0 0 clk run run run all8_source pump_unit_dut
vall8     all8_source 0 8.0

* all chains at 10.5 V, gated off after cycle 45
xall10    vdd vdd3 vdd3 0 0 clk stop stop stop all10_source pump_unit_dut
vall10    all10_source 0 10.5

* The step of 0.5 ns also caps the time step, as in the loop decks. At 100 ps
* the run passed 30 minutes at ss_cold.
.tran 0.5n 1205n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
run

* windows, the run and rest of xall10
let settled = time ge 405n
let running = (time ge 405n) * (time le 905n)
let resting = time ge 905n
define top(a, b) (a + b + abs(a - b)) / 2
define bottom(a, b) (a + b - abs(a - b)) / 2
define pgs(d, g, s) abs(g - top(d, s))
define ngs(d, g, s) abs(g - bottom(d, s))
define pair(top_plate, middle, bottom_plate) top(abs(top_plate - middle), abs(middle - bottom_plate))

* driver current, all chains running
meas tran idrv avg i(vdrv) from=805n to=1205n
meas tran idrv3 avg i(vdrv3) from=805n to=1205n
let drv_current = -(idrv + idrv3) * 1e6
echo "drv_current_ua = $&drv_current"

* Peak gate-source voltage of every thick-oxide device of pump and drivers.
* The settled figures cover the last 20 cycles, the start figures the whole
* run from the operating point.
define inv(out, in, rail) top(pgs(out, in, rail), ngs(out, in, 0))
let vgs_start = 0
let vds_start = 0
foreach case xall8 xall10
  let vgs_peak = 0
  let vds_peak = 0
  let vgs_whole = 0
  foreach chain 0 1 2
    let node0 = v(vdd3)
    foreach k 1 2 3 4 5 6
      let previous = node0
      if $k = 6
        let node = v({$case}.bias)
      else
        let node = v({$case}.xpump.xchain{$chain}.n{$k})
      end
      let gate = v({$case}.xpump.xchain{$chain}.g{$k})
      let aux = v({$case}.xpump.xchain{$chain}.a{$k})
      let restore = v({$case}.xpump.xchain{$chain}.b{$k})
      let cathode = v({$case}.xpump.xchain{$chain}.c{$k})
      let clamp_a = v({$case}.xpump.xchain{$chain}.j{$k}a)
      let clamp_b = v({$case}.xpump.xchain{$chain}.j{$k}b)
      let hold_a = v({$case}.xpump.xchain{$chain}.h{$k}a)
      let hold_b = v({$case}.xpump.xchain{$chain}.h{$k}b)
      * diode, switch, both restores and the auxiliary restore
      let worst = top(top(pgs(previous, node, node), pgs(previous, gate, node)), top(pgs(gate, restore, node), pgs(gate, aux, node)))
      let worst = top(worst, pgs(aux, gate, node))
      * diode stacks on the auxiliary, restore and switch gates
      let worst = top(worst, top(pgs(cathode, cathode, node), pgs(aux, aux, cathode)))
      let worst = top(worst, top(top(pgs(hold_a, hold_a, node), pgs(hold_b, hold_b, hold_a)), pgs(restore, restore, hold_b)))
      let worst = top(worst, top(top(pgs(clamp_a, clamp_a, node), pgs(clamp_b, clamp_b, clamp_a)), pgs(gate, gate, clamp_b)))
      let vgs_peak = top(vgs_peak, vecmax(worst * settled))
      let vgs_whole = top(vgs_whole, vecmax(worst))
      * drain-source, also drain-bulk since every well sits on the output node
      let span = top(top(abs(node - previous), abs(gate - node)), top(abs(aux - node), abs(cathode - node)))
      let span = top(span, top(top(abs(clamp_a - node), abs(clamp_b - node)), top(abs(hold_a - node), abs(hold_b - node))))
      let span = top(span, abs(restore - node))
      let vds_peak = top(vds_peak, vecmax(span * settled))
      let vds_start = top(vds_start, vecmax(span))
      let node0 = node
    end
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
    let vgs_whole = top(vgs_whole, vecmax(worst))
  end
  let vgs_{$case} = vgs_peak
  let vds_{$case} = vds_peak
  let vgs_start_{$case} = vgs_whole
  let vgs_start = top(vgs_start, vgs_whole)
end
echo "vgs_peak_8v0_v = $&vgs_xall8"
echo "vgs_peak_10v5_v = $&vgs_xall10"
echo "vds_peak_8v0_v = $&vds_xall8"
echo "vds_peak_10v5_v = $&vds_xall10"
echo "vgs_start_8v0_v = $&vgs_start_xall8"
echo "vgs_start_10v5_v = $&vgs_start_xall10"
echo "vgs_start_v = $&vgs_start"
echo "vds_start_v = $&vds_start"

* Largest voltage on one MIM capacitor, 10.5 V running and at rest, and
* both cases from the operating point
let mim_run = 0
let mim_rest = 0
let mim_start = 0
foreach case xall10 xall8
  foreach chain 0 1 2
    let n1 = v({$case}.xpump.xchain{$chain}.n1)
    let n2 = v({$case}.xpump.xchain{$chain}.n2)
    let n3 = v({$case}.xpump.xchain{$chain}.n3)
    let n4 = v({$case}.xpump.xchain{$chain}.n4)
    let n5 = v({$case}.xpump.xchain{$chain}.n5)
    let p1 = v({$case}.ph1_{$chain})
    let p2 = v({$case}.ph2_{$chain})
    let q1 = v({$case}.pg1_{$chain})
    let q2 = v({$case}.pg2_{$chain})
    * stage capacitors and their stacks
    let across = abs(n1 - p1)
    let across = top(across, pair(n2, v({$case}.xpump.xchain{$chain}.m2), p2))
    let across = top(across, pair(n3, v({$case}.xpump.xchain{$chain}.m3), p1))
    let across = top(across, pair(n4, v({$case}.xpump.xchain{$chain}.m4), p2))
    let across = top(across, pair(n5, v({$case}.xpump.xchain{$chain}.m5), v({$case}.xpump.xchain{$chain}.m5b)))
    let across = top(across, abs(v({$case}.xpump.xchain{$chain}.m5b) - p1))
    * gate boost capacitors
    let across = top(across, abs(v({$case}.xpump.xchain{$chain}.g1) - q2))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.g2), v({$case}.xpump.xchain{$chain}.mb2), q1))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.g3), v({$case}.xpump.xchain{$chain}.mb3), q2))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.g4), v({$case}.xpump.xchain{$chain}.mb4), q1))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.g5), v({$case}.xpump.xchain{$chain}.mb5), v({$case}.xpump.xchain{$chain}.mb5b)))
    let across = top(across, abs(v({$case}.xpump.xchain{$chain}.mb5b) - q2))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.g6), v({$case}.xpump.xchain{$chain}.mb6), v({$case}.xpump.xchain{$chain}.mb6b)))
    let across = top(across, abs(v({$case}.xpump.xchain{$chain}.mb6b) - q1))
    * auxiliary boost capacitors
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.a1), v({$case}.xpump.xchain{$chain}.mba1), q1))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.a2), v({$case}.xpump.xchain{$chain}.mba2), q2))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.a3), v({$case}.xpump.xchain{$chain}.mba3), q1))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.a4), v({$case}.xpump.xchain{$chain}.mba4), q2))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.a5), v({$case}.xpump.xchain{$chain}.mba5), q1))
    let across = top(across, pair(v({$case}.xpump.xchain{$chain}.a6), v({$case}.xpump.xchain{$chain}.mba6), v({$case}.xpump.xchain{$chain}.mba6b)))
    let across = top(across, abs(v({$case}.xpump.xchain{$chain}.mba6b) - q2))
    strcmp other $case xall10
    if $other = 0
      let mim_run = top(mim_run, vecmax(across * running))
      let mim_rest = top(mim_rest, vecmax(across * resting))
    end
    let mim_start = top(mim_start, vecmax(across))
  end
end
let mim_peak = top(mim_run, mim_rest)
echo "mim_peak_v = $&mim_peak"
echo "mim_rest_v = $&mim_rest"
echo "mim_start_v = $&mim_start"

.endc

.end
