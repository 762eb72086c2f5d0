* Kuslo drawn charge pump behind the PFD: net charge against phase error about the zero-charge point
.options method=trap
.param fb_shift=0

* supply and enable
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 50
Vpreset preset_src 0 0
Rpreset preset_src preset 50

* 10 uA bias input through 1 Gohm
iibias vdd ibias_source 10u
ribias ibias_source 0 1e9
vibias_meter ibias_source ibias 0

* ref edges at 2 ns and 10 ns, fb moved by fb_shift (positive is fb late)
Vref ref_src 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
Rref ref_src ref 50
Vfb fb_src 0 pulse(0 {vdd} {2n+fb_shift} 50p 50p 3.95n 8n)
Rfb fb_src fb 50

Xpfd vdd 0 ref fb up up_b dn dn_b up_late dn_late pfd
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
set failed = 0

* The comparison at 10 ns is measured, after the one at 2 ns has set the PFD's state, and the
* charge is the pump's output over the reference period about it (5 ns to 13 ns).

* in phase, then 1.2 ns and 0.6 ns either way, whose differences give each side's current from
* pulses that both switch fully
let start_charges = vector(5)
let index = 0
foreach shift 0 1.2e-9 0.6e-9 -0.6e-9 -1.2e-9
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
    set failed = 1
  end
  let start_charges[index] = $charge
  let index = index + 1
end
let icp_up = (start_charges[1] - start_charges[2])/0.6e-9
let icp_dn = (start_charges[3] - start_charges[4])/0.6e-9
if icp_up lt 10e-6 or icp_dn lt 10e-6
  echo "error: the pump current up or down, $&icp_up A or $&icp_dn A, is too small to scale the slope"
  set failed = 1
  let icp_up = 1
  let icp_dn = 1
end

* Zero-charge point: a Newton step on the side's current, then secant steps where the last two
* points give a plausible slope, three runs in all, each step held within 200 ps. The default
* tolerances (10 fC of charge, 1e-3 relative) scatter the slope by up to 20% between sweep
* points 2 fC apart, so the charge runs tighten both after each reset, which restores them.
let step_limit = 200e-12
let shift_last = 0
let charge_last = start_charges[0]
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
      set failed = 1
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
    set failed = 1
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

if $failed eq 0
  let zero_charge_ps = $zero_charge*1e12
  let icp_up_ua = icp_up*1e6
  let icp_dn_ua = icp_dn*1e6
  let pump_gain_max = vecmax(gains)
  let pump_gain_min = vecmin(gains)
  print zero_charge_ps icp_up_ua icp_dn_ua pump_gain_max
  print pump_gain_min
end
.endc
.end
