* Kuslo drawn charge pump: up and down current match over the vctrl range
.options method=trap

* supply and enable
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 50

* 10 uA bias input through 1 Gohm
iibias vdd ibias_source 10u
ribias ibias_source 0 1e9
vibias_meter ibias_source ibias 0
Xbias vdd 0 en ibias vb_tail vbn bias

* static drives through 50 ohm
Vhi hi_src 0 {vdd}
Rhi hi_src hi 50
Vlo lo_src 0 0
Rlo lo_src lo 50

* vctrl from 0.4 V to vdd - 0.4 V as the sweep goes from 0 to 1
Vsweep sweep 0 0
Espan span 0 sweep 0 {vdd-0.8}
Vfloor vctrl span 0.4
Vup_meter vctrl up_out 0
Vdn_meter vctrl dn_out 0

* one pump sourcing, one sinking
Xup vdd 0 vbn hi lo lo hi lo up_out charge_pump
Xdn vdd 0 vbn lo hi hi lo lo dn_out charge_pump

.control
set num_threads=1
dc vsweep 0 1 0.05
rusage time
let iup = -i(vup_meter)
let idn = i(vdn_meter)
let mismatch = 200*abs(iup-idn)/(iup+idn)
let icp_up_min_ua = vecmin(iup)*1e6
let icp_dn_min_ua = vecmin(idn)*1e6
let mismatch_pct = vecmax(mismatch)
print icp_up_min_ua
print icp_dn_min_ua
* A sweep cut short leaves the figure unprinted, which fails the row.
if length(iup) = 21
  print mismatch_pct
else
  echo the vctrl sweep stopped short of its 21 points
end
.endc
.end
