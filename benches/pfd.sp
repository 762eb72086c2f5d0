* Kuslo PFD testbench: reset overlap at the pump switches, charge slope about lock and late-flag windows
.include ../cells/pfd.spice
.include ../cells/bias.spice
.include ../cells/charge_pump.spice
.options method=trap
.param fb_shift=0

* supplies, the PFD on its own source for its power
Vdd vdd 0 {vdd}
Vdd_pfd vdd_pfd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 50
Vpreset preset_src 0 0
Rpreset preset_src preset 50

* 10 uA bias input, 1 Gohm source impedance, metered at the pin
iibias vdd ibias_source 10u
ribias ibias_source 0 1e9
vibias_meter ibias_source ibias 0

* ref edges at 2 ns and 10 ns, fb moved by fb_shift (positive is fb late)
Vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
Rref ref_src ref 50
Vfb fb_src 0 pulse(0 {vdd} {2n+fb_shift} 50p 50p 3.95n 8n)
Rfb fb_src fb 50

Xpfd vdd_pfd 0 ref fb up up_b dn dn_b up_late dn_late pfd
Xbias vdd 0 en ibias vb_tail vbn bias
Xpump vdd 0 vbn up up_b dn dn_b preset vctrl charge_pump

* vctrl held at vdd/2, and its source meters the pump's output (positive into vctrl)
Vhold vctrl 0 {vdd/2}

* control logic flip-flop inputs
XCup_late up_late 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCdn_late dn_late 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* start with both flip-flops and both samplers cleared
.ic v(xpfd.up_arm)=1.7 v(xpfd.up_n)=1.7 v(xpfd.dn_arm)=1.7 v(xpfd.dn_n)=1.7
.ic v(xpfd.up_master)=0 v(xpfd.up_slave)=1.7 v(xpfd.dn_master)=0 v(xpfd.dn_slave)=1.7

.control
set num_threads=1

* The comparison at 10 ns is measured, after the one at 2 ns has set the PFD's state, and the
* charge is the pump's output over the reference period about it (5 ns to 13 ns). A runt at the
* switches leaves the reset pulse unprinted but not the charge slope, so each group of figures
* keeps its own failure flag.
set pulse_failed = 0
set window_failed = 0
set gain_failed = 0

* in phase, fine step for the edges
tran 2p 13n
rusage time
let vdd_v = v(vdd)[0]
let half = vdd_v/2
let low = 0.1*vdd_v
let high = 0.9*vdd_v
set half = "$&half"
set low = "$&low"
set high = "$&high"

* every pin and switch gate must pass 10% and 90% of vdd both ways
foreach node up up_b dn dn_b xpump.sw_up_v xpump.sw_up_d xpump.sw_dn_v xpump.sw_dn_d
  let reach_high = -1
  let reach_low = -1
  meas tran reach_high when v($node)=$high rise=1 td=9n
  meas tran reach_low when v($node)=$low fall=1 td=9n
  if reach_high lt 9n or reach_low lt 9n
    echo "failed measurement: $node does not reach 10% and 90% of vdd in the in-phase comparison"
    set pulse_failed = 1
  end
end

* reset overlap: both vctrl-side switch gates past 90% of their swing
let upv_in = -1
let upv_out = -1
let dnv_in = -1
let dnv_out = -1
meas tran upv_in when v(xpump.sw_up_v)=$low fall=1 td=9n
meas tran upv_out when v(xpump.sw_up_v)=$low rise=1 td=9n
meas tran dnv_in when v(xpump.sw_dn_v)=$high rise=1 td=9n
meas tran dnv_out when v(xpump.sw_dn_v)=$high fall=1 td=9n

