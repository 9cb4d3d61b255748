Codelock behavioural DCO and divider against the transistor cells
* Run by tests/behav/run_check.sh, which links the corner's files into the run folder.
.include header.spice
.include cells.spice
.include kit.spice
.include params.spice
.include codelock_dco_behav.spice
.include codelock_div_behav.spice

vsupply vdd 0 {vdd}

* enable and the operating band through kit buffers
ven en_in 0 pwl(0 0 0.1n 0 0.15n {vdd})
xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vband0 band_in0 0 {vdd * (floor(dco_oper_band / 1) - 2 * floor(dco_oper_band / 2))}
xband_buf0 band_in0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
vband1 band_in1 0 {vdd * (floor(dco_oper_band / 2) - 2 * floor(dco_oper_band / 4))}
xband_buf1 band_in1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
vband2 band_in2 0 {vdd * (floor(dco_oper_band / 4) - 2 * floor(dco_oper_band / 8))}
xband_buf2 band_in2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vband3 band_in3 0 {vdd * (floor(dco_oper_band / 8) - 2 * floor(dco_oper_band / 16))}
xband_buf3 band_in3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
vband4 band_in4 0 {vdd * (floor(dco_oper_band / 16) - 2 * floor(dco_oper_band / 32))}
xband_buf4 band_in4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
vband5 band_in5 0 {vdd * (floor(dco_oper_band / 32) - 2 * floor(dco_oper_band / 64))}
xband_buf5 band_in5 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_2
vband6 band_in6 0 {vdd * (floor(dco_oper_band / 64) - 2 * floor(dco_oper_band / 128))}
xband_buf6 band_in6 0 0 vdd vdd band6 sky130_fd_sc_hd__buf_2

* wells between the table points (DAC codes 32, 160 and 224), each through 1 kOhm
vwell_a well_src_a 0 {vdd * (1 - 0.015 - 0.165 * 32 / 255)}
rwell_ta well_src_a vwell_ta 1k
rwell_sa well_src_a vwell_sa 1k
vwell_b well_src_b 0 {vdd * (1 - 0.015 - 0.165 * 160 / 255)}
rwell_tb well_src_b vwell_tb 1k
rwell_sb well_src_b vwell_sb 1k
vwell_c well_src_c 0 {vdd * (1 - 0.015 - 0.165 * 224 / 255)}
rwell_tc well_src_c vwell_tc 1k
rwell_sc well_src_c vwell_sc 1k

