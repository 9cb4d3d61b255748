* codelock_analog
* Every leaf block of the IP, wired as in the block diagram. Wire loads are estimates until
* the blocks are drawn: 0.2 fF/um on the phase, divider and well lines.
.subckt codelock_analog vdd vss en dco_en out_en cal0 cal1 ref
+ band0 band1 band2 band3 band4 band5 band6
+ code0 code1 code2 code3 code4 code5 code6 code7
+ ratio0 ratio1 ratio2 ratio3 ratio4
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ div_s0 div_s1 done bias_ok div

* bias and n-well DAC
xbias vdd vss en ibias bias_ok codelock_bias
xdac vdd vss code0 code1 code2 code3 code4 code5 code6 code7 vtap codelock_dac
xamp vdd vss en ibias bias_ok vtap vwell codelock_dac_amp

* ring
xdco vdd vss vwell dco_en band0 band1 band2 band3 band4 band5 band6
+ p0 p1 p2 p3 p4 p5 p6 p7 codelock_dco

* TDC and divider; div also leaves as the controller's div_clk, div4 and the half-phase
* outputs stay inside
xtdc vdd vss ref cal0 cal1 p0 p1 p2 p3 p4 p5 p6 p7 div div4
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ div_s0 div_s1 done codelock_tdc
xdiv vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ratio0 ratio1 ratio2 ratio3 ratio4 div div4
+ h0 h1 h2 h3 h4 h5 h6 h7 codelock_div

* output enable: synchroniser on the rising edge of p0 (the falling edge of p4),
* then outputs 0 to 3 from it and outputs 4 to 7 from output 0, each on its own falling edge
xsync vdd vss out_en p4 sync_out en_sync codelock_outgate
xg0 vdd vss en_sync p0 g0 q0 codelock_outgate
xg1 vdd vss en_sync p1 g1 q1 codelock_outgate
xg2 vdd vss en_sync p2 g2 q2 codelock_outgate
xg3 vdd vss en_sync p3 g3 q3 codelock_outgate
xg4 vdd vss q0 p4 g4 q4 codelock_outgate
xg5 vdd vss q0 p5 g5 q5 codelock_outgate
xg6 vdd vss q0 p6 g6 q6 codelock_outgate
xg7 vdd vss q0 p7 g7 q7 codelock_outgate

* output drivers
xb0 vdd vss g0 clk0 codelock_phase_buf
xb1 vdd vss g1 clk1 codelock_phase_buf
xb2 vdd vss g2 clk2 codelock_phase_buf
xb3 vdd vss g3 clk3 codelock_phase_buf
xb4 vdd vss g4 clk4 codelock_phase_buf
xb5 vdd vss g5 clk5 codelock_phase_buf
xb6 vdd vss g6 clk6 codelock_phase_buf
xb7 vdd vss g7 clk7 codelock_phase_buf

* wire: 50 um from the ring to each phase's loads, 100 um for the divider outputs and the well
Cp0 p0 vss 10f
Cp1 p1 vss 10f
Cp2 p2 vss 10f
Cp3 p3 vss 10f
Cp4 p4 vss 10f
Cp5 p5 vss 10f
Cp6 p6 vss 10f
Cp7 p7 vss 10f
Cdiv div vss 20f
Cdiv4 div4 vss 20f
Cwell vwell vss 20f
Ctap vtap vss 4f
Csync sync_out vss 2f
.ends codelock_analog
