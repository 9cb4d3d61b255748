* Codelock divider-edge bench: TDC and divider, the reference placed word by word against the divider edge
* Runs in a folder that holds header.spice (corner models, .param vdd), cells.spice (the IP's
* cells), kitcells.spice (sky130_fd_sc_hd clkbuf_4 and buf_2) and run.spice, which sets the words:
*   .param words=4 olast=-50p o1=25p o2=0 o3=-25p o4=-50p o5=-50p ... o40=-50p
* Word i puts the reference o_i from the i-th divider edge that the deck aims at, for up to 40
* words; every o_i must be given, and olast repeats o_words. The deck pauses once the divider has
* cleared its start state, finds its edge and moves the reference train onto it. Every word is
* converted in normal mode and printed as "row OFFSET_PS C0..C7 FINE DIV_S0 DIV_S1 DONE".
.include header.spice
.include cells.spice
.include kitcells.spice
.include run.spice

* 640 MHz, N = 16
.param period = 1562.5p
.param frame = {16 * period}
.param ref_fall = 12.5n
.func edge(index, offset) {10n + (index - 1) * frame + offset}
.param guess = 9.24n
.csparam supply = {vdd}
.csparam words_cs = {words}
.csparam o1_cs = {o1}
.csparam olast_cs = {olast}
.csparam guess_cs = {guess}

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