* pins at half swing for the skews, and the sampler's clock
let up_on = -1
let up_off = -1
let dn_on = -1
let dn_off = -1
let upb_off = -1
let upb_on = -1
let dnb_off = -1
let dnb_on = -1
let ref_on = -1
let sample_on = -1
meas tran up_on when v(up)=$half rise=1 td=9n
meas tran up_off when v(up)=$half fall=1 td=9n
meas tran dn_on when v(dn)=$half rise=1 td=9n
meas tran dn_off when v(dn)=$half fall=1 td=9n
meas tran upb_off when v(up_b)=$half fall=1 td=9n
meas tran upb_on when v(up_b)=$half rise=1 td=9n
meas tran dnb_off when v(dn_b)=$half fall=1 td=9n
meas tran dnb_on when v(dn_b)=$half rise=1 td=9n
meas tran ref_on when v(ref)=$half rise=1 td=9n
meas tran sample_on when v(xpfd.ref_late)=$half rise=1 td=9n
meas tran up_flag find v(up_late) at=12.9n
meas tran dn_flag find v(dn_late) at=12.9n
meas tran pfd_current avg vdd_pfd#branch from=5n to=13n
meas tran ibias_mean avg vibias_meter#branch from=5n to=13n
let run_charge = 1
meas tran run_charge integ vhold#branch from=5n to=13n
let edges = vector(12)
let edges[0] = up_on
let edges[1] = up_off
let edges[2] = dn_on
let edges[3] = dn_off
let edges[4] = upb_off
let edges[5] = upb_on
let edges[6] = dnb_off
let edges[7] = dnb_on
let edges[8] = upv_in
let edges[9] = upv_out
let edges[10] = dnv_in
let edges[11] = dnv_out
if vecmin(edges) lt 9n
  echo "failed measurement: an edge of the in-phase run is missing"
  set pulse_failed = 1
end
if ref_on lt 9n or sample_on lt 9n
  echo "error: the reference or the sampler's delayed clock has no edge in the in-phase run"
end
if abs(run_charge) gt 1e-9
  echo "error: no charge from the in-phase run"
  set gain_failed = 1
end
if $pulse_failed eq 0
  let reset_pulse_ps = (min(upv_out, dnv_out) - max(upv_in, dnv_in))*1e12
  let up_skew_ps = max(abs(upb_off - up_on), abs(upb_on - up_off))*1e12
  let dn_skew_ps = max(abs(dnb_off - dn_on), abs(dnb_on - dn_off))*1e12
  print reset_pulse_ps up_skew_ps dn_skew_ps
end
let late_flags_in_phase = (up_flag gt $half) + (dn_flag gt $half)
let late_delay_ps = (sample_on - ref_on)*1e12
let pfd_power_uw = -pfd_current*vdd_v*1e6
let ibias_ua = ibias_mean*1e6
print late_delay_ps late_flags_in_phase pfd_power_uw ibias_ua
set charge_in_phase = "$&run_charge"
destroy all

* Phase error at which each flag sets, by bisection between 0 and 1.2 ns. The first trial is
* the top of the range, where the flag must be set. The charges of the first two trials, 1.2 ns
* and 0.6 ns, give the current of their side, from pulses that both switch fully.
foreach sign 1 -1
  set lo = 0
  set hi = 1.2e-9
  set trial = $hi
  let count = 0
  while count lt 11
    let shift = $sign*$trial
    alterparam fb_shift = $&shift
    reset
    tran 10p 13n
    rusage time
    meas tran up_flag find v(up_late) at=12.9n
    meas tran dn_flag find v(dn_late) at=12.9n
    if $sign gt 0
      let own_flag = up_flag
      let other_flag = dn_flag
    else
      let own_flag = dn_flag
      let other_flag = up_flag
    end
    if count eq 0
      if own_flag lt $half
        echo "error: the late flag is not set at a phase error of $&shift s"
        set window_failed = 1
      end
      if other_flag gt $half
        echo "error: the opposite late flag is set at a phase error of $&shift s"
        set window_failed = 1
      end
    else
      if own_flag gt $half
        set hi = $trial
      else
        set lo = $trial
      end
    end
    if count lt 2
      let run_charge = 1
      meas tran run_charge integ vhold#branch from=5n to=13n
      if abs(run_charge) gt 1e-9
        echo "error: no charge from the run at a phase error of $&shift s"
        set gain_failed = 1
      end
      if count eq 0
        set charge_far = "$&run_charge"
      else
        set charge_near = "$&run_charge"
      end
    end
    let next = ($lo + $hi)/2
    set trial = "$&next"
    let count = count + 1
    destroy all
  end
  let current = $sign*($charge_far - $charge_near)/0.6e-9
  if $sign gt 0
    set icp_up = "$&current"
  else
    set icp_dn = "$&current"
  end
  let window = $trial*1e12
  if $sign gt 0
    set window_up = "$&window"
  else
    set window_dn = "$&window"
  end