* transistor ring and stand-in at each well, every phase loaded by a kit inverter and 20 fF
xt_a vdd 0 vwell_ta en band0 band1 band2 band3 band4 band5 band6
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 codelock_dco
xs_a vdd 0 vwell_sa en band0 band1 band2 band3 band4 band5 band6
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 codelock_dco_behav oper_band={dco_oper_band} band_ratio={dco_band_ratio}
+ x1={dco_x1} x2={dco_x2} x3={dco_x3} x4={dco_x4} x5={dco_x5}
+ f1={dco_f1} f2={dco_f2} f3={dco_f3} f4={dco_f4} f5={dco_f5}
+ steep_rise={dco_steep_rise} steep_fall={dco_steep_fall} rout={dco_rout} cwell={dco_cwell} idd={dco_idd}
+ well_area={dco_well_area} well_perim={dco_well_perim}
xload_ta0 ta0 0 0 vdd vdd next_ta0 sky130_fd_sc_hd__inv_2
cload_ta0 ta0 0 20f
xload_sa0 sa0 0 0 vdd vdd next_sa0 sky130_fd_sc_hd__inv_2
cload_sa0 sa0 0 20f
xload_ta1 ta1 0 0 vdd vdd next_ta1 sky130_fd_sc_hd__inv_2
cload_ta1 ta1 0 20f
xload_sa1 sa1 0 0 vdd vdd next_sa1 sky130_fd_sc_hd__inv_2
cload_sa1 sa1 0 20f
xload_ta2 ta2 0 0 vdd vdd next_ta2 sky130_fd_sc_hd__inv_2
cload_ta2 ta2 0 20f
xload_sa2 sa2 0 0 vdd vdd next_sa2 sky130_fd_sc_hd__inv_2
cload_sa2 sa2 0 20f
xload_ta3 ta3 0 0 vdd vdd next_ta3 sky130_fd_sc_hd__inv_2
cload_ta3 ta3 0 20f
xload_sa3 sa3 0 0 vdd vdd next_sa3 sky130_fd_sc_hd__inv_2
cload_sa3 sa3 0 20f
xload_ta4 ta4 0 0 vdd vdd next_ta4 sky130_fd_sc_hd__inv_2
cload_ta4 ta4 0 20f
xload_sa4 sa4 0 0 vdd vdd next_sa4 sky130_fd_sc_hd__inv_2
cload_sa4 sa4 0 20f
xload_ta5 ta5 0 0 vdd vdd next_ta5 sky130_fd_sc_hd__inv_2
cload_ta5 ta5 0 20f
xload_sa5 sa5 0 0 vdd vdd next_sa5 sky130_fd_sc_hd__inv_2
cload_sa5 sa5 0 20f
xload_ta6 ta6 0 0 vdd vdd next_ta6 sky130_fd_sc_hd__inv_2
cload_ta6 ta6 0 20f
xload_sa6 sa6 0 0 vdd vdd next_sa6 sky130_fd_sc_hd__inv_2
cload_sa6 sa6 0 20f
xload_ta7 ta7 0 0 vdd vdd next_ta7 sky130_fd_sc_hd__inv_2
cload_ta7 ta7 0 20f
xload_sa7 sa7 0 0 vdd vdd next_sa7 sky130_fd_sc_hd__inv_2
cload_sa7 sa7 0 20f
xt_b vdd 0 vwell_tb en band0 band1 band2 band3 band4 band5 band6
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 codelock_dco
xs_b vdd 0 vwell_sb en band0 band1 band2 band3 band4 band5 band6
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 codelock_dco_behav oper_band={dco_oper_band} band_ratio={dco_band_ratio}
+ x1={dco_x1} x2={dco_x2} x3={dco_x3} x4={dco_x4} x5={dco_x5}
+ f1={dco_f1} f2={dco_f2} f3={dco_f3} f4={dco_f4} f5={dco_f5}
+ steep_rise={dco_steep_rise} steep_fall={dco_steep_fall} rout={dco_rout} cwell={dco_cwell} idd={dco_idd}
+ well_area={dco_well_area} well_perim={dco_well_perim}
xload_tb0 tb0 0 0 vdd vdd next_tb0 sky130_fd_sc_hd__inv_2
cload_tb0 tb0 0 20f
xload_sb0 sb0 0 0 vdd vdd next_sb0 sky130_fd_sc_hd__inv_2
cload_sb0 sb0 0 20f
xload_tb1 tb1 0 0 vdd vdd next_tb1 sky130_fd_sc_hd__inv_2
cload_tb1 tb1 0 20f
xload_sb1 sb1 0 0 vdd vdd next_sb1 sky130_fd_sc_hd__inv_2
cload_sb1 sb1 0 20f
xload_tb2 tb2 0 0 vdd vdd next_tb2 sky130_fd_sc_hd__inv_2
cload_tb2 tb2 0 20f
xload_sb2 sb2 0 0 vdd vdd next_sb2 sky130_fd_sc_hd__inv_2
cload_sb2 sb2 0 20f
xload_tb3 tb3 0 0 vdd vdd next_tb3 sky130_fd_sc_hd__inv_2
cload_tb3 tb3 0 20f
xload_sb3 sb3 0 0 vdd vdd next_sb3 sky130_fd_sc_hd__inv_2
cload_sb3 sb3 0 20f
xload_tb4 tb4 0 0 vdd vdd next_tb4 sky130_fd_sc_hd__inv_2
cload_tb4 tb4 0 20f
xload_sb4 sb4 0 0 vdd vdd next_sb4 sky130_fd_sc_hd__inv_2
cload_sb4 sb4 0 20f
xload_tb5 tb5 0 0 vdd vdd next_tb5 sky130_fd_sc_hd__inv_2
cload_tb5 tb5 0 20f
xload_sb5 sb5 0 0 vdd vdd next_sb5 sky130_fd_sc_hd__inv_2
cload_sb5 sb5 0 20f
xload_tb6 tb6 0 0 vdd vdd next_tb6 sky130_fd_sc_hd__inv_2
cload_tb6 tb6 0 20f
xload_sb6 sb6 0 0 vdd vdd next_sb6 sky130_fd_sc_hd__inv_2
cload_sb6 sb6 0 20f
xload_tb7 tb7 0 0 vdd vdd next_tb7 sky130_fd_sc_hd__inv_2
cload_tb7 tb7 0 20f
xload_sb7 sb7 0 0 vdd vdd next_sb7 sky130_fd_sc_hd__inv_2
cload_sb7 sb7 0 20f
xt_c vdd 0 vwell_tc en band0 band1 band2 band3 band4 band5 band6
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 codelock_dco
xs_c vdd 0 vwell_sc en band0 band1 band2 band3 band4 band5 band6
+ sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 codelock_dco_behav oper_band={dco_oper_band} band_ratio={dco_band_ratio}
+ x1={dco_x1} x2={dco_x2} x3={dco_x3} x4={dco_x4} x5={dco_x5}
+ f1={dco_f1} f2={dco_f2} f3={dco_f3} f4={dco_f4} f5={dco_f5}
+ steep_rise={dco_steep_rise} steep_fall={dco_steep_fall} rout={dco_rout} cwell={dco_cwell} idd={dco_idd}
+ well_area={dco_well_area} well_perim={dco_well_perim}
xload_tc0 tc0 0 0 vdd vdd next_tc0 sky130_fd_sc_hd__inv_2
cload_tc0 tc0 0 20f
xload_sc0 sc0 0 0 vdd vdd next_sc0 sky130_fd_sc_hd__inv_2
cload_sc0 sc0 0 20f
xload_tc1 tc1 0 0 vdd vdd next_tc1 sky130_fd_sc_hd__inv_2
cload_tc1 tc1 0 20f
xload_sc1 sc1 0 0 vdd vdd next_sc1 sky130_fd_sc_hd__inv_2
cload_sc1 sc1 0 20f
xload_tc2 tc2 0 0 vdd vdd next_tc2 sky130_fd_sc_hd__inv_2
cload_tc2 tc2 0 20f
xload_sc2 sc2 0 0 vdd vdd next_sc2 sky130_fd_sc_hd__inv_2
cload_sc2 sc2 0 20f
xload_tc3 tc3 0 0 vdd vdd next_tc3 sky130_fd_sc_hd__inv_2
cload_tc3 tc3 0 20f
xload_sc3 sc3 0 0 vdd vdd next_sc3 sky130_fd_sc_hd__inv_2
cload_sc3 sc3 0 20f
xload_tc4 tc4 0 0 vdd vdd next_tc4 sky130_fd_sc_hd__inv_2
cload_tc4 tc4 0 20f
xload_sc4 sc4 0 0 vdd vdd next_sc4 sky130_fd_sc_hd__inv_2
cload_sc4 sc4 0 20f
xload_tc5 tc5 0 0 vdd vdd next_tc5 sky130_fd_sc_hd__inv_2
cload_tc5 tc5 0 20f
xload_sc5 sc5 0 0 vdd vdd next_sc5 sky130_fd_sc_hd__inv_2
cload_sc5 sc5 0 20f
xload_tc6 tc6 0 0 vdd vdd next_tc6 sky130_fd_sc_hd__inv_2
cload_tc6 tc6 0 20f
xload_sc6 sc6 0 0 vdd vdd next_sc6 sky130_fd_sc_hd__inv_2
cload_sc6 sc6 0 20f
xload_tc7 tc7 0 0 vdd vdd next_tc7 sky130_fd_sc_hd__inv_2
cload_tc7 tc7 0 20f
xload_sc7 sc7 0 0 vdd vdd next_sc7 sky130_fd_sc_hd__inv_2
cload_sc7 sc7 0 20f

