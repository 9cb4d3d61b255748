* codelock_tdc: 40-stage vernier from the reference to the divider edge, with phase samplers
.subckt codelock_tdc vdd vss ref cal0 cal1 p0 p1 p2 p3 p4 p5 p6 p7 div div4
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ div_s0 div_s1 done

* inverter; default 0.42/0.84, minimum nfet with the pfet twice as wide for even edges
.subckt tdc_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
Xn y a vss vss sky130_fd_pr__nfet_01v8 L={l} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L={l} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* inverter with an lvt nfet, for the vernier chains
.subckt tdc_vinv a y vdd vss wn=0.42 wp=0.84 l=0.15
Xn y a vss vss sky130_fd_pr__nfet_01v8_lvt L={l} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L={l} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* two-input gates; NAND stacks get 0.84 and NOR stacks a 1.68 pfet so a single gate load switches
* in about the time of the default inverter
.subckt tdc_nand2 a b y vdd vss wn=0.84 wp=0.84
Xna y a x vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb x b vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
.subckt tdc_nor2 a b y vdd vss wn=0.42 wp=1.68
Xna y a vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xpa x a vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb y b x vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* three-input NOR for the chain latches
.subckt tdc_nor3 a b c y vdd vss wn=0.84 wp=2.52
Xna y a vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnc y c vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xpc x2 c vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb x1 b x2 vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpa y a x1 vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* sense-amplifier flip-flop: StrongARM latch and NAND set-reset latch
.subckt tdc_saff clk inp inn q qb vdd vss
Xtail t clk vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={4} ad={0.29*4} as={0.29*4} pd={2*4+0.58} ps={2*4+0.58}  $ tail, wide so the pair decides before a phase edge in the window can reverse it
Xinp a1 inp t vss sky130_fd_pr__nfet_01v8 L={0.15} W={1} ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}  $ input pair, weaker than the latch so a phase edge just after the clock cannot stall it
Xinn a2 inn t vss sky130_fd_pr__nfet_01v8 L={0.15} W={1} ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}
Xccn1 o1 o2 a1 vss sky130_fd_pr__nfet_01v8 L={0.15} W={2} ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}  $ regeneration
Xccn2 o2 o1 a2 vss sky130_fd_pr__nfet_01v8 L={0.15} W={2} ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xccp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={1.5} ad={0.29*1.5} as={0.29*1.5} pd={2*1.5+0.58} ps={2*1.5+0.58}
Xccp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={1.5} ad={0.29*1.5} as={0.29*1.5} pd={2*1.5+0.58} ps={2*1.5+0.58}
Xpre1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}  $ precharge within the low phase of the start
Xpre2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xpre3 a1 clk vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={0.42} ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}  $ clears the inner nodes so no decision is carried over
Xpre4 a2 clk vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={0.42} ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
* the set-reset latch holds the word while the StrongARM precharges; 0.84 drives a port and the register
xq o1 qb q vdd vss tdc_nand2 wn=0.84 wp=0.84
xqb o2 q qb vdd vss tdc_nand2 wn=0.84 wp=0.84
.ends

* Delay line, the same on the start and stop paths after the selectors. Its rising and falling
* delays are within about 10 ps, because in the K modes a phase pulse that falls late through
* the lines is still high at the latch when the clear ends (with a 0.84 pfet the fall was 50 ps
* slower a line).
.subckt tdc_line a y vdd vss
x1 a y1 vdd vss tdc_inv wn=0.42 wp=1.6 l=0.35  $ long channel sets the delay, 1.6 pfet evens rise and fall
x2 y1 y vdd vss tdc_inv wn=0.84 wp=1.4  $ restores the edge for the next line or latch
.ends
* One selector input: a buffer and a transmission gate onto the selector node. Every input
* passes the same devices, so no route waits on the inner nodes of a gate stack (a NAND3 put
* 20 ps between its top and middle inputs).
.subckt tdc_pass d s m vdd vss
xsi s sb vdd vss tdc_inv
xbuf d db vdd vss tdc_inv wn=0.64 wp=1.26  $ drives the shared node alike from every source
Xtn db s m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ gate pair matched to the buffer
Xtp db sb m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends

