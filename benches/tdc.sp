* codelock_tdc testbench
* Runs from a folder holding run.inc (kit header, netlist, .param and .csparam values) and
* sources.inc (the half-phase and divider sources). Each conversion's word is read a time readat
* after the rising reference edge and appended to rows.txt. With instants set, each conversion
* also appends to instants.txt where its samplers decided (see the end of the control block).
.include run.inc
.include sources.inc
.option method=trap trtol=0.5 klu bypass=1

* supplies, the TDC on its own source for power
vdut vdut 0 {vdd}
vbuf vbuf 0 {vdd}

* half-phases and divider outputs into kit buffers
xbh0 h0s 0 0 vbuf vbuf h0 sky130_fd_sc_hd__clkbuf_4
xbh1 h1s 0 0 vbuf vbuf h1 sky130_fd_sc_hd__clkbuf_4
xbh2 h2s 0 0 vbuf vbuf h2 sky130_fd_sc_hd__clkbuf_4
xbh3 h3s 0 0 vbuf vbuf h3 sky130_fd_sc_hd__clkbuf_4
xbh4 h4s 0 0 vbuf vbuf h4 sky130_fd_sc_hd__clkbuf_4
xbh5 h5s 0 0 vbuf vbuf h5 sky130_fd_sc_hd__clkbuf_4
xbh6 h6s 0 0 vbuf vbuf h6 sky130_fd_sc_hd__clkbuf_4
xbh7 h7s 0 0 vbuf vbuf h7 sky130_fd_sc_hd__clkbuf_4
xbd divs 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2
xbd4 div4s 0 0 vbuf vbuf div4 sky130_fd_sc_hd__buf_2

* reference, 300 ps edges into a kit clock buffer
vref refs 0 pulse(0 {vdd} {tfirst} 300p 300p {refhigh} {refperiod})
xbr refs 0 0 vbuf vbuf ref sky130_fd_sc_hd__clkbuf_4
vcal cals 0 {calv}
xbc cals 0 0 vbuf vbuf cal sky130_fd_sc_hd__buf_2

xdut vdut 0 ref cal h0 h1 h2 h3 h4 h5 h6 h7 div div4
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
save ref h0 div done div_s0 div_s1 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ xdut.rclk xdut.clr xdut.start xdut.stop xdut.pt0 xdut.pt1 xdut.pt2 xdut.pt3 xdut.pt4 xdut.pt5 xdut.pt6 xdut.pt7
* Steps follow the truncation error with trtol at 0.5 instead of 7, so the windows take small
* steps and the idle time large ones. With the default trtol and a 100 ps limit the two
* 80-inverter chains drift apart by tens of ps and the code moves by several counts, and at trtol
* 1 a word at ff still moves by one. At 0.5 with KLU and bypass every word equals that of a fixed
* 5 ps step, at about half the CPU time.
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

* per conversion: the rising and falling reference edges and the h0 and div edges before them,
* timed at the TDC pins, then the word
let k = first
while k < first + count
  let tr = -1
  meas tran tr when v(ref)=$&h rise=$&k
  let tf = -1
  meas tran tf when v(ref)=$&h fall=$&k
  let tfrom = tr - window
  let tp = -1
  meas tran tp when v(h0)=$&h rise=1 from=$&tfrom
  let tdv = -1
  if withdiv
    meas tran tdv when v(div)=$&h rise=1 from=$&tfrom
  end
  let tdone = -1
  meas tran tdone when v(done)=$&h rise=1 from=$&tr
  let tdone = (tdone - tr) * 1e12
  let dly = (tr - tp) * 1e12
  let ofs = (tr - tdv) * 1e12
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
  echo "$&k $&tr $&tf $&tp $&tdv $&wa $&wb $&wc2 $&wd2 $&wc $&wd $&wn $&tdone $&dly $&ofs" >> rows.txt

  * Sampler instants. A sampler decides where its tap k crosses tap k+4, so the row takes the
  * ref pin to rclk delay, the h0 pin to the rising crossing of taps 0 and 4, the start and stop
  * against the end of the clear, and for each sampler the crossing nearest the rising rclk: its
  * instant (k or k+4, whichever tap rose) and rclk's time after it. The search starts span, a
  * quarter period, before rclk, so it finds the nearest crossing within a few ps.
  if instants
    let tck = -1
    meas tran tck when v(xdut.rclk)=$&h rise=1 from=$&tr
    let tx0 = -1
    meas tran tx0 when v(xdut.pt0)=v(xdut.pt4) rise=1 from=$&tp
    let clkdly = (tck - tr) * 1e12
    let tapdly = (tx0 - tp) * 1e12
    let tcl = -1
    meas tran tcl when v(xdut.clr)=$&h fall=1 from=$&tr
    let tst = -1
    meas tran tst when v(xdut.start)=$&h rise=1 from=$&tr
    let tsp = -1
    meas tran tsp when v(xdut.stop)=$&h rise=1 from=$&tr
    let startdly = (tst - tcl) * 1e12
    let stopdly = (tsp - tcl) * 1e12
    set row = "$&k $&clkdly $&tapdly $&startdly $&stopdly"
    let tnear = tck - span
    foreach j 0 1 2 3
      let jn = $j + 4
      let tx = -1
      meas tran tx when v(xdut.pt$j)=v(xdut.pt$&jn) cross=1 from=$&tnear
      let tup = tx + 20e-12
      let lv = -1
      meas tran lv find v(xdut.pt$j) at=$&tup
      let up = lv gt h
      let inst = up * $j + (1 - up) * jn
      let after = (tck - tx) * 1e12
      if tx < 0
        let after = -1e6
      end
      set row = "$row $&inst $&after"
    end
    echo "$row" >> instants.txt
  end
  let k = k + 1
end
.endc
.end
