pump_start pump start into the bias capacitor and from the widest rest state
* ----------------------------------------------------------------------------
* pump_start.sp    pump start from rest, ramp and widest rest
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

* 50 MHz, rising edges at 5 ns + k 20 ns
vclk      clk_source 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclk      clk_source clk 50

* Enables change 0.5 ns after a falling edge, as loop_ctrl sets them.
* run: high from 15.5 ns, so every chain that uses it pumps from 25 ns on
vrun      run_source  0 pwl(0 0 15.5n 0 15.65n {vdd})
rrun      run_source  run 1k

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* Start, all chains into the bias capacitor and a 230 kohm load. Only the
* bias node is set, so the chains begin from the operating point.
xstart    vdd vdd3 vdd3 0 0 clk run run run start_bias pump_unit_dut
cstart    start_bias 0 100p
rstart    start_bias 0 230k
.ic v(start_bias)=8.0

* Widest rest state, every chain node at VDD3 while BIAS is held at 10.5 V.
* Gate, auxiliary and clamp nodes take their own operating point.
xwide     vdd vdd3 vdd3 0 0 clk run run run wide_source pump_unit_dut
vwide     wide_source 0 10.5
.ic v(xwide.xpump.xchain0.n1)={vdd_pump} v(xwide.xpump.xchain0.n2)={vdd_pump}
+ v(xwide.xpump.xchain0.n3)={vdd_pump} v(xwide.xpump.xchain0.n4)={vdd_pump}
+ v(xwide.xpump.xchain0.n5)={vdd_pump}
.ic v(xwide.xpump.xchain1.n1)={vdd_pump} v(xwide.xpump.xchain1.n2)={vdd_pump}
+ v(xwide.xpump.xchain1.n3)={vdd_pump} v(xwide.xpump.xchain1.n4)={vdd_pump}
+ v(xwide.xpump.xchain1.n5)={vdd_pump}
.ic v(xwide.xpump.xchain2.n1)={vdd_pump} v(xwide.xpump.xchain2.n2)={vdd_pump}
+ v(xwide.xpump.xchain2.n3)={vdd_pump} v(xwide.xpump.xchain2.n4)={vdd_pump}
+ v(xwide.xpump.xchain2.n5)={vdd_pump}

* The step of 0.5 ns also caps the time step, as in the loop decks. At 100 ps
* the run passed 30 minutes at ss_cold.
.tran 0.5n 4025n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
* The run ends after 1205 ns once the start case has passed 9.3 V, or after
* 200 pumping cycles. The widest rest case runs as long as the stress cases.
stop when time > 1205n when v(start_bias) > 9.3
run

define top(a, b) (a + b + abs(a - b)) / 2
define bottom(a, b) (a + b - abs(a - b)) / 2
define pgs(d, g, s) abs(g - top(d, s))
define ngs(d, g, s) abs(g - bottom(d, s))
define pair(top_plate, middle, bottom_plate) top(abs(top_plate - middle), abs(middle - bottom_plate))

* cycles from the first pumping edge at 25 ns until BIAS passes 9.3 V
let t_start = 0
meas tran t_start when v(start_bias)=9.3 rise=1
if t_start > 25n
  let start_cycles = ceil((t_start - 25n) / 20n)
  echo "start_cycles = $&start_cycles"
else
  echo "start case never reached 9.3 V"
end

* Peak gate-source voltage of every thick-oxide device of pump and drivers,
* over the whole run from the operating point
define inv(out, in, rail) top(pgs(out, in, rail), ngs(out, in, 0))
let vgs_start = 0
let vds_start = 0
foreach case xwide xstart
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
      let vgs_whole = top(vgs_whole, vecmax(worst))
      * drain-source, also drain-bulk since every well sits on the output node
      let span = top(top(abs(node - previous), abs(gate - node)), top(abs(aux - node), abs(cathode - node)))
      let span = top(span, top(top(abs(clamp_a - node), abs(clamp_b - node)), top(abs(hold_a - node), abs(hold_b - node))))
      let span = top(span, abs(restore - node))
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
    let vgs_whole = top(vgs_whole, vecmax(worst))
  end
  let vgs_start_{$case} = vgs_whole
  let vgs_start = top(vgs_start, vgs_whole)
end
echo "vgs_start_wide_v = $&vgs_start_xwide"
echo "vgs_start_ramp_v = $&vgs_start_xstart"
echo "vgs_start_v = $&vgs_start"
echo "vds_start_v = $&vds_start"

* largest voltage on one MIM capacitor, from the operating point
let mim_start = 0
foreach case xwide xstart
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
    let mim_start = top(mim_start, vecmax(across))
  end
end
echo "mim_start_v = $&mim_start"

.endc

.end