* dividers: 640 MHz complementary clocks through kit clock buffers, one pair per divider
* The stand-ins take them on p0 and p4, their other phase pins grounded.
vclk src0 0 pulse(0 {vdd} 0.78125n 60p 60p 0.72125n 1.5625n)
vclkb src4 0 pulse({vdd} 0 0.78125n 60p 60p 0.72125n 1.5625n)
vhigh high 0 {vdd}
vlow low 0 0
xclk_t16 src0 0 0 vdd vdd clk_t16 sky130_fd_sc_hd__clkbuf_4
xclkb_t16 src4 0 0 vdd vdd clkb_t16 sky130_fd_sc_hd__clkbuf_4
cw_t16 clk_t16 0 10f
cwb_t16 clkb_t16 0 10f
xratio_t16_0 low 0 0 vdd vdd ratio_t16_0 sky130_fd_sc_hd__buf_2
xratio_t16_1 low 0 0 vdd vdd ratio_t16_1 sky130_fd_sc_hd__buf_2
xratio_t16_2 low 0 0 vdd vdd ratio_t16_2 sky130_fd_sc_hd__buf_2
xratio_t16_3 low 0 0 vdd vdd ratio_t16_3 sky130_fd_sc_hd__buf_2
xratio_t16_4 high 0 0 vdd vdd ratio_t16_4 sky130_fd_sc_hd__buf_2
xdiv_t16 vdd 0 clk_t16 clkb_t16 ratio_t16_0 ratio_t16_1 ratio_t16_2 ratio_t16_3 ratio_t16_4 div_t16 div4_t16 codelock_div
cdiv_t16 div_t16 0 25f
cdiv4_t16 div4_t16 0 25f
xclk_s14 src0 0 0 vdd vdd clk_s14 sky130_fd_sc_hd__clkbuf_4
xclkb_s14 src4 0 0 vdd vdd clkb_s14 sky130_fd_sc_hd__clkbuf_4
cw_s14 clk_s14 0 10f
cwb_s14 clkb_s14 0 10f
xratio_s14_0 low 0 0 vdd vdd ratio_s14_0 sky130_fd_sc_hd__buf_2
xratio_s14_1 high 0 0 vdd vdd ratio_s14_1 sky130_fd_sc_hd__buf_2
xratio_s14_2 high 0 0 vdd vdd ratio_s14_2 sky130_fd_sc_hd__buf_2
xratio_s14_3 high 0 0 vdd vdd ratio_s14_3 sky130_fd_sc_hd__buf_2
xratio_s14_4 low 0 0 vdd vdd ratio_s14_4 sky130_fd_sc_hd__buf_2
xdiv_s14 vdd 0 clk_s14 0 0 0 clkb_s14 0 0 0 ratio_s14_0 ratio_s14_1 ratio_s14_2 ratio_s14_3 ratio_s14_4 div_s14 div4_s14 codelock_div_behav
+ vth={div_vth} delay_rise={div_delay_rise} delay_fall={div_delay_fall}
+ delay4_rise={div_delay4_rise} delay4_fall={div_delay4_fall} trise={div_trise} tfall={div_tfall}
+ c0={div_c0} c4={div_c4}
cdiv_s14 div_s14 0 25f
cdiv4_s14 div4_s14 0 25f
xclk_s16 src0 0 0 vdd vdd clk_s16 sky130_fd_sc_hd__clkbuf_4
xclkb_s16 src4 0 0 vdd vdd clkb_s16 sky130_fd_sc_hd__clkbuf_4
cw_s16 clk_s16 0 10f
cwb_s16 clkb_s16 0 10f
xratio_s16_0 low 0 0 vdd vdd ratio_s16_0 sky130_fd_sc_hd__buf_2
xratio_s16_1 low 0 0 vdd vdd ratio_s16_1 sky130_fd_sc_hd__buf_2
xratio_s16_2 low 0 0 vdd vdd ratio_s16_2 sky130_fd_sc_hd__buf_2
xratio_s16_3 low 0 0 vdd vdd ratio_s16_3 sky130_fd_sc_hd__buf_2
xratio_s16_4 high 0 0 vdd vdd ratio_s16_4 sky130_fd_sc_hd__buf_2
xdiv_s16 vdd 0 clk_s16 0 0 0 clkb_s16 0 0 0 ratio_s16_0 ratio_s16_1 ratio_s16_2 ratio_s16_3 ratio_s16_4 div_s16 div4_s16 codelock_div_behav
+ vth={div_vth} delay_rise={div_delay_rise} delay_fall={div_delay_fall}
+ delay4_rise={div_delay4_rise} delay4_fall={div_delay4_fall} trise={div_trise} tfall={div_tfall}
+ c0={div_c0} c4={div_c4}
cdiv_s16 div_s16 0 25f
cdiv4_s16 div4_s16 0 25f
xclk_s18 src0 0 0 vdd vdd clk_s18 sky130_fd_sc_hd__clkbuf_4
xclkb_s18 src4 0 0 vdd vdd clkb_s18 sky130_fd_sc_hd__clkbuf_4
cw_s18 clk_s18 0 10f
cwb_s18 clkb_s18 0 10f
xratio_s18_0 low 0 0 vdd vdd ratio_s18_0 sky130_fd_sc_hd__buf_2
xratio_s18_1 high 0 0 vdd vdd ratio_s18_1 sky130_fd_sc_hd__buf_2
xratio_s18_2 low 0 0 vdd vdd ratio_s18_2 sky130_fd_sc_hd__buf_2
xratio_s18_3 low 0 0 vdd vdd ratio_s18_3 sky130_fd_sc_hd__buf_2
xratio_s18_4 high 0 0 vdd vdd ratio_s18_4 sky130_fd_sc_hd__buf_2
xdiv_s18 vdd 0 clk_s18 0 0 0 clkb_s18 0 0 0 ratio_s18_0 ratio_s18_1 ratio_s18_2 ratio_s18_3 ratio_s18_4 div_s18 div4_s18 codelock_div_behav
+ vth={div_vth} delay_rise={div_delay_rise} delay_fall={div_delay_fall}
+ delay4_rise={div_delay4_rise} delay4_fall={div_delay4_fall} trise={div_trise} tfall={div_tfall}
+ c0={div_c0} c4={div_c4}
cdiv_s18 div_s18 0 25f
cdiv4_s18 div4_s18 0 25f
* legal counter state for the transistor divider, every q low
.ic v(xdiv_t16.n1)={vdd}
.ic v(xdiv_t16.n2)={0}
.ic v(xdiv_t16.n3)={vdd}
.ic v(xdiv_t16.n4)={0}
.ic v(xdiv_t16.n5)={vdd}
.ic v(xdiv_t16.n6)={0}
.ic v(xdiv_t16.n7)={vdd}
.ic v(xdiv_t16.n8)={0}
.ic v(xdiv_t16.n9)={vdd}

