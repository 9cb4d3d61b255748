* codelock_tdc: phase samplers, next-edge selector and 24-stage vernier
.subckt codelock_tdc vdd vss ref cal p0 p1 p2 p3 p4 p5 p6 p7 div div4
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ div_s0 div_s1 done

* inverter; default 0.42/0.84, minimum nfet with the pfet twice as wide for even edges
.subckt tdc_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
Xn y a vss vss sky130_fd_pr__nfet_01v8 L={l} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 L={l} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* inverter with an lvt nfet, for the vernier and arbiters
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

.subckt tdc_vnand2 a b y vdd vss wn=0.84 wp=0.84
Xna y a x vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb x b vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt tdc_nor2 a b y vdd vss wn=0.42 wp=1.68
Xna y a vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb y b vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xpa x a vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb y b x vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt tdc_vnor2 a b y vdd vss wn=0.42 wp=1.68
Xna y a vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb y b vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xpa x a vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb y b x vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* four-high nfet stack at 1.26 for a pull-down near the NAND2 one
.subckt tdc_nand4 a b c d y vdd vss wn=1.26 wp=0.84
Xna y a x1 vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb x1 b x2 vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnc x2 c x3 vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xnd x3 d vss vss sky130_fd_pr__nfet_01v8 L={0.15} W={wn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
Xpd y d vdd vdd sky130_fd_pr__pfet_01v8 L={0.15} W={wp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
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
* the set-reset latch holds the word while the StrongARM precharges; 0.84 drives a port and two selector gates
xq o1 qb q vdd vss tdc_nand2 wn=0.84 wp=0.84
xqb o2 q qb vdd vss tdc_nand2 wn=0.84 wp=0.84
.ends

* arbiters: the first edge to arrive takes the cross-coupled pair, which then holds while both
* inputs stay active; f is high when the start edge came first
* rising edges, even vernier nodes
.subckt tdc_arb_rise s t f vdd vss
xs s gt gs vdd vss tdc_vnand2 wn=0.84 wp=0.84
xt t gs gt vdd vss tdc_vnand2 wn=0.84 wp=0.84
xo gs f vdd vss tdc_vinv wn=0.42 wp=0.84
.ends
* falling edges, odd vernier nodes; f reads 1 while the pair is cleared
.subckt tdc_arb_fall s t f vdd vss
xs s gt gs vdd vss tdc_vnor2 wn=0.42 wp=1.68
xt t gs gt vdd vss tdc_vnor2 wn=0.42 wp=1.68
xo gt f vdd vss tdc_vinv wn=0.42 wp=0.84
.ends

* reference buffer and clear pulse
* rclk carries about 60 fF (six sampler clocks, the clear and start delays), hence the 3/6 driver
xrb0 ref refb vdd vss tdc_inv wn=0.84 wp=1.68
xrb1 refb rclk vdd vss tdc_inv wn=3 wp=6
* clear lasts until the samplers and the selector have settled and ends before the start edge
xrd1 rclk rdly1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.35
xrd2 rdly1 rdly2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.35
xrd3 rdly2 rdly3 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.35
xclrb rclk rdly3 clrb vdd vss tdc_nand2 wn=0.84 wp=0.84
xclr clrb clr vdd vss tdc_inv wn=2 wp=4  $ 24 chain resets, two latches and 24 fF of wire

* phase samplers; p(k+4) is the complement of p(k), so one latch gives both bits
xsa0 rclk p0 p4 coarse0 coarse4 vdd vss tdc_saff
xsa1 rclk p1 p5 coarse1 coarse5 vdd vss tdc_saff
xsa2 rclk p2 p6 coarse2 coarse6 vdd vss tdc_saff
xsa3 rclk p3 p7 coarse3 coarse7 vdd vss tdc_saff

* divider samplers, each against its own complement
xdv0 div divb vdd vss tdc_inv wn=0.42 wp=0.84
xdv1 div4 div4b vdd vss tdc_inv wn=0.42 wp=0.84
xsd0 rclk div divb div_s0 div_s0b vdd vss tdc_saff
xsd1 rclk div4 div4b div_s1 div_s1b vdd vss tdc_saff

* next phase to rise, sel(j) = c(j-1) and not c(j)
xsel0 coarse3 coarse0 sel0 vdd vss tdc_nor2 wn=0.42 wp=1.68
xsel1 coarse4 coarse1 sel1 vdd vss tdc_nor2 wn=0.42 wp=1.68
xsel2 coarse5 coarse2 sel2 vdd vss tdc_nor2 wn=0.42 wp=1.68
xsel3 coarse6 coarse3 sel3 vdd vss tdc_nor2 wn=0.42 wp=1.68
xsel4 coarse7 coarse4 sel4 vdd vss tdc_nor2 wn=0.42 wp=1.68
xsel5 coarse0 coarse5 sel5 vdd vss tdc_nor2 wn=0.42 wp=1.68
xsel6 coarse1 coarse6 sel6 vdd vss tdc_nor2 wn=0.42 wp=1.68
xsel7 coarse2 coarse7 sel7 vdd vss tdc_nor2 wn=0.42 wp=1.68

* phase copies delayed past the selector settling time, about 0.6 ns at ss. The delay must also
* stay under half a period plus the clear less 1.5 spacings, or the selected copy is still high
* from its last pulse when the clear ends. The last stage is full size so the selector sees the
* same sharp edge from every copy.
* The leading pair (L = 0.15) is not in the start path. It holds each copy about three vernier
* steps behind the start, so a sampler that resolves late still switches its selector before the
* copy arrives, and the fine code stays clear of zero at ff where the samplers' aperture runs
* ahead of the start path.
xpd0x0 p0 pd0_x1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd0x1 pd0_x1 pd0_x2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd00 pd0_x2 pd0_1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd01 pd0_1 pd0_2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd02 pd0_2 pd0_3 vdd vss tdc_inv wn=0.42 wp=0.84
xpd03 pd0_3 pd0 vdd vss tdc_inv wn=0.84 wp=1.68
xpd1x0 p1 pd1_x1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd1x1 pd1_x1 pd1_x2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd10 pd1_x2 pd1_1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd11 pd1_1 pd1_2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd12 pd1_2 pd1_3 vdd vss tdc_inv wn=0.42 wp=0.84
xpd13 pd1_3 pd1 vdd vss tdc_inv wn=0.84 wp=1.68
xpd2x0 p2 pd2_x1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd2x1 pd2_x1 pd2_x2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd20 pd2_x2 pd2_1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd21 pd2_1 pd2_2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd22 pd2_2 pd2_3 vdd vss tdc_inv wn=0.42 wp=0.84
xpd23 pd2_3 pd2 vdd vss tdc_inv wn=0.84 wp=1.68
xpd3x0 p3 pd3_x1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd3x1 pd3_x1 pd3_x2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd30 pd3_x2 pd3_1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd31 pd3_1 pd3_2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd32 pd3_2 pd3_3 vdd vss tdc_inv wn=0.42 wp=0.84
xpd33 pd3_3 pd3 vdd vss tdc_inv wn=0.84 wp=1.68
xpd4x0 p4 pd4_x1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd4x1 pd4_x1 pd4_x2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd40 pd4_x2 pd4_1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd41 pd4_1 pd4_2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd42 pd4_2 pd4_3 vdd vss tdc_inv wn=0.42 wp=0.84
xpd43 pd4_3 pd4 vdd vss tdc_inv wn=0.84 wp=1.68
xpd5x0 p5 pd5_x1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd5x1 pd5_x1 pd5_x2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd50 pd5_x2 pd5_1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd51 pd5_1 pd5_2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd52 pd5_2 pd5_3 vdd vss tdc_inv wn=0.42 wp=0.84
xpd53 pd5_3 pd5 vdd vss tdc_inv wn=0.84 wp=1.68
xpd6x0 p6 pd6_x1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd6x1 pd6_x1 pd6_x2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd60 pd6_x2 pd6_1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd61 pd6_1 pd6_2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd62 pd6_2 pd6_3 vdd vss tdc_inv wn=0.42 wp=0.84
xpd63 pd6_3 pd6 vdd vss tdc_inv wn=0.84 wp=1.68
xpd7x0 p7 pd7_x1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd7x1 pd7_x1 pd7_x2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.15
xpd70 pd7_x2 pd7_1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd71 pd7_1 pd7_2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xpd72 pd7_2 pd7_3 vdd vss tdc_inv wn=0.42 wp=0.84
xpd73 pd7_3 pd7 vdd vss tdc_inv wn=0.84 wp=1.68
* start path: the same delay line, the same loads and a replica of the selector gates
xst0 rclk st_1 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xst1 st_1 st_2 vdd vss tdc_inv wn=0.42 wp=0.84 l=0.6
xst2 st_2 st_3 vdd vss tdc_inv wn=0.42 wp=0.84
xst3 st_3 rdl vdd vss tdc_inv wn=0.84 wp=1.68
xrg0 vdd rdl rg vdd vss tdc_nand2 wn=0.84 wp=0.84
xrgd vdd rdl rgd vdd vss tdc_nand2 wn=0.84 wp=0.84  $ load dummy, each phase copy feeds two selectors
xrg1 vdd rg vdd vdd rh vdd vss tdc_nand4
xrg2 rh vss rsb vdd vss tdc_nor2 wn=0.84 wp=1.68
xrg3 rsb rstart vdd vss tdc_inv wn=0.84 wp=1.68

* selector a picks the next phase, selector b the one after it
xga0 sel0 pd0 ga0 vdd vss tdc_nand2 wn=0.84 wp=0.84
xga1 sel1 pd1 ga1 vdd vss tdc_nand2 wn=0.84 wp=0.84
xga2 sel2 pd2 ga2 vdd vss tdc_nand2 wn=0.84 wp=0.84
xga3 sel3 pd3 ga3 vdd vss tdc_nand2 wn=0.84 wp=0.84
xga4 sel4 pd4 ga4 vdd vss tdc_nand2 wn=0.84 wp=0.84
xga5 sel5 pd5 ga5 vdd vss tdc_nand2 wn=0.84 wp=0.84
xga6 sel6 pd6 ga6 vdd vss tdc_nand2 wn=0.84 wp=0.84
xga7 sel7 pd7 ga7 vdd vss tdc_nand2 wn=0.84 wp=0.84
xha0 ga0 ga1 ga2 ga3 ha0 vdd vss tdc_nand4
xha1 ga4 ga5 ga6 ga7 ha1 vdd vss tdc_nand4
xoa0 ha0 ha1 asb vdd vss tdc_nor2 wn=0.84 wp=1.68
xoa1 asb asel vdd vss tdc_inv wn=0.84 wp=1.68
xgb0 sel0 pd1 gb0 vdd vss tdc_nand2 wn=0.84 wp=0.84
xgb1 sel1 pd2 gb1 vdd vss tdc_nand2 wn=0.84 wp=0.84
xgb2 sel2 pd3 gb2 vdd vss tdc_nand2 wn=0.84 wp=0.84
xgb3 sel3 pd4 gb3 vdd vss tdc_nand2 wn=0.84 wp=0.84
xgb4 sel4 pd5 gb4 vdd vss tdc_nand2 wn=0.84 wp=0.84
xgb5 sel5 pd6 gb5 vdd vss tdc_nand2 wn=0.84 wp=0.84
xgb6 sel6 pd7 gb6 vdd vss tdc_nand2 wn=0.84 wp=0.84
xgb7 sel7 pd0 gb7 vdd vss tdc_nand2 wn=0.84 wp=0.84
xhb0 gb0 gb1 gb2 gb3 hb0 vdd vss tdc_nand4
xhb1 gb4 gb5 gb6 gb7 hb1 vdd vss tdc_nand4
xob0 hb0 hb1 bsb vdd vss tdc_nor2 wn=0.84 wp=1.68
xob1 bsb bsel vdd vss tdc_inv wn=0.84 wp=1.68

* calibration routing: with cal high the start comes from selector a and the stop from b
xcal cal calb vdd vss tdc_inv wn=0.42 wp=0.84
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

* vernier: balanced stages (lvt 0.64, pfet 1.6); the slow chain's 0.195 um channel sets the step
* near 20 ps at ss. The clear pulls every even node low directly because a clear that rippled
* down the chain would still be under way when the next start arrives.
xs1 ls s1 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf1 lt f1 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs2 s1 s2 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf2 f1 f2 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs3 s2 s3 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf3 f2 f3 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs4 s3 s4 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf4 f3 f4 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs5 s4 s5 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf5 f4 f5 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs6 s5 s6 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf6 f5 f6 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs7 s6 s7 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf7 f6 f7 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs8 s7 s8 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf8 f7 f8 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs9 s8 s9 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf9 f8 f9 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs10 s9 s10 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf10 f9 f10 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs11 s10 s11 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf11 f10 f11 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs12 s11 s12 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf12 f11 f12 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs13 s12 s13 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf13 f12 f13 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs14 s13 s14 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf14 f13 f14 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs15 s14 s15 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf15 f14 f15 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs16 s15 s16 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf16 f15 f16 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs17 s16 s17 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf17 f16 f17 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs18 s17 s18 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf18 f17 f18 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs19 s18 s19 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf19 f18 f19 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs20 s19 s20 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf20 f19 f20 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs21 s20 s21 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf21 f20 f21 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs22 s21 s22 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf22 f21 f22 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs23 s22 s23 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf23 f22 f23 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
xs24 s23 s24 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.195
xf24 f23 f24 vdd vss tdc_vinv wn=0.64 wp=1.6 l=0.15
Xcls2 s2 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}  $ outdrives the 1.6 pfet of the stage
Xclf2 f2 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls4 s4 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf4 f4 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls6 s6 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf6 f6 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls8 s8 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf8 f8 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls10 s10 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf10 f10 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls12 s12 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf12 f12 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls14 s14 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf14 f14 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls16 s16 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf16 f16 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls18 s18 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf18 f18 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls20 s20 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf20 f20 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls22 s22 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf22 f22 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xcls24 s24 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}
Xclf24 f24 clr vss vss sky130_fd_pr__nfet_01v8_lvt L={0.15} W={0.84} ad={0.29*0.84} as={0.29*0.84} pd={2*0.84+0.58} ps={2*0.84+0.58}

