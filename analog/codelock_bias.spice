* codelock_bias: beta multiplier with start-up, enable and bias_ok
.subckt codelock_bias vdd vss en ibias bias_ok

* core
* n2 is an lvt device, so the current is set by the threshold step between
* the two types plus the K=2 term, over R1. This drifts less with temperature
* than a plain pair: a plain K=8 pair spread from 7.7 uA (ss, -40 C) to
* 13.6 uA (ff, 85 C), which leaves almost no margin in the 30% window.
Xn1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1       $ diode side, L=1 for matching, moderate inversion at 10 uA
Xn2 vgp vgn src vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ K=2 against n1
Xp1 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1    $ wide, Vsg at most 1.23 V (ss, -40 C) leaves n2 0.36 V of Vds
Xp2 vgn vgp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1    $ same as p1, 1:1 mirror

XR1 src vss vss sky130_fd_pr__res_high_po_0p69 l=28 $ about 13.7 kOhm, centres the corner spread on 10 uA

* output
Xpo ibias vgp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ same as p1, sources 10 uA

* enable
Xip enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1  $ twice Xin for a balanced edge, drives three small gates
Xin enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, light load
Xpe vgp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ minimum, pulls vgp to vdd and holds every PMOS off
Xne vgn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, discharges vgn while disabled

* start-up
Xsp st enb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ long, so its pull-up stays far below the 10 uA of Xsn
Xsn st vgn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ copy of n1, pulls st low once the core runs
Xsd st enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, keeps the kick off while disabled
Xsk vgp st vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1       $ long, limits the start-up overshoot to about twice the final current

* bias_ok
* Xcn copies n2 with a larger source resistor, so it sinks about as much as
* n2 at low current and clearly less near 10 uA, where the drop on the
* resistor matters. Xch wins, and sense rises, once the current passes about
* half of its final value, in a slow supply ramp as well.
Xch sense vgp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1           $ 3/4 of p1
Xcn sense vgn rsense vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1     $ same as n2
XRc rsense vss vss sky130_fd_pr__res_high_po_0p35 l=36                                                  $ about 37 kOhm, 2.7 times R1, sets the trip near half current
Xcd sense enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ minimum, holds bias_ok low while disabled
Xck sense st vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1     $ minimum, holds bias_ok low during the kick
Xbp senseb sense vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ small, drives one inverter
Xbn senseb sense vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
Xop bias_ok senseb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1      $ drives a few fF and one gate
Xon bias_ok senseb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  $ half of Xop

* wire loads, 2 fF per short net
Cw_vgp vgp vss 2f
Cw_vgn vgn vss 2f
Cw_src src vss 2f
Cw_st st vss 2f
Cw_enb enb vss 2f
Cw_sense sense vss 2f
Cw_senseb senseb vss 2f
Cw_rsense rsense vss 2f
Cw_bias_ok bias_ok vss 2f
Cw_ibias ibias vss 2f
.ends