.control
set num_threads=1
option method=trap
save all
tran 2p 70n 0 10p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = 9 * low
let misses = 0

* DCO frequency over eight cycles after two settling cycles
let t1 = -1
let t2 = -1
meas tran t1 when v(ta0)=$&half rise=3
meas tran t2 when v(ta0)=$&half rise=11
let f_ta = -1
if t1 gt 0 & t2 gt t1
  let f_ta = 8 / (t2 - t1) / 1e6
end
let t1 = -1
let t2 = -1
meas tran t1 when v(sa0)=$&half rise=3
meas tran t2 when v(sa0)=$&half rise=11
let f_sa = -1
if t1 gt 0 & t2 gt t1
  let f_sa = 8 / (t2 - t1) / 1e6
end
let error_a = 100 * (f_sa / f_ta - 1)
echo "dco code 32: transistor $&f_ta MHz, stand-in $&f_sa MHz, error $&error_a %"
if f_ta le 0 | f_sa le 0 | abs(error_a) ge 0.5
  let misses = misses + 1
end
let t1 = -1
let t2 = -1
meas tran t1 when v(tb0)=$&half rise=3
meas tran t2 when v(tb0)=$&half rise=11
let f_tb = -1
if t1 gt 0 & t2 gt t1
  let f_tb = 8 / (t2 - t1) / 1e6
