#!/bin/bash
# The co-simulated controller and its bridges, as deck lines for benches/loop.sp.
# usage: cosim_lines.sh VVP VDD [ctrl]
# With ctrl the lines are for the whole controller (codelock_cosim_ctrl), which also takes the
# bus clock, div and bias_ok, and gives lor and locked.
set -euo pipefail
vvp=$1
vdd=$2
whole=0
[ "${3:-}" = ctrl ] && whole=1
half=$(awk -v v="$vdd" 'BEGIN { printf "%.4g", v / 2 }')

cat <<DECK
.model to_digital adc_bridge(in_low=$half in_high=$half rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=$vdd out_undef=$half input_load=1f t_rise=50p t_fall=50p)
.model controller d_cosim simulation="ivlng" sim_args=["$vvp"] delay=10p
DECK

if [ $whole = 1 ]; then
  cat <<DECK

* reset released after 1 ns; the controller leaves it on the bus-clock pulses
Vrst rst_src 0 PWL(0 0 1n 0 1.1n $vdd)
Arst [rst_src] [drst] to_digital
Aref [ref busclk] [dref dbus] to_digital
Adone [done div_s1 div_s0 bias_ok] [ddone ddivs1 ddivs0 dbias] to_digital

* div_clk from the IP's div port, with the controller's pin and wire
Adiv [div] [ddiv] to_digital
Cdiv div 0 3f
DECK
  inputs="dref dbus drst ddiv dbias ddone ddivs1 ddivs0"
  pins="dlor dlocked"
else
  cat <<DECK

* reset released after 1 ns; the controller then waits two reference edges
Vrst rst_src 0 PWL(0 0 1n 0 1.1n $vdd)
Arst [rst_src] [drst] to_digital
Aref [ref] [dref] to_digital
Adone [done div_s1 div_s0] [ddone ddivs1 ddivs0] to_digital
DECK
  inputs="dref drst ddone ddivs1 ddivs0"
  pins=""
fi

echo "Acoarse [coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0] [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] to_digital"
fine=""; dfine=""
for i in $(seq 39 -1 0); do fine="$fine fine$i"; dfine="$dfine df$i"; done
echo "Afine [$fine ] [$dfine ] to_digital"

# first node of each list is the MSB of its Verilog port: tdc_in, fine_high, fine_low, then dac_out
echo "Alogic [$inputs dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0$dfine ]"
echo "+ [${pins:+$pins }dinside dvalid db6 db5 db4 db3 db2 db1 db0 dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0] controller"

# band and code lines through kit buffers, as the controller's output cells would drive them
echo "Aband [db6 db5 db4 db3 db2 db1 db0] [band_src6 band_src5 band_src4 band_src3 band_src2 band_src1 band_src0] to_analog"
echo "Acode [dk7 dk6 dk5 dk4 dk3 dk2 dk1 dk0] [code_src7 code_src6 code_src5 code_src4 code_src3 code_src2 code_src1 code_src0] to_analog"
# flags of the word that set the code, and with the whole controller its lor and locked pins,
# for the bench to read (1 = vdd)
if [ $whole = 1 ]; then
  echo "Aflags [dinside dvalid dlor dlocked] [inside valid lor locked] to_analog"
else
  echo "Aflags [dinside dvalid] [inside valid] to_analog"
fi

for i in 0 1 2 3 4 5 6; do
  echo "Xband$i band_src$i vss vss vbench vbench band$i sky130_fd_sc_hd__buf_2"
done
for i in 0 1 2 3 4 5 6 7; do
  echo "Xcode$i code_src$i vss vss vbench vbench code$i sky130_fd_sc_hd__buf_2"
done
