trim_fused offset of cmp_core with the code found at 25 C
* ----------------------------------------------------------------------------
* trim_fused.sp    fused-code offset of cmp_core over temperature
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

* temperature readback for .control, connected to nothing else
btemp      temp_probe    0 v=temper
rtemp      temp_probe    0 1meg

* ----------------------------------------------------------------------------
* Fused-code procedure
* ----------------------------------------------------------------------------

* The code is searched at 25 C as in trim_search (SEARCH high, TP = TN, the
* code that a sign-first search keeping a bit while DOUT is high would give),
* then held with SEARCH low while the offset is found at the corner's own
* temperature. The temperature is changed with the temp option between
* analyses, which keeps the sample's mismatch, and read back from btemp
* before each part.
* Operating points are taken with CLK low and the latch in reset, so
* outp - outn gives the preamplifier's balance. The latch adds its own share
* to the trip point, -3.7 to +1.4 mV over 20 samples at tt and ss_cold with
* the shielded trim columns and down to -4.9 mV at ff_hot before them, and
* -1.75 mV is taken for it. The code is predicted where the balance at
* TP - TN = +1.75 mV crosses zero between the ends of the code range, and
* walked one code a trial until the trial code decides high and the next one
* low, which is the search's own result for decisions monotonic in the code.
* The offset at the corner is seeded with the balance point there, found by
* a secant over three operating points on TP, less 1.75 mV. It is the full
* bisection on TP - TN from -6.4 to +6.4 mV in eight halvings (0.05 mV), but
* only the trials within 4.5 mV of the seed are simulated and the others are
* decided by their side of the seed. The decisions are not monotonic within
* about 0.15 mV of the trip point, so a narrower bisection could settle on
* another crossing, while this one gives the full search's.
* Every trial runs two clock cycles from its operating point and reads DOUT
* 12 ns after the second rising edge. One cycle moved the trip point by 0.06
* to 0.12 mV. A trial decides at half the supply, because one within 0.1 mV
* of the trip point can leave the latch short of a rail at the read. A
* bisection with no simulated high or no simulated low decision has not
* bracketed its trip point within its window, and then no figure is printed.
* The step is held to 20 ps. The latch splits within about 50 ps of the
* edge, and at 0.1 ns steps its decision followed numerical error, not the
* input, for inputs within a few millivolts of the trip point.

.control
set num_threads=1
save v(dout) v(vdd_source) v(temp_probe) v(xdut.outp) v(xdut.outn)
set failed = 0

* corner temperature and supply
op
let supply = v(vdd_source)
set vdd_level = "$&supply"
let half_supply = supply / 2
set half_supply = "$&half_supply"
let corner_temp = v(temp_probe)
set corner_temp = "$&corner_temp"
destroy all

* ----------------------------------------------------------------------------
* Code search at 25 C
* ----------------------------------------------------------------------------

option temp=25
op
let search_temp = v(temp_probe)
if abs(search_temp - 25) > 0.01
  set failed = 1
end
destroy all

* prediction from the balance at both ends of the code range
alter vsearch dc = $vdd_level
alter vtp dc = 0.20175
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = $vdd_level
op
let balance = v(xdut.outp) - v(xdut.outn)
set balance_bottom = "$&balance"
destroy all
alter vtrim0 dc = $vdd_level
alter vtrim1 dc = $vdd_level
alter vtrim2 dc = $vdd_level
alter vtrim3 dc = $vdd_level
alter vtrim4 dc = $vdd_level
alter vtrim5 dc = 0
op
let balance = v(xdut.outp) - v(xdut.outn)
let crossing = 63 * $balance_bottom / ($balance_bottom - balance)
let predicted = floor(crossing)
if predicted < 0
  let predicted = 0
end
if predicted > 63
  let predicted = 63
end
set found = "$&predicted"
set predicted = "$&predicted"
destroy all
alter vtp dc = 0.2

* walk from the prediction, offset binary
set up_known = 0
if $found = 63
  set up_known = 1
end
set here_known = 0
if $found = 0
  set here_known = 1
