* Codelock divider-edge bench: TDC and divider, reference stepped across the divider edge
* Runs in a folder that holds header.spice (corner models, .param vdd), cells.spice (the IP's
* cells), kitcells.spice (sky130_fd_sc_hd clkbuf_4 and buf_2) and run.spice, which sets the run:
*   .param first=-25p step=-25p count=37 ref_start=1 lead_only=0
* The reference then lands first + i * step from the divider edge for i = -2 .. count - 1, the
* first two words leading the decoder in. With ref_start at 1 s the deck finds the divider edge
* in a warm-up run of its own and aims the reference at it; lead_only=1 stops after the warm-up run and
* prints the edge ("lead_in tdiv = ...") so that several runs can share one warm-up run.
* Each word is printed as "row OFFSET_PS C0..C7 FINE DIV_S0 DIV_S1 DONE".
.include header.spice
.include cells.spice
.include kitcells.spice
.include run.spice

* 640 MHz, N = 16; the reference period is N DCO periods plus one step
.param period = 1562.5p
.param ref_period = {16 * period + step}
.param ref_high = 12.2n
.csparam supply = {vdd}
.csparam first_cs = {first}
.csparam step_cs = {step}
.csparam count_cs = {count}
.csparam ref_start_cs = {ref_start}
.csparam lead_only_cs = {lead_only}

Vip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0

* eight phases, 60 ps source edges, p0 rising at 1 ns
Vp0 p0s 0 PULSE(0 {vdd} {1n + 0 * period / 8} 60p 60p {period / 2 - 60p} {period})
Vp1 p1s 0 PULSE(0 {vdd} {1n + 1 * period / 8} 60p 60p {period / 2 - 60p} {period})
Vp2 p2s 0 PULSE(0 {vdd} {1n + 2 * period / 8} 60p 60p {period / 2 - 60p} {period})
Vp3 p3s 0 PULSE(0 {vdd} {1n + 3 * period / 8} 60p 60p {period / 2 - 60p} {period})
Vp4 p4s 0 PULSE(0 {vdd} {1n + 4 * period / 8} 60p 60p {period / 2 - 60p} {period})
Vp5 p5s 0 PULSE(0 {vdd} {1n + 5 * period / 8} 60p 60p {period / 2 - 60p} {period})
Vp6 p6s 0 PULSE(0 {vdd} {1n + 6 * period / 8} 60p 60p {period / 2 - 60p} {period})
Vp7 p7s 0 PULSE(0 {vdd} {1n + 7 * period / 8} 60p 60p {period / 2 - 60p} {period})

* phases through kit clock buffers into the TDC and the divider, running throughout because the
* counter needs every edge; 10 fF stands for the phase buffer input and its wire
Xp0 p0s vss vss vbench vbench p0 sky130_fd_sc_hd__clkbuf_4
Xp1 p1s vss vss vbench vbench p1 sky130_fd_sc_hd__clkbuf_4
Xp2 p2s vss vss vbench vbench p2 sky130_fd_sc_hd__clkbuf_4
Xp3 p3s vss vss vbench vbench p3 sky130_fd_sc_hd__clkbuf_4
Xp4 p4s vss vss vbench vbench p4 sky130_fd_sc_hd__clkbuf_4
Xp5 p5s vss vss vbench vbench p5 sky130_fd_sc_hd__clkbuf_4
Xp6 p6s vss vss vbench vbench p6 sky130_fd_sc_hd__clkbuf_4
Xp7 p7s vss vss vbench vbench p7 sky130_fd_sc_hd__clkbuf_4
Cp0 p0 0 10f
Cp1 p1 0 10f
Cp2 p2 0 10f
Cp3 p3 0 10f
Cp4 p4 0 10f
Cp5 p5 0 10f
Cp6 p6 0 10f
Cp7 p7 0 10f

* reference, 300 ps edges into a kit clock buffer
Vref refs 0 PULSE(0 {vdd} {ref_start} 300p 300p {ref_high} {ref_period})
Xref refs vss vss vbench vbench ref sky130_fd_sc_hd__clkbuf_4