* arbiters
xa0 s1 f1 fine0 vdd vss tdc_arb_fall
xa1 s2 f2 fine1 vdd vss tdc_arb_rise
xa2 s3 f3 fine2 vdd vss tdc_arb_fall
xa3 s4 f4 fine3 vdd vss tdc_arb_rise
xa4 s5 f5 fine4 vdd vss tdc_arb_fall
xa5 s6 f6 fine5 vdd vss tdc_arb_rise
xa6 s7 f7 fine6 vdd vss tdc_arb_fall
xa7 s8 f8 fine7 vdd vss tdc_arb_rise
xa8 s9 f9 fine8 vdd vss tdc_arb_fall
xa9 s10 f10 fine9 vdd vss tdc_arb_rise
xa10 s11 f11 fine10 vdd vss tdc_arb_fall
xa11 s12 f12 fine11 vdd vss tdc_arb_rise
xa12 s13 f13 fine12 vdd vss tdc_arb_fall
xa13 s14 f14 fine13 vdd vss tdc_arb_rise
xa14 s15 f15 fine14 vdd vss tdc_arb_fall
xa15 s16 f16 fine15 vdd vss tdc_arb_rise
xa16 s17 f17 fine16 vdd vss tdc_arb_fall
xa17 s18 f18 fine17 vdd vss tdc_arb_rise
xa18 s19 f19 fine18 vdd vss tdc_arb_fall
xa19 s20 f20 fine19 vdd vss tdc_arb_rise
xa20 s21 f21 fine20 vdd vss tdc_arb_fall
xa21 s22 f22 fine21 vdd vss tdc_arb_rise
xa22 s23 f23 fine22 vdd vss tdc_arb_fall
xa23 s24 f24 fine23 vdd vss tdc_arb_rise

