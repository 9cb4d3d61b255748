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
Vrefsrc refsrc 0 PULSE(0 @VDD@ @TREF@ 300p 300p 12.2n 25n)
Xrefbuf refsrc vss vss vbench vbench ref sky130_fd_sc_hd__clkbuf_4

* copy of the reference buffer on its own, for its delay
Vrefcopy refcopy 0 PULSE(0 @VDD@ 20n 300p 300p 12.2n 25n)
Xrefcopy refcopy vss vss vbench vbench refcopy_out sky130_fd_sc_hd__clkbuf_4
Crefcopy refcopy_out 0 10f

* controls through kit buffers, in the sequencer's order: en after the supplies, the ring
* (dco_en) at @TDCO@ s, once bias_ok is up and the well has settled; outputs on, calibration
* off, N from @RATIO@
Vhigh high 0 PWL(0 0 0.5n 0 1.5n @VDD@)
Vlow low 0 0
Ven en_src 0 PWL(0 0 3n 0 3.3n @VDD@)
Xen en_src vss vss vbench vbench en sky130_fd_sc_hd__buf_2
Vdcoen dcoen_src 0 PWL(0 0 @TDCO@ 0 @TDCO_END@ @VDD@)
Xdcoen dcoen_src vss vss vbench vbench dco_en sky130_fd_sc_hd__buf_2
Xouten high vss vss vbench vbench out_en sky130_fd_sc_hd__buf_2
Xcal low vss vss vbench vbench cal sky130_fd_sc_hd__buf_2
@RATIO_BUFFERS@

* the IP
xip vdd vss en dco_en out_en cal ref
+ band0 band1 band2 band3 band4 band5 band6
+ code0 code1 code2 code3 code4 code5 code6 code7
+ ratio0 ratio1 ratio2 ratio3 ratio4
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ div_s0 div_s1 done bias_ok codelock_analog

* output loads: 100 fF and four sky130_fd_sc_hd__dfxtp_1 clock pins on each output, the pins
* as their Liberty capacitance (1.8 fF each at tt) because 32 kit flops would add 770 devices
* to every time step; the phase-buffer bench loads the outputs with the flops themselves
@OUTPUT_LOADS@

* controller inputs: the controller's pins and wire, 3 fF each, then bridges
@TDC_LOADS@
@COSIM@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap bypass=1 klu
save v(ref) v(xip.div) v(bias_ok) v(xip.p0) v(vdd) i(vip) v(xip.vwell) v(refcopy) v(refcopy_out) v(done) v(code_src7) v(code_src6) v(code_src5) v(code_src4) v(code_src3) v(code_src2) v(code_src1) v(code_src0)
tran 2p @TSTOP@ 0 30p
meas tran bias_ok_time when v(bias_ok)=@HALF@ rise=1
meas tran well_early avg v(xip.vwell) from=@TDCO_EARLY@ to=@TDCO_MID@
meas tran well_late avg v(xip.vwell) from=@TDCO_MID@ to=@TDCO@
meas tran ref_buffer_delay trig v(refcopy) val=@HALF@ rise=1 targ v(refcopy_out) val=@HALF@ rise=1
wrdata @NAME@.txt v(ref) v(xip.div) v(xip.p0) v(vdd) i(vip) v(xip.vwell) v(done) v(code_src7) v(code_src6) v(code_src5) v(code_src4) v(code_src3) v(code_src2) v(code_src1) v(code_src0)
rusage all
.endc
.end
