* codelock_dac_amp: n-well buffer, folded cascode and PMOS common source, with the well clamp
.subckt codelock_dac_amp vdd vss en ibias bias_ok vin vout

* enable: the internal bias follows en alone, so it starts with the bias block; the output
* stage and the well clamp follow on = en & bias_ok & fold_ok. bias_ok rises before vbp and
* vbnc are up, and a release then left d floating while Xno pulled the well 0.5 V below its tap.
* While vdd ramps the kit buffers and bias_ok float up with it and every
* device is subthreshold, so the gate is skewed towards off and two small
* capacitors tie onb to vdd and on to vss until the logic takes over.
Xlp1 onb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xlp2 onb bias_ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xln1 onb en lmid vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1      $ long, weak stack
Xln2 lmid bias_ok lmid2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
Xlp4 onb fold_ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xln4 lmid2 fold_ok vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
Xlp3 on onb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
Xln3 on onb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     $ lvt, holds on low from vdd near 0.4 V
Xcu onb vdd sky130_fd_pr__cap_mim_m3_1 W=5 L=5                                                       $ about 55 fF, ten times the gate load of onb
Xcd on vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12                                                      $ about 0.3 pF, outweighs the clamp gate to vdd

* fold bias detector
* foldb is preset high while en is low and only falls once the cascode diodes carry
* current, which needs vbp up first, so fold_ok implies the whole fold is biased.
Xfr foldb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1    $ minimum, presets foldb
Xfp foldb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1          $ a fifth of a unit, 2 uA: trips at a fifth of the diode current
Xfn foldb vbnc vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1         $ copy of one cascode diode
Xfip fold_ok foldb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xfin fold_ok foldb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* bias, 10 uA units from the bias block
Xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1       $ unit diode, L=2 for mirror accuracy
Xnp1a vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ five units, 50 uA into the source diode: vbp carries 3.3 pF of folding gates, one unit took 140 ns to bring down 2 pF
Xnp1b vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xnp1c vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xnp1d vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xnp1e vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xnp2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 10 uA into the cascode diode
Xpda vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1           $ five units of 1/18 of a folding source, so the ratio holds without width effects
Xpdb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
Xpdc vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
Xpdd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
Xpde vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
Xpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1   $ narrow, so fa and fb sit about 0.2 V below vdd
Xpna vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1          $ two units, 20 uA into two cascode diodes: same vbnc, charged twice as fast at start-up
Xpnb vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 nf=1
Xnca vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1        $ weak diode, keeps the mirror drains out of triode
Xncb vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xpbo nbo vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 ad=5.8 as=5.8 pd=40.6 ps=40.6 nf=1           $ two units, 20 uA, so Xno is at full current before the well has fallen far at start-up
Xnbo nbo nbo vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1         $ two unit diodes, a tenth of Xno

* input pair, vin on the output side
Xm1 fa vout tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=60 ad=8.7 as=11.6 pd=1.74 ps=22.3 nf=1      $ 60 um2 for 1.0 mV sigma; body effect lifts Vth to 0.6 V, so drains near vdd-0.2 stay saturated
Xm2 fb vin tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=60 ad=8.7 as=11.6 pd=1.74 ps=22.3 nf=1
Xnt tail ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 ad=2.9 as=5.8 pd=0.58 ps=21.2 nf=1         $ 100 uA tail, about 1 mS per side

* folded cascode
Xp1 fa vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=180 ad=26.0 as=31.3 pd=4.74 ps=41.7 nf=1          $ 1.2 to 1.45 times the tail over the corners, so a switched pair never empties its cascode branch
Xp2 fb vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=180 ad=26.0 as=31.3 pd=4.74 ps=41.7 nf=1
Xp3 c vbpc fa vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 ad=5.8 as=8.7 pd=1.16 ps=21.7 nf=1            $ wide for a small overdrive, so d can rise to 0.39 V below vdd at ff, 85 C
Xp4 d vbpc fb vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 ad=5.8 as=8.7 pd=1.16 ps=21.7 nf=1
Xn3 c vbnc ma vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 ad=5.8 as=8.7 pd=1.16 ps=21.7 nf=1           $ wide for a high gm at mb, the compensation node
Xn4 d vbnc mb vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 ad=5.8 as=8.7 pd=1.16 ps=21.7 nf=1
Xn5 ma c vss vss sky130_fd_pr__nfet_01v8 L=2 W=12 ad=3.48 as=3.48 pd=24.6 ps=24.6 nf=1             $ 100 uA mirror; its slow pole damps the loop at the bottom code
Xn6 mb c vss vss sky130_fd_pr__nfet_01v8 L=2 W=12 ad=3.48 as=3.48 pd=24.6 ps=24.6 nf=1

* output stage and compensation
Xpo vout d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=80 ad=11.6 as=17.3 pd=2.34 ps=43.5 nf=1      $ L=0.5 for output resistance at code 255, wide enough for 200 uA with d inside the cascode's range at ff, 85 C
* Xno has its own diode rather than ibias: its 0.7 pF gate would slow ibias, and through
* nbo it only starts to pull once vbp is up and the clamp has let go.
* Xno sinks twice the tail, so a falling well is held to the tail current into Cc and Xpo
* keeps conducting. A pull-down below that cuts Xpo off on a step up in code, and the well
* overshoots its tap while d comes back from vdd.
Xno vout nbo vss vss sky130_fd_pr__nfet_01v8 L=2 W=40 ad=5.8 as=11.6 pd=1.16 ps=42.4 nf=1          $ 200 uA
Xcc vout mb sky130_fd_pr__cap_mim_m3_1 W=36 L=36                                                  $ about 2.5 pF, 70 degrees of margin at code 0 at ff and ff, 85 C

* shutdown and well clamp
* While the clamp holds the well at vdd, Cc would leave mb near vdd, and Xn4 could not pull
* d down at release, so Xsm keeps mb low until on rises.
Xei enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1     $ twice Xein for a balanced edge, two small gates
Xein enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1   $ minimum
Xsn1 ibias enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xsn2 vbnc enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xsp1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xsp2 vbpc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xsn4 nbo onb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xsm mb onb vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1        $ weak, so once vbnc is up Xn4 sets mb against it
Xsp3 d on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xcl vout on vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 ad=8.7 as=13.0 pd=1.74 ps=32.5 nf=1      $ lvt and wide, so it carries the well charging current from vdd = 0.5 V on a 1 us ramp at -40 C

* wire loads
Cw_onb onb vss 2f
Cw_on on vss 2f
Cw_enb enb vss 2f
Cw_lmid lmid vss 2f
Cw_lmid2 lmid2 vss 2f
Cw_foldb foldb vss 2f
Cw_fold_ok fold_ok vss 2f
Cw_ibias ibias vss 2f
Cw_nbo nbo vss 2f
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