* done once both edges have left the last stage, three gates later so the last arbiter has resolved.
* clrb takes done low straight after the rising reference edge, before the samplers change the
* coarse bits, so a runt never leaves done high over a half-updated word.
xdn0 s24 f24 dnb vdd vss tdc_nand2
xdn1 dnb dn1 vdd vss tdc_inv
xdn2 dn1 clrb dn2 vdd vss tdc_nand2
xdn3 dn2 done vdd vss tdc_inv wn=0.84 wp=1.68  $ drives the done port and its wire

* wire loads: phases 60 um, ref 60 um, rclk 80 um, clear 120 um along both chains, phase copies
* and selects 20 um, 2 fF on each vernier node
cwp0 p0 vss 12f
cwp1 p1 vss 12f
cwp2 p2 vss 12f
cwp3 p3 vss 12f
cwp4 p4 vss 12f
cwp5 p5 vss 12f
cwp6 p6 vss 12f
cwp7 p7 vss 12f
cwref ref vss 12f
cwrclk rclk vss 16f
cwclr clr vss 24f
cwd0 pd0 vss 4f
cwrdl rdl vss 4f
cws0 sel0 vss 4f
cwd1 pd1 vss 4f
cws1 sel1 vss 4f
cwd2 pd2 vss 4f
cws2 sel2 vss 4f
cwd3 pd3 vss 4f
cws3 sel3 vss 4f
cwd4 pd4 vss 4f
cws4 sel4 vss 4f
cwd5 pd5 vss 4f
cws5 sel5 vss 4f
cwd6 pd6 vss 4f
cws6 sel6 vss 4f
cwd7 pd7 vss 4f
cws7 sel7 vss 4f
cwvs1 s1 vss 2f
cwvf1 f1 vss 2f
cwvs2 s2 vss 2f
cwvf2 f2 vss 2f
cwvs3 s3 vss 2f
cwvf3 f3 vss 2f
cwvs4 s4 vss 2f
cwvf4 f4 vss 2f
cwvs5 s5 vss 2f
cwvf5 f5 vss 2f
cwvs6 s6 vss 2f
cwvf6 f6 vss 2f
cwvs7 s7 vss 2f
cwvf7 f7 vss 2f
cwvs8 s8 vss 2f
cwvf8 f8 vss 2f
cwvs9 s9 vss 2f
cwvf9 f9 vss 2f
cwvs10 s10 vss 2f
cwvf10 f10 vss 2f
cwvs11 s11 vss 2f
cwvf11 f11 vss 2f
cwvs12 s12 vss 2f
cwvf12 f12 vss 2f
cwvs13 s13 vss 2f
cwvf13 f13 vss 2f
cwvs14 s14 vss 2f
cwvf14 f14 vss 2f
cwvs15 s15 vss 2f
cwvf15 f15 vss 2f
cwvs16 s16 vss 2f
cwvf16 f16 vss 2f
cwvs17 s17 vss 2f
cwvf17 f17 vss 2f
cwvs18 s18 vss 2f
cwvf18 f18 vss 2f
cwvs19 s19 vss 2f
cwvf19 f19 vss 2f
cwvs20 s20 vss 2f
cwvf20 f20 vss 2f
cwvs21 s21 vss 2f
cwvf21 f21 vss 2f
cwvs22 s22 vss 2f
cwvf22 f22 vss 2f
cwvs23 s23 vss 2f
cwvf23 f23 vss 2f
cwvs24 s24 vss 2f
cwvf24 f24 vss 2f
.ends codelock_tdc
