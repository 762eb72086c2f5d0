* Kuslo drawn cml_div2, highest input frequency that it divides by two

.param fin=2.0e9
.param amp=0.35

* supplies
vdiv vdd 0 {vdd}
vaux vaux 0 {vdd}

* 10 uA bias input, 1 Gohm source impedance
iibias vaux ibias 10u
ribias ibias 0 1e9

* bias cell on the auxiliary supply
venable pll_en 0 {vdd}
xbias vaux 0 pll_en ibias vb_tail vbn bias

* tank drive
* Each side swings 0.35 V about the tank's common mode, 0.70 V differential peak, through the
* cell's own coupling MIMs as in the loop.
vtp tankp0 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
vtn tankn0 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
rtp tankp0 tankp 50
rtn tankn0 tankn 50

* stage under test, loaded by the next one
x1 vdd 0 vbn tankp tankn d2p d2n cml_div2
x2 vdd 0 vbn d2p d2n d4p d4n cml_div2

.options method=trap
.control
set num_threads=1

* frequency grid: 2.0 GHz up in 73 steps of 0.25 GHz, to 20 GHz
* Each step runs 16 settling cycles, then counts rising edges over a window of exactly 32 input
* cycles that starts and ends half a cycle away from the input's crossings. A stage that divides
* gives 32 input edges and 16 output edges. The output edge is taken at +0.1 V differential, so
* a stage that only wobbles about zero does not count. The search stops at the first step that
* fails, and the last step that passed is the figure.
let fstart = 2.0e9
let fstep = 0.25e9
let steps = 73
let settle = 16
let window = 32
let threshold = 0.1
let best = 0
let broken = 0
let k = 0
while k < steps
  let f = fstart + k * fstep
  alterparam fin = $&f
  reset
  let period = 1 / f
  let dt = period / 40
  let tstop = (settle + window + 1) * period
  tran $&dt $&tstop 0 $&dt
  rusage time
  let t0 = (settle + 0.5) * period
  let t1 = (settle + window + 0.5) * period
  let n = length(time)
  let last = n - 1
  let before = n - 2
  let inside = (time[1,$&last] ge t0) * (time[1,$&last] lt t1)
  let vin = v(tankp) - v(tankn)
  let vout = v(d2p) - v(d2n)
  let in_high = vin gt 0
  let out_high = vout gt threshold
  let in_rise = ((in_high[1,$&last] - in_high[0,$&before]) gt 0.5) * inside
  let out_rise = ((out_high[1,$&last] - out_high[0,$&before]) gt 0.5) * inside
  let in_edges = mean(in_rise) * length(in_rise)
  let out_edges = mean(out_rise) * length(out_rise)
  let in_count = floor(in_edges + 0.5)
  let out_count = floor(out_edges + 0.5)
  let f_ghz = f / 1e9
  echo "step $&f_ghz GHz: $&in_count input edges, $&out_count output edges"
  if in_count <> window
    echo "error: $&in_count input edges at $&f_ghz GHz, the drive or the waveform is wrong"
    let broken = 1
    break
  end
  if out_count = window / 2
    let best = f_ghz
  else
    break
  end
  let k = k + 1
end
* a broken drive leaves the figure unprinted, so the row fails
if broken = 0
  let max_input_ghz = best
  print max_input_ghz
end
.endc
.end
