* codelock_dco
.subckt codelock_dco vdd vss vwell en band0 band1 band2 band3 band4 band5 band6 p0 p1 p2 p3 p4 p5 p6 p7

* Sizes in um. The main inverters run at L = 0.15 because at L = 0.3 a ring of the same
* power reached only 530 MHz on band 0 at tt, far short of the 760 MHz needed at ss.

* enable inverter, own well at vdd
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* main inverters
* The eight main inverters close one loop of eight, which alone would latch with
* p0 = p2 = p4 = p6 against p1 = p3 = p5 = p7. We therefore gate each pull-down at the
* rail with p(k+2), which is already high when p(k+3) switches in the running ring but
* low at every node that either latched state holds low, so no static state is left.
* The gate takes the place of the always-on series device, so the stack is no deeper.
* p4 keeps en there for the stop, and a dummy gate on p6 stands for the one it lacks.
* The PMOS series device sits at the rail. On the node side its internal node followed
* the node down to a threshold above vss every cycle, which cost 19% on band 0 at ss.
* NMOS 5.8 and PMOS 11.6 give about 820 MHz on band 0 at ss with the IP's phase loads of
* about 41 fF, with about 170 fF of fixed node load against the 343 fF bank.
* Series devices are twice as wide at minimum length so they add little resistance.
XMP0 p0 p3 sp0 vwell sky130_fd_pr__pfet_01v8 L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMPS0 sp0 enb vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=23.2 ad=6.73 as=6.73 pd=47 ps=47 nf=1
XMN0 p0 p3 sn0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.8 ad=1.68 as=1.68 pd=12.2 ps=12.2 nf=1
XMNS0 sn0 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMP1 p1 p4 sp1 vwell sky130_fd_pr__pfet_01v8 L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMPS1 sp1 vss vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=23.2 ad=6.73 as=6.73 pd=47 ps=47 nf=1
XMN1 p1 p4 sn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.8 ad=1.68 as=1.68 pd=12.2 ps=12.2 nf=1
XMNS1 sn1 p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMP2 p2 p5 sp2 vwell sky130_fd_pr__pfet_01v8 L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMPS2 sp2 vss vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=23.2 ad=6.73 as=6.73 pd=47 ps=47 nf=1
XMN2 p2 p5 sn2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.8 ad=1.68 as=1.68 pd=12.2 ps=12.2 nf=1
XMNS2 sn2 p4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMP3 p3 p6 sp3 vwell sky130_fd_pr__pfet_01v8 L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMPS3 sp3 vss vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=23.2 ad=6.73 as=6.73 pd=47 ps=47 nf=1
XMN3 p3 p6 sn3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.8 ad=1.68 as=1.68 pd=12.2 ps=12.2 nf=1
XMNS3 sn3 p5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMP4 p4 p7 sp4 vwell sky130_fd_pr__pfet_01v8 L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMPS4 sp4 vss vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=23.2 ad=6.73 as=6.73 pd=47 ps=47 nf=1
XMN4 p4 p7 sn4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.8 ad=1.68 as=1.68 pd=12.2 ps=12.2 nf=1
XMNS4 sn4 en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMP5 p5 p0 sp5 vwell sky130_fd_pr__pfet_01v8 L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMPS5 sp5 vss vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=23.2 ad=6.73 as=6.73 pd=47 ps=47 nf=1
XMN5 p5 p0 sn5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.8 ad=1.68 as=1.68 pd=12.2 ps=12.2 nf=1
XMNS5 sn5 p7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMP6 p6 p1 sp6 vwell sky130_fd_pr__pfet_01v8 L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMPS6 sp6 vss vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=23.2 ad=6.73 as=6.73 pd=47 ps=47 nf=1
XMN6 p6 p1 sn6 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.8 ad=1.68 as=1.68 pd=12.2 ps=12.2 nf=1
XMNS6 sn6 p0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMP7 p7 p2 sp7 vwell sky130_fd_pr__pfet_01v8 L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMPS7 sp7 vss vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=23.2 ad=6.73 as=6.73 pd=47 ps=47 nf=1
XMN7 p7 p2 sn7 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.8 ad=1.68 as=1.68 pd=12.2 ps=12.2 nf=1
XMNS7 sn7 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1
XMNSD4 vss p6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.6 ad=3.36 as=3.36 pd=23.8 ps=23.8 nf=1

