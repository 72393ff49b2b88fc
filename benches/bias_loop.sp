bias_loop bandgap amplifier loop gain by Tian's method

.include ../spice/bias_gen.spice
.include ../spice/ovp.spice

* ----------------------------------------------------------------------------
* Supplies and static pins
* ----------------------------------------------------------------------------

vsupply  vdd_source 0 {vdd}
rsupply  vdd_source vdd 0.5
vclk     clk_source 0 0
rclk     clk_source clk 50
vbias    bias_source 0 9.0
rbias    bias_source bias 10

* ----------------------------------------------------------------------------
* bias_gen, wired as its top level with the loop opened at the amplifier output
* ----------------------------------------------------------------------------

xptat VDD_BG 0 nbias pbias bias_gen_ptat
xamp  VDD_BG 0 vb va nbias amp_out bias_gen_ota
xcore VDD_BG 0 gate vbg va vb pbias bias_gen_core
xflat VDD_BG 0 vbg nbias ibt bias_gen_flat
xibp1 ibp nbias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xibp2 ibp nbias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xibb  ibb nbias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xibo  ibo pbias VDD_BG VDD_BG sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwire_nbias nbias 0 10f
cwire_pbias pbias 0 5f
rsupply_bg vdd VDD_BG 0.01

* Tian probe, voltage source towards the driving side, current injected on the gate side
vprobe gate amp_out dc 0 ac 0
iprobe 0 gate dc 0 ac 0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

xovp vdd 0 clk bias vbg ibo ovp ovp
xload_ibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_ibt ibt ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19 l=4 ad=5.51 as=5.51 pd=38.58 ps=38.58
xload_ibb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_ovp ovp 0 20f
cwire_vbg vbg 0 10f

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
let vbg_op = v(vbg)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g

let ip11 = ac1.i(vprobe)
let ip12 = ac2.i(vprobe)
let vp11 = ac1.v(gate)
let vp12 = ac2.v(gate)
let loop_gain = -1/(1-1/(2*(ip11*vp12-vp11*ip12)+vp11+ip12))
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi * cph(loop_gain)
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_phase find loop_phase at=unity_hz
let phase_margin_deg = 180 + unity_phase
let unity_khz = unity_hz / 1e3
let loop_gain_db = db(loop_mag[0])
let vbg_v = op1.vbg_op

* An operating point outside the started state would give a meaningless margin.
if vbg_v > 1.1
  if vbg_v < 1.35
    echo "phase_margin_deg = $&phase_margin_deg"
    echo "unity_khz = $&unity_khz"
    echo "loop_gain_db = $&loop_gain_db"
    echo "vbg_v = $&vbg_v"
  end
end
.endc
.end
