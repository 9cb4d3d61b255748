* codelock_div testbench
* Runs in a folder holding div_lib.spice (corner header, netlist, kit cells) and div_case.spice
* (.param ratio and mhz, and the counter's start state as .ic lines); benches/div.sh writes both.
.include div_lib.spice
.include div_case.spice

.param period = {1 / (mhz * 1e6)}
.param settle = {(2 * ratio + 0.25) * period}
.param tstop = {settle + 3.3 * ratio * period}
.param tmax = {period / 80}
.param tstep = {period / 320}
.csparam period = {period}
.csparam settle = {settle}
.csparam tstop = {tstop}
.csparam tmax = {tmax}
.csparam tstep = {tstep}
.csparam vdd = {vdd}

* ring phases
* The edge shape is that of the ring stand-in as fitted at tt (steep_rise and steep_fall of
* codelock_dco_behav), nearly a sine, so the interpolators see edges as slow as the ring's.
* pK rises at (K / 8 + 1/4) periods, p0 starts low.
.param steep_rise = 1.477
.param steep_fall = 2.799
.func ring(x) = vdd * (0.5 + 0.5 * (cos(2 * pi * x) > 0
+ ? tanh(steep_rise * sin(2 * pi * x)) / tanh(steep_rise)
+ : tanh(steep_fall * sin(2 * pi * x)) / tanh(steep_fall)))
Bp0 p0s 0 V = ring(time / period - 0.25)
Bp1 p1s 0 V = ring(time / period - 0.375)
Bp2 p2s 0 V = ring(time / period - 0.5)
Bp3 p3s 0 V = ring(time / period - 0.625)
Bp4 p4s 0 V = ring(time / period - 0.75)
Bp5 p5s 0 V = ring(time / period - 0.875)
Bp6 p6s 0 V = ring(time / period - 1)
Bp7 p7s 0 V = ring(time / period - 1.125)
* the ring's output resistance, as the ring stand-in's fit finds it, so every phase pin sees
* a real source impedance and the divider's own load shapes its edges
Rp0 p0s p0 1k
Rp1 p1s p1 1k
Rp2 p2s p2 1k
Rp3 p3s p3 1k
Rp4 p4s p4 1k
Rp5 p5s p5 1k
Rp6 p6s p6 1k
Rp7 p7s p7 1k

* supplies: the divider alone on vdd
Vdiv vdd 0 {vdd}
Vkit vkit 0 {vdd}

* ratio bits through kit buffers
Vr0 rs0 0 {vdd * (ratio - 2 * floor(ratio / 2))}
Vr1 rs1 0 {vdd * (floor(ratio / 2) - 2 * floor(ratio / 4))}
Vr2 rs2 0 {vdd * (floor(ratio / 4) - 2 * floor(ratio / 8))}
Vr3 rs3 0 {vdd * (floor(ratio / 8) - 2 * floor(ratio / 16))}
Vr4 rs4 0 {vdd * (floor(ratio / 16) - 2 * floor(ratio / 32))}
Xr0 rs0 0 0 vkit vkit r0 sky130_fd_sc_hd__buf_2
Xr1 rs1 0 0 vkit vkit r1 sky130_fd_sc_hd__buf_2
Xr2 rs2 0 0 vkit vkit r2 sky130_fd_sc_hd__buf_2
Xr3 rs3 0 0 vkit vkit r3 sky130_fd_sc_hd__buf_2
Xr4 rs4 0 0 vkit vkit r4 sky130_fd_sc_hd__buf_2

Xdut vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 r0 r1 r2 r3 r4 div div4 h0 h1 h2 h3 h4 h5 h6 h7 codelock_div

* The half-phases drive only the divider's own flops: the TDC takes the ring phases.

* TDC sampler input and wire on each output
Cdiv div 0 25f
Cdiv4 div4 0 25f

* half-way reference: an interpolator with both inputs on one phase has the interpolator's delay
* without the half-phase shift
Bp4r p4rs 0 V = ring(time / period - 0.75)
Rp4r p4rs p4r 1k
Vrep vrep 0 {vdd}
Xrep vrep 0 p4r p4r hrep codelock_div_interp
Xrepf vrep 0 0 hrep mrep codelock_div_tspc_out

.option method=trap
.control
set num_threads=1
save p0 div div4 h0 xdut.n2d hrep i(vdiv)
tran $&tstep $&tstop 0 $&tmax
let half = vdd / 2

* three rising div edges after two output periods
meas tran e1 when v(div)=$&half rise=1 td=$&settle
meas tran e2 when v(div)=$&half rise=2 td=$&settle
meas tran e3 when v(div)=$&half rise=3 td=$&settle
meas tran f1 when v(div)=$&half fall=1 td=$&e1
meas tran g1 when v(div4)=$&half rise=1 td=$&e1
meas tran g2 when v(div4)=$&half rise=1 td=$&e2
meas tran h1 when v(div4)=$&half fall=1 td=$&f1
meas tran iavg avg i(vdiv) from=$&e1 to=$&e3

* clock edges, the counter's n2 and the half-way reference
meas tran c1 when v(p0)=$&half rise=1 td=$&settle
meas tran k1 when v(h0)=$&half rise=1 td=$&settle
meas tran r1 when v(hrep)=$&half rise=1 td=$&settle
meas tran n2r when v(xdut.n2d)=$&half rise=1 td=$&settle
meas tran n2f when v(xdut.n2d)=$&half fall=1 td=$&settle

let p1 = (e2 - e1) / period
let p2 = (e3 - e2) / period
let lag1 = (g1 - e1) / period
let lag2 = (g2 - e2) / period
let lagf = (h1 - f1) / period
let tcq = (e1 - k1) - period * floor((e1 - k1) / period)
let tcq_p0 = (e1 - c1) - period * floor((e1 - c1) / period)
let tcq_p4 = (g1 - c1 - period / 2) - period * floor((g1 - c1 - period / 2) / period)
let skew = (g1 - e1) - period / 2
let interp = (k1 - c1) - period * floor((k1 - c1) / period)
let interp_same = (r1 - c1) - period * floor((r1 - c1) / period)
let hold_rise = (n2r - k1) - period * floor((n2r - k1) / period)
let hold_fall = (n2f - k1) - period * floor((n2f - k1) / period)
let duty = (f1 - e1) / (e2 - e1)
let power = -iavg * vdd
echo "result p1 = $&p1"
echo "result p2 = $&p2"
echo "result lag1 = $&lag1"
echo "result lag2 = $&lag2"
echo "result lagf = $&lagf"
echo "result tcq = $&tcq"
echo "result tcq_p0 = $&tcq_p0"
echo "result tcq_p4 = $&tcq_p4"
echo "result skew = $&skew"
echo "result interp = $&interp"
echo "result interp_same = $&interp_same"
echo "result hold_rise = $&hold_rise"
echo "result hold_fall = $&hold_fall"
echo "result duty = $&duty"
echo "result power = $&power"
quit
.endc
.end
