* n-well forward bias through DAC code steps, ring running (@CORNER@)
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.param vdd=@VDD@

* code schedule (ns): 0, then 255 at 30, 0 at 70, 128 at 110, 255 at 150, 192 at 190, 255 at 230
* Source edges are 60 ps: with 50 ps, ngspice stopped at the 150 ns step on a time step too small.
.param t1=30n t2=70n t3=110n t4=150n t5=190n t6=230n edge=60p

vsupply vdd 0 {vdd}

* bias and buffer on from the start, so the run opens at the code-0 operating point; the ring
* starts at 1 ns on band 37
ven en_in 0 {vdd}
xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
ven_dco en_dco_in 0 pwl(0 0 1n 0 1.05n {vdd})
xen_dco_buf en_dco_in 0 0 vdd vdd en_dco sky130_fd_sc_hd__buf_2
vband_hi band_hi 0 {vdd}
xband0 band_hi 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xband1 0 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xband2 band_hi 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xband3 0 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xband4 0 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xband5 band_hi 0 0 vdd vdd band5 sky130_fd_sc_hd__buf_2
xband6 0 0 0 vdd vdd band6 sky130_fd_sc_hd__buf_2

* code bits through inverters, so each source carries the bit's complement
vbit7 bit7_n 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vbit6 bit6_n 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vbit0 bit0_n 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)
xcode7 bit7_n 0 0 vdd vdd code7 sky130_fd_sc_hd__inv_2
xcode6 bit6_n 0 0 vdd vdd code6 sky130_fd_sc_hd__inv_2
xcode5 bit0_n 0 0 vdd vdd code5 sky130_fd_sc_hd__inv_2
xcode4 bit0_n 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_2
xcode3 bit0_n 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_2
xcode2 bit0_n 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_2
xcode1 bit0_n 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_2
xcode0 bit0_n 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_2

* bias, DAC, buffer and ring as in codelock_analog
xbias vdd 0 en ibias bias_ok codelock_bias
xdac vdd 0 code0 code1 code2 code3 code4 code5 code6 code7 vtap codelock_dac
xamp vdd 0 en ibias bias_ok vtap vwell codelock_dac_amp
xdco vdd 0 vwell en_dco band0 band1 band2 band3 band4 band5 band6 p0 p1 p2 p3 p4 p5 p6 p7 codelock_dco
ctap vtap 0 4f
cwell vwell 0 20f

* phase loads
xload0 p0 0 0 vdd vdd next0 sky130_fd_sc_hd__inv_2
xload1 p1 0 0 vdd vdd next1 sky130_fd_sc_hd__inv_2
xload2 p2 0 0 vdd vdd next2 sky130_fd_sc_hd__inv_2
xload3 p3 0 0 vdd vdd next3 sky130_fd_sc_hd__inv_2
xload4 p4 0 0 vdd vdd next4 sky130_fd_sc_hd__inv_2
xload5 p5 0 0 vdd vdd next5 sky130_fd_sc_hd__inv_2
xload6 p6 0 0 vdd vdd next6 sky130_fd_sc_hd__inv_2
xload7 p7 0 0 vdd vdd next7 sky130_fd_sc_hd__inv_2
cload0 p0 0 20f
cload1 p1 0 20f
cload2 p2 0 20f
cload3 p3 0 20f
cload4 p4 0 20f
cload5 p5 0 20f
cload6 p6 0 20f
cload7 p7 0 20f

.control
set num_threads=1
option method=trap klu
set wr_singlescale
set wr_vecnames
tran 10p 270n 0 20p
let forward = v(vdd) - v(vwell)

* worst forward bias from each rise of the code to the next change
let peak0 = -1
let peak128 = -1
let peak192 = -1
meas tran peak0 max forward from=30n to=70n
meas tran peak128 max forward from=150n to=190n
meas tran peak192 max forward from=230n to=270n
echo "result peak_code0 $&peak0"
echo "result peak_code128 $&peak128"
echo "result peak_code192 $&peak192"

* settled levels before each step, and the ring's period at code 0 before the first
let level0 = -1
let level255 = -1
let level128 = -1
let period = -1
meas tran level0 avg forward from=22n to=30n
meas tran level255 avg forward from=62n to=70n
meas tran level128 avg forward from=142n to=150n
meas tran period trig v(p0) val=@HALF@ rise=1 td=22n targ v(p0) val=@HALF@ rise=5 td=22n
echo "result level_code0 $&level0"
echo "result level_code255 $&level255"
echo "result level_code128 $&level128"
echo "result ring_period $&period"
wrdata @OUT@ forward
.endc
.end