* a copy of the reference buffer, pulsed once in the warm-up run for its delay
Vrefcopy refcopys 0 PULSE(0 {vdd} 20n 300p 300p 5n 1)
Xrefcopy refcopys vss vss vbench vbench refcopy sky130_fd_sc_hd__clkbuf_4
Crefcopy refcopy 0 5f

* N = 16 and calibration off through kit buffers
Vhigh high 0 {vdd}
Xr0 vss vss vss vbench vbench ratio0 sky130_fd_sc_hd__buf_2
Xr1 vss vss vss vbench vbench ratio1 sky130_fd_sc_hd__buf_2
Xr2 vss vss vss vbench vbench ratio2 sky130_fd_sc_hd__buf_2
Xr3 vss vss vss vbench vbench ratio3 sky130_fd_sc_hd__buf_2
Xr4 high vss vss vbench vbench ratio4 sky130_fd_sc_hd__buf_2
Xcal vss vss vss vbench vbench cal sky130_fd_sc_hd__buf_2

* divider and TDC
Xdiv vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ratio0 ratio1 ratio2 ratio3 ratio4 div div4 codelock_div
Xtdc vdd vss ref cal p0 p1 p2 p3 p4 p5 p6 p7 div div4
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ div_s0 div_s1 done codelock_tdc

* controller pins and wire, 3 fF each
Cc0 coarse0 0 3f
Cc1 coarse1 0 3f
Cc2 coarse2 0 3f
Cc3 coarse3 0 3f
Cc4 coarse4 0 3f
Cc5 coarse5 0 3f
Cc6 coarse6 0 3f
Cc7 coarse7 0 3f
Cf0 fine0 0 3f
Cf1 fine1 0 3f
Cf2 fine2 0 3f
Cf3 fine3 0 3f
Cf4 fine4 0 3f
Cf5 fine5 0 3f
Cf6 fine6 0 3f
Cf7 fine7 0 3f
Cf8 fine8 0 3f
Cf9 fine9 0 3f
Cf10 fine10 0 3f
Cf11 fine11 0 3f
Cf12 fine12 0 3f
Cf13 fine13 0 3f
Cf14 fine14 0 3f
Cf15 fine15 0 3f
Cf16 fine16 0 3f
Cf17 fine17 0 3f
Cf18 fine18 0 3f
Cf19 fine19 0 3f
Cf20 fine20 0 3f
Cf21 fine21 0 3f
Cf22 fine22 0 3f
Cf23 fine23 0 3f
Cf24 fine24 0 3f
Cf25 fine25 0 3f
Cf26 fine26 0 3f
Cf27 fine27 0 3f
Cf28 fine28 0 3f
Cf29 fine29 0 3f
Cf30 fine30 0 3f
Cf31 fine31 0 3f
Cf32 fine32 0 3f
Cf33 fine33 0 3f
Cf34 fine34 0 3f
Cf35 fine35 0 3f
Cf36 fine36 0 3f
Cf37 fine37 0 3f
Cf38 fine38 0 3f
Cf39 fine39 0 3f
Cds0 div_s0 0 3f
Cds1 div_s1 0 3f
Cdone done 0 3f

.control
set num_threads=1
option method=trap bypass=1 klu
let first = first_cs
let stepsize = step_cs
let count = count_cs
let start = ref_start_cs
let period = 1562.5e-12
let half = supply / 2

* warm-up run: the divider clears any start state within 23 clocks, then its edges come every 16
* periods; the earlier of the last two edges before 80 ns is the one to aim at
if start ge 1
  save div refcopy
  tran 20p 80n
  meas tran tdiv1 when v(div)=$&half rise=last
  let tback = tdiv1 - 20 * period
  meas tran tdiv0 when v(div)=$&half rise=1 from=$&tback
  meas tran trc when v(refcopy)=$&half rise=1
  let divided = (tdiv1 - tdiv0) / period
  let buffer = trc - 20.15n
  echo "lead_in tdiv = $&tdiv0"
  echo "lead_in buffer = $&buffer"
  echo "lead_in clocks = $&divided"
  if abs(divided - 16) gt 0.1
    echo "decode: the divider does not divide by 16 in the warm-up run"
    quit 1
  end
  if lead_only_cs gt 0
    quit 0
  end

  * the first warm-up run word at that divider edge, less the buffer delay and half the source
  * edge
  let start = tdiv0 + first - 2 * stepsize - buffer - 150p
  alterparam ref_start = $&start
  reset
