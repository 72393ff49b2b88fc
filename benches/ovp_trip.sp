ovp_trip overvoltage stop trip on slow and fast bias ramps
* ----------------------------------------------------------------------------
* ovp_trip.sp    ovp trip on slow and fast bias ramps
* ----------------------------------------------------------------------------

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
* Bias pin sequence
* ----------------------------------------------------------------------------

* Slow ramp at 2 mV per cycle after 1 us at its start. vseek moves the whole
* ramp: .control sets it from operating points so that the ramp starts 150
* to 152 mV below the preamplifier's balance point, and the run spends less
* time climbing from 9.9 V, or past the band where a trip is far above it.
vslow    slow_ramp 0 pwl(0 9.9 1u 9.9 6.5u 10.45)
vseek    seek 0 0

* The sequencer samples OVP at every falling clock edge from 1 us on. Once it
* has seen OVP high, or at 6.5 us without a trip, it starts the drop on the
* next 20 ns boundary but one, so the fast ramp meets the clock in the same
* phase as at a fixed start. The sampling clock copies vclk, to add no
* breakpoint, and is read at 90 % of its rise so the start time does not
* depend on the time step.
vsample  sample_clock 0 pulse({vdd} 0 5n 150p 150p 9.85n 20n)
varm     arm 0 pwl(0 0 1u 0 1.005u {vdd})
vlate    late 0 pwl(0 0 6.5u 0 6.505u {vdd})

* sampling
asense_level [ovp arm late] [ovp_seen arm_seen late_seen] sense_level
asense_clock [sample_clock] [clock_seen] sense_clock
atrip        [ovp_seen arm_seen] trip_seen gate_and
arequest     [trip_seen late_seen started] request gate_or
astart       request clock_seen NULL NULL started NULL start_flop

* Schedule from the start. The first wait runs from the sampling edge, 15.15 ns
* into a cycle, to the 20 ns boundary after next.
adrop_delay  started seq_drop wait_drop
aramp_delay  seq_drop seq_ramp wait_ramp
afall_delay  seq_ramp seq_fall wait_fall
aend_delay   seq_fall seq_end wait_end
aslopes      [seq_drop seq_fall] [drop fall] slope_100n
aramp        [seq_ramp] [ramp] slope_218n
aend         [seq_end] [finished] slope_step

.model sense_level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sense_clock adc_bridge(in_low={0.9*vdd} in_high={0.9*vdd} rise_delay=1p fall_delay=1p)
.model gate_and    d_and(rise_delay=1p fall_delay=1p)
.model gate_or     d_or(rise_delay=1p fall_delay=1p)
.model start_flop  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model wait_drop   d_buffer(rise_delay=24.85n fall_delay=24.85n)
.model wait_ramp   d_buffer(rise_delay=500n fall_delay=500n)
.model wait_fall   d_buffer(rise_delay=400n fall_delay=400n)
.model wait_end    d_buffer(rise_delay=600n fall_delay=600n)
.model slope_100n  dac_bridge(out_low=0 out_high=1 t_rise=100n t_fall=100n)
.model slope_218n  dac_bridge(out_low=0 out_high=1 t_rise=218n t_fall=218n)
.model slope_step  dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

* Slow ramp until the drop, then 0.1 us down to 9.9 V to reset OVP, 0.4 us at
* 9.9 V, 2.75 mV/ns (one full-strength step a cycle) to 10.5 V and a hold.
* The last 0.5 us holds BIAS at 9.0 V, where the preamplifier is fully steered and pre_n idles.
bbias    bias_source 0 v = (1 - v(drop)) * (v(slow_ramp) + v(seek)) + v(drop) * (9.9 + 0.6 * v(ramp) - 1.5 * v(fall))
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

* The stop time is only a bound. A late start at 6.54 us ends near 8.04 us.
.save v(bias) v(ovp) v(vdd) v(xovp.tap) v(vbg) v(xovp.pre_n) v(xovp.pre_p) v(drop) v(finished)
.tran 0.2n 8.1u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit,
* which moves the time steps of the slow ramp and with them trip_v.
set xtrtol=7

* Balance point of the preamplifier, BIAS where pre_n equals pre_p, by a
* secant over operating points with CLK low and the latch in reset. The
* clocked trip lay 13 to 19 mV above it (tt, nominal and two samples), and
* the run checks that OVP is low at 0.99 us. A ramp from 80 mV below put the
* trip one cycle (2 mV) early on both samples, and one from 140 mV below gave
* the trips of the ramp from 9.9 V to the digit.
set shift_old = 0.1
alter vseek dc = 0.1
op
let balance = v(xovp.pre_n) - v(xovp.pre_p)
set balance_old = "$&balance"
destroy all
set shift_new = 0.3
let pass = 0
while pass < 3
  alter vseek dc = $shift_new
  op
  let balance = v(xovp.pre_n) - v(xovp.pre_p)
  let shift_next = $shift_new - balance * ($shift_new - $shift_old) / (balance - $balance_old)
  set shift_old = $shift_new
  set balance_old = "$&balance"
  set shift_new = "$&shift_next"
  destroy all
  let pass = pass + 1
end
let balance_bias = 9.9 + $shift_new
echo "balance_bias_v = $&balance_bias"

* The shift is a whole number of 2 mV steps, so the ramp meets every clock
* edge at the same BIAS as the ramp from 9.9 V.
let ramp_shift = 0.002 * floor(($shift_new - 0.15) / 0.002)
set ramp_shift = "$&ramp_shift"
alter vseek dc = $ramp_shift
destroy all

* The run pauses 1.5 us after the drop starts. ngspice then logs "Too many
* iterations without convergence" for the pause, which is not a failure.
stop when v(finished) > 0.5
run
let ovp_level = v(ovp) / v(vdd)

* Every measure starts below any real value, because a failed meas leaves its vector as it was.
let drop_half = -1
let trip_v = -1
let trip_fast_v = -1
let ovp_before_fast = 1
let pre_n_max = -1
let pre_p_max = -1

* drop start, from the middle of its 100 ns slope
meas tran drop_half when v(drop)=0.5 rise=1
let drop_start = drop_half - 50e-9
let fast_check = drop_start + 490e-9
let fast_start = drop_start + 500e-9

* trips
meas tran ovp_before_slow find ovp_level at=0.99u
meas tran vbg_v find v(vbg) at=0.99u
if drop_half > 0
  meas tran trip_v find v(bias) when ovp_level=0.5 rise=1 from=1u to=$&drop_start
  meas tran ovp_before_fast find ovp_level at=$&fast_check
  meas tran trip_fast_v find v(bias) when ovp_level=0.5 rise=1 from=$&fast_start
end

* latch input swing
meas tran pre_n_max max v(xovp.pre_n)
meas tran pre_p_max max v(xovp.pre_p)

* A slow ramp without a trip prints no trip_v.
if ovp_before_slow < 0.1
  if ovp_before_fast < 0.1
    if trip_v > 0
      echo "trip_v = $&trip_v"
    end
    if trip_fast_v > 0
      echo "trip_fast_v = $&trip_fast_v"
    end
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