end
set walk_trials = 0
let walk = 0
while walk < 66
  let known = $up_known + $here_known
  if known > 1
    break
  end
  if $up_known = 0
    let trial = $found + 1
  else
    let trial = $found
  end
  let unsigned = trial
  let bit = 0
  while bit < 6
    let level = floor(unsigned / 2) * 2
    let level = unsigned - level
    if bit = 5
      let level = 1 - level
    end
    let level = level * $vdd_level
    let unsigned = floor(unsigned / 2)
    set bit_index = "$&bit"
    set pin_level = "$&level"
    alter vtrim$bit_index dc = $pin_level
    let bit = bit + 1
  end
  set trial = "$&trial"
  let walk = walk + 1
  set walk_trials = "$&walk"
  tran 0.1n 34n 0 20p
  let decision = v(dout)[length(time) - 1]
  echo "trial code $trial $&decision"
  set decided = 0
  if decision > $half_supply
    set decided = 1
  else
    if decision < $half_supply
      set decided = -1
    else
      set failed = 1
    end
  end
  destroy all
  if $up_known = 0
    if $decided = 1
      set found = $trial
      set here_known = 1
      if $found = 63
        set up_known = 1
      end
    else
      set up_known = 1
    end
  else
    if $decided = 1
      set here_known = 1
    else
      let lower = $found - 1
      set found = "$&lower"
      if $found = 0
        set here_known = 1
      end
    end
  end
  if $decided = 0
    break
  end
end
let known = $up_known + $here_known
if known < 2
  set failed = 1
end

* found code onto the pins
let unsigned = $found
let bit = 0
while bit < 6
  let level = floor(unsigned / 2) * 2
  let level = unsigned - level
  if bit = 5
    let level = 1 - level
  end
  let level = level * $vdd_level
  let unsigned = floor(unsigned / 2)
  set bit_index = "$&bit"
  set pin_level = "$&level"
  alter vtrim$bit_index dc = $pin_level
  let bit = bit + 1
end
let fused_code = $found - 32
set fused_code = "$&fused_code"
alter vsearch dc = 0

* ----------------------------------------------------------------------------
* Offset at the corner's temperature
* ----------------------------------------------------------------------------

option temp=$corner_temp
op
let measure_temp = v(temp_probe)
if abs(measure_temp - $corner_temp) > 0.01
  set failed = 1
end
set measure_temp = "$&measure_temp"
destroy all

* seed, the balance point at the corner less the latch's usual share
alter vtp dc = 0.2
op
let balance = v(xdut.outp) - v(xdut.outn)
set balance_old = "$&balance"
destroy all
set offset_old = 0
set offset_new = 0.001
let pass = 0
while pass < 2
  let tp_level = 0.2 + $offset_new
  set tp_value = "$&tp_level"
  alter vtp dc = $tp_value
  op
  let balance = v(xdut.outp) - v(xdut.outn)
  let offset_next = $offset_new - balance * ($offset_new - $offset_old) / (balance - $balance_old)
  set offset_old = $offset_new
  set balance_old = "$&balance"
  set offset_new = "$&offset_next"
  destroy all
  let pass = pass + 1
end
let seed_fused = $offset_new - 0.00175
set seed_fused = "$&seed_fused"

* full bisection, trials beyond 4.5 mV of the seed decided from it
let window_low = $seed_fused - 0.0045
set window_low = "$&window_low"
let window_high = $seed_fused + 0.0045
set window_high = "$&window_high"
set low = -0.0064
set high = 0.0064
set highs = 0
set lows = 0
let step = 0
while step < 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  set decided = 0
  if middle > $window_high
    set decided = 1
  end
  if middle < $window_low
    set decided = -1
  end
  if $decided = 0
    let tp_level = 0.2 + $middle
    set tp_value = "$&tp_level"
    alter vtp dc = $tp_value
    tran 0.1n 34n 0 20p
    let decision = v(dout)[length(time) - 1]
    echo "trial fused $middle $&decision"
    if decision > $half_supply
      set decided = 1
      let count = $highs + 1
      set highs = "$&count"
    end
    if decision < $half_supply
      set decided = -1
      let count = $lows + 1
      set lows = "$&count"
    end
    destroy all
  end
  if $decided = 0
    set failed = 1
  end
  if $decided = 1
    set high = $middle
  else
    set low = $middle
  end
  let step = step + 1
end
if $highs = 0
  set failed = 1
end
if $lows = 0
  set failed = 1
end
let offset_fused = ($low + $high) / 2
let offset_fused = offset_fused * 1000
set offset_fused_mv = "$&offset_fused"

* seed and walk, for sizing the window
let seed_fused = $seed_fused * 1000
let predicted_code = $predicted - 32
echo "seed fused_mv $&seed_fused"
echo "walk predicted $&predicted_code trials $walk_trials"

if $failed = 0
  echo "offset_fused_mv = $offset_fused_mv"
  echo "fused_code = $fused_code"
  echo "measure_temp_c = $measure_temp"
else
  echo "trim_fused: a trip point lies outside its window, a decision did not settle, or a temperature did not take"
end
.endc

.end