end
let t1 = -1
let t2 = -1
meas tran t1 when v(sb0)=$&half rise=3
meas tran t2 when v(sb0)=$&half rise=11
let f_sb = -1
if t1 gt 0 & t2 gt t1
  let f_sb = 8 / (t2 - t1) / 1e6
end
let error_b = 100 * (f_sb / f_tb - 1)
echo "dco code 160: transistor $&f_tb MHz, stand-in $&f_sb MHz, error $&error_b %"
if f_tb le 0 | f_sb le 0 | abs(error_b) ge 0.5
  let misses = misses + 1
end
let t1 = -1
let t2 = -1
meas tran t1 when v(tc0)=$&half rise=3
meas tran t2 when v(tc0)=$&half rise=11
let f_tc = -1
if t1 gt 0 & t2 gt t1
  let f_tc = 8 / (t2 - t1) / 1e6
end
let t1 = -1
let t2 = -1
meas tran t1 when v(sc0)=$&half rise=3
meas tran t2 when v(sc0)=$&half rise=11
let f_sc = -1
if t1 gt 0 & t2 gt t1
  let f_sc = 8 / (t2 - t1) / 1e6
end
let error_c = 100 * (f_sc / f_tc - 1)
echo "dco code 224: transistor $&f_tc MHz, stand-in $&f_sc MHz, error $&error_c %"
if f_tc le 0 | f_sc le 0 | abs(error_c) ge 0.5
  let misses = misses + 1
