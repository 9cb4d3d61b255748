* codelock_tdc testbench
* Runs from a folder holding run.inc (kit header, netlist, kit cells, .param and .csparam values)
* and sources.inc (the pwl sources of the phases, ref, cal0, cal1 and, without the divider, div
* and div4). run.inc also instances the divider or the div sources (below). Each conversion's word is read a time readat after the rising reference edge and appended to rows.txt.
.include run.inc
.include sources.inc
.option method=trap trtol=1 klu bypass=1

* supplies, the TDC and the divider each on a source of their own
vsupply_tdc vdut 0 {vdd}
vsupply_div vdiv 0 {vdd}
vsupply_buf vbuf 0 {vdd}

* ring phases, reference and mode pins through kit buffers
xbp0 p0s 0 0 vbuf vbuf p0 sky130_fd_sc_hd__clkbuf_4
xbp1 p1s 0 0 vbuf vbuf p1 sky130_fd_sc_hd__clkbuf_4
xbp2 p2s 0 0 vbuf vbuf p2 sky130_fd_sc_hd__clkbuf_4
xbp3 p3s 0 0 vbuf vbuf p3 sky130_fd_sc_hd__clkbuf_4
xbp4 p4s 0 0 vbuf vbuf p4 sky130_fd_sc_hd__clkbuf_4
xbp5 p5s 0 0 vbuf vbuf p5 sky130_fd_sc_hd__clkbuf_4
xbp6 p6s 0 0 vbuf vbuf p6 sky130_fd_sc_hd__clkbuf_4
xbp7 p7s 0 0 vbuf vbuf p7 sky130_fd_sc_hd__clkbuf_4
xbr refs 0 0 vbuf vbuf ref sky130_fd_sc_hd__clkbuf_4
xbc0 cal0s 0 0 vbuf vbuf cal0 sky130_fd_sc_hd__buf_2
xbc1 cal1s 0 0 vbuf vbuf cal1 sky130_fd_sc_hd__buf_2

* wire from the ring to each phase's loads and from the divider to the TDC, as in codelock_analog
cwp0 p0 0 10f
cwp1 p1 0 10f
cwp2 p2 0 10f
cwp3 p3 0 10f
cwp4 p4 0 10f
cwp5 p5 0 10f
cwp6 p6 0 10f
cwp7 p7 0 10f
cwdiv div 0 20f
cwdiv4 div4 0 20f

* Two ways to make div and div4, one instanced by run.inc: the divider at ratio N from the
* buffered phases, its ratio bits through kit buffers, or sources through kit buffers.
.subckt tdc_bench_divider vdiv vbuf p0 p1 p2 p3 p4 p5 p6 p7 div div4 divs div4s
vr0 rs0 0 {vdd * (ratio - 2 * floor(ratio / 2))}
vr1 rs1 0 {vdd * (floor(ratio / 2) - 2 * floor(ratio / 4))}
vr2 rs2 0 {vdd * (floor(ratio / 4) - 2 * floor(ratio / 8))}
vr3 rs3 0 {vdd * (floor(ratio / 8) - 2 * floor(ratio / 16))}
vr4 rs4 0 {vdd * (floor(ratio / 16) - 2 * floor(ratio / 32))}
xr0 rs0 0 0 vbuf vbuf r0 sky130_fd_sc_hd__buf_2
xr1 rs1 0 0 vbuf vbuf r1 sky130_fd_sc_hd__buf_2
xr2 rs2 0 0 vbuf vbuf r2 sky130_fd_sc_hd__buf_2
xr3 rs3 0 0 vbuf vbuf r3 sky130_fd_sc_hd__buf_2
xr4 rs4 0 0 vbuf vbuf r4 sky130_fd_sc_hd__buf_2
xdiv vdiv 0 p0 p1 p2 p3 p4 p5 p6 p7 r0 r1 r2 r3 r4 div div4 h0 h1 h2 h3 h4 h5 h6 h7 codelock_div
.ends