* three-input selector, one select high
.subckt tdc_sel3 d0 d1 d2 s0 s1 s2 y vdd vss
xp0 d0 s0 m vdd vss tdc_pass
xp1 d1 s1 m vdd vss tdc_pass
xp2 d2 s2 m vdd vss tdc_pass
xo m y vdd vss tdc_inv wn=0.84 wp=1.68
Cm m vss 2f  $ node wire past three gates
.ends

* Input buffer, one for ref, div and each phase that a selector takes. The first two gates are
* balanced and lightly loaded, because the buffer's delay follows its input edge, and div's
* edge at the pin is some 150 ps slower than ref's. b drives one selector input and one 1.26/3
* inverter (the rclk driver, the first D stage or a dummy), so every path sees the same load.
.subckt tdc_inbuf a b vdd vss
x1 a m1 vdd vss tdc_inv wn=0.42 wp=1.26  $ pfet three times the nfet, switching near half supply
x2 m1 m2 vdd vss tdc_inv wn=0.42 wp=1.26
x3 m2 m3 vdd vss tdc_inv wn=0.84 wp=1.68
x4 m3 b vdd vss tdc_inv wn=1.68 wp=3.36  $ a selector input and a 1.26/3 inverter, about 12 fF
Cb b vss 3f  $ wire to the selectors
.ends

* Sense-amplifier arbiter: a StrongARM clocked by the stop chain's node. The StrongARM takes
* about a stage delay to resolve, so it samples the start chain one stage further on (that
* stage's output against its inverse one inverter back), which leaves its decision point within
* about 10 ps of the two edges meeting. f is high when the start edge passed first. It holds its
* decision while the clock stays high, which the chain latches keep until the clear.
.subckt tdc_arb clk inp inn f vdd vss
Xtail t clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ discharges the tail node within the clock edge
Xinp a1 inp t vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinn a2 inn t vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xccn1 o1 o2 a1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration
Xccn2 o2 o1 a2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xccp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xccp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xpre1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ precharge, a whole clear pulse long
Xpre2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpre3 a1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clears the inner nodes so no decision is carried over
Xpre4 a2 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo o1 f vdd vss tdc_inv
.ends

* Vernier stage: two inverters in each chain, the start chain's longer channel (0.175 against
* 0.15) sets the step, and 1.26/3 keeps a stage near 90 ps against the fixed loads. The step
* moves by about 0.6 ps a nanometre of length at ff, where it is smallest. The arbiter samples
* the next stage's start nodes (dout, dmid). Fixed capacitors even out the loads: the start
* chain's output stands in for the arbiter clock that the stop chain's output carries.
.subckt tdc_stage si fi so sm fo dout dmid f clr vdd vss
xs1 si sm vdd vss tdc_vinv wn=1.26 wp=3 l=0.175  $ 0.175, not 0.172, so the 40 steps span two 560 MHz spacings at ff
xs2 sm so vdd vss tdc_vinv wn=1.26 wp=3 l=0.175
xf1 fi fm vdd vss tdc_vinv wn=1.26 wp=3 l=0.15
xf2 fm fo vdd vss tdc_vinv wn=1.26 wp=3 l=0.15
xarb fo dout dmid f vdd vss tdc_arb
* the clear pulls the outputs low directly because a clear that rippled down 80 inverters
* would still be under way when the next start arrives
Xcs so clr vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ outdrives the 3 um pfet of the stage
Xcf fo clr vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1
Csm sm vss 2f
Cso so vss 7f
Cfm fm vss 3f
Cfo fo vss 3f
.ends