end

* phase order and spacing at code 160, rising lags behind p0 in periods
* Only the stand-in is held to k/8 and to an exact complement, because the ring's own
* crossings differ by its unequal rise and fall times; its figures are printed beside it.
let t0 = -1
meas tran t0 when v(tb0)=$&half rise=4
let worst = 0
let tk = -1
meas tran tk when v(tb1)=$&half rise=1 td=$&t0
let lag1 = (tk - t0) * f_tb * 1e6
if tk le 0 | abs(lag1 - 1/8) gt abs(worst)
  let worst = lag1 - 1/8
end
let tk = -1
meas tran tk when v(tb2)=$&half rise=1 td=$&t0
let lag2 = (tk - t0) * f_tb * 1e6
if tk le 0 | abs(lag2 - 2/8) gt abs(worst)
  let worst = lag2 - 2/8
end
let tk = -1
meas tran tk when v(tb3)=$&half rise=1 td=$&t0
let lag3 = (tk - t0) * f_tb * 1e6
if tk le 0 | abs(lag3 - 3/8) gt abs(worst)
  let worst = lag3 - 3/8
end
let tk = -1
meas tran tk when v(tb4)=$&half rise=1 td=$&t0
let lag4 = (tk - t0) * f_tb * 1e6
if tk le 0 | abs(lag4 - 4/8) gt abs(worst)
  let worst = lag4 - 4/8
end
let tk = -1
meas tran tk when v(tb5)=$&half rise=1 td=$&t0
let lag5 = (tk - t0) * f_tb * 1e6
if tk le 0 | abs(lag5 - 5/8) gt abs(worst)
  let worst = lag5 - 5/8
end
let tk = -1
meas tran tk when v(tb6)=$&half rise=1 td=$&t0
let lag6 = (tk - t0) * f_tb * 1e6
if tk le 0 | abs(lag6 - 6/8) gt abs(worst)
  let worst = lag6 - 6/8
end
let tk = -1
meas tran tk when v(tb7)=$&half rise=1 td=$&t0
let lag7 = (tk - t0) * f_tb * 1e6
if tk le 0 | abs(lag7 - 7/8) gt abs(worst)
  let worst = lag7 - 7/8
end
echo "dco transistor lags: $&lag1 $&lag2 $&lag3 $&lag4 $&lag5 $&lag6 $&lag7 (worst off k/8: $&worst)"
let pl = -1
let t_before = t0 - 0.25 / (f_tb * 1e6)
meas tran pl when v(tb4)=$&half fall=1 td=$&t_before
let p4_lag = (pl - t0) * f_tb * 1e6
echo "dco transistor p4 falls $&p4_lag periods after p0 rises"
let rise_time = -1
let fall_time = -1
meas tran rise_time trig v(tb0) val=$&low rise=3 targ v(tb0) val=$&high rise=3
meas tran fall_time trig v(tb0) val=$&high fall=3 targ v(tb0) val=$&low fall=3
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
echo "dco transistor p0 edges: rise $&rise_ps ps, fall $&fall_ps ps"
let t0 = -1
meas tran t0 when v(sb0)=$&half rise=4
let worst = 0
let tk = -1
meas tran tk when v(sb1)=$&half rise=1 td=$&t0
let lag1 = (tk - t0) * f_sb * 1e6
if tk le 0 | abs(lag1 - 1/8) gt abs(worst)
  let worst = lag1 - 1/8
