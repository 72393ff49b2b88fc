ovp_trip overvoltage stop trip on slow and fast bias ramps

.include ../spice/bias_gen.spice
.include ../spice/ovp.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

vsupply  vdd_source 0 {vdd}
rsupply  vdd_source vdd 0.5
vclk     clk_source 0 pulse(0 {vdd} 5n 150p 150p 9.85n 20n)
rclk     clk_source clk 50

* ----------------------------------------------------------------------------
* Bias pin ramps
* ----------------------------------------------------------------------------

* Slow ramp at 2 mV per cycle, a drop to reset OVP, then 2.75 mV/ns (one full-strength step a cycle).
* The last 0.5 us holds BIAS at 9.0 V, where the preamplifier is fully steered and pre_n idles.
vbias    bias_source 0 pwl(0 9.9 1u 9.9 6.5u 10.45 6.6u 9.9 7.0u 9.9 7.218u 10.5 7.4u 10.5 7.5u 9.0 8.0u 9.0)
rbias    bias_source bias 10

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------

xbias vdd 0 ibp ibt ibb ibo vbg bias_gen
xovp  vdd 0 clk bias vbg ibo ovp ovp

* receiving diodes as drawn in cmp_core and bleed
xload_ibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_ibt ibt ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58
xload_ibb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop_ctrl register input and wire
xload_ovp_up ovp_load ovp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_ovp_dn ovp_load ovp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_ovp ovp 0 15f
cwire_vbg vbg 0 10f
cwire_bias bias 0 60f

.save v(bias) v(ovp) v(vdd) v(xovp.tap) v(vbg) v(xovp.pre_n) v(xovp.pre_p)
.tran 0.2n 8.0u

.control
set num_threads=1
run
let ovp_level = v(ovp) / v(vdd)
meas tran ovp_before_slow find ovp_level at=0.99u
meas tran ovp_before_fast find ovp_level at=6.99u
meas tran trip_v find v(bias) when ovp_level=0.5 rise=1 from=1u
meas tran trip_fast_v find v(bias) when ovp_level=0.5 rise=1 from=7.0u
meas tran vbg_v find v(vbg) at=0.99u

* latch input swing
* Both start below any real value, because a failed meas leaves its vector as it was.
let pre_n_max = -1
let pre_p_max = -1
meas tran pre_n_max max v(xovp.pre_n)
meas tran pre_p_max max v(xovp.pre_p)
if ovp_before_slow < 0.1
  if ovp_before_fast < 0.1
    echo "trip_v = $&trip_v"
    echo "trip_fast_v = $&trip_fast_v"
    echo "vbg_v = $&vbg_v"
  end
end
if pre_n_max > 0
  if pre_p_max > 0
    if pre_n_max > pre_p_max
      echo "pre_max_v = $&pre_n_max"
    else
      echo "pre_max_v = $&pre_p_max"
    end
  end
end
.endc
.end