* Stage of the delay D: the stop chain's two inverters with its loads (an arbiter clock and a
* clear device, both held off), so D tracks the stop chain's delay and with it the step.
.subckt tdc_dstage a y vdd vss
x1 a m vdd vss tdc_vinv wn=1.26 wp=3 l=0.15
x2 m y vdd vss tdc_vinv wn=1.26 wp=3 l=0.15
xarb y vss vss f vdd vss tdc_arb
Xcf y vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ the clear device's drain, gate held low
Cm m vss 3f
Cy y vss 5f  $ the stop chain's 3 fF and 2 fF more, which puts the lock code near 20 at ff
.ends
* Late-start stage: the start delayed by a long-channel pull-down. rst low resets every stage at
* once, so no edge of the last conversion is still in the line when the clear ends.
.subckt tdc_lstage a rst y vdd vss
Xna n a x vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sets the delay
Xnb x rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpa n a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, a falling edge only follows a reset
Xpb n rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ resets n within the clear
xo n y vdd vss tdc_inv
.ends
* input buffers
* k = 2. In lock the reference sits on div, which the divider retimes on the half-phase after
* p0 (303 ps after p0 at tt and 640 MHz), so p2 reaches its pin about 90 ps after the reference.
* The K words need p(k) to reach its latch after the clear ends, and p(k+2), which falls a
* quarter period before p(k) rises, to have fallen there by then. p2 arrives 140 ps after the
* end of the clear at tt, near the middle of that 390 ps window, where p1 would arrive 55 ps
* before it and p3 near its far end.
xbref ref rb vdd vss tdc_inbuf
xbdiv div db vdd vss tdc_inbuf
xbk0 p2 kb0 vdd vss tdc_inbuf
xbk1 p3 kb1 vdd vss tdc_inbuf
xbk2 p4 kb2 vdd vss tdc_inbuf

* the buffer's first two gates on the phases without one, so each phase carries the same load
xbd0 p0 bd0 vdd vss tdc_inv wn=0.42 wp=1.26
xbd1 p1 bd1 vdd vss tdc_inv wn=0.42 wp=1.26
xbd5 p5 bd5 vdd vss tdc_inv wn=0.42 wp=1.26
xbd6 p6 bd6 vdd vss tdc_inv wn=0.42 wp=1.26
xbd7 p7 bd7 vdd vss tdc_inv wn=0.42 wp=1.26
xbe0 bd0 be0 vdd vss tdc_inv wn=0.42 wp=1.26
xbe1 bd1 be1 vdd vss tdc_inv wn=0.42 wp=1.26
xbe5 bd5 be5 vdd vss tdc_inv wn=0.42 wp=1.26
xbe6 bd6 be6 vdd vss tdc_inv wn=0.42 wp=1.26
xbe7 bd7 be7 vdd vss tdc_inv wn=0.42 wp=1.26

* second loads of the phase buffers, copies of the first D stage's inverter
xkd0 kb0 kx0 vdd vss tdc_vinv wn=1.26 wp=3 l=0.15
xkd1 kb1 kx1 vdd vss tdc_vinv wn=1.26 wp=3 l=0.15
xkd2 kb2 kx2 vdd vss tdc_vinv wn=1.26 wp=3 l=0.15
ckx0 kx0 vss 9f
ckx1 kx1 vss 9f
ckx2 kx2 vss 9f

* reference clock and clear pulse
* rclk carries about 50 fF (two sampler clocks, the clear gates and wire), hence the 3/6 driver
xrc0 rb rc0 vdd vss tdc_vinv wn=1.26 wp=3 l=0.15  $ as the first D stage, so ref's buffer carries div's load
xrc1 rc0 rclk vdd vss tdc_inv wn=3 wp=6
* The clear lasts until the chains are low (about 130 ps at tt) and must end before the start or
* the stop reaches its latch, or that edge is taken from the clear's end.
xrd1 rclk rdly1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.25
xrd2 rdly1 rdly2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.25
xrd3 rdly2 rdly3 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.25
xclrb rclk rdly3 clrb vdd vss tdc_nand2 wn=4 wp=4  $ turns the 6/12 driver on within about 160 ps of rclk
xclr clrb clr vdd vss tdc_inv wn=6 wp=12  $ 82 chain resets (about 200 fF), two latches and 40 fF of wire