.subckt tdc_bench_sources vdiv vbuf p0 p1 p2 p3 p4 p5 p6 p7 div div4 divs div4s
xbd divs 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2
xbd4 div4s 0 0 vbuf vbuf div4 sky130_fd_sc_hd__buf_2
.ends

xdut vdut 0 ref cal0 cal1 p0 p1 p2 p3 p4 p5 p6 p7 div div4
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ div_s0 div_s1 done codelock_tdc

* next-stage loads, a flop D pin each
cl_c0 coarse0 0 5f
cl_c1 coarse1 0 5f
cl_c2 coarse2 0 5f
cl_c3 coarse3 0 5f
cl_c4 coarse4 0 5f
cl_c5 coarse5 0 5f
cl_c6 coarse6 0 5f
cl_c7 coarse7 0 5f
cl_f0 fine0 0 5f
cl_f1 fine1 0 5f
cl_f2 fine2 0 5f
cl_f3 fine3 0 5f
cl_f4 fine4 0 5f
cl_f5 fine5 0 5f
cl_f6 fine6 0 5f
cl_f7 fine7 0 5f
cl_f8 fine8 0 5f
cl_f9 fine9 0 5f
cl_f10 fine10 0 5f
cl_f11 fine11 0 5f
cl_f12 fine12 0 5f
cl_f13 fine13 0 5f
cl_f14 fine14 0 5f
cl_f15 fine15 0 5f
cl_f16 fine16 0 5f
cl_f17 fine17 0 5f
cl_f18 fine18 0 5f
cl_f19 fine19 0 5f
cl_f20 fine20 0 5f
cl_f21 fine21 0 5f
cl_f22 fine22 0 5f
cl_f23 fine23 0 5f
cl_f24 fine24 0 5f
cl_f25 fine25 0 5f
cl_f26 fine26 0 5f
cl_f27 fine27 0 5f
cl_f28 fine28 0 5f
cl_f29 fine29 0 5f
cl_f30 fine30 0 5f
cl_f31 fine31 0 5f
cl_f32 fine32 0 5f
cl_f33 fine33 0 5f
cl_f34 fine34 0 5f
cl_f35 fine35 0 5f
cl_f36 fine36 0 5f
cl_f37 fine37 0 5f
cl_f38 fine38 0 5f
cl_f39 fine39 0 5f
cl_ds0 div_s0 0 5f
cl_ds1 div_s1 0 5f
cl_done done 0 5f

.control
set num_threads=1
save ref div p0 p1 p2 p3 p4 p5 p6 p7 done div_s0 div_s1
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ xdut.clr xdut.start xdut.stop xdut.sck xdut.late
* Steps follow the truncation error with trtol at 1 instead of 7, so the windows take small
* steps and the idle time large ones. With the default trtol and a 100 ps limit the two
* 80-inverter chains drift apart by tens of ps and the code moves by several counts. Against
* trtol at 0.5 the sweep's 81 words at ss read alike but one, a word on a count's edge that read
* one count higher; the step moved 0.3% and the lock code 0.02 counts, for a quarter less CPU.
tran 5p $&tstop 0 200p
let h = half
* fine bits as four 10-bit words, which echo prints exactly; coarse as one byte
let fa = (v(fine0) gt h) + 2 * (v(fine1) gt h) + 4 * (v(fine2) gt h) + 8 * (v(fine3) gt h) + 16 * (v(fine4) gt h)
let fa = fa + 32 * (v(fine5) gt h) + 64 * (v(fine6) gt h) + 128 * (v(fine7) gt h) + 256 * (v(fine8) gt h) + 512 * (v(fine9) gt h)
let fb = (v(fine10) gt h) + 2 * (v(fine11) gt h) + 4 * (v(fine12) gt h) + 8 * (v(fine13) gt h) + 16 * (v(fine14) gt h)
let fb = fb + 32 * (v(fine15) gt h) + 64 * (v(fine16) gt h) + 128 * (v(fine17) gt h) + 256 * (v(fine18) gt h) + 512 * (v(fine19) gt h)
let fc = (v(fine20) gt h) + 2 * (v(fine21) gt h) + 4 * (v(fine22) gt h) + 8 * (v(fine23) gt h) + 16 * (v(fine24) gt h)
let fc = fc + 32 * (v(fine25) gt h) + 64 * (v(fine26) gt h) + 128 * (v(fine27) gt h) + 256 * (v(fine28) gt h) + 512 * (v(fine29) gt h)
let fd = (v(fine30) gt h) + 2 * (v(fine31) gt h) + 4 * (v(fine32) gt h) + 8 * (v(fine33) gt h) + 16 * (v(fine34) gt h)
let fd = fd + 32 * (v(fine35) gt h) + 64 * (v(fine36) gt h) + 128 * (v(fine37) gt h) + 256 * (v(fine38) gt h) + 512 * (v(fine39) gt h)
let cw = (v(coarse0) gt h) + 2 * (v(coarse1) gt h) + 4 * (v(coarse2) gt h) + 8 * (v(coarse3) gt h)
let cw = cw + 16 * (v(coarse4) gt h) + 32 * (v(coarse5) gt h) + 64 * (v(coarse6) gt h) + 128 * (v(coarse7) gt h)
let dw = (v(div_s0) gt h) + 2 * (v(div_s1) gt h)
let dn = v(done) gt h
* ring phase pairs (p(i) above p(i+4)) as one nibble, for the samplers' check
let pw = (v(p0) gt v(p4)) + 2 * (v(p1) gt v(p5)) + 4 * (v(p2) gt v(p6)) + 8 * (v(p3) gt v(p7))

