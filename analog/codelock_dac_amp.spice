* codelock_dac_amp: n-well buffer, folded cascode and PMOS common source, with the well clamp
.subckt codelock_dac_amp vdd vss en ibias bias_ok vin vout

* enable, on = en & bias_ok
* While vdd ramps the kit buffers and bias_ok float up with it and every
* device is subthreshold, so the gate is skewed towards off and two small
* capacitors tie onb to vdd and on to vss until the logic takes over.
Xlp1 onb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xlp2 onb bias_ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xln1 onb en lmid vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1      $ long, weak stack
Xln2 lmid bias_ok vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
Xlp3 on onb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
Xln3 on onb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     $ lvt, holds on low from vdd near 0.4 V
Xcu onb vdd sky130_fd_pr__cap_mim_m3_1 W=5 L=5                                                       $ about 55 fF, ten times the gate load of onb
Xcd on vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                      $ about 0.2 pF, outweighs the clamp gate to vdd

* bias, 10 uA units from the bias block
Xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1       $ unit diode, L=2 for mirror accuracy
Xnp1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1       $ 10 uA into the source diode
Xnp2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 10 uA into the cascode diode
Xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1            $ 1/11 of the folding sources
Xpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1         $ narrow, so fa and fb sit about 0.2 V below vdd
Xpn vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1           $ 10 uA into the nmos cascode diode
Xnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1         $ weak diode, keeps the mirror drains out of triode

* input pair, vin on the output side
Xm1 fa vout tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=60 ad=8.7 as=11.6 pd=1.74 ps=22.3 nf=1      $ 60 um2 for 1.0 mV sigma; body effect lifts Vth to 0.6 V, so drains near vdd-0.2 stay saturated
Xm2 fb vin tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=60 ad=8.7 as=11.6 pd=1.74 ps=22.3 nf=1
Xnt tail ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 ad=2.9 as=5.8 pd=0.58 ps=21.2 nf=1         $ 100 uA tail, about 1 mS per side

* folded cascode
Xp1 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=110 ad=15.9 as=19.1 pd=2.9 ps=25.5 nf=1          $ 110 uA at Vdsat 0.18 V; wide for 0.8 mV of input-referred sigma
Xp2 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=110 ad=15.9 as=19.1 pd=2.9 ps=25.5 nf=1
Xp3 c vbpc fa vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
Xp4 d vbpc fb vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
Xn3 c vbnc ma vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 ad=5.8 as=8.7 pd=1.16 ps=21.7 nf=1           $ wide for a high gm at mb, the compensation node
Xn4 d vbnc mb vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 ad=5.8 as=8.7 pd=1.16 ps=21.7 nf=1
Xn5 ma c vss vss sky130_fd_pr__nfet_01v8 L=2 W=12 ad=3.48 as=3.48 pd=24.6 ps=24.6 nf=1             $ 60 uA mirror; its slow pole damps the loop at the bottom code
Xn6 mb c vss vss sky130_fd_pr__nfet_01v8 L=2 W=12 ad=3.48 as=3.48 pd=24.6 ps=24.6 nf=1

* output stage and compensation
Xpo vout d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 ad=11.6 as=14.5 pd=2.32 ps=22.9 nf=1   $ 100 uA at 80 mV Vds at the top code; wider only adds gate load
Xno vout ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 ad=2.9 as=5.8 pd=0.58 ps=21.2 nf=1         $ 100 uA, pulls the well down at 50 V/us
Xcc vout mb sky130_fd_pr__cap_mim_m3_1 W=22 L=22                                                  $ about 1 pF into the cascode source, no feedforward zero

* shutdown and well clamp
Xsn1 ibias onb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xsn2 vbnc onb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xsp1 vbp on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xsp2 vbpc on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xsp3 d on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xcl vout on vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 ad=5.8 as=8.7 pd=1.16 ps=21.7 nf=1      $ lvt and wide, so it carries the well charging current from vdd = 0.5 V on a 1 us ramp at -40 C

* wire loads
Cw_onb onb vss 2f
Cw_on on vss 2f
Cw_lmid lmid vss 2f
Cw_ibias ibias vss 2f
Cw_vbp vbp vss 2f
Cw_vbpc vbpc vss 2f
Cw_vbnc vbnc vss 2f
Cw_tail tail vss 2f
Cw_fa fa vss 2f
Cw_fb fb vss 2f
Cw_c c vss 2f
Cw_d d vss 2f
Cw_ma ma vss 2f
Cw_mb mb vss 2f
Cw_vout vout vss 2f
.ends codelock_dac_amp