end
if $window_failed eq 0
  echo "late_window_up_ps = $window_up"
  echo "late_window_dn_ps = $window_dn"
end

* Zero-charge point: a Newton step on the side's current, then secant steps where the last two
* points give a plausible slope, three runs in all, each step held within 200 ps. The default
* tolerances (10 fC of charge, 1e-3 relative) scatter the slope by up to 20% between sweep
* points 2 fC apart, so the charge runs tighten both after each reset, which restores them.
let icp_up = $icp_up
let icp_dn = $icp_dn
if icp_up lt 10e-6 or icp_dn lt 10e-6
  echo "error: the pump current up or down, $icp_up A or $icp_dn A, is too small to scale the slope"
  set gain_failed = 1
  let icp_up = 1
  let icp_dn = 1
end
let step_limit = 200e-12
let shift_last = 0
let charge_last = $charge_in_phase
let shift_prior = 0
let charge_prior = 0
let count = 0
while count lt 4
  if charge_last lt 0
    let current = icp_up
  else
    let current = icp_dn
  end
  let slope = current
  if count gt 0 and abs(shift_last - shift_prior) gt 0.1e-12
    let secant = (charge_last - charge_prior)/(shift_last - shift_prior)
    if secant gt 0.2*current and secant lt 5*current
      let slope = secant
    end
  end
  let step = -charge_last/slope
  if step gt step_limit
    let step = step_limit
  end
  if step lt -step_limit
    let step = -step_limit
  end
  let shift = shift_last + step
  if count lt 3
    set shift = "$&shift"
    alterparam fb_shift = $shift
    reset
    option chgtol=1e-18 reltol=5e-4
    tran 20p 13n
    rusage time
    let run_charge = 1
    meas tran run_charge integ vhold#branch from=5n to=13n
    set charge = "$&run_charge"
    destroy all
    if abs($charge) gt 1e-9
      echo "error: no charge from the run at a phase error of $shift s"
      set gain_failed = 1
    end
    let shift_prior = shift_last
    let charge_prior = charge_last
    let shift_last = $shift
    let charge_last = $charge
  end
  let count = count + 1
end
let zero_charge = shift
set zero_charge = "$&zero_charge"

* Charge slope over 30 ps either side of the zero-charge point in 5 ps steps, each step scaled
* by the current of its side (up for fb late, down for fb early, in proportion where a step
* crosses zero phase error)
let spacing = 5e-12
let charges = vector(13)
let count = 0
while count lt 13
  let shift = $zero_charge + (count - 6)*spacing
  alterparam fb_shift = $&shift
  reset
  option chgtol=1e-18 reltol=5e-4
  tran 20p 13n
  rusage time
  let run_charge = 1
  meas tran run_charge integ vhold#branch from=5n to=13n
  set charge = "$&run_charge"
  destroy all
  if abs($charge) gt 1e-9
    echo "error: no charge from the sweep point at $&shift s"
    set gain_failed = 1
  end
  let charges[count] = $charge
  let count = count + 1
end
let gains = vector(12)
let count = 0
while count lt 12
  let lower = $zero_charge + (count - 6)*spacing
  let late_part = max(lower + spacing - max(lower, 0), 0)
  let current = (icp_up*late_part + icp_dn*(spacing - late_part))/spacing
  let gains[count] = (charges[count + 1] - charges[count])/spacing/current
  let count = count + 1
end
print charges gains

if $gain_failed eq 0
  let zero_charge_ps = $zero_charge*1e12
  let zero_charge_residual_fc = charges[6]*1e15
  let icp_up_ua = icp_up*1e6
  let icp_dn_ua = icp_dn*1e6
  let pump_gain_max = vecmax(gains)
  let pump_gain_min = vecmin(gains)
  print zero_charge_ps zero_charge_residual_fc icp_up_ua icp_dn_ua pump_gain_max
  print pump_gain_min
end
.endc
.end
