* codelock_outgate
* Junctions: ad/as = W*0.29 um, pd/ps = 2*(W+0.29) um.
.subckt codelock_outgate vdd vss en clk out q

* local clocks
XMN1 ckn clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 ckn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 ckp ckn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master, open while clk is high
XMN3 en ckp m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 en ckn m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
* keeper, long so the data path overpowers it
XMN5 mf mb vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP5 mf mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN6 mf ckn m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP6 mf ckp m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, open while clk is low
XMN7 mb ckn s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP7 mb ckp s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN8 q s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP8 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 ad=0.371 as=0.371 pd=3.14 ps=3.14
XMN9 sf q vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP9 sf q vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN10 sf ckp s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP10 sf ckn s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate: q moves only while clk is low, so the AND cannot glitch
* NAND sized for the phase buffer's 3.4 um first stage
XMN11 g clk x vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMN12 x q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMP11 g clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP12 g q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN13 out g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP13 out g vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire
Cm m vss 1f
Cs s vss 1f
Cq q vss 3f
Cg g vss 1f
Cout out vss 2f
.ends codelock_outgate
