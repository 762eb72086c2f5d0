* kuslo_pll top level
.subckt kuslo_pll vdd vss ref_in ibias pll_en preset band0 band1 band2 band3
+ clk_out_p clk_out_n div_clk up_late dn_late vctrl_high vctrl_low half_rst clk_half_p clk_half_n

* references
xbias vdd vss pll_en ibias vb_tail vbn bias

* phase detector, pump and filter
xpfd vdd vss ref_in div_clk up up_b dn dn_b up_late dn_late pfd
xpump vdd vss vbn up up_b dn dn_b preset vctrl charge_pump
xfilter vctrl vc1 vss loop_filter
xpreset vdd vss preset vctrl vc1 preset
xmonitor vdd vss vbn vctrl vctrl_high vctrl_low vctrl_monitor

* oscillator, coils outside the core
xvco vdd vss tank_p tank_n cs tf vctrl vb_tail preset band0 band1 band2 band3 vco_core
xtank tank_p tank_n vdd tank_coil
xtailcoil cs tf filter_coil

* divide by 32
xdiv1 vdd vss vbn tank_p tank_n div2_p div2_n cml_div2
xdiv2 vdd vss vbn div2_p div2_n div4_p div4_n cml_div2
xconvert vdd vss vbn div4_p div4_n div4 cml_to_cmos
xtspc1 vdd vss div4 div8 tspc_div2
xtspc2 vdd vss div8 div16 tspc_div2
xtspc3 vdd vss div16 div_clk tspc_div2

* output to the ADC clock divider
xbuffer vdd vss vbn tank_p tank_n clk_out_p clk_out_n cml_buffer

* half-rate converter clock
* Fed from the output buffer, so the tank carries no extra load and the loop divider stays
* apart from the converter.
xhalf vdd vss vbn half_rst clk_out_p clk_out_n half_p half_n half_rate_div2
xhalfbuffer vdd vss vbn half_p half_n clk_half_p clk_half_n cml_buffer
.ends kuslo_pll