end
let tk = -1
meas tran tk when v(sb2)=$&half rise=1 td=$&t0
let lag2 = (tk - t0) * f_sb * 1e6
if tk le 0 | abs(lag2 - 2/8) gt abs(worst)
  let worst = lag2 - 2/8
end
let tk = -1
meas tran tk when v(sb3)=$&half rise=1 td=$&t0
let lag3 = (tk - t0) * f_sb * 1e6
if tk le 0 | abs(lag3 - 3/8) gt abs(worst)
  let worst = lag3 - 3/8
end
let tk = -1
meas tran tk when v(sb4)=$&half rise=1 td=$&t0
let lag4 = (tk - t0) * f_sb * 1e6
if tk le 0 | abs(lag4 - 4/8) gt abs(worst)
  let worst = lag4 - 4/8
end
let tk = -1
meas tran tk when v(sb5)=$&half rise=1 td=$&t0
let lag5 = (tk - t0) * f_sb * 1e6
if tk le 0 | abs(lag5 - 5/8) gt abs(worst)
  let worst = lag5 - 5/8
end
let tk = -1
meas tran tk when v(sb6)=$&half rise=1 td=$&t0
let lag6 = (tk - t0) * f_sb * 1e6
if tk le 0 | abs(lag6 - 6/8) gt abs(worst)
  let worst = lag6 - 6/8
end
let tk = -1
meas tran tk when v(sb7)=$&half rise=1 td=$&t0
let lag7 = (tk - t0) * f_sb * 1e6
if tk le 0 | abs(lag7 - 7/8) gt abs(worst)
  let worst = lag7 - 7/8
end
echo "dco stand-in lags: $&lag1 $&lag2 $&lag3 $&lag4 $&lag5 $&lag6 $&lag7 (worst off k/8: $&worst)"
let pl = -1
let t_before = t0 - 0.25 / (f_sb * 1e6)
meas tran pl when v(sb4)=$&half fall=1 td=$&t_before
let p4_lag = (pl - t0) * f_sb * 1e6
echo "dco stand-in p4 falls $&p4_lag periods after p0 rises"
if abs(worst) gt 0.01 | abs(p4_lag) gt 0.02
  let misses = misses + 1
end
let rise_time = -1
let fall_time = -1
meas tran rise_time trig v(sb0) val=$&low rise=3 targ v(sb0) val=$&high rise=3
meas tran fall_time trig v(sb0) val=$&high fall=3 targ v(sb0) val=$&low fall=3
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
echo "dco stand-in p0 edges: rise $&rise_ps ps, fall $&fall_ps ps"

* divider counts and clock-to-output delays
let per = 1.5625e-9
let settle = 5 * per
let e1 = -1
let e2 = -1
let f1 = -1
let g1 = -1
let c1 = -1
let c4 = -1
meas tran e1 when v(div_t16)=$&half rise=1 td=$&settle
meas tran e2 when v(div_t16)=$&half rise=2 td=$&settle
meas tran f1 when v(div_t16)=$&half fall=1 td=$&e1
meas tran g1 when v(div4_t16)=$&half rise=1 td=$&e1
meas tran c1 when v(clk_t16)=$&half rise=1 td=$&settle
meas tran c4 when v(clkb_t16)=$&half rise=1 td=$&settle
let count = (e2 - e1) / per
let high_clocks = (f1 - e1) / per
let tcq_ps = 1e12 * ((e1 - c1) - per * floor((e1 - c1) / per))
let tcq4_ps = 1e12 * ((g1 - c4) - per * floor((g1 - c4) / per))
let tcq_t16 = tcq_ps
let tcq4_t16 = tcq4_ps
echo "div transistor N = 16: counted $&count clocks, high $&high_clocks, tcq $&tcq_ps ps, div4 tcq $&tcq4_ps ps"
if e1 le 0 | e2 le 0 | f1 le 0 | g1 le 0 | abs(count - 16) gt 0.01
  let misses = misses + 1
