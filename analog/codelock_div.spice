* codelock_div: programmable TSPC divider, N = 14 to 18

* TSPC flop, rising edge, inverted output
* qb is dynamic while clk is low, so it only ever drives gates inside the block.
.subckt codelock_div_tspc vdd vss d clk qb
XP1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ two in series, pull a up within half a cycle at ss
XP2 a clk s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same as XP1
XN1 a d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, single device pulls a down
XP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.186 as=0.186 pd=1.86 ps=1.86 nf=1 $ precharge has the whole low phase
XN2 b a s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ stack of two, discharges b early in the high phase
XN3 s2 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same as XN2
XP4 qb b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ drives about 5 fF of gates and wire
XN4 qb clk s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ stack of two at the XP4 width
XN5 s3 b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same as XN4
Ca a vss 2f
Cb b vss 2f
.ends

* output copy of the flop, stage 2 and 3 widened to drive the output inverter
.subckt codelock_div_tspc_out vdd vss d clk qb
XP1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as in codelock_div_tspc
XP2 a clk s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as in codelock_div_tspc
XN1 a d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as in codelock_div_tspc
XP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ precharges the larger stage 3 gates in the low phase
XN2 b a s2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ stack of two, b falls fast into stage 3, sets the fall delay of div
XN3 s2 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ same as XN2
XP4 qb b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the output inverter, about 9 fF, sets the fall delay of div
XN4 qb clk s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ stack of two, sets the rise delay of div
XN5 s3 b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as XN4
Ca a vss 2f
Cb b vss 2f
.ends

* half-phase interpolator, two inverters with joined outputs
* y is the inverse of the mean of a and b, so the interpolator driven by p(k+4) and p(k+5)
* gives the rising half-phase between p(k) and p(k+1).
* Between the two input edges one inverter pulls up against the other, and y crosses vdd/2
* half-way only if the pull-up matches the pull-down. With the pfet at twice the nfet the nfet
* wins and y rises up to 46 ps late (ff, 560 MHz). At three times it stays within 18 ps of
* half-way at every corner (divider bench, 560 to 850 MHz).
.subckt codelock_div_interp vdd vss a b y
XNA y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ each half drives the flop clock alone within a spacing
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.731 as=0.731 pd=5.62 ps=5.62 nf=1 $ three times the nfet, see above
XNB y b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same as XNA
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 ad=0.731 as=0.731 pd=5.62 ps=5.62 nf=1 $ same as XPA
Cy y vss 2f
.ends

* retiming flop and output driver
.subckt codelock_div_retime vdd vss d clk q
XF vdd vss d clk m codelock_div_tspc_out
XPO q m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 25 fF of sampler and wire plus the div4 flop input, 10 to 90% edges near 150 ps at ss
XNO q m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same
Cm m vss 2f
Cq q vss 2f
.ends

* counter clock buffer
.subckt codelock_div_clkbuf vdd vss a y
XP1 n a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1 $ fan-out of about 2.5 into XP2 and XN2, about 3 fF on the DCO phase
XN1 n a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XP2 y n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ nine flops and the clock wire, about 70 fF, 10 to 90% edges near 170 ps at ss
XN2 y n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same
Cn n vss 2f
.ends

.subckt codelock_div vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ratio0 ratio1 ratio2 ratio3 ratio4 div div4
+ h0 h1 h2 h3 h4 h5 h6 h7

* counter clock from p0
* Every other phase drives an idle copy of the buffer, and every phase drives two
* interpolators, so all eight carry the same load.
XCK0 vdd vss p0 ck codelock_div_clkbuf
XCK1 vdd vss p1 ck1 codelock_div_clkbuf
XCK2 vdd vss p2 ck2 codelock_div_clkbuf
XCK3 vdd vss p3 ck3 codelock_div_clkbuf
XCK4 vdd vss p4 ck4 codelock_div_clkbuf
XCK5 vdd vss p5 ck5 codelock_div_clkbuf
XCK6 vdd vss p6 ck6 codelock_div_clkbuf
XCK7 vdd vss p7 ck7 codelock_div_clkbuf
Cck ck vss 10f $ about 50 um along the counter row
* Each idle copy drives a 10 fF stub. Unloaded, its output rose in 17 ps at ff and -40 C, and
* the simulator's Newton steps failed on every such edge; the real load of 70 fF would cost
* about 1 mW more in the seven copies.
Cck1 ck1 vss 10f
Cck2 ck2 vss 10f
Cck3 ck3 vss 10f
Cck4 ck4 vss 10f
Cck5 ck5 vss 10f
Cck6 ck6 vss 10f
Cck7 ck7 vss 10f
Cp0 p0 vss 2f
Cp1 p1 vss 2f
Cp2 p2 vss 2f
Cp3 p3 vss 2f
Cp4 p4 vss 2f
Cp5 p5 vss 2f
Cp6 p6 vss 2f
Cp7 p7 vss 2f