* Per conversion, at the TDC pins: the rising reference edge, the rising p0 and div edges after
* tr - window, the end of the clear, the start and stop at their latches, the sampler clock,
* the phase pairs at the sampler clock less early and plus late, done, the word, and the late
* start at the stop latch after the start at its own.
let k = first
while k < first + count
  let tr = -1
  meas tran tr when v(ref)=$&h rise=$&k
  let tfrom = tr - window
  let tp = -1
  meas tran tp when v(p0)=$&h rise=1 from=$&tfrom
  let tdv = -1
  meas tran tdv when v(div)=$&h rise=1 from=$&tfrom
  let tcl = -1
  meas tran tcl when v(xdut.clr)=$&h fall=1 from=$&tr
  let tst = -1
  meas tran tst when v(xdut.start)=$&h rise=1 from=$&tr
  let tsp = -1
  meas tran tsp when v(xdut.stop)=$&h rise=1 from=$&tr
  let tck = -1
  meas tran tck when v(xdut.sck)=$&h rise=1 from=$&tfrom
  let tlt = -1
  meas tran tlt when v(xdut.late)=$&h rise=1 from=$&tr
  let tdone = -1
  meas tran tdone when v(done)=$&h rise=1 from=$&tr
  let tdone = (tdone - tr) * 1e12
  let tpre = tck - early
  let tpost = tck + late
  let pa = -1
  meas tran pa find pw at=$&tpre
  let pb = -1
  meas tran pb find pw at=$&tpost
  let tread = tr + readat
  let wa = -1
  meas tran wa find fa at=$&tread
  let wb = -1
  meas tran wb find fb at=$&tread
  let wc2 = -1
  meas tran wc2 find fc at=$&tread
  let wd2 = -1
  meas tran wd2 find fd at=$&tread
  let wc = -1
  meas tran wc find cw at=$&tread
  let wd = -1
  meas tran wd find dw at=$&tread
  let wn = -1
  meas tran wn find dn at=$&tread
  let ofs = (tr - tdv) * 1e12
  let dly = (tr - tp) * 1e12
  let stc = (tst - tcl) * 1e12
  let spc = (tsp - tcl) * 1e12
  let ckd = (tck - tr) * 1e12
  let lst = -1
  if tlt > 0 & tst > 0
    let lst = (tlt - tst) * 1e12
  end
  echo "$&k $&tr $&wa $&wb $&wc2 $&wd2 $&wc $&wd $&wn $&tdone $&ofs $&dly $&stc $&spc $&ckd $&pa $&pb $&lst" >> rows.txt
  let k = k + 1
end
.endc
.end