* delay D, four stop-chain stages after div's buffer
xd1 db d1 vdd vss tdc_dstage
xd2 d1 d2 vdd vss tdc_dstage
xd3 d2 d3 vdd vss tdc_dstage
xd4 d3 dd vdd vss tdc_dstage

* mode: 00 ref against div + D, 01 div against div + D, 10 p2 against p3, 11 p2 against p4
xc0 cal0 cal0b vdd vss tdc_inv
xc1 cal1 cal1b vdd vss tdc_inv
xms0 cal0 cal1 sref vdd vss tdc_nor2
xms1 cal0b cal1 sdiv vdd vss tdc_nor2
xms2 cal1b vss sph vdd vss tdc_nor2
xmt0 cal1 vss sdd vdd vss tdc_nor2
xmt1 cal1b cal0 sk1 vdd vss tdc_nor2
xmt2 cal1b cal0b sk2 vdd vss tdc_nor2

* selectors, the first gate of each path
xsa rb db kb0 sref sdiv sph ssel vdd vss tdc_sel3
xta dd kb1 kb2 sdd sk1 sk2 tsel vdd vss tdc_sel3

* Phase sampler clock: a pulse of about 2 ns from the selected start's rising edge, and
* a copy of its gates on the stop side. A StrongARM loads its input phases more while its clock
* is high, and a clock that stayed high with the start slowed the ring by about 3 ps a period
* over the reference's whole high time, 12.5 ns of every 25 (0.5 MHz at tt, and a 40 MHz
* modulation of the ring's phase). The set-reset latch holds the bits once the clock falls.
xsc0 ssel plb sc0 vdd vss tdc_nand2 wn=1.26 wp=1.26  $ its input as the 0.84/1.68 inverter's, and the series nfet as strong
xsc1 sc0 sck vdd vss tdc_inv wn=3 wp=6  $ four sampler clocks, about 40 fF with wire
xpl1 ssel pl1 vdd vss tdc_inv  $ minimum input, so the start carries little more than before
xpl2 pl1 pl2 vdd vss tdc_inv l=1  $ four long-channel stages set the pulse, 2.06 ns at tt (TDC bench deck, D mode)
xpl3 pl2 pl3 vdd vss tdc_inv l=1
xpl4 pl3 pl4 vdd vss tdc_inv l=1
xpl5 pl4 plb vdd vss tdc_inv l=1
xtc0 tsel vdd tc0 vdd vss tdc_nand2 wn=1.26 wp=1.26  $ as xsc0, its second input held high
xtc1 tc0 tck vdd vss tdc_inv wn=3 wp=6
xtl0 tsel tq1 vdd vss tdc_inv  $ the pulse line's first gate, so both selectors drive the same load
ctck tck vss 2f
ctq1 tq1 vss 11f  $ the second pulse stage's gate, 1.26 um2 of long-channel gate

* Lines after the selectors, so the clear has ended when either edge reaches its latch. Four
* lines leave some 120 ps at tt (90 at ff, 200 at ss) and keep the K modes' window, in which p2
* must reach its latch after the clear and p4 must have fallen there, about centred on p2.
xsl1 ssel sl1 vdd vss tdc_line
xsl2 sl1 sl2 vdd vss tdc_line
xsl3 sl2 sl3 vdd vss tdc_line
xsl4 sl3 start vdd vss tdc_line
xtl1 tsel tl1 vdd vss tdc_line
xtl2 tl1 tl2 vdd vss tdc_line
xtl3 tl2 tl3 vdd vss tdc_line
xtl4 tl3 stop vdd vss tdc_line