* Johnson counter, nine stages
* qk is x delayed by k clocks. Every stage inverts, so the odd nodes carry the
* complement (n1 = not q1, n2 = q2). With x = not(qm), m = N/2, the counter runs
* m ones and m zeros. Odd N uses x = not(qm + qm-1), m = (N+1)/2, which gives
* m-1 ones and m zeros.
XF1 vdd vss x ck n1 codelock_div_tspc
XF2 vdd vss n1 ck n2 codelock_div_tspc
XF3 vdd vss n2 ck n3 codelock_div_tspc
XF4 vdd vss n3 ck n4 codelock_div_tspc
XF5 vdd vss n4 ck n5 codelock_div_tspc
XF6 vdd vss n5 ck n6 codelock_div_tspc
XF7 vdd vss n6 ck n7 codelock_div_tspc
XF8 vdd vss n7 ck n8 codelock_div_tspc
XF9 vdd vss n8 ck n9 codelock_div_tspc
Cn1 n1 vss 2f
Cn2 n2 vss 2f
Cn3 n3 vss 2f
Cn4 n4 vss 2f
Cn5 n5 vss 2f
Cn6 n6 vss 2f
Cn7 n7 vss 2f
Cn8 n8 vss 2f
Cn9 n9 vss 2f

* ratio decode
* The tap is q7 for N = 14, q7 + q8 for 15, q8 for 16, q8 + q9 for 17 and q9
* for 18. q7 is enabled by ratio4 low, q8 by c8 low and q9 by c9 low. Only 14 to
* 18 is decoded, and ratio2 and ratio3 equal not ratio4 over that range, so they
* are left unconnected.
XPD1 r1b ratio1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ static, minimum
XND1 r1b ratio1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ static, minimum
XPD2 s4 r1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ static, minimum
XPD3 c8 ratio0 s4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ static, minimum
XND2 c8 r1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ static, minimum
XND3 c8 ratio0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ static, minimum
XPD4 s5 ratio0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ static, minimum
XPD5 c9 ratio1 s5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ static, minimum
XPD6 c9 ratio4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ static, minimum
XND4 c9 ratio0 s6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ static, minimum
XND5 c9 ratio1 s6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ static, minimum
XND6 s6 ratio4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ static, minimum
Cr1b r1b vss 2f
Cc8 c8 vss 2f
Cc9 c9 vss 2f

* tap select, tap = not((ratio4 + n7)(c8 + n8b)(c9 + n9))
XPT0 n8b n8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ one gate load, minimum
XNT0 n8b n8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ one gate load, minimum
XPT1 s7 ratio4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ two in series, the counter still closes timing at 1.2 GHz at ss
XPT2 tap n7 s7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XPT3 s8 c8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XPT4 tap n8b s8 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XPT5 s9 c9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XPT6 tap n9 s9 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XNT1 tap ratio4 s10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ stack of three, matches the pull-up
XNT2 tap n7 s10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XNT3 s10 c8 s11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XNT4 s10 n8b s11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XNT5 s11 c9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
XNT6 s11 n9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same
Cn8b n8b vss 2f
Ctap tap vss 2f

* feedback, x = not(tap + n1 (n4 + n6))
* The n1 (n4 + n6) term lets a run of ones start only after q4 and q6 are both
* low. It clears every illegal state of the nine flops within 28 clocks (worst
* case at N = 18), and never acts in the legal sequence.
XPX1 s12 tap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ stack of up to three, sized 1.5x the stacked nfets
XPX2 x n1 s12 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ same
XPX3 s13 n4 s12 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ same
XPX4 x n6 s13 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1 nf=1 $ same
XNX1 x tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ single device, minimum
XNX2 x n1 s14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ stack of two
XNX3 s14 n4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ stack of two
XNX4 s14 n6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ stack of two
Cx x vss 2f

* half-phases
* hK rises half a spacing after pK. h0 clocks div and h4 clocks div4, and the other six
* carry an idle copy of the flop. Every half-phase also clocks the TDC's copy of the flop, so
* the TDC measures against edges made by these same interpolators.
XI0 vdd vss p4 p5 h0 codelock_div_interp
XI1 vdd vss p5 p6 h1 codelock_div_interp
XI2 vdd vss p6 p7 h2 codelock_div_interp
XI3 vdd vss p7 p0 h3 codelock_div_interp
XI4 vdd vss p0 p1 h4 codelock_div_interp
XI5 vdd vss p1 p2 h5 codelock_div_interp
XI6 vdd vss p2 p3 h6 codelock_div_interp
XI7 vdd vss p3 p4 h7 codelock_div_interp

* retiming
* h0 comes up to 175 ps after p0 (ff, 560 MHz), about when the counter flops switch, so div
* samples n2 through a slow inverter pair that holds it at least 190 ps past h0 at every corner.
* div4 samples div itself half a DCO period later.
XPW1 w1 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ long channel, delays n2 past h0 at ff
XNW1 w1 n2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ same
XPW2 n2d w1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ restores the edge into the flop, minimum
XNW2 n2d w1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ same
Cw1 w1 vss 2f
Cn2d n2d vss 2f
XR0 vdd vss n2d h0 div codelock_div_retime
XR4 vdd vss div h4 div4 codelock_div_retime
XPL4 vdd div4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ dummy, copies the XR4 data input load onto div4
XNL4 vss div4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ same

* idle flops on the dummy half-phases
* Data held high keeps them from switching, so they cost no power beyond their clock pins.
XD1 vdd vss vdd h1 md1 codelock_div_tspc_out
XD2 vdd vss vdd h2 md2 codelock_div_tspc_out
XD3 vdd vss vdd h3 md3 codelock_div_tspc_out
XD5 vdd vss vdd h5 md5 codelock_div_tspc_out
XD6 vdd vss vdd h6 md6 codelock_div_tspc_out
XD7 vdd vss vdd h7 md7 codelock_div_tspc_out
.ends
