* codelock_div_behav: behavioural divider for the settling run, fitted by benches/behav/fit.sh

* A nine-stage Johnson counter in XSPICE gates with the tap decode of codelock_div, so div
* is high for floor(N/2) clocks. delay_rise and delay_fall are the digital delays of the
* retiming flops, chosen by the fit so that the 50% crossings of div and div4 land where
* the transistor divider puts them after p0 and p4, the ring driving it. trise and tfall
* are the output ramps. The counter runs on p0 and the retiming on p0 and p4 whatever
* phases the transistor divider uses, because the fitted delays hold the difference.
.subckt codelock_div_behav vdd vss p0 p1 p2 p3 p4 p5 p6 p7
+ ratio0 ratio1 ratio2 ratio3 ratio4 div div4
+ params: vth=0.9 delay_rise=37.4p delay_fall=112.7p delay4_rise=38.2p delay4_fall=112.8p
+ trise=160.4p tfall=104.3p rout=100
+ c0=10f c1=1a c2=1a c3=1a c4=10f c5=1a c6=1a c7=1a

* pin loads, the transistor divider's own input capacitance on each phase
C0 p0 vss {c0}
C1 p1 vss {c1}
C2 p2 vss {c2}
C3 p3 vss {c3}
C4 p4 vss {c4}
C5 p5 vss {c5}
C6 p6 vss {c6}
C7 p7 vss {c7}

* inputs
.model div_in adc_bridge(in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p)
Ain [%vd(p0 vss) %vd(p4 vss) %vd(ratio0 vss) %vd(ratio1 vss) %vd(ratio4 vss)]
+ [dclk dclkb r0 r1 r4] div_in

* ratio decode, taps q7 (N = 14), q7 + q8 (15), q8 (16), q8 + q9 (17), q9 (18)
.model div_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model div_and d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model div_or d_or(rise_delay=1p fall_delay=1p input_load=1f)
.model div_nor d_nor(rise_delay=1p fall_delay=1p input_load=1f)
Anr1 r1 nr1 div_inv
Anr4 r4 nr4 div_inv
Ae8a [nr4 r0] e8a div_and
Ae8b [r4 nr1] e8b div_and
Ae8 [e8a e8b] e8 div_or
Ar01 [r0 r1] r01 div_or
Ae9 [r4 r01] e9 div_and
At7 [nr4 q7] t7 div_and
At8 [e8 q8] t8 div_and
At9 [e9 q9] t9 div_and

* feedback with the recovery term of codelock_div, x = not(tap + not(q1) (q4 + q6))
Aq46 [q4 q6] q46 div_or
Arec [nq1 q46] rec div_and
Ax [t7 t8 t9 rec] x div_nor

* counter
* The counter flops switch 10 ps after the clock, well inside any DCO period, so the
* retiming flop samples q2 from before the edge.
.model div_count d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=10p fall_delay=10p)
Aq1 x dclk null null q1 nq1 div_count
Aq2 q1 dclk null null q2 nq2 div_count
Aq3 q2 dclk null null q3 nq3 div_count
Aq4 q3 dclk null null q4 nq4 div_count
Aq5 q4 dclk null null q5 nq5 div_count
Aq6 q5 dclk null null q6 nq6 div_count
Aq7 q6 dclk null null q7 nq7 div_count
Aq8 q7 dclk null null q8 nq8 div_count
Aq9 q8 dclk null null q9 nq9 div_count

* retiming to p0 and p4
.model div_retime d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay={delay_rise} fall_delay={delay_fall})
.model div4_retime d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay={delay4_rise} fall_delay={delay4_fall})
Adiv q2 dclk null null qdiv nqdiv div_retime
Adiv4 qdiv dclkb null null qdiv4 nqdiv4 div4_retime

* outputs, ramps scaled to the supply
.model div_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise={trise} t_fall={tfall})
Aout [qdiv qdiv4] [ldiv ldiv4] div_out
Bdiv odiv vss V = v(vdd, vss) * v(ldiv)
Bdiv4 odiv4 vss V = v(vdd, vss) * v(ldiv4)
Rdiv odiv div {rout}
Rdiv4 odiv4 div4 {rout}
.ends codelock_div_behav