* reference, one 300 ps pulse a word into a kit clock buffer, the first aimed at the divider's
* first rise as it comes at tt (guess), less the buffer delay and half the source edge, until the
* deck has found the edge
Vref refs 0 PWL(0 0
+ {edge(1, o1)} 0 {edge(1, o1) + 300p} {vdd} {edge(1, o1) + ref_fall} {vdd} {edge(1, o1) + ref_fall + 300p} 0
+ {edge(2, o2)} 0 {edge(2, o2) + 300p} {vdd} {edge(2, o2) + ref_fall} {vdd} {edge(2, o2) + ref_fall + 300p} 0
+ {edge(3, o3)} 0 {edge(3, o3) + 300p} {vdd} {edge(3, o3) + ref_fall} {vdd} {edge(3, o3) + ref_fall + 300p} 0
+ {edge(4, o4)} 0 {edge(4, o4) + 300p} {vdd} {edge(4, o4) + ref_fall} {vdd} {edge(4, o4) + ref_fall + 300p} 0
+ {edge(5, o5)} 0 {edge(5, o5) + 300p} {vdd} {edge(5, o5) + ref_fall} {vdd} {edge(5, o5) + ref_fall + 300p} 0
+ {edge(6, o6)} 0 {edge(6, o6) + 300p} {vdd} {edge(6, o6) + ref_fall} {vdd} {edge(6, o6) + ref_fall + 300p} 0
+ {edge(7, o7)} 0 {edge(7, o7) + 300p} {vdd} {edge(7, o7) + ref_fall} {vdd} {edge(7, o7) + ref_fall + 300p} 0
+ {edge(8, o8)} 0 {edge(8, o8) + 300p} {vdd} {edge(8, o8) + ref_fall} {vdd} {edge(8, o8) + ref_fall + 300p} 0
+ {edge(9, o9)} 0 {edge(9, o9) + 300p} {vdd} {edge(9, o9) + ref_fall} {vdd} {edge(9, o9) + ref_fall + 300p} 0
+ {edge(10, o10)} 0 {edge(10, o10) + 300p} {vdd} {edge(10, o10) + ref_fall} {vdd} {edge(10, o10) + ref_fall + 300p} 0
+ {edge(11, o11)} 0 {edge(11, o11) + 300p} {vdd} {edge(11, o11) + ref_fall} {vdd} {edge(11, o11) + ref_fall + 300p} 0
+ {edge(12, o12)} 0 {edge(12, o12) + 300p} {vdd} {edge(12, o12) + ref_fall} {vdd} {edge(12, o12) + ref_fall + 300p} 0
+ {edge(13, o13)} 0 {edge(13, o13) + 300p} {vdd} {edge(13, o13) + ref_fall} {vdd} {edge(13, o13) + ref_fall + 300p} 0
+ {edge(14, o14)} 0 {edge(14, o14) + 300p} {vdd} {edge(14, o14) + ref_fall} {vdd} {edge(14, o14) + ref_fall + 300p} 0
+ {edge(15, o15)} 0 {edge(15, o15) + 300p} {vdd} {edge(15, o15) + ref_fall} {vdd} {edge(15, o15) + ref_fall + 300p} 0
+ {edge(16, o16)} 0 {edge(16, o16) + 300p} {vdd} {edge(16, o16) + ref_fall} {vdd} {edge(16, o16) + ref_fall + 300p} 0
+ {edge(17, o17)} 0 {edge(17, o17) + 300p} {vdd} {edge(17, o17) + ref_fall} {vdd} {edge(17, o17) + ref_fall + 300p} 0
+ {edge(18, o18)} 0 {edge(18, o18) + 300p} {vdd} {edge(18, o18) + ref_fall} {vdd} {edge(18, o18) + ref_fall + 300p} 0
+ {edge(19, o19)} 0 {edge(19, o19) + 300p} {vdd} {edge(19, o19) + ref_fall} {vdd} {edge(19, o19) + ref_fall + 300p} 0
+ {edge(20, o20)} 0 {edge(20, o20) + 300p} {vdd} {edge(20, o20) + ref_fall} {vdd} {edge(20, o20) + ref_fall + 300p} 0
+ {edge(21, o21)} 0 {edge(21, o21) + 300p} {vdd} {edge(21, o21) + ref_fall} {vdd} {edge(21, o21) + ref_fall + 300p} 0
+ {edge(22, o22)} 0 {edge(22, o22) + 300p} {vdd} {edge(22, o22) + ref_fall} {vdd} {edge(22, o22) + ref_fall + 300p} 0
+ {edge(23, o23)} 0 {edge(23, o23) + 300p} {vdd} {edge(23, o23) + ref_fall} {vdd} {edge(23, o23) + ref_fall + 300p} 0
+ {edge(24, o24)} 0 {edge(24, o24) + 300p} {vdd} {edge(24, o24) + ref_fall} {vdd} {edge(24, o24) + ref_fall + 300p} 0
+ {edge(25, o25)} 0 {edge(25, o25) + 300p} {vdd} {edge(25, o25) + ref_fall} {vdd} {edge(25, o25) + ref_fall + 300p} 0
+ {edge(26, o26)} 0 {edge(26, o26) + 300p} {vdd} {edge(26, o26) + ref_fall} {vdd} {edge(26, o26) + ref_fall + 300p} 0
+ {edge(27, o27)} 0 {edge(27, o27) + 300p} {vdd} {edge(27, o27) + ref_fall} {vdd} {edge(27, o27) + ref_fall + 300p} 0
+ {edge(28, o28)} 0 {edge(28, o28) + 300p} {vdd} {edge(28, o28) + ref_fall} {vdd} {edge(28, o28) + ref_fall + 300p} 0
+ {edge(29, o29)} 0 {edge(29, o29) + 300p} {vdd} {edge(29, o29) + ref_fall} {vdd} {edge(29, o29) + ref_fall + 300p} 0
+ {edge(30, o30)} 0 {edge(30, o30) + 300p} {vdd} {edge(30, o30) + ref_fall} {vdd} {edge(30, o30) + ref_fall + 300p} 0
+ {edge(31, o31)} 0 {edge(31, o31) + 300p} {vdd} {edge(31, o31) + ref_fall} {vdd} {edge(31, o31) + ref_fall + 300p} 0
+ {edge(32, o32)} 0 {edge(32, o32) + 300p} {vdd} {edge(32, o32) + ref_fall} {vdd} {edge(32, o32) + ref_fall + 300p} 0
+ {edge(33, o33)} 0 {edge(33, o33) + 300p} {vdd} {edge(33, o33) + ref_fall} {vdd} {edge(33, o33) + ref_fall + 300p} 0
+ {edge(34, o34)} 0 {edge(34, o34) + 300p} {vdd} {edge(34, o34) + ref_fall} {vdd} {edge(34, o34) + ref_fall + 300p} 0
+ {edge(35, o35)} 0 {edge(35, o35) + 300p} {vdd} {edge(35, o35) + ref_fall} {vdd} {edge(35, o35) + ref_fall + 300p} 0
+ {edge(36, o36)} 0 {edge(36, o36) + 300p} {vdd} {edge(36, o36) + ref_fall} {vdd} {edge(36, o36) + ref_fall + 300p} 0
+ {edge(37, o37)} 0 {edge(37, o37) + 300p} {vdd} {edge(37, o37) + ref_fall} {vdd} {edge(37, o37) + ref_fall + 300p} 0
+ {edge(38, o38)} 0 {edge(38, o38) + 300p} {vdd} {edge(38, o38) + ref_fall} {vdd} {edge(38, o38) + ref_fall + 300p} 0
+ {edge(39, o39)} 0 {edge(39, o39) + 300p} {vdd} {edge(39, o39) + ref_fall} {vdd} {edge(39, o39) + ref_fall + 300p} 0
+ {edge(40, o40)} 0 {edge(40, o40) + 300p} {vdd} {edge(40, o40) + ref_fall} {vdd} {edge(40, o40) + ref_fall + 300p} 0)
+ td={guess - 10n - 290p}
Xref refs vss vss vbench vbench ref sky130_fd_sc_hd__clkbuf_4

* a copy of the reference buffer, pulsed once for its delay
Vrefcopy refcopys 0 PULSE(0 {vdd} 5n 300p 300p 5n 1)
Xrefcopy refcopys vss vss vbench vbench refcopy sky130_fd_sc_hd__clkbuf_4
Crefcopy refcopy 0 5f