* stop clamps
* en low forces p4 high and p0 low, which leaves every pair consistent, so the ring parks
* with p0..p3 low and p4..p7 high and starts from there on en rising. Minimum devices, one
* off copy on every other node for equal loading.
XMPU0 p0 vdd vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMND0 p0 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMPU1 p1 vdd vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMND1 p1 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMPU2 p2 vdd vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMND2 p2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMPU3 p3 vdd vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMND3 p3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMPU4 p4 en vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMND4 p4 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMPU5 p5 vdd vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMND5 p5 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMPU6 p6 vdd vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMND6 p6 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMPU7 p7 vdd vdd vwell sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMND7 p7 vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* cross-coupled pairs
* W = 2.2 at L = 0.3, a fifth of the main NMOS drive, holds each pair complementary.
* Twice the width cost 15% of the speed at ss. Half of it let the ring, released from
* the latched state, stay balanced between the two halves for over 40 ns at ss.
XMLP0 p0 p4 vdd vwell sky130_fd_pr__pfet_01v8 L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLN0 p0 p4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLP1 p1 p5 vdd vwell sky130_fd_pr__pfet_01v8 L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLN1 p1 p5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLP2 p2 p6 vdd vwell sky130_fd_pr__pfet_01v8 L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLN2 p2 p6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLP3 p3 p7 vdd vwell sky130_fd_pr__pfet_01v8 L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLN3 p3 p7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLP4 p4 p0 vdd vwell sky130_fd_pr__pfet_01v8 L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLN4 p4 p0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLP5 p5 p1 vdd vwell sky130_fd_pr__pfet_01v8 L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLN5 p5 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLP6 p6 p2 vdd vwell sky130_fd_pr__pfet_01v8 L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLN6 p6 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLP7 p7 p3 vdd vwell sky130_fd_pr__pfet_01v8 L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1
XMLN7 p7 p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2.2 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1