end

let tstop = start + (count + 2) * (16 * period + stepsize) + 1n
save ref div done div_s0 div_s1 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ coarse7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
tran 20p $&tstop

* words, read 0.5 ns before the next rising reference edge
let finecount = (v(fine0) gt half) + (v(fine1) gt half) + (v(fine2) gt half) + (v(fine3) gt half)
+ + (v(fine4) gt half) + (v(fine5) gt half) + (v(fine6) gt half) + (v(fine7) gt half)
+ + (v(fine8) gt half) + (v(fine9) gt half) + (v(fine10) gt half) + (v(fine11) gt half)
+ + (v(fine12) gt half) + (v(fine13) gt half) + (v(fine14) gt half) + (v(fine15) gt half)
+ + (v(fine16) gt half) + (v(fine17) gt half) + (v(fine18) gt half) + (v(fine19) gt half)
+ + (v(fine20) gt half) + (v(fine21) gt half) + (v(fine22) gt half) + (v(fine23) gt half)
+ + (v(fine24) gt half) + (v(fine25) gt half) + (v(fine26) gt half) + (v(fine27) gt half)
+ + (v(fine28) gt half) + (v(fine29) gt half) + (v(fine30) gt half) + (v(fine31) gt half)
+ + (v(fine32) gt half) + (v(fine33) gt half) + (v(fine34) gt half) + (v(fine35) gt half)
+ + (v(fine36) gt half) + (v(fine37) gt half) + (v(fine38) gt half) + (v(fine39) gt half)
let coarseword = (v(coarse0) gt half) + 2 * (v(coarse1) gt half) + 4 * (v(coarse2) gt half)
+ + 8 * (v(coarse3) gt half) + 16 * (v(coarse4) gt half) + 32 * (v(coarse5) gt half)
+ + 64 * (v(coarse6) gt half) + 128 * (v(coarse7) gt half)
let flags = (v(div_s0) gt half) + 2 * (v(div_s1) gt half) + 4 * (v(done) gt half)

let k = 1
while k le count + 2
  let tr = -1
  meas tran tr when v(ref)=$&half rise=$&k
  let tfrom = tr - 8 * period
  let tdv = -1
  meas tran tdv when v(div)=$&half rise=1 from=$&tfrom
  let tread = tr + 16 * period + stepsize - 0.5n
  let fc = -1
  meas tran fc find finecount at=$&tread
  let cw = -1
  meas tran cw find coarseword at=$&tread
  let fl = -1
  meas tran fl find flags at=$&tread
  if tr lt 0 or tdv lt 0 or fc lt 0 or cw lt 0 or fl lt 0
    echo "decode: conversion $&k not measured"
    quit 1
  end
  let offset = (tr - tdv) * 1e12
  let c0 = floor(cw + 0.5) - 2 * floor(cw / 2 + 0.25)
  let c1 = floor(cw / 2 + 0.25) - 2 * floor(cw / 4 + 0.125)
  let c2 = floor(cw / 4 + 0.125) - 2 * floor(cw / 8 + 0.0625)
  let c3 = floor(cw / 8 + 0.0625) - 2 * floor(cw / 16 + 0.03)
  let c4 = floor(cw / 16 + 0.03) - 2 * floor(cw / 32 + 0.015)
  let c5 = floor(cw / 32 + 0.015) - 2 * floor(cw / 64 + 0.007)
  let c6 = floor(cw / 64 + 0.007) - 2 * floor(cw / 128 + 0.003)
  let c7 = floor(cw / 128 + 0.003)
  let s0 = floor(fl + 0.5) - 2 * floor(fl / 2 + 0.25)
  let s1 = floor(fl / 2 + 0.25) - 2 * floor(fl / 4 + 0.125)
  let dn = floor(fl / 4 + 0.125)
  let fcr = floor(fc + 0.5)
  echo "row $&offset $&c0 $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&fcr $&s0 $&s1 $&dn"
  let k = k + 1
end
quit 0
.endc
.end
