bias_start reference start-up after a supply ramp

.include ../spice/bias_gen.spice
.include ../spice/ovp.spice

* ----------------------------------------------------------------------------
* Supply ramp, clock and bias pin
* ----------------------------------------------------------------------------

* The operating point is taken with VDD at 0 V, where the only solution has every
* branch off, so the start-up circuits alone bring the reference up.
vsupply  vdd_source 0 pwl(0 0 1u {vdd})
rsupply  vdd_source vdd 0.5
vclk     clk_source 0 pulse(0 {vdd} 1.005u 150p 150p 9.85n 20n)
rclk     clk_source clk 50
vbias    bias_source 0 9.0
rbias    bias_source bias 10

* ----------------------------------------------------------------------------
* Block and loads
* ----------------------------------------------------------------------------

vmeter_bias vdd vdd_bias 0
xbias vdd_bias 0 ibp_pin ibt_pin ibb_pin ibo vbg bias_gen
xovp  vdd 0 clk bias vbg ibo ovp ovp

* receiving diodes as drawn in cmp_core and bleed, each through an ammeter
vmeter_ibp ibp ibp_pin 0
vmeter_ibt ibt ibt_pin 0
vmeter_ibb ibb ibb_pin 0
xload_ibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_ibt ibt ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58
xload_ibb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop_ctrl register input and wires
xload_ovp_up ovp_load ovp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_ovp_dn ovp_load ovp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_ovp ovp 0 15f
cwire_vbg vbg 0 10f
cwire_ibp ibp_pin 0 10f
cwire_ibt ibt_pin 0 10f
cwire_ibb ibb_pin 0 20f
cwire_ibo ibo 0 10f

.save v(vbg) i(vmeter_ibp) i(vmeter_ibt) i(vmeter_ibb) i(vmeter_bias)
.tran 1n 6u

* ----------------------------------------------------------------------------
* Settling
* ----------------------------------------------------------------------------

.control
set num_threads=1
run

* outputs averaged over the last 0.5 us
meas tran ibp_end avg i(vmeter_ibp) from=5.5u to=6u
meas tran ibt_end avg i(vmeter_ibt) from=5.5u to=6u
meas tran ibb_end avg i(vmeter_ibb) from=5.5u to=6u
meas tran vdd_end avg i(vmeter_bias) from=5.5u to=6u
meas tran vbg_end avg v(vbg) from=5.5u to=6u

* Each signal is averaged over one clock cycle first, because the clock's supply
* steps put brief spikes of about 1 % on the pin currents.
linearize v(vbg) i(vmeter_ibp) i(vmeter_ibt)
let n = length(time)
let t_window = time[20,n-1]
let q_ibp = integ(i(vmeter_ibp))
let q_ibt = integ(i(vmeter_ibt))
let q_vbg = integ(v(vbg))
let w_ibp = (q_ibp[20,n-1] - q_ibp[0,n-21]) / 20n
let w_ibt = (q_ibt[20,n-1] - q_ibt[0,n-21]) / 20n
let w_vbg = (q_vbg[20,n-1] - q_vbg[0,n-21]) / 20n

* last window outside a 2 % band of the final value
let out_ibp = abs(w_ibp / tran1.ibp_end - 1) gt 0.02
let out_ibt = abs(w_ibt / tran1.ibt_end - 1) gt 0.02
let out_vbg = abs(w_vbg / tran1.vbg_end - 1) gt 0.02
let last_out = vecmax(out_ibp * t_window)
let last_out = max(last_out, vecmax(out_ibt * t_window))
let last_out = max(last_out, vecmax(out_vbg * t_window))

let settle_us = (last_out - 1u) * 1e6
if settle_us < 0
  let settle_us = 0
end
let ibp_ua = tran1.ibp_end * 1e6
let ibt_ua = tran1.ibt_end * 1e6
let ibb_ua = tran1.ibb_end * 1e6
let vbg_v = tran1.vbg_end
let supply_ua = (tran1.vdd_end + tran1.ibp_end + tran1.ibt_end + tran1.ibb_end) * 1e6
echo "settle_us = $&settle_us"
echo "ibp_ua = $&ibp_ua"
echo "ibt_ua = $&ibt_ua"
echo "ibb_ua = $&ibb_ua"
echo "vbg_v = $&vbg_v"
echo "supply_ua = $&supply_ua"
.endc
.end
