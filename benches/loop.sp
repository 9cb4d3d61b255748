* Codelock transistor loop (@NAME@)
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @KITCELLS@

* supplies: the IP alone on vdd, so its power is measured apart from the bench's cells. Both
* rise from 0 V in 1 ns, so the run starts from the one operating point of a circuit at rest,
* and every block comes up as it does on the chip.
Vip vdd 0 PWL(0 0 0.5n 0 1.5n @VDD@)
Vbench vbench 0 PWL(0 0 0.5n 0 1.5n @VDD@)
Vss vss 0 0

* reference: 40 MHz, 300 ps edges, through a kit clock buffer
* The edges are listed in reference periods and the source waits until the control block
* sets its delay and period against the first divider edge of the run. With the whole controller
* the same include holds the bus-clock pulses (busclk) for its register writes: a
* burst before the ring starts, and the enable just ahead of the reference, because a tracking
* controller raises lor after two divider cycles without a reference word.
.include @REFERENCE@
Xrefbuf refsrc vss vss vbench vbench ref sky130_fd_sc_hd__clkbuf_4

* copy of the reference buffer on its own, for its delay
Vrefcopy refcopy 0 PULSE(0 @VDD@ 20n 300p 300p 12.2n 25n)
Xrefcopy refcopy vss vss vbench vbench refcopy_out sky130_fd_sc_hd__clkbuf_4
Crefcopy refcopy_out 0 10f

* controls through kit buffers, in the sequencer's order: en after the supplies, the ring
* (dco_en) at @TDCO@ s, once bias_ok is up and the well has settled; outputs on, the TDC in
* its normal mode (cal1 cal0 = 00), N from @RATIO@
Vhigh high 0 PWL(0 0 0.5n 0 1.5n @VDD@)
Vlow low 0 0
Ven en_src 0 PWL(0 0 3n 0 3.3n @VDD@)
Xen en_src vss vss vbench vbench en sky130_fd_sc_hd__buf_2
Vdcoen dcoen_src 0 PWL(0 0 @TDCO@ 0 @TDCO_END@ @VDD@)
Xdcoen dcoen_src vss vss vbench vbench dco_en sky130_fd_sc_hd__buf_2
Xouten high vss vss vbench vbench out_en sky130_fd_sc_hd__buf_2
Xcal0 low vss vss vbench vbench cal0 sky130_fd_sc_hd__buf_2
Xcal1 low vss vss vbench vbench cal1 sky130_fd_sc_hd__buf_2
.include @RATIO_BUFFERS@

* the IP, its ports as in the top level's subcircuit
.include @IP@

* output loads: 100 fF and four sky130_fd_sc_hd__dfxtp_1 clock pins on each output, the pins
* as their Liberty capacitance (1.8 fF each at tt) because 32 kit flops would add 770 devices
* to every time step; the phase-buffer bench loads the outputs with the flops themselves
.include @OUTPUT_LOADS@

* controller inputs: the controller's pins and wire, 3 fF each, then bridges
.include @TDC_LOADS@
.include @COSIM@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap bypass=1 klu

* XSPICE cuts trtol from 7 to 1 in any deck with an A device, which more than doubles the ring's
* time points. The deck sets it back, and tmax only bounds the idle power-up.
set xtrtol=@XTRTOL@

* The run pauses at the first rising divider edge after the ring has run a while: first
* with the divider low after @WARM@ s, then at its rise. Deleting the breakpoints leaves the
* saved vectors, which are fixed when the analysis starts.
save v(ref) v(div) v(bias_ok) v(xip.p0) v(xip.p4) v(xip.div4) v(vdd) i(vip) v(xip.vwell) v(refcopy) v(refcopy_out) v(done) v(code_src7) v(code_src6) v(code_src5) v(code_src4) v(code_src3) v(code_src2) v(code_src1) v(code_src0) v(inside) v(valid)@CTRL_VECTORS@
stop when time > @WARM@ when v(div) < @HALF@
tran 2p @TSTOP@ 0 @TMAX@
echo profile warm
rusage time tranpoints traniter
delete all
stop when v(div) > @HALF@
resume

