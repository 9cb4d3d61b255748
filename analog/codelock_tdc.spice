* codelock_tdc: phase samplers, registered edge selector and 40-stage vernier
.subckt codelock_tdc vdd vss ref cal h0 h1 h2 h3 h4 h5 h6 h7 div div4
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

* sense-amplifier flip-flop: StrongARM latch and NAND set-reset latch
.subckt tdc_saff clk inp inn q qb vdd vss
Xtail t clk vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={4} ad={0.29*4} as={0.29*4} pd={2*4+0.58} ps={2*4+0.58}  $ tail, wide so the pair decides before a phase edge in the window can reverse it
Xinp a1 inp t vss sky130_fd_pr__nfet_01v8 L={0.15} W={1} ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}  $ input pair, weaker than the latch so a phase edge just after the clock cannot stall it
Xinn a2 inn t vss sky130_fd_pr__nfet_01v8 L={0.15} W={1} ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}
Xccn1 o1 o2 a1 vss sky130_fd_pr__nfet_01v8 L={0.15} W={2} ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}  $ regeneration
Xccn2 o2 o1 a2 vss sky130_fd_pr__nfet_01v8 L={0.15} W={2} ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
Xccp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={1.5} ad={0.29*1.5} as={0.29*1.5} pd={2*1.5+0.58} ps={2*1.5+0.58}
Xccp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={1.5} ad={0.29*1.5} as={0.29*1.5} pd={2*1.5+0.58} ps={2*1.5+0.58}
Xpre1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}  $ precharge within a 3 ns low phase
Xpre2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xpre3 a1 clk vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={0.42} ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}  $ clears the inner nodes so no decision is carried over
Xpre4 a2 clk vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={0.42} ad={0.29*0.42} as={0.29*0.42} pd={2*0.42+0.58} ps={2*0.42+0.58}
* the set-reset latch holds the word while the StrongARM precharges; 0.84 drives a port and the register
xq o1 qb q vdd vss tdc_nand2 wn=0.84 wp=0.84
xqb o2 q qb vdd vss tdc_nand2 wn=0.84 wp=0.84
.ends

* static master-slave flop, output changes while ck falls
.subckt tdc_dff d ck ckb q qb vdd vss
Xm1n d ck m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ master open while ck is high
Xm1p d ckb m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 m1 m2 vdd vss tdc_inv
xm3 m2 m3 vdd vss tdc_inv
Xmfn m3 ckb m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ master holds while ck is low
Xmfp m3 ck m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xs1n m2 ckb s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ slave open while ck is low
Xs1p m2 ck s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2 s1 q vdd vss tdc_inv wn=0.84 wp=1.68  $ two selector gates and wire
xs3 q s3 vdd vss tdc_inv
Xsfn s3 ck s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ slave holds while ck is high
Xsfp s3 ckb s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4 q qb vdd vss tdc_inv wn=0.84 wp=1.68
.ends

* delay line shared by the phase copies and the start path
.subckt tdc_line a y vdd vss
x1 a y1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.35
x2 y1 y vdd vss tdc_inv wn=0.84 wp=1.68
.ends

* Copy of the divider's retiming flop and output stage, clocked by one of the divider's
* half-phases. The data side is held so the output stack discharges on every rising clock, and
* the output carries the load of div.
.subckt tdc_replica ck y vdd vss
XN4 m ck s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ XN4/XN5 of codelock_div_tspc_out
XN5 s3 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP4 m ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ XP4's drain load, recharges m while the clock is low
XD3 vss ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ clock load of the flop's XN3
XPO y m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ XPO/XNO of codelock_div_retime
XNO y m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDS vss y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ div's sampler input
XDN vss y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ div's complement inverter
XDP vdd y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cm m vss 2f
Cy y vss 22f  $ div's wire and the retime output's own 2 fF; the front end stands in for the div4 flop input
.ends

* Front end shared by the start and the copies, whose output feeds the phase samplers. rclk
* comes about 45 ps after it and the sense amplifiers resolve some 30 to 90 ps later, so a
* sampler decides about half a spacing after the reference in the TDC sweep bench.
.subckt tdc_front a y vdd vss
x1 a b vdd vss tdc_inv
x2 b y vdd vss tdc_inv wn=0.84 wp=1.68
Cb b vss 1f
Cy y vss 4f  $ wire to the sampler and the line
.ends

