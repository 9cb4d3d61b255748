* codelock_phase_buf
* Junctions: ad/as = W*0.29 um, pd/ps = 2*(W+0.29) um (single finger, one contact row).
.subckt codelock_phase_buf vdd vss in out

* first stage, kept small so the gate output sees one light load
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38

* output stage, 110 fF load
* fanout of about 4 from the first stage; Wp/Wn = 2.4 balances rise and fall for the 47 to 53% duty cycle at 720 MHz
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 mult=4 m=4

* wire
Cmid mid vss 2f
Cout out vss 6f
.ends codelock_phase_buf
