Codelock loop logic through d_cosim, fixed TDC word
* Run from the project root after `make -C rtl cosim` with the default settings.
* The word reads fourteen fine ones with both divider samples low. Against the
* default D of 20 steps that is 6 steps late (DCO fast), so the code must fall
* from the preset 128 at the first update after reset is released. With KP = 336,
* KI = 17 and FRAC = 8 the filter takes the nearest two-term gains, 10240 and 544
* in 2^-16 code per eighth (KP 320). The integrator loses 0.398 of a code a cycle
* and the proportional term takes 7.5 codes, so the code reads 120 after the first
* two updates (105 and 130 ns), 119 after the next three and 118 from the sixth
* (230 ns). Every word
* carries done and sits inside the vernier, so both flags rise with the first
* update.

.param vdd=1.8

vsupply hi 0 {vdd}
vground lo 0 0

* 40 MHz reference, first rising edge at 5 ns
vref ref 0 pulse(0 {vdd} 5n 0.3n 0.3n 12.2n 25n)

* reset released at 40 ns, between the second and third ref edges
vrst rst_n 0 pwl(0 0 40n 0 40.3n {vdd})

* done rises 8 ns after ref and clears at the next ref edge
vdone done 0 pulse(0 {vdd} 13n 0.3n 0.3n 16.4n 25n)

.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
abridge_in [ref rst_n done hi lo] [dref drst ddone dhi dlo] to_digital

* inputs, MSB first: tdc_in (ref rst_n done div_s1 div_s0 coarse7..0), fine_high (fine39..20),
* then fine_low (fine19..0)
* outputs, MSB first: dac_out (inside valid band6..0 code7..0)
.model logic d_cosim simulation="ivlng" sim_args=["build/cosim/codelock_cosim.vvp"] delay=10p
alogic [dref drst ddone dlo dlo
+ dhi dhi dlo dlo dlo dlo dhi dhi
+ dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo
+ dlo dlo dlo dlo dlo dlo dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi dhi]
+ [din dva db6 db5 db4 db3 db2 db1 db0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic

.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)
abridge_out [din dva db6 db5 db4 db3 db2 db1 db0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [inside valid b6 b5 b4 b3 b2 b1 b0 c7 c6 c5 c4 c3 c2 c1 c0] to_analog

.options method=trap

.control
set num_threads=1
tran 50p 255n
let code = (v(c7)*128 + v(c6)*64 + v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / 1.8
let band = (v(b6)*64 + v(b5)*32 + v(b4)*16 + v(b3)*8 + v(b2)*4 + v(b1)*2 + v(b0)) / 1.8
meas tran code_at_30n  find code at=30n
meas tran code_at_100n find code at=100n
meas tran code_at_110n find code at=110n
meas tran code_at_135n find code at=135n
meas tran code_at_185n find code at=185n
meas tran code_at_210n find code at=210n
meas tran code_at_250n find code at=250n
meas tran band_at_250n find band at=250n
meas tran valid_at_100n find v(valid) at=100n
meas tran valid_at_110n find v(valid) at=110n
meas tran inside_at_100n find v(inside) at=100n
meas tran inside_at_250n find v(inside) at=250n
echo "code at 30 ns  = $&code_at_30n"
echo "code at 100 ns = $&code_at_100n"
echo "code at 110 ns = $&code_at_110n"
echo "code at 135 ns = $&code_at_135n"
echo "code at 185 ns = $&code_at_185n"
echo "code at 210 ns = $&code_at_210n"
echo "code at 250 ns = $&code_at_250n"
echo "band at 250 ns = $&band_at_250n"
echo "valid at 100 and 110 ns = $&valid_at_100n $&valid_at_110n"
echo "inside at 100 and 250 ns = $&inside_at_100n $&inside_at_250n"
let misses = (abs(code_at_30n - 128) gt 0.1) + (abs(code_at_100n - 128) gt 0.1)
let misses = misses + (abs(code_at_110n - 120) gt 0.1) + (abs(code_at_135n - 120) gt 0.1)
let misses = misses + (abs(code_at_185n - 119) gt 0.1) + (abs(code_at_210n - 119) gt 0.1)
let misses = misses + (abs(code_at_250n - 118) gt 0.1) + (abs(band_at_250n - 64) gt 0.1)
let misses = misses + (valid_at_100n gt 0.9) + (valid_at_110n lt 0.9)
let misses = misses + (inside_at_100n gt 0.9) + (inside_at_250n lt 0.9)
if misses = 0
  echo "smoke pass"
else
  echo "smoke fail"
  quit 1
end
quit 0
.endc
.end