end
let e1 = -1
let e2 = -1
let f1 = -1
let g1 = -1
let c1 = -1
let c4 = -1
meas tran e1 when v(div_s14)=$&half rise=1 td=$&settle
meas tran e2 when v(div_s14)=$&half rise=2 td=$&settle
meas tran f1 when v(div_s14)=$&half fall=1 td=$&e1
meas tran g1 when v(div4_s14)=$&half rise=1 td=$&e1
meas tran c1 when v(clk_s14)=$&half rise=1 td=$&settle
meas tran c4 when v(clkb_s14)=$&half rise=1 td=$&settle
let count = (e2 - e1) / per
let high_clocks = (f1 - e1) / per
let tcq_ps = 1e12 * ((e1 - c1) - per * floor((e1 - c1) / per))
let tcq4_ps = 1e12 * ((g1 - c4) - per * floor((g1 - c4) / per))
let tcq_s14 = tcq_ps
let tcq4_s14 = tcq4_ps
echo "div stand-in N = 14: counted $&count clocks, high $&high_clocks, tcq $&tcq_ps ps, div4 tcq $&tcq4_ps ps"
if e1 le 0 | e2 le 0 | f1 le 0 | g1 le 0 | abs(count - 14) gt 0.01
  let misses = misses + 1
end
let e1 = -1
let e2 = -1
let f1 = -1
let g1 = -1
let c1 = -1
let c4 = -1
meas tran e1 when v(div_s16)=$&half rise=1 td=$&settle
meas tran e2 when v(div_s16)=$&half rise=2 td=$&settle
meas tran f1 when v(div_s16)=$&half fall=1 td=$&e1
meas tran g1 when v(div4_s16)=$&half rise=1 td=$&e1
meas tran c1 when v(clk_s16)=$&half rise=1 td=$&settle
meas tran c4 when v(clkb_s16)=$&half rise=1 td=$&settle
let count = (e2 - e1) / per
let high_clocks = (f1 - e1) / per
let tcq_ps = 1e12 * ((e1 - c1) - per * floor((e1 - c1) / per))
let tcq4_ps = 1e12 * ((g1 - c4) - per * floor((g1 - c4) / per))
let tcq_s16 = tcq_ps
let tcq4_s16 = tcq4_ps
echo "div stand-in N = 16: counted $&count clocks, high $&high_clocks, tcq $&tcq_ps ps, div4 tcq $&tcq4_ps ps"
if e1 le 0 | e2 le 0 | f1 le 0 | g1 le 0 | abs(count - 16) gt 0.01
  let misses = misses + 1
end
let e1 = -1
let e2 = -1
let f1 = -1
let g1 = -1
let c1 = -1
let c4 = -1
meas tran e1 when v(div_s18)=$&half rise=1 td=$&settle
meas tran e2 when v(div_s18)=$&half rise=2 td=$&settle
meas tran f1 when v(div_s18)=$&half fall=1 td=$&e1
meas tran g1 when v(div4_s18)=$&half rise=1 td=$&e1
meas tran c1 when v(clk_s18)=$&half rise=1 td=$&settle
meas tran c4 when v(clkb_s18)=$&half rise=1 td=$&settle
let count = (e2 - e1) / per
let high_clocks = (f1 - e1) / per
let tcq_ps = 1e12 * ((e1 - c1) - per * floor((e1 - c1) / per))
let tcq4_ps = 1e12 * ((g1 - c4) - per * floor((g1 - c4) / per))
let tcq_s18 = tcq_ps
let tcq4_s18 = tcq4_ps
echo "div stand-in N = 18: counted $&count clocks, high $&high_clocks, tcq $&tcq_ps ps, div4 tcq $&tcq4_ps ps"
if e1 le 0 | e2 le 0 | f1 le 0 | g1 le 0 | abs(count - 18) gt 0.01
  let misses = misses + 1
end
if abs(tcq_s16 - tcq_t16) gt 5 | abs(tcq4_s16 - tcq4_t16) gt 5
  let misses = misses + 1
end

echo "behav_check misses = $&misses"
if misses = 0
  echo "behav_check pass"
else
  echo "behav_check fail"
  quit 1
end
quit 0
.endc
.end