* Chain latches hold the chains active until the next clear, so the arbiters and done keep
* their state through the falling reference edge. The stop latch also takes the late start,
* so a reference far ahead of div still gives a word, at the early end.
xls1 start vss ls lsb vdd vss tdc_nor3
xls0 clr lsb ls vdd vss tdc_nor2 wn=0.84 wp=1.68
xlt1 stop late lt ltb vdd vss tdc_nor3
xlt0 clr ltb lt vdd vss tdc_nor2 wn=0.84 wp=1.68

* Late start, about 1.1 ns after the start latch at tt, behind a buffer so the two latches see
* the same load. The line is reset from the clear itself: reset through the start latch, it still
* held the last conversion's late start when the clear ended and set the stop latch at once.
xlb1 ls lsn vdd vss tdc_inv
xlb2 lsn lsx vdd vss tdc_inv wn=0.84 wp=1.68
xlr clr lrst vdd vss tdc_inv wn=0.84 wp=1.68  $ eight resets
xle1 lsx lrst le1 vdd vss tdc_lstage
xle2 le1 lrst le2 vdd vss tdc_lstage
xle3 le2 lrst le3 vdd vss tdc_lstage
xle4 le3 lrst le4 vdd vss tdc_lstage
xle5 le4 lrst le5 vdd vss tdc_lstage
xle6 le5 lrst le6 vdd vss tdc_lstage
xle7 le6 lrst le7 vdd vss tdc_lstage
xle8 le7 lrst late vdd vss tdc_lstage
xltd1 lt ltn vdd vss tdc_inv  $ load dummy
xltd2 ltn ltx vdd vss tdc_inv wn=0.84 wp=1.68
cltx ltx vss 3f  $ the first late stage's gates

* vernier; the last stage only gives the one before it its start nodes
xv0 ls lt s1 m1 f1 s2 m2 fine0 clr vdd vss tdc_stage
xv1 s1 f1 s2 m2 f2 s3 m3 fine1 clr vdd vss tdc_stage
xv2 s2 f2 s3 m3 f3 s4 m4 fine2 clr vdd vss tdc_stage
xv3 s3 f3 s4 m4 f4 s5 m5 fine3 clr vdd vss tdc_stage
xv4 s4 f4 s5 m5 f5 s6 m6 fine4 clr vdd vss tdc_stage
xv5 s5 f5 s6 m6 f6 s7 m7 fine5 clr vdd vss tdc_stage
xv6 s6 f6 s7 m7 f7 s8 m8 fine6 clr vdd vss tdc_stage
xv7 s7 f7 s8 m8 f8 s9 m9 fine7 clr vdd vss tdc_stage
xv8 s8 f8 s9 m9 f9 s10 m10 fine8 clr vdd vss tdc_stage
xv9 s9 f9 s10 m10 f10 s11 m11 fine9 clr vdd vss tdc_stage
xv10 s10 f10 s11 m11 f11 s12 m12 fine10 clr vdd vss tdc_stage
xv11 s11 f11 s12 m12 f12 s13 m13 fine11 clr vdd vss tdc_stage
xv12 s12 f12 s13 m13 f13 s14 m14 fine12 clr vdd vss tdc_stage
xv13 s13 f13 s14 m14 f14 s15 m15 fine13 clr vdd vss tdc_stage
xv14 s14 f14 s15 m15 f15 s16 m16 fine14 clr vdd vss tdc_stage
xv15 s15 f15 s16 m16 f16 s17 m17 fine15 clr vdd vss tdc_stage
xv16 s16 f16 s17 m17 f17 s18 m18 fine16 clr vdd vss tdc_stage
xv17 s17 f17 s18 m18 f18 s19 m19 fine17 clr vdd vss tdc_stage
xv18 s18 f18 s19 m19 f19 s20 m20 fine18 clr vdd vss tdc_stage
xv19 s19 f19 s20 m20 f20 s21 m21 fine19 clr vdd vss tdc_stage
xv20 s20 f20 s21 m21 f21 s22 m22 fine20 clr vdd vss tdc_stage
xv21 s21 f21 s22 m22 f22 s23 m23 fine21 clr vdd vss tdc_stage
xv22 s22 f22 s23 m23 f23 s24 m24 fine22 clr vdd vss tdc_stage
xv23 s23 f23 s24 m24 f24 s25 m25 fine23 clr vdd vss tdc_stage
xv24 s24 f24 s25 m25 f25 s26 m26 fine24 clr vdd vss tdc_stage
xv25 s25 f25 s26 m26 f26 s27 m27 fine25 clr vdd vss tdc_stage
xv26 s26 f26 s27 m27 f27 s28 m28 fine26 clr vdd vss tdc_stage
xv27 s27 f27 s28 m28 f28 s29 m29 fine27 clr vdd vss tdc_stage
xv28 s28 f28 s29 m29 f29 s30 m30 fine28 clr vdd vss tdc_stage
xv29 s29 f29 s30 m30 f30 s31 m31 fine29 clr vdd vss tdc_stage
xv30 s30 f30 s31 m31 f31 s32 m32 fine30 clr vdd vss tdc_stage
xv31 s31 f31 s32 m32 f32 s33 m33 fine31 clr vdd vss tdc_stage
xv32 s32 f32 s33 m33 f33 s34 m34 fine32 clr vdd vss tdc_stage
xv33 s33 f33 s34 m34 f34 s35 m35 fine33 clr vdd vss tdc_stage
xv34 s34 f34 s35 m35 f35 s36 m36 fine34 clr vdd vss tdc_stage
xv35 s35 f35 s36 m36 f36 s37 m37 fine35 clr vdd vss tdc_stage
xv36 s36 f36 s37 m37 f37 s38 m38 fine36 clr vdd vss tdc_stage
xv37 s37 f37 s38 m38 f38 s39 m39 fine37 clr vdd vss tdc_stage
xv38 s38 f38 s39 m39 f39 s40 m40 fine38 clr vdd vss tdc_stage
xv39 s39 f39 s40 m40 f40 s41 m41 fine39 clr vdd vss tdc_stage
xv40 s40 f40 s41 m41 f41 s41 m41 spare clr vdd vss tdc_stage