* Delayed phase copy: the divider's flop and output stage, then the front end and line that the
* start also passes. tap feeds a phase sampler.
.subckt tdc_copy h tap y vdd vss
xrep h r vdd vss tdc_replica
xfront r tap vdd vss tdc_front
xline1 tap l1 vdd vss tdc_line
xline2 l1 y vdd vss tdc_line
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

* One input of the phase selector: a buffer and a transmission gate onto the selector node. Every
* phase passes the same devices, so no phase waits on the inner nodes of a gate stack (a NAND4
* tree put up to 60 ps between the eight stop paths). The buffer gives the copy the load of the
* two NAND2 inputs it had and drives the node alike from a copy and from the start line.
.subckt tdc_pass d s m vdd vss
xsi s sb vdd vss tdc_inv
xbuf d db vdd vss tdc_inv wn=0.64 wp=1.26
Xtn db s m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xtp db sb m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends

* eight-input selector, one select high; three inverters restore the edge
.subckt tdc_mux8 d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 s4 s5 s6 s7 y vdd vss
xp0 d0 s0 m vdd vss tdc_pass
xp1 d1 s1 m vdd vss tdc_pass
xp2 d2 s2 m vdd vss tdc_pass
xp3 d3 s3 m vdd vss tdc_pass
xp4 d4 s4 m vdd vss tdc_pass
xp5 d5 s5 m vdd vss tdc_pass
xp6 d6 s6 m vdd vss tdc_pass
xp7 d7 s7 m vdd vss tdc_pass
xo1 m o1 vdd vss tdc_inv wn=0.84 wp=1.68
xo2 o1 o2 vdd vss tdc_inv wn=0.84 wp=1.68
xo3 o2 y vdd vss tdc_inv wn=0.84 wp=1.68
Cm m vss 6f  $ node wire past eight gates
.ends

* reference buffer and clear pulse
* rclk carries about 70 fF (four sampler clocks, two divider samplers, the register, the clear
* and start delays), hence the 3/6 driver
xrb0 ref refb vdd vss tdc_inv wn=0.84 wp=1.68
xrb1 refb rclk vdd vss tdc_inv wn=3 wp=6
xrb2 rclk rclkb vdd vss tdc_inv wn=0.84 wp=1.68  $ register clocks
* The clear lasts until the chains are low (about 130 ps at tt) and must end before the start
* reaches its latch, or the start is taken from the clear's end instead of the reference (it
* ended 100 ps after the start at every corner with a 0.35 um delay chain and one line).
xrd1 rclk rdly1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.25
xrd2 rdly1 rdly2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.25
xrd3 rdly2 rdly3 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.25
xclrb rclk rdly3 clrb vdd vss tdc_nand2 wn=4 wp=4  $ turns the 6/12 driver on within about 160 ps of rclk
xclr clrb clr vdd vss tdc_inv wn=6 wp=12  $ 82 chain resets (about 200 fF), two latches and 40 fF of wire

* phase samplers on the copies' front ends; copy k+4 is the complement of copy k, so one latch
* gives both bits
xsa0 rclk pt0 pt4 coarse0 coarse4 vdd vss tdc_saff
xsa1 rclk pt1 pt5 coarse1 coarse5 vdd vss tdc_saff
xsa2 rclk pt2 pt6 coarse2 coarse6 vdd vss tdc_saff
xsa3 rclk pt3 pt7 coarse3 coarse7 vdd vss tdc_saff

* divider samplers, each against its own complement
xdv0 div divb vdd vss tdc_inv wn=0.42 wp=0.84
xdv1 div4 div4b vdd vss tdc_inv wn=0.42 wp=0.84
xsd0 rclk div divb div_s0 div_s0b vdd vss tdc_saff
xsd1 rclk div4 div4b div_s1 div_s1b vdd vss tdc_saff

* The octant is registered on the falling reference edge, long after every sampler has resolved,
* and selects the stop of the next conversion. The selector is then static while the phase
* copies arrive.
xr0 coarse0 rclk rclkb r0 r4 vdd vss tdc_dff
xr1 coarse1 rclk rclkb r1 r5 vdd vss tdc_dff
xr2 coarse2 rclk rclkb r2 r6 vdd vss tdc_dff
xr3 coarse3 rclk rclkb r3 r7 vdd vss tdc_dff

* phase after the registered octant, sel(j) = r(j-1) and not r(j)
xsel0 r3 r0 sel0 vdd vss tdc_nor2
xsel1 r4 r1 sel1 vdd vss tdc_nor2
xsel2 r5 r2 sel2 vdd vss tdc_nor2
xsel3 r6 r3 sel3 vdd vss tdc_nor2
xsel4 r7 r4 sel4 vdd vss tdc_nor2
xsel5 r0 r5 sel5 vdd vss tdc_nor2
xsel6 r1 r6 sel6 vdd vss tdc_nor2
xsel7 r2 r7 sel7 vdd vss tdc_nor2

