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
* Trip points
* ----------------------------------------------------------------------------

* Static: with CLK low the latch is in reset and the preamplifier is static.
* At every code the input where its outputs cross is found from operating
* points by the secant rule, starting from the last code's crossing, at most
* eight points a code. A crossing left more than 0.01 mV from its last
* estimate fails the bench.
* Clocked: the latch's own trip points at codes -32, 0 and +31 give the rows.
* Each is a bisection on TP - TN over 10 mV either side of the static
* crossing, ten halvings (0.02 mV), each step two clock cycles with DOUT read
* 12 ns after the second rising edge. A bisection that ends within one step
* of either end has not bracketed the trip point, and then no figure is
* printed.
* The step is held to 20 ps. The latch splits within about 50 ps of the
* edge, and at 0.1 ns steps its decision followed numerical error, not the
* input, for inputs within a few millivolts of the trip point.

.control
set num_threads=1
* trtol at 1 with steps of at most 50 ps holds the latch's decision as the
* trim benches do (Design failures, section 3, item 16), and KLU solves it faster
option klu
option trtol=1
save v(dout) v(vdd_source) v(xdut.outp) v(xdut.outn)

op
let supply = v(vdd_source)
set vdd_level = "$&supply"
let half = supply / 2
set vdd_half = "$&half"
destroy all
set failed = 0

* preamplifier gain at code 0
dc vtp 0.195 0.205 0.001
let preamp_out = v(xdut.outp) - v(xdut.outn)
let preamp_gain = (preamp_out[10] - preamp_out[0]) / 0.01
echo "preamp_gain = $&preamp_gain"
destroy all

* static crossing at every code, TP - TN in volts
set step_max = -1000
set step_min = 1000
set previous = -0.038
let code = -32
while code <= 31
  * two's complement bits on the pins
  let unsigned = code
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
  set code_now = "$&code"

  * secant on the preamplifier's differential output
  set x_a = "$previous"
  let start_b = $previous + 0.0012
  set x_b = "$&start_b"
  let tp_level = 0.2 + $x_a
  set tp_value = "$&tp_level"
  alter vtp dc = $tp_value
  op
  let out_a = v(xdut.outp) - v(xdut.outn)
  set f_a = "$&out_a"
  destroy all
  let tp_level = 0.2 + $x_b
  set tp_value = "$&tp_level"
  alter vtp dc = $tp_value
  op
  let out_b = v(xdut.outp) - v(xdut.outn)
  set f_b = "$&out_b"
  destroy all
  let point = 2
  let moved = 1
  while point < 8
    if abs(moved) < 2e-6
      break
    end
    let x_c = $x_b - $f_b * ($x_b - $x_a) / ($f_b - $f_a)
    let moved = x_c - $x_b
    set x_a = "$x_b"
    set f_a = "$f_b"
    set x_b = "$&x_c"
    let tp_level = 0.2 + $x_b
    set tp_value = "$&tp_level"
    alter vtp dc = $tp_value
    op
    let out_b = v(xdut.outp) - v(xdut.outn)
    set f_b = "$&out_b"
    destroy all
    let point = point + 1
  end
  let last_move = $x_b - $x_a
  if abs(last_move) > 1e-5
    set failed = 1
    echo "trim_dac: static crossing at code $code_now did not settle"
  end

  let crossing_mv = $x_b * 1000
  set static_mv = "$&crossing_mv"
  if $code_now > -32
    let step = $static_mv - $previous_mv
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set previous_mv = "$static_mv"
  set previous = "$x_b"
  if $code_now = -32
    set static_low = "$static_mv"
  end
  if $code_now = 0
    set static_zero = "$static_mv"
  end
  if $code_now = 31
    set static_high = "$static_mv"
  end
  echo "code $code_now static $static_mv mV"
  let code = $code_now + 1
end

* clocked trip points at -32, 0 and +31
set count = 0
foreach code -32 0 31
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
  if $code = -32
    set centre = "$static_low"
  end
  if $code = 0
    set centre = "$static_zero"
  end
  if $code = 31
    set centre = "$static_high"
  end
  let window_low = $centre / 1000 - 0.01
  let window_high = $centre / 1000 + 0.01
  set low = "$&window_low"
  set high = "$&window_high"
  let step = 0
  while step < 10
    let middle = ($low + $high) / 2
    let tp_level = 0.2 + middle
    set tp_value = "$&tp_level"
    alter vtp dc = $tp_value
    tran 0.1n 34n 0 50p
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
  if abs(trip - $centre / 1000) > 0.00998
    set failed = 1
  end
  let trip = trip * 1000
  set trip_$count = "$&trip"
  echo "code $code trip $&trip mV, static $centre mV"
  let count = $count + 1
  set count = "$&count"
end

if $failed = 0
  let lsb_mv = ($trip_2 - $trip_0) / 63
  let range_pos_mv = $trip_2 - $trip_1
  let range_neg_mv = $trip_0 - $trip_1
  echo "lsb_mv = $&lsb_mv"
  echo "range_pos_mv = $&range_pos_mv"
  echo "range_neg_mv = $&range_neg_mv"
  echo "step_max_mv = $step_max"
  echo "step_min_mv = $step_min"
else
  echo "trim_dac: a trip point lies outside its window"
end
.endc

.end