* band banks
* Binary MIM units of 1 x 1 um. Switch width is 0.125 um per unit (0.42 minimum), so Ron*C
* is about 30 ps and Q near 7 at 640 MHz when on, while the off switch adds only its
* drain junction, about 3% of the unit it isolates.
XC0_0 p0 c0_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1 m=1
XMB0_0 c0_0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC0_1 p0 c0_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=2 m=2
XMB0_1 c0_1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC0_2 p0 c0_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=4 m=4
XMB0_2 c0_2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC0_3 p0 c0_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=8 m=8
XMB0_3 c0_3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XC0_4 p0 c0_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=16 m=16
XMB0_4 c0_4 band4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC0_5 p0 c0_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=32 m=32
XMB0_5 c0_5 band5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XC0_6 p0 c0_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=64 m=64
XMB0_6 c0_6 band6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
XC1_0 p1 c1_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1 m=1
XMB1_0 c1_0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC1_1 p1 c1_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=2 m=2
XMB1_1 c1_1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC1_2 p1 c1_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=4 m=4
XMB1_2 c1_2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC1_3 p1 c1_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=8 m=8
XMB1_3 c1_3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XC1_4 p1 c1_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=16 m=16
XMB1_4 c1_4 band4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC1_5 p1 c1_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=32 m=32
XMB1_5 c1_5 band5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XC1_6 p1 c1_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=64 m=64
XMB1_6 c1_6 band6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
XC2_0 p2 c2_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1 m=1
XMB2_0 c2_0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC2_1 p2 c2_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=2 m=2
XMB2_1 c2_1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC2_2 p2 c2_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=4 m=4
XMB2_2 c2_2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC2_3 p2 c2_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=8 m=8
XMB2_3 c2_3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XC2_4 p2 c2_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=16 m=16
XMB2_4 c2_4 band4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC2_5 p2 c2_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=32 m=32
XMB2_5 c2_5 band5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XC2_6 p2 c2_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=64 m=64
XMB2_6 c2_6 band6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
XC3_0 p3 c3_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1 m=1
XMB3_0 c3_0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC3_1 p3 c3_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=2 m=2
XMB3_1 c3_1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC3_2 p3 c3_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=4 m=4
XMB3_2 c3_2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC3_3 p3 c3_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=8 m=8
XMB3_3 c3_3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XC3_4 p3 c3_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=16 m=16
XMB3_4 c3_4 band4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC3_5 p3 c3_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=32 m=32
XMB3_5 c3_5 band5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XC3_6 p3 c3_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=64 m=64
XMB3_6 c3_6 band6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
XC4_0 p4 c4_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1 m=1
XMB4_0 c4_0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC4_1 p4 c4_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=2 m=2
XMB4_1 c4_1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC4_2 p4 c4_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=4 m=4
XMB4_2 c4_2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC4_3 p4 c4_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=8 m=8
XMB4_3 c4_3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XC4_4 p4 c4_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=16 m=16
XMB4_4 c4_4 band4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC4_5 p4 c4_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=32 m=32
XMB4_5 c4_5 band5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XC4_6 p4 c4_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=64 m=64
XMB4_6 c4_6 band6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
XC5_0 p5 c5_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1 m=1
XMB5_0 c5_0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC5_1 p5 c5_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=2 m=2
XMB5_1 c5_1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC5_2 p5 c5_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=4 m=4
XMB5_2 c5_2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC5_3 p5 c5_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=8 m=8
XMB5_3 c5_3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XC5_4 p5 c5_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=16 m=16
XMB5_4 c5_4 band4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC5_5 p5 c5_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=32 m=32
XMB5_5 c5_5 band5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XC5_6 p5 c5_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=64 m=64
XMB5_6 c5_6 band6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
XC6_0 p6 c6_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1 m=1
XMB6_0 c6_0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC6_1 p6 c6_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=2 m=2
XMB6_1 c6_1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC6_2 p6 c6_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=4 m=4
XMB6_2 c6_2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC6_3 p6 c6_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=8 m=8
XMB6_3 c6_3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XC6_4 p6 c6_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=16 m=16
XMB6_4 c6_4 band4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC6_5 p6 c6_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=32 m=32
XMB6_5 c6_5 band5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XC6_6 p6 c6_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=64 m=64
XMB6_6 c6_6 band6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
XC7_0 p7 c7_0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1 m=1
XMB7_0 c7_0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC7_1 p7 c7_1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=2 m=2
XMB7_1 c7_1 band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XC7_2 p7 c7_2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=4 m=4
XMB7_2 c7_2 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC7_3 p7 c7_3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=8 m=8
XMB7_3 c7_3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XC7_4 p7 c7_4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=16 m=16
XMB7_4 c7_4 band4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XC7_5 p7 c7_5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=32 m=32
XMB7_5 c7_5 band5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XC7_6 p7 c7_6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=64 m=64
XMB7_6 c7_6 band6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1

* wire loads
* 2 x (2 fF + 50 um at 0.2 fF/um) per ring node, doubled until the block is drawn
CW0 p0 vss 24f
CW1 p1 vss 24f
CW2 p2 vss 24f
CW3 p3 vss 24f
CW4 p4 vss 24f
CW5 p5 vss 24f
CW6 p6 vss 24f
CW7 p7 vss 24f

* well junction
* n-well to substrate for about 300 um of ring PMOS, estimated 1200 um2 and 140 um of edge
XDW vss vwell sky130_fd_pr__model__parasitic__diode_ps2nw area=1200 perim=140
.ends codelock_dco