* phase copies on the divider's half-phases, each with its sampler tap
xpd0 h0 pt0 pd0 vdd vss tdc_copy
xpd1 h1 pt1 pd1 vdd vss tdc_copy
xpd2 h2 pt2 pd2 vdd vss tdc_copy
xpd3 h3 pt3 pd3 vdd vss tdc_copy
xpd4 h4 pt4 pd4 vdd vss tdc_copy
xpd5 h5 pt5 pd5 vdd vss tdc_copy
xpd6 h6 pt6 pd6 vdd vss tdc_copy
xpd7 h7 pt7 pd7 vdd vss tdc_copy

* start path: the front end and line of a copy, and a selector of its own with input 0 selected
xsf ref rf vdd vss tdc_front
Xrfs vss rf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load dummy, a copy's front end drives a sampler input
xstl1 rf rl1 vdd vss tdc_line
xstl2 rl1 rdl vdd vss tdc_line
xmr rdl vss vss vss vss vss vss vss vdd vss vss vss vss vss vss vss rstart vdd vss tdc_mux8
xrgd rdl vss vss vdd vss tdc_pass  $ load dummy, each phase copy feeds two selectors

* selector a picks the phase after the registered octant, selector b the one after it
xma pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 asel vdd vss tdc_mux8
xmb pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bsel vdd vss tdc_mux8

* calibration routing: with cal high the start comes from selector a and the stop from b
xcal cal calb vdd vss tdc_inv
xms0 asel cal ms0 vdd vss tdc_nand2
xms1 rstart calb ms1 vdd vss tdc_nand2
xmsd rstart vss msd vdd vss tdc_nand2  $ load dummy, asel drives two gates
xmtd bsel vss mtd vdd vss tdc_nand2  $ load dummy
xms2 ms0 ms1 start vdd vss tdc_nand2
xmt0 bsel cal mt0 vdd vss tdc_nand2
xmt1 asel calb mt1 vdd vss tdc_nand2
xmt2 mt0 mt1 stop vdd vss tdc_nand2

* start and stop latches hold the chains active until the next clear, so the arbiters and
* done keep their state through the falling reference edge
xls0 clr lsb ls vdd vss tdc_nor2 wn=0.84 wp=1.68
xls1 start ls lsb vdd vss tdc_nor2 wn=0.84 wp=1.68
xlt0 clr ltb lt vdd vss tdc_nor2 wn=0.84 wp=1.68
xlt1 stop lt ltb vdd vss tdc_nor2 wn=0.84 wp=1.68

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

* wire loads: half-phases 30 um from the divider's interpolators, ref 60 um, rclk 100 um, clear
* 200 um along both chains, line outputs, registers and selects 20 um
cwh0 h0 vss 6f
cwh1 h1 vss 6f
cwh2 h2 vss 6f
cwh3 h3 vss 6f
cwh4 h4 vss 6f
cwh5 h5 vss 6f
cwh6 h6 vss 6f
cwh7 h7 vss 6f
cwref ref vss 12f
cwrclk rclk vss 20f
cwclr clr vss 40f
cwrdl rdl vss 4f
* The stop reaches the vernier about 30 ps later than the start at tt, against the copies'
* spacing in calibration, because a copy's front end takes the slower edge of the flop copy and
* its selector's other inputs toggle. The start's front end carries 6 fF more (5 ps a fF at tt).
cwrf rf vss 6f
cwpd0 pd0 vss 4f
cwpd1 pd1 vss 4f
cwpd2 pd2 vss 4f
cwpd3 pd3 vss 4f
cwpd4 pd4 vss 4f
cwpd5 pd5 vss 4f
cwpd6 pd6 vss 4f
cwpd7 pd7 vss 4f
cws0 sel0 vss 4f
cws1 sel1 vss 4f
cws2 sel2 vss 4f
cws3 sel3 vss 4f
cws4 sel4 vss 4f
cws5 sel5 vss 4f
cws6 sel6 vss 4f
cws7 sel7 vss 4f
cwr0 r0 vss 4f
cwr1 r1 vss 4f
cwr2 r2 vss 4f
cwr3 r3 vss 4f
cwr4 r4 vss 4f
cwr5 r5 vss 4f
cwr6 r6 vss 4f
cwr7 r7 vss 4f
.ends codelock_tdc