* power-up, from the run so far
meas tran bias_ok_time when v(bias_ok)=@HALF@ rise=1
meas tran well_early avg v(xip.vwell) from=@TDCO_EARLY@ to=@TDCO_MID@
meas tran well_late avg v(xip.vwell) from=@TDCO_MID@ to=@TDCO@
meas tran ref_buffer_delay trig v(refcopy) val=@HALF@ rise=1 targ v(refcopy_out) val=@HALF@ rise=1

* The well must have settled before the ring starts: the means over the two 30 ns windows
* before the start differ by under 1 mV, about one DAC step. Single samples would not do,
* because the well ripples by about 1 mV.
let well_moved = abs(well_late - well_early)
echo well_moved_v = $&well_moved
if well_moved ge 1e-3
  echo loop.sp: the well moved before the ring started, start the ring later
  quit
end

* first divider edge, the p0 edge that launched it and the ring period before it
meas tran div_first when v(div)=@HALF@ rise=1 td=@WARM@
meas tran p0_launch when v(xip.p0)=@HALF@ rise=last
let ring_from = div_first - 18n
meas tran ring_a when v(xip.p0)=@HALF@ rise=1 td=$&ring_from
meas tran ring_b when v(xip.p0)=@HALF@ rise=9 td=$&ring_from
let ring_period = (ring_b - ring_a) / 8
let div_delay = div_first - p0_launch
echo ring_period = $&ring_period
echo div_delay = $&div_delay

* The next divider edge is @RATIO@ ring periods on. The reference reaches the TDC there, plus
* @START_PERIODS@ ring periods, and the source starts its edge half a ramp earlier. The ring runs
* at the preset code, which is @OFFSET_MHZ@ MHz above the operating code, so the reference
* period is @RATIO@ ring periods scaled to the operating code's frequency and the run starts
* with that frequency error as well as the phase error.
let div_next = div_first + @RATIO@ * ring_period
let ref_first = div_next + @START_PERIODS@ * ring_period
let f_preset = 1e-6 / ring_period
let f_oper = f_preset - @OFFSET_MHZ@
let ref_period = @RATIO@ * ring_period * f_preset / f_oper
let aim_ppm = (f_preset / f_oper - 1) * 1e6
let aim_drift = ref_period - @RATIO@ * ring_period
echo ref_first = $&ref_first
echo ref_period = $&ref_period
echo aim_ppm = $&aim_ppm
echo aim_drift = $&aim_drift
let ref_source = ref_first - ref_buffer_delay - 0.006 * ref_period
let bus_span = @BUS_SPAN@
if bus_span gt 0
  let bus_first = ref_source - bus_span
  if bus_first lt div_first + 1n
    echo loop.sp: the bus-clock pulses would start before the divider edge, shorten them
    quit
  end
end
alter @vrefdelay[dc] = $&ref_source
alter @vrefperiod[dc] = $&ref_period
let run_end = ref_first + @REF_CYCLES@ * ref_period
echo run_end = $&run_end
echo profile placed
rusage time tranpoints traniter

* CPU time and time points of every reference cycle
let cycle = 0
while cycle < @REF_CYCLES@ - 1
  let cycle_end = ref_first + (cycle + 1) * ref_period
  delete all
  stop when time > $&cycle_end
  resume
  echo profile cycle $&cycle
  rusage time tranpoints traniter
  let cycle = cycle + 1
end
delete all
stop when time > $&run_end
resume
echo profile end
rusage time tranpoints traniter

wrdata @NAME@.txt v(ref) v(div) v(xip.p0) v(xip.p4) v(xip.div4) v(vdd) i(vip) v(xip.vwell) v(done) v(code_src7) v(code_src6) v(code_src5) v(code_src4) v(code_src3) v(code_src2) v(code_src1) v(code_src0) v(inside) v(valid)@CTRL_VECTORS@
rusage all
.endc
.end
