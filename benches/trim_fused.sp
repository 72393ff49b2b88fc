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

* The code is searched at 25 C as in trim_search (SEARCH high, TP = TN, sign
* bit first, a bit kept while DOUT is high), then held with SEARCH low while
* the offset is found at the corner's own temperature. The temperature is
* changed with the temp option between analyses, which keeps the sample's
* mismatch, and read back from btemp before each part.
* The offset is found by bisection on TP - TN from -6.4 to +6.4 mV, eight
* halvings (0.05 mV), each step two clock cycles with DOUT read 12 ns after
* the second rising edge. A bisection that ends within one step of either end
* has not bracketed the trip point, and then no figure is printed.
* The step is held to 20 ps. The latch splits within about 50 ps of the
* edge, and at 0.1 ns steps its decision followed numerical error, not the
* input, for inputs within a few millivolts of the trip point.

.control
set num_threads=1
save v(dout) v(vdd_source) v(temp_probe)
set failed = 0

* corner temperature and supply
op
let supply = v(vdd_source)
set vdd_level = "$&supply"
let half = supply / 2
set vdd_half = "$&half"
let corner_temp = v(temp_probe)
set corner_temp = "$&corner_temp"
destroy all

* code search at 25 C
option temp=25
op
let search_temp = v(temp_probe)
if abs(search_temp - 25) > 0.01
  set failed = 1
end
destroy all
alter vsearch dc = $vdd_level
alter vtp dc = 0.2
set found = 0
let weight = 32
while weight >= 1
  * trial code in offset binary, then onto the pins in two's complement
  let trial = $found + weight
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
  tran 0.1n 34n 0 20p
  let decision = v(dout)[length(time) - 1]
  if decision > $vdd_half
    let trial = $found + weight
    set found = "$&trial"
  end
  destroy all
  let weight = weight / 2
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

* offset at the corner's temperature
option temp=$corner_temp
op
let measure_temp = v(temp_probe)
if abs(measure_temp - $corner_temp) > 0.01
  set failed = 1
end
set measure_temp = "$&measure_temp"
destroy all
set low = -0.0064
set high = 0.0064
let step = 0
while step < 8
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
let offset_fused = ($low + $high) / 2
if abs(offset_fused) > 0.00635
  set failed = 1
end
let offset_fused = offset_fused * 1000
set offset_fused_mv = "$&offset_fused"

if $failed = 0
  echo "offset_fused_mv = $offset_fused_mv"
  echo "fused_code = $fused_code"
  echo "measure_temp_c = $measure_temp"
else
  echo "trim_fused: a trip point lies outside its window, or a temperature did not take"
end
.endc

.end