* done once both edges have left the last stage, three gates later so the last arbiter has resolved.
* clrb takes done low straight after the rising reference edge, before the samplers change the
* coarse bits, so a runt never leaves done high over a half-updated word.
xdn0 s41 f41 dnb vdd vss tdc_nand2
xdn1 dnb dn1 vdd vss tdc_inv
xdn2 dn1 clrb dn2 vdd vss tdc_nand2
xdn3 dn2 done vdd vss tdc_inv wn=0.84 wp=1.68  $ drives the done port and its wire

* phase samplers; p(k+4) is the complement of p(k), so one latch gives both bits
xsp0 sck p0 p4 coarse0 coarse4 vdd vss tdc_saff
xsp1 sck p1 p5 coarse1 coarse5 vdd vss tdc_saff
xsp2 sck p2 p6 coarse2 coarse6 vdd vss tdc_saff
xsp3 sck p3 p7 coarse3 coarse7 vdd vss tdc_saff

* divider samplers, each against its own complement
xdv0 div divb vdd vss tdc_inv wn=0.42 wp=0.84
xdv1 div4 div4b vdd vss tdc_inv wn=0.42 wp=0.84
xsd0 rclk div divb div_s0 div_s0b vdd vss tdc_saff
xsd1 rclk div4 div4b div_s1 div_s1b vdd vss tdc_saff

* wire: phases 30 um to the buffers and samplers, ref 60 um, rclk 100 um, clear 200 um along
* both chains, the sampler clock 50 um
cwp0 p0 vss 6f
cwp1 p1 vss 6f
cwp2 p2 vss 6f
cwp3 p3 vss 6f
cwp4 p4 vss 6f
cwp5 p5 vss 6f
cwp6 p6 vss 6f
cwp7 p7 vss 6f
cwref ref vss 12f
cwdiv div vss 12f
cwrclk rclk vss 20f
cwclr clr vss 40f
cwsck sck vss 10f
.ends codelock_tdc