* N = 16 and normal mode through kit buffers
Vhigh high 0 {vdd}
Xr0 vss vss vss vbench vbench ratio0 sky130_fd_sc_hd__buf_2
Xr1 vss vss vss vbench vbench ratio1 sky130_fd_sc_hd__buf_2
Xr2 vss vss vss vbench vbench ratio2 sky130_fd_sc_hd__buf_2
Xr3 vss vss vss vbench vbench ratio3 sky130_fd_sc_hd__buf_2
Xr4 high vss vss vbench vbench ratio4 sky130_fd_sc_hd__buf_2
Xcal0 vss vss vss vbench vbench cal0 sky130_fd_sc_hd__buf_2
Xcal1 vss vss vss vbench vbench cal1 sky130_fd_sc_hd__buf_2

* divider and TDC, the divider's Johnson counter starting with q1 to q5 low and q6 to q9 high
* (odd nodes inverted), so that its first rise comes at about 9 ns; the divider's half-phases
* h0 to h7 stay open as in the IP
.ic v(xdiv.n1)={vdd} v(xdiv.n2)=0 v(xdiv.n3)={vdd} v(xdiv.n4)=0 v(xdiv.n5)={vdd}
.ic v(xdiv.n6)={vdd} v(xdiv.n7)=0 v(xdiv.n8)={vdd} v(xdiv.n9)=0
Xdiv vdd vss p0 p1 p2 p3 p4 p5 p6 p7 ratio0 ratio1 ratio2 ratio3 ratio4 div div4
+ h0 h1 h2 h3 h4 h5 h6 h7 codelock_div
* the divider's output wires to the TDC, as in codelock_analog
Cdiv div 0 20f
Cdiv4 div4 0 20f
Xtdc vdd vss ref cal0 cal1 p0 p1 p2 p3 p4 p5 p6 p7 div div4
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
let words = words_cs
let period = 1562.5e-12
let frame = 16 * period
let half = supply / 2
let settled = 1n + 23 * period

save ref refcopy div done div_s0 div_s1 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ coarse7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26
+ fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39

* The divider starts in a legal counter state, so its edges are regular from the first, and the
* first word goes out at the first rise as it comes at tt. The deck pauses at 12 ns and, failing
* a rise by then, at 20, 33, 45 and 63 ns, the last two long enough for any start state to clear.
* It then aims every later word at the rise that came, or, when the guess missed it, sends the
* words again from a divider edge at least 1 ns ahead. The step limit is the tran step unless
* given, so it is lifted to 1 ns, and the truncation-error control sets the steps.
stop when time = 12n
stop when time = 20n
stop when time = 33n
stop when time = 45n
stop when time = 63n
tran 20p 1u 0 1n
let tdiv = -1
let tries = 1
while tdiv lt 2n and tries le 5
  if tries gt 1
    resume
  end
  let tdiv = -1
  meas tran tdiv when v(div)=$&half rise=last
  let tries = tries + 1
end
if tdiv lt 2n
  echo "decode: no divider edge by 63 ns"
  quit 1
end
let trc = -1
meas tran trc when v(refcopy)=$&half rise=1
if trc lt 0
  echo "decode: no edge from the reference buffer copy"
  quit 1
end
let buffer = trc - 5.15n
let now = time[length(time) - 1]

* the first word at the guessed rise, or a frame or more on
if abs(tdiv - guess_cs) lt period / 4
  let target = tdiv
else
  let target = tdiv + frame
  while target + o1_cs - buffer - 150p lt now + 1n
    let target = target + frame
  end
end
let fired = guess_cs - 10n - 290p
let delay = target - buffer - 150p - 10n
if target gt tdiv
  let fired = delay
end
alter @vref[td] = $&delay
let tfirst = target + o1_cs - 1n

* The reference buffer drives the TDC and its copy only 5 fF, so the first word lands some 20 ps
* late; the deck measures by how much after the first edge, net of the guess that sent it, and
* moves the later words back.
let tcheck = target + o1_cs + 2n
stop when time = $&tcheck
while now lt tcheck - 1p
  resume
  let now = time[length(time) - 1]
end
let tr = -1
meas tran tr when v(ref)=$&half rise=1 from=$&tfirst
let tfrom = tr - 8 * period
let tdv = -1
meas tran tdv when v(div)=$&half rise=1 from=$&tfrom
if tr lt 0 or tdv lt 0
  echo "decode: the first word was not measured"
  quit 1
end
let late = tr - tdv - o1_cs - fired + delay
let delay = delay - late
alter @vref[td] = $&delay
let now = time[length(time) - 1]
let tend = target + (words - 1) * frame + olast_cs + 12n
stop when time = $&tend
echo "aim tdiv = $&target"
echo "aim buffer = $&buffer"
echo "aim late = $&late"
while now lt tend - 1p
  resume
  let now = time[length(time) - 1]
end

* words, read 11 ns after their reference edge, 3 ns after they are valid at ss and before the
* falling edge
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
let tlast = -1
while k le words
  let tr = -1
  meas tran tr when v(ref)=$&half rise=$&k from=$&tfirst
  let tfrom = tr - 8 * period
  let tdv = -1
  meas tran tdv when v(div)=$&half rise=1 from=$&tfrom
  let tread = tr + 11n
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
  if tlast gt 0 and abs(tdv - tlast - frame) gt 0.1 * period
    echo "decode: the divider does not divide by 16 before conversion $&k"
    quit 1
  end
  let tlast = tdv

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
