trim_dac trip point of cmp_core against the trim code
* ----------------------------------------------------------------------------
* trim_dac.sp    trip point of cmp_core against the trim code
* ----------------------------------------------------------------------------

.include ../spice/cmp_core.spice
.include ../spice/bias_gen.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* supply
vsupply    vdd_source    0 {vdd}
rsupply    vdd_source    vdd 0.5

* clock, rising edges at 2 and 22 ns
vclk       clk_source    0 pulse(0 {vdd} 2n 150p 150p 9.85n 20n)
rclk       clk_source    clk 50

* reference, its other outputs loaded as their own blocks' diodes
* IBO is sourced into ovp's NMOS diode (Xbias, 5/4), so the same diode is here
xbias      vdd 0 ibp ibt ibb ibo vbg bias_gen
xload_ibb  ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ibo  ibo ibo 0   0   sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* test inputs, TP is moved by the search
vtp        tp_source     0 0.2
rtp        tp_source     tp 1k
vtn        tn_source     0 0.2
rtn        tn_source     tn 1k

* ladder senses, idle while TEST is high
vsense     sense_source  0 0.2
rv1        sense_source  v1 1k
rv2        sense_source  v2 1k

* control pins, levels set from .control
vtest      test_source   0 {vdd}
rtest      test_source   test 1k
vsearch    search_source 0 0
rsearch    search_source search 1k
vtrim0     trim0_source  0 0
rtrim0     trim0_source  trim0 1k
vtrim1     trim1_source  0 0
rtrim1     trim1_source  trim1 1k
vtrim2     trim2_source  0 0
rtrim2     trim2_source  trim2 1k
vtrim3     trim3_source  0 0
rtrim3     trim3_source  trim3 1k
vtrim4     trim4_source  0 0
rtrim4     trim4_source  trim4 1k
vtrim5     trim5_source  0 0
rtrim5     trim5_source  trim5 1k

* loads, a flop and two gates with their wire on DEC, the pad on DOUT
cdec       dec           0 20f
cdout      dout          0 5p

xdut vdd 0 clk v1 v2 tp tn test search trim0 trim1 trim2 trim3 trim4 trim5
+ ibp ibt dec dout cmp_core

* ----------------------------------------------------------------------------
* Trip point search
* ----------------------------------------------------------------------------

* Each code gets a bisection on TP - TN from -60 to +60 mV, twelve halvings
* (0.03 mV). Every step runs two clock cycles and reads DOUT 12 ns after the
* second rising edge. A search that ends within one step of either end has
* not bracketed its trip point, and then no figure is printed.
* The step is held to 20 ps. The latch splits within about 50 ps of the
* edge, and at 0.1 ns steps its decision followed numerical error, not the
* input, for inputs within a few millivolts of the trip point.

.control
set num_threads=1
save v(dout) v(vdd_source) v(xdut.outp) v(xdut.outn)

op
let supply = v(vdd_source)
set vdd_level = "$&supply"
let half = supply / 2
set vdd_half = "$&half"
destroy all

* preamplifier gain at code 0
* CLK is low at the operating point, so the latch is in reset and the
* preamplifier outputs are static.
dc vtp 0.195 0.205 0.001
let preamp_out = v(xdut.outp) - v(xdut.outn)
let preamp_gain = (preamp_out[10] - preamp_out[0]) / 0.01
echo "preamp_gain = $&preamp_gain"
destroy all

set codes = ( -32 -31 -17 -16 -1 0 1 15 16 30 31 )
set failed = 0
set count = 0

foreach code $codes
  * two's complement bits on the pins
  let unsigned = $code
  if unsigned < 0
    let unsigned = unsigned + 64
  end
  let bit = 0
  while bit < 6
    let level = floor(unsigned / 2) * 2
    let level = (unsigned - level) * $vdd_level
    let unsigned = floor(unsigned / 2)
    set bit_index = "$&bit"
    set pin_level = "$&level"
    alter vtrim$bit_index dc = $pin_level
    let bit = bit + 1
  end

  * bisection
  set low = -0.06
  set high = 0.06
  let step = 0
  while step < 12
    let middle = ($low + $high) / 2
    let tp_level = 0.2 + middle
    set tp_value = "$&tp_level"
    alter vtp dc = $tp_value
    tran 0.1n 34n 0 20p
    let decision = v(dout)[length(time) - 1]
    let middle = ($low + $high) / 2
    if decision > $vdd_half
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let step = step + 1
  end
  let trip = ($low + $high) / 2
  if abs(trip) > 0.0599
    set failed = 1
  end
  let trip = trip * 1000
  set trip_$count = "$&trip"
  echo "code $code trip $&trip mV"
  let count = $count + 1
  set count = "$&count"
end

if $failed = 0
  let trip_low = $trip_0
  let trip_high = $trip_10
  let trip_zero = $trip_5
  let lsb_mv = (trip_high - trip_low) / 63
  let range_pos_mv = trip_high - trip_zero
  let range_neg_mv = trip_low - trip_zero

  * neighbouring pairs (-32,-31) (-17,-16) (-1,0) (0,1) (15,16) (30,31)
  let steps = vector(6)
  let steps[0] = $trip_1 - $trip_0
  let steps[1] = $trip_3 - $trip_2
  let steps[2] = $trip_5 - $trip_4
  let steps[3] = $trip_6 - $trip_5
  let steps[4] = $trip_8 - $trip_7
  let steps[5] = $trip_10 - $trip_9
  let step_max_mv = vecmax(steps)
  let step_min_mv = vecmin(steps)

  echo "lsb_mv = $&lsb_mv"
  echo "range_pos_mv = $&range_pos_mv"
  echo "range_neg_mv = $&range_neg_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "step_min_mv = $&step_min_mv"
else
  echo "trim_dac: a trip point lies outside -60 to +60 mV"
end
.endc

.end
