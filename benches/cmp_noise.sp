cmp_noise input-referred noise of the cmp_core preamplifier
* ----------------------------------------------------------------------------
* cmp_noise.sp    preamplifier noise of cmp_core at tt
* ----------------------------------------------------------------------------

* Runs from build/noise, where make noise writes the corner header
.include header.spice
.include ../../spice/cmp_core.spice
.include ../../spice/bias_gen.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* supply
vsupply    vdd_source    0 {vdd}
rsupply    vdd_source    vdd 0.5 noisy=0

* clock held low, so the latch stays in reset
vclk       clk_source    0 0
rclk       clk_source    clk 50 noisy=0

* reference, its other outputs loaded as on chip
xbias      vdd 0 ibp ibt ibb ibo vbg bias_gen
xload_ibb  ibb ibb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_ibo  ibo ibo 0   0   sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Test inputs through 1 kohm. The source resistors are made noiseless, so
* the figure is the comparator's own and not the bench's.
vtp        tp_source     0 dc 0.2 ac 1
rtp        tp_source     tp 1k noisy=0
vtn        tn_source     0 dc 0.2
rtn        tn_source     tn 1k noisy=0

* ladder senses, idle while TEST is high
vsense     sense_source  0 0.2
rv1        sense_source  v1 1k noisy=0
rv2        sense_source  v2 1k noisy=0

* control pins, TEST high, SEARCH low, code 0
vtest      test_source   0 {vdd}
rtest      test_source   test 1k noisy=0
vlow       low_source    0 0
rsearch    low_source    search 1k noisy=0
rtrim0     low_source    trim0 1k noisy=0
rtrim1     low_source    trim1 1k noisy=0
rtrim2     low_source    trim2 1k noisy=0
rtrim3     low_source    trim3 1k noisy=0
rtrim4     low_source    trim4 1k noisy=0
rtrim5     low_source    trim5 1k noisy=0

* loads, as in trim_dac
cdec       dec           0 20f
cdout      dout          0 5p

xdut vdd 0 clk v1 v2 tp tn test search trim0 trim1 trim2 trim3 trim4 trim5
+ ibp ibt dec dout cmp_core

* ----------------------------------------------------------------------------
* Noise
* ----------------------------------------------------------------------------

* The output noise is integrated over the band and referred to TP - TN by
* the static gain, not by ngspice's inoise_total, which divides by |H(f)|
* and grows without bound above the preamplifier's pole.

.control
set num_threads=1
set band_low = 1
set band_high = 1e9

* static gain, as trim_dac takes it
dc vtp 0.195 0.205 0.001
let preamp_out = v(xdut.outp) - v(xdut.outn)
let preamp_gain = (preamp_out[10] - preamp_out[0]) / 0.01
set gain = "$&preamp_gain"
echo "preamp_gain = $gain"
destroy all

noise v(xdut.outp, xdut.outn) vtp dec 20 $band_low $band_high
setplot noise1
let density = onoise_spectrum
let points = length(frequency)

* every density must be finite and positive
let good = mean((density gt 0) * (density lt 1)) * points
let bad = points - good

* trapezoids of the squared density over frequency
let power = 0
let index = 1
while index < points
  let upper = density[index] * density[index]
  let lower = density[index - 1] * density[index - 1]
  let width = real(frequency[index]) - real(frequency[index - 1])
  let power = power + (upper + lower) * width / 2
  let index = index + 1
end
let output_rms = sqrt(power)
let input_rms = output_rms / $gain

* spot densities at 1 MHz and 10 MHz, on the grid of 20 points a decade
let spot_1m = density[120] / $gain
let spot_10m = density[140] / $gain

* -3 dB of the preamplifier, from the ratio of output to input density
let corner = 0
let index = 0
while index < points
  let magnitude = density[index] / inoise_spectrum[index]
  if magnitude < $gain / sqrt(2)
    if corner = 0
      let corner = real(frequency[index])
    end
  end
  let index = index + 1
end

echo "band_hz = $band_low to $band_high"
echo "noise_points = $&points"
echo "noise_bad_points = $&bad"
let output_uv = output_rms * 1e6
let input_uv = input_rms * 1e6
let spot_1m_nv = spot_1m * 1e9
let spot_10m_nv = spot_10m * 1e9
echo "output_noise_uv_rms = $&output_uv"
echo "input_noise_uv_rms = $&input_uv"
echo "input_density_1mhz_nv = $&spot_1m_nv"
echo "input_density_10mhz_nv = $&spot_10m_nv"
echo "preamp_corner_hz = $&corner"
setplot noise2
print onoise_total inoise_total
.endc

.end
