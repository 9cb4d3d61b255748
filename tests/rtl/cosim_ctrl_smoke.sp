Codelock whole controller through d_cosim, preset writes and a fixed TDC word
* Run from the project root after `make -C rtl cosim-ctrl` with the default settings.
* A first burst of bus-clock pulses takes the controller out of reset with the preset writes
* and lets it scale its gains. The divider starts at 110 ns, and the wrapper then writes enable
* on the second burst, which ends 2 ns before the first reference edge at 130 ns. The word
* reads fourteen fine ones with both divider samples low, 6 steps late against the default D of
* 20 steps (DCO fast), 48 eighths. At the default K and DCO gain the controller's KP is
* 6144 (2^12 + 2^11) and KI 320 in 2^-16 code per eighth, so the code falls from the preset 128
* to 123 at the first update (155 ns) and then about a quarter code a cycle, to 121 by 375 ns.
* A KP off by a factor of two would give 119 or 126 at the first update. Every word carries
* done and sits inside the vernier, so both flags rise with the first update. The log must show
* six writes and the state TRACK (7) at the first reference edge.

.param vdd=1.8

vsupply hi 0 {vdd}
vground lo 0 0

* reset released at 1 ns
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* bus-clock bursts: 100 pulses from 5 ns, 10 from 122 ns; reference from 130 ns
vearly early 0 pulse(0 {vdd} 5n 50p 50p 0.5n 1n 100)
vlate late 0 pulse(0 {vdd} 122n 50p 50p 0.25n 0.6n 10)
bbus busclk 0 v = v(early) + v(late)
vref ref 0 pulse(0 {vdd} 130n 0.3n 0.3n 12.2n 25n)

* divider from 110 ns, done 8 ns after each reference edge
vdiv div 0 pulse(0 {vdd} 110n 0.1n 0.1n 12.4n 25n)
vdone done 0 pulse(0 {vdd} 138n 0.3n 0.3n 16.4n 25n)

.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
abridge_in [ref busclk rst_n div done hi lo] [dref dbus drst ddiv ddone dhi dlo] to_digital

* inputs, MSB first: tdc_in (ref busclk rst_n div bias_ok done div_s1 div_s0 coarse7..0),
* fine_high (fine39..20), then fine_low (fine19..0)
* outputs, MSB first: dac_out (lor locked inside valid band6..0 code7..0)
.model logic d_cosim simulation="ivlng" sim_args=["build/cosim/codelock_cosim_ctrl.vvp"] delay=10p
alogic [dref dbus drst ddiv dhi ddone dlo dlo
+ dhi dhi dlo dlo dlo dlo dhi dhi
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi]
+ [dlor dlocked din dva db6 db5 db4 db3 db2 db1 db0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic

.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)
abridge_out [dlor dlocked din dva db6 db5 db4 db3 db2 db1 db0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [lor locked inside valid b6 b5 b4 b3 b2 b1 b0 c7 c6 c5 c4 c3 c2 c1 c0] to_analog

.options method=trap

.control
set num_threads=1
tran 50p 380n
let code = (v(c7)*128 + v(c6)*64 + v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / 1.8
let band = (v(b6)*64 + v(b5)*32 + v(b4)*16 + v(b3)*8 + v(b2)*4 + v(b1)*2 + v(b0)) / 1.8
meas tran code_at_129n  find code at=129n
meas tran code_at_154n  find code at=154n
meas tran code_at_160n  find code at=160n
meas tran code_at_185n  find code at=185n
meas tran code_at_375n find code at=375n
meas tran band_at_375n find band at=375n
meas tran valid_at_154n find v(valid) at=154n
meas tran valid_at_160n find v(valid) at=160n
meas tran inside_at_154n find v(inside) at=154n
meas tran inside_at_375n find v(inside) at=375n
meas tran lor_max max v(lor) from=1n to=380n
echo "code at 129, 154, 160, 185 and 375 ns = $&code_at_129n $&code_at_154n $&code_at_160n $&code_at_185n $&code_at_375n"
echo "band at 375 ns = $&band_at_375n"
echo "valid at 154 and 160 ns = $&valid_at_154n $&valid_at_160n"
echo "inside at 154 and 375 ns = $&inside_at_154n $&inside_at_375n"
let misses = (abs(code_at_129n - 128) gt 0.1) + (abs(code_at_154n - 128) gt 0.1)
let misses = misses + (abs(code_at_160n - 123) gt 0.1) + (abs(code_at_185n - 123) gt 0.1)
let misses = misses + (abs(code_at_375n - 121) gt 0.1) + (abs(band_at_375n - 64) gt 0.1)
let misses = misses + (valid_at_154n gt 0.9) + (valid_at_160n lt 0.9)
let misses = misses + (inside_at_154n gt 0.9) + (inside_at_375n lt 0.9) + (lor_max gt 0.9)
if misses = 0
  echo "smoke pass"
else
  echo "smoke fail"
  quit 1
end
quit 0
.endc
.end
