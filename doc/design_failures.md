# Design failures

Each note gives what failed in simulation, why, and what was changed. The benches named are the
ones that showed it.

## DCO

**Ring too slow at L = 0.3 µm.** The first ring used L = 0.3 µm throughout, with the enable switch
on the output side, and reached only 410 MHz on band 0 at tt (527 MHz with twice the widths). The
long gates and the stack loaded the ring nodes. The main inverters moved to L = 0.15 µm and the
NMOS enable device moved to the vss side (DCO bench, `bands`).

**Band range too wide.** Band 0 ran 3.7 times as fast as band 127 at tt, because the fixed node
load was small against the 343 fF bank. Scaling every ring device by 1.45 balanced the margins at
both ends: 817 MHz on band 0 at ss and 483 MHz on band 127 at ff (DCO bench, `bands`).

**Longer channels rejected.** NMOS at L = 0.3 µm cut band 0 at ss to 692 MHz, and cross-coupled
pairs at twice the width cut it to 699 MHz, both below the 720 MHz needed with margin. The sizes
stayed as they are, and the flicker noise of the L = 0.15 µm devices stays a risk for the jitter
row (DCO bench, `bands` at ss).

**Fixed run length.** Runs of a fixed 14 ns were too short for the slow bands and their measures
failed. Each band's stop time now follows from the previous band's period (DCO bench).

**Start window at ss.** At ss the reference window of the start check closed before the last
rising edge at 338 MHz. The en-low window moved to 16 to 21 ns (DCO bench, `start`).

**Ring latched in its static state.** With the IP's phase loads the ring did not start from all
nodes low, all nodes high or its static state at tt, ss or ff (3 of 6 cases). The eight main
inverters form one even loop that can hold p0 = p2 = p4 = p6 against the odd nodes, and
cross-coupled pairs at a fifth of the drive cannot overturn it. Each NMOS rail-side series device
is now gated by p(k+2), which leaves no static state, and p4 keeps `en` for the stop (DCO start
bench, every corner).

**Pull-down gate cost 9% at ss band 0.** Gating the pull-downs alone cut band 0 at ss from 769 to
698 MHz, below 720 MHz, because the node-side PMOS series device's internal node discharged with
the node every cycle. Moving that device to the rail side gave 890 MHz at the DAC's well voltages
(DCO bench, `bands`).

**Feed-forward and start stacks rejected.** Feed-forward inverters at 30% and 50% of the main
size left the static state stable at tt and ss, raised the frequency 1.7 times and doubled the
power. Start stacks gated by p(k+2) and p(k+4) also left it stable and cost 5 to 9% at ss band 0
(DCO start decks).

**Slow release at ss.** Released exactly at its static state, the noiseless ring balanced between
its halves for 12 ns at ss, past the 10 ns measuring window, which now starts at 20 ns. Cross
pairs at half width held the balance beyond 40 ns, so they stay at 2.2 µm (DCO start bench).

**Deep n-well diode on the ring's well.** The well junction used the ps2dn model. The combined
kit library has no ps2nw card, so the configuration includes the kit's card through a small
subcircuit wrapper, with the junction multipliers held at 1 (the kit's corner files move them
from 0.85 to 1.12).

**No headroom for the drawn ring (not mended).** The schematic leaves out the MIM units' met3
bottom plates and the top-plate wiring over the banks. An off unit sees its bottom plate in
series, and with 0.2 fF a unit and 20 fF of straps the node at band 0 went from 106 to 149 fF at
ss, so band 0 at the top code fell from 866 to 666 MHz, where a drawn ring at 0.8 of the
schematic needs 945 MHz to cover 720 MHz with 5% to spare. Every ring device at four times its
width, with a 2.1 µm MIM unit to keep band 127 below 560 MHz at ff, gave 956.7 MHz on band 0 at
ss and 550.1 MHz on band 127 at ff. But the wider PMOS put 2.66 pF on the n-well against 0.70 pF,
and the DAC buffer rang on it and had not settled 60 ns after a full-scale step at ss and tt
(DCO and DAC benches run directly, schematic, 2026-12-22). The ring is left as it was until the
buffer is compensated for that well.

**Ring period depends on the band held through power-up (not mended).** At ss with code 184 on band
16, a ring whose band lines read band 64 through the supply ramp and the first 30 ns ran 3 to 4 ps
(about 0.2%) slower than one on band 16 from the start, and sped up by 1.1 ps over the 300 ns after
its start, with the well the same to 0.1 mV (loop decks without reference, 2026-12-23, schematic).
Nothing else differed, so the nodes between the capacitors and the switches of the bank that band
64 switches in and band 16 leaves out probably keep the charge of the earlier band. A band change
on the chip, in the band search or at a carry, may then leave a drift of a few codes for the loop
to take up. It has not been measured with the ring running through the change.

## Bias

**Temperature-cancelling resistor ran away.** A resistor across the NMOS gate node, meant to
cancel the current's temperature drift, gave a loop gain above one on the side where it cancels,
and the current ran to about 150 µA. It was removed (bias bench).

**Plain beta multiplier out of window.** With a K = 8 pair of equal devices the current reached
+36% at ff and 85 °C. The resistor-side device is now an nfet_01v8_lvt with K = 2, which brings
the spread to 8.3 to 12.1 µA over five corners (bias bench, corners and crossings).

**Start-up latched low.** With the kick device from the mirror gate to the NMOS gate, the core
latched at 1.4 µA at ss and -40 °C, and a long enable-gated pull-down could not release the start
node at ff. The start node is now pulled up weakly, sensed by a copy of the diode device, and the
kick goes to ground (bias bench, three enables and a supply ramp).

**bias_ok asserted at 0.12 µA.** A comparator of ratios alone tripped during a slow ramp long
before the core ran. It now compares a PMOS copy with a copy of the resistor-side device on a
larger resistor, so it trips on the current level, and it is held low during the kick (bias
bench).

**Start-up overshoot.** A strong kick device (W = 1 µm, L = 0.5 µm) overshot to 117 µA at ff. A
weaker one (W = 0.42 µm, L = 4 µm) limits the overshoot to about twice the final current (bias
bench).

## Divider

**Wrong cycles from some start states.** A plain programmable Johnson counter has other, wrong
cycles besides the intended one, and no two-input gating of the feedback fixed all five ratios.
An exhaustive search over the 512 states of a logic model found the enable q1 + not(q4 + q6),
which the normal sequence never exercises and which reaches the right cycle within two output
periods from every state. The divider bench starts each ratio from its slowest-clearing state.

**Slow falling edge.** div fell about 90 ps later than it rose at ss (279 ps against 189 ps),
because counter-sized output flops drove the large output inverter. A wider copy of the flop for
the two retiming stages brings it to 219 ps against 157 ps (divider bench).

**Slow counter clock.** The counter clock had 220 ps edges and 244 ps of delay at ss. A larger
clock buffer gives 166 ps and 112 ps edges and 175 ps of delay (divider bench).

**Counter races the half-phase retiming.** Once `div`'s flop clocked on the interpolated
half-phase, T/16 plus the interpolator's delay after p0 (up to 210 ps at ff and 560 MHz), the
counter's n2, clocked from p0 through its buffer, switched at about the same time: it fell 31 ps
before the clock and rose 30 ps after it. A slow inverter pair (L = 0.5 µm in its first stage)
between n2 and the flop now holds the data at least 199 ps past the clock at ff and leaves
661 ps of setup at ss and 850 MHz (divider bench).

**Interpolator output rose late.** With its pfets at twice the nfets, the nfet still on won the
fight between the two input edges and the joined output crossed vdd/2 late, so the divider edge
landed 7 to 46 ps behind the TDC replica's lock point (ss at 850 MHz to ff at 560 MHz). At three
times the nfet (2.52 µm) the edge lands within 18 ps at every corner with ideal phase sources (22 ps at ff once the bench gave each phase 1 kOhm of source resistance), and the TDC's replica
takes the same size (divider bench).

**Interpolator polarity.** Two inverters with joined outputs invert, so the rising half-phase
after p(k) comes from the pair driven by p(k+4) and p(k+5). `div` is clocked from the p4/p5
interpolator and `div4` from the p0/p1 one, and the TDC's replica is driven by each copy's
complement.

**Phase loads raised.** The eight interpolators and seven idle copies of the counter's clock
buffer put about 12 fF on every phase where only p0 and p4 carried about 9 fF before. The loads
are now equal within 0.2 fF but each is heavier (phase-load bench at tt: 27.9 to 39.8 fF on p1),
so the DCO's band figures were measured again (ss band 0 still at 823 MHz).

## DAC string and decoder

**Sheet resistance.** The string was first sized for about 2 kΩ per square, which is the
res_xhigh_po figure. The kit's res_high_po model gives 325 Ω per square plus a contact head of
about 346 Ω·µm, so one device cannot go below about 100 Ω. The string was rebuilt from parallel
units with coarse shunts (DAC tap bench).

**Ratio drift over corners.** Head and body resistance move apart over the corners (±12.5% with
no temperature coefficient against ±14% and about +0.05%/K), and a bottom resistor of long
devices pushed the bottom tap at ff to about 0.351 V of forward bias. Every resistor is now
0.5 µm long, where the 1.41 µm and 5.73 µm widths have the same share of head resistance
(0.56 and 0.58), so the tap ratios hold (DAC tap bench at tt, ss and ff).

**Slow settling.** A plain string of three units a step at 35 µA took 50 ns to settle a
full-scale step at ss. Charge from the tap and group lines spreads through about 2.8 pF of poly
and wire over 8.6 kΩ. Coarse shunts of 509 Ω per group halved this, and 101 Ω shunts with
1.41 µm fine units (156 to 229 µA of string current) bring it to 8.8 ns full-scale and 5.6 ns
mid-scale at ss (DAC tap bench).

**`mult` ignored on the kit resistors.** The kit's ngspice model uses `mult` only in its
mismatch term, so a trim written as eleven parallel devices with `mult` was one device, and the
top tap sat at 89 mV of forward bias at ss. Parallel devices are now separate instances (DAC tap
bench).

## DAC buffer

**Plain Miller compensation too slow at the top code.** With only 27 mV across the output PMOS
at code 0 the second stage's gain falls to about 0.1, so the loop was ten times slower there
than at the bottom code. The buffer now uses indirect compensation into the NMOS cascode source
(DAC bench).

**Resonance with the capacitor on the PMOS cascode source.** The feedback current passed through
a low-gm cascode on a heavily loaded node and peaked near 200 MHz at the bottom code. The
capacitor moved to the NMOS cascode source, which was widened (DAC bench, ac at both end codes).

**Folding sources in triode.** Raising the fold current left the folded nodes at vdd - 0.17 V
and the first stage's gain fell to about 20 dB. A narrower cascode-bias diode restored it (DAC
bench, loop gain).

**Clamp released early on a supply ramp.** The kit buffer and `bias_ok` float up with the supply,
and a plain NAND read them as high below vdd of about 0.65 V, which forward-biased the well by
0.29 V. A gate skewed towards off, an lvt pull-down and hold capacitors brought this to 17 mV at
tt, and a clamp of 40 µm with a 0.2 pF gate hold capacitor to 4 mV at ff (supply-ramp bench).

**Top code too close to vdd.** With the top tap 1.5% below vdd the output device had 27 mV
across it, its stage gain was about 0.1 and the loop ran at 25 to 30 MHz at ss, so a full-scale
step took 29 ns against the 25 ns row. The top tap moved to 4.8% of vdd, which leaves about
80 mV, raises the code-0 loop gain at ss from 43 to 52 dB and its unity gain to 77 MHz (DAC
bench).

**Tap kicked by the buffer's input pair.** After the step the input pair drew charge from the tap,
which recovered through about 6 kΩ of decoder switches. Doubling the tap and group switch widths
took the settling at ss from 26.2 to 21.7 ns. Doubling them again was slower (23.4 ns) because of
the extra line capacitance (DAC bench).

**Slow start and a deep dip when en rises.** The buffer's bias was released only with `bias_ok`,
and vbp, which carries 2 pF of folding-source gates, charged from 10 µA. With the supply up and
`en` rising, the well took about 220 ns to settle at tt. When the clamp let go the fold had no
current yet, d floated and the pull-down dragged the well to 0.8 V at tt, which is 0.85 V of
forward bias at ff. The bias nodes now follow `en` alone, vbp charges from three units and vbnc
from two, the pull-down has its own diode fed from vbp, mb is held low while the clamp is on, and
the clamp releases only once a detector sees current in the cascode diodes. The worst forward
bias is now 0.30 V at tt, 0.27 V at ss and 0.34 V at ff, and the well settles 130, 163 and 103 ns
after `en` (supply-ramp bench, start deck). The well still dips 70 to 125 mV below its tap,
because the first stage's c node jumps as the input pair leaves its switched state and couples
through vbnc and mb into the well. A 1 pF capacitor on vbnc cut ff to 0.30 V but slowed the
settling to 143 ns and moved the small-signal design, so it was left out.

**Start ringing at ss devices, -40 °C and 1.71 V.** At that crossing the well forward-biased by
0.368 V while the buffer started, then rang near 220 MHz with the output device cut off on each
swing. The tail carried 119 µA against 91 µA in each folding source, so with the clamp on and the
input pair fully switched one cascode branch and the NMOS mirror went dark, and c's jump coupled
into the well through Xn6, mb and Cc as the pair came back. The folding sources are now 1.2 to
1.45 times the tail at every corner, with two more vbp diode units so vbp still comes up as fast.
The start figure at that crossing is 0.315 V with a single dip and no ringing (supply-ramp bench,
start deck, run ramp_K_ss_cold).

**Gain lost at ff devices, 85 °C and 1.71 V.** The well settled 8.3 mV from its tap. The lvt
output device needed only 0.275 V of gate drive, which put d above the PMOS cascodes' range, so
Xp4 and Xp2 ran in triode and the loop gain at code 128 fell to 29 dB against the folding
sources' mismatch. A narrower output device (25 µm) and wider cascodes (40 µm) bring it back to
47 dB and 0.8 mV. The cost is phase margin at ff, now 37.6° and 47.4° at codes 0 and 255 (46.6°
and 63.8° before), and settling at ff of 19.2 ns (DAC bench alone, benches/crossings/dac.toml).

**Ramp margin at ss devices and -40 °C.** With the narrower output device the 1 µs supply ramp
forward-biased the well by 0.349 V. The old 80 µm device had leaked enough to pull the well up
before the clamp conducts. A 60 µm clamp with a 0.3 pF gate hold capacitor gives 0.335 V
(supply-ramp bench, run ramp_K_ss_cold).

**Overshoot past 0.35 V on a step up in code and at start.** When the code rose, the well had to
fall by up to 0.25 V. The tail current into about 1 pF of Cc slewed d faster than the 100 uA
pull-down could take the well down, so d ran to 0.17 V below vdd, Xpo cut off, and the well
slewed on the pull-down alone while d came back. The well overshot by 40 to 48% of the step, and
the top code sits only 11 to 42 mV inside the limit, so it reached 0.425 V at tt and 0.461 V at
ff from code 0, and 0.381 V at ff from code 128 (code-step bench on commit 703e4c2,
2026-12-24, schematic). A start at code 255 reached 0.464 V at ff (supply-ramp bench, start_top
deck, same run). The loop also had only 38 to 47° of phase
margin at ff and rang near 200 MHz when fast and hot, where a full-scale step settled in 25.2 ns
at 1.71 V (DAC bench, crossing ff_hot). The pull-down now sinks 200 uA, twice the tail, and Cc is
about 2.5 pF, so d stays near its working level through the slew and Xpo keeps conducting. Xpo
is 80 um at L = 0.5 to carry the doubled current with d inside the cascode's range, and the
pull-down's diode has two units so it is at full current before the clamp lets go. The phase
margin is 71 to 89° (70.8° at ss_rc_low, code 0) at both end codes at every corner and crossing run. The worst forward bias
is 0.345 V after a step at ff and 0.347 V at a start at ff, and the settling is 14.5 to 23.3 ns
(runs in `doc/crossings.md`).

The attempts that fell short, each on the DAC, code-step or supply-ramp bench at ff:
- A larger Cc alone (1.25 and 1.5 pF) still let Xpo cut off, with peaks of 0.430 and 0.410 V.
- A regular-Vt output device gave no more phase margin, and a 50 um lvt device with a smaller
  Cc let d leave the cascode's range at ff, 85 °C, with 35 dB of loop gain.
- Halving the tail or a 70 uA pull-down cost loop gain below 42 dB when fast and hot.
- The doubled pull-down on a one-unit diode still missed the start at 0.381 V, because its
  gate came up too slowly.
- A pull-down boosted from d through a capacitor took the step peak at ff to 0.376 V but left
  a tail that missed the settling at tt, and did not help the start.
- Moving code 255 from 18 to 16.7% of vdd took about 30 mV off each peak with the old buffer,
  which was not enough, and cost a tenth of the fine span over the band step.

## TDC

**Delays printed to six digits.** ngspice printed the conversion times with six significant
digits, which resolved the reference delay to 10 ps and garbled the fine words. The bench now
computes the delays in picoseconds inside ngspice (TDC bench).

**Fine-code offset of about 11 codes.** The start was launched when a 770 ps clear pulse ended
rather than by its own path, and the selector replica in the start path was 190 ps fast. The clear
was shortened, the phase copies got a full-size last stage and the start path's loads were matched
(TDC bench, `sweep`).

**Flat spots from unequal rise and fall steps.** Unbalanced vernier stages gave codes that moved
two at a time and a step of 8.9 ps at ff (cover 0.96). Balanced stages and a slow chain at
L = 0.195 µm give 13 ps at ff and 19 ps at ss (TDC bench, `sweep`).

**Sampler reversed by a late phase edge.** At ss a phase edge about 70 ps after the sampling clock
reversed a half-made sense-amplifier decision, the latch hung for about 800 ps, the previous
phase's delayed copy passed and the octant came out wrong (244 ps error). A weaker input pair
against a stronger latch and tail cured it at ss. One such conversion is still seen at tt and one
at ff, so the row `tdc_sweep` stays open (TDC bench, `sweep`).

**Phase copies too long.** With copies delayed about 1.1 ns the selected copy was still high from
its previous pulse when the clear ended, and K read 0 in calibration at ss. The copy delay must
stay under half a period plus the clear, less 1.5 spacings, and is now about 0.6 ns (TDC bench,
`cal`).

**done held over a runt.** done fell only after the chains cleared, so a runt reference could
leave it high. It is now also gated by the clear pulse and drops straight after the rising edge.

**Fine code stuck at 0 at ff.** At ff the samplers' effective instant ran ahead of the matched
start path, so the stop could come before the start and the code clamped at 0 for about 30 ps
before each phase edge. Two extra inverters in each phase copy (not in the start path) delay the
stop by a couple of steps. At L = 0.2 µm they overshot and saturated the code at the top of the
chain, so they are at L = 0.15 µm (TDC bench, `sweep` at ff).

**StrongARM arbiter aperture.** Arbiters that sampled their own stage's start node read "start
first" for a start up to about 100 ps late (10 of 40 codes with start and stop together). The
StrongARM's tail node sits near 1.5 V and takes about a stage delay to discharge, so the data
moved before it decided. Each arbiter now samples the next stage's start nodes, which leaves
about -5 ps of offset at tt (vernier bench).

**Octant register on the wrong edge.** The octant flops first loaded on the rising reference
clock and raced the samplers, because the clock polarity of their pass gates was swapped. They
now load on the falling edge (TDC bench).

**Phase copies on the falling edge.** The replica interpolator inverts and sat behind an even
number of inverters, so the copies followed the phases' falling edges. Three inverters now
precede the delay line (TDC bench).

**Sampler instant late.** The samplers decided about 90 ps after the reference crossed a phase at
the pins, because the sampling clock lags the reference pin by 160 ps plus the StrongARM's
resolve time. They now take the phases through the copies' front pair (first inverter
L = 0.55 µm), which puts the instant within 10 ps of the pins' crossing at tt (TDC deck).

**Vernier too slow for the word timing.** At 0.84/2 µm a stage took 123 ps and `done` came 5.3 ns
after the reference at tt, close to the 8 ns limit at ss. At 1.26/3 µm a stage takes about 90 ps
and `done` comes at 5.23 ns at tt and 6.47 ns at ss (vernier bench).

**Simulation step too coarse for the vernier.** With the print step of 100 ps as ngspice's step
limit the two 80-inverter chains drifted apart numerically and the fine code moved by up to three
counts with what ran before. The TDC decks now limit the step to 5 ps, at about 2.3 times the
CPU (vernier bench).

**Fine word misread.** Fine words read as two 20-bit numbers were printed with six significant
digits, so 1048575 became 1.04858E+06 and read as bubbles. The benches read four 10-bit words.

**Stale octant at the start of a sweep run.** With two runs of conversions in one deck, the
second run's first word followed an octant four spacings away and fell off the end of the
vernier (4 missed and 20 wrong words at ff in CI). Each run now starts with a settling conversion
of its own, which is not counted (TDC sweep bench).

**Stop delay set by the selector's stack position.** The NAND4 tree that merged the gated phase
copies had to charge every inner node between the selected input and its output, so the stop
came 16 to 27 ps later for each place down the stack and the fine code of one delay spread from
11 to 16 over the phases (3 wrong words at tt). The selectors are now eight matched
transmission-gate inputs onto one node, and the start runs through a selector of its own (TDC
sweep bench, tt).

**Vernier range short at ff.** The vernier covered 1.93 spacings of 560 MHz at ff, because its
step is smallest there (10.75 ps). The start chain at L = 0.175 µm gives 2.33 spacings at ff and a
21.4 ps step at ss (vernier bench).

**Loose step control moves a word at ff.** The vernier deck at trtol 1 moved one word at ff by a
code (step 12.99 ps against 13.16 ps with 5 ps steps). trtol 0.5 with KLU and bypass gives the
5 ps words at every corner at about 0.3 to 0.5 of the CPU (vernier bench).

**CI window narrower than a step at ss.** Within 4 ps of each instant every code at ss was the
same, because a step is 21 ps, and no slope could be fitted. The CI set now takes -12, 0 and
+12 ps (TDC sweep bench, ss).

**Lock point beside a sampler instant, and an offset set by edge rates.** The loop held the
reference 88 ps (tt) and 112 ps (ss) behind the divider edge with the code at its preset. A run of
the whole IP with the TDC's inner nodes saved (tt, 2026-12-21 08:50) showed why. Each copy was a
slow inverter at L = 0.55 µm, two more inverters, the line and a replica of the interpolator
with both inputs tied, driven by a line inverter's sharp edge. The stop therefore ran 56 ps
(front end against the reference buffer), 31 ps (the extra inverter) and 30 ps (the replica
against the real interpolator on ring edges) behind the start, and 16 ps more in its selector. The
samplers sat on the copies ahead of the replica, so they decided at the pins' crossing while the
lock point is a divider delay later, within about 20 ps of the next phase's edge at tt. The
copies are now clocked by the divider's own half-phases through a copy of the retiming flop and
its output stage. The start and every copy pass one front end and line, and the samplers take
the front end's output. In the IP at tt the copy's flop output lands 0.7 ps after div, and the
front ends differ by 5 to 9 ps and the selectors by 10 ps (loop run of the new TDC, 2026-12-21
09:10). The decoder's lock point is now the copy edge itself, so it no longer depends on K.

**Start taken from the end of the clear.** With the faster start path of the shared front end,
the start reached its latch 100 ps before the clear pulse ended at tt, ss and ff, so the latch
set when the clear fell and every fine code read about six codes short at tt. In the loop the
reference then held 76 ps ahead of the divider edge, because the copies were matched to a start
that the TDC no longer used (loop run with the fine bits saved, tt, 2026-12-21 10:15). The TDC
sweep bench found the same at ff, where a stop within about 10 ps of the clear's end gave code 0
(8 missed words). The clear gate is now 4/4 µm and its delay chain at L = 0.25 µm, and the start
and every copy pass a line of four inverters. The clear ends 94, 143 and 75 ps before the start
at tt, ss and ff, and the chains are low 84 ps or more before it ends (TDC timing deck).

**Sense amplifiers slow after rclk.** The phase samplers' coarse bits flip 27 ps (ff) to 86 ps
(ss) after their taps cross at rclk's midpoint, because rclk rises in 188 ps (10 to 90%, tt),
which keeps the precharge devices on, and a StrongARM whose inputs swap during evaluation loses
its discharge path and hangs, at tt once for 900 ps. The samplers therefore take the front end's
output rather than its inner node, which puts the decision about half a spacing after the
reference (TDC sweep bench, bisection of coarse bit 0). The hang is not mended; the octant is
registered 2.5 ns later, on the falling reference edge.

**Start taken from the clear's end, again.** With the stop on the divider edge the new path from
input buffer through selector was shorter than the clear, and at tt the start reached its latch
166 ps before the clear ended, so every normal word read 0. Four balanced lines after both
selectors put the start 107 ps after the clear at tt and 77 ps at ff (TDC bench, hand runs, then
`tdcsweep` at tt and ff).

**Stale words from a short clear.** With the clear's delay inverters at L = 0.15 µm the clear was
too short to reset the chains, and every conversion repeated the word before it. The delay
inverters are back at L = 0.25 µm, for a clear of about 230 ps (TDC bench, hand runs).

**Late start still high when the clear ended.** The late-start line was first reset through the
start latch, and 70 ps after the clear it still held the last conversion's late start, which set
the stop latch at once and read every count 0. The line is now reset from the clear itself (TDC
bench, hand runs with waveforms).

**Line fall slower than its rise.** Each L = 0.35 µm line fell 50 ps slower than it rose, so in
the K modes the previous pulse of p3 or p4 was still high at its latch when the clear ended and
the K1 and K2 words read 0. A 1.6 µm pfet balances each line within about 10 ps (TDC bench, hand
runs and a line deck).

**Unequal selector routes.** A NAND3 merge was about 20 ps slower through its middle input than
its top one, which moved the D word one code against the normal word. The calibration selectors
are transmission gates with identical routes (TDC bench, hand runs).

**Late reach short at ff.** With D at four plain stop-chain stages the lock code at ff was 17.95,
which left 230 ps on the late side against 243 ps (1.09 spacings at 560 MHz). Each D stage output
now carries 2 fF more, and two hand-run words at ff read 20 (normal) and 18 (D). The sweep at ff
has not been rerun with it before the CI run (`tdcsweep` at ff, hand runs).

**Sampler clock held high with the reference.** The phase samplers were clocked by the start
path itself, so their clock stayed high for the reference's whole high time. A StrongARM loads its
input phases more while its clock is high, and the ring ran 1577.4 to 1578.0 ps a period while the
reference was high against 1574.6 to 1575.0 ps while it was low, about 0.5 MHz slower on average
once the TDC converted, with a 40 MHz modulation of its phase (loop deck at tt cut to 15.5 cycles
with the TDC's start, stop and fine bits saved, 2026-12-21 22:30). The loop run measures the ring
before the reference arrives, so its aimed frequency error came out about five codes too small
and the run started with almost none, and the reference spur of the CI run of e596ec6 rose to
-39 to -43 dBc. The sampler clock is now a pulse from the start's rising edge, 2.06 ns at tt (a
TDC bench deck in the D mode), set by four long-channel inverters, and the set-reset latch holds
the bits after it. With it the spur of the CI run of 555ae8a was -51.5, -46.9 and -71.1 dBc.

**Calibration refused at the ends of the range.** At ss the controller's calibration refused the
word table at 720 MHz (N = 18), as the loop bench found, and at 560 MHz (N = 14) as well. The D
words read octants 5 and 7 at 720 MHz and 4 and 6 at 560 MHz, and the calibration takes a table
only if every D word's octant lies beside the majority. The calibration deck cut `div` to each
conversion's slot, so `div` stayed high to the slot's end and was low for only 1.9 ns before the
next conversion. In the D mode `div` starts the sampler pulse, whose long-channel line had not
recovered by then, so every D word after a deck's first got its sampler clock 363 ps late and read
the octant two spacings on. In the IP `div` is low for half a reference period. The deck now lets
`div` fall with the reference, 2.5 ns after its edge, and every D word of an end reads one coarse
byte. The earlier split of the loop bench's sixteen D words at ss (ten on one octant, six on its
neighbour) fits the same fault, with a good first word in each of its six decks. A deck's first D
word, which follows no conversion, still reads one count above the rest at 560 MHz, so the `cal`
bench starts each deck with a D conversion that is not counted. The TDC and the divider are
unchanged. The controller now takes D = 136, K = 88 and zero octant 4 at 560 MHz and D = 144,
K = 64 and zero octant 5 at 720 MHz, in eighths of a step (`cal` bench at ss, schematic,
2026-12-22).

The stop edge that the bench printed 791.6 ps before the clear's end at 720 MHz is no fault. In the
K2 mode the first stop edge after the reference is the previous p4 pulse still in the lines, and it
has fallen at the latch before the clear ends. The K2 words show it, reading 15 against 7 for K1,
which is 8 steps of 21.5 ps against a spacing of 174 ps.

## Decoder and divider-edge bench

**Divider-edge bench too slow.** Every conversion needs sixteen DCO cycles, because the real
counter must count each edge, and the 40-stage TDC costs about 3 s a simulated nanosecond at tt
even while idle: about 2.3 hours of CPU a corner for 105 words. KLU, bypass and one shared
warm-up run cut it about 2.5 times. CI runs a sparse set of 24 words and the dense set is a make
target (divider-edge bench).

**Phase sets skewed by the TDC's pin load.** Giving the TDC its own windowed phase buffers put
its p0 21 ps behind the divider's, because its pins carry 12 fF of wire and the copy inputs. That
moves the measured offset directly, so the TDC and the divider share the phase nets as in the IP.

**K cancelled across run directions.** The bench took K from the change of the fine count between
neighbouring words, summed over runs that move the reference both ways, and the sums cancelled:
K = 10 in place of 13 at tt, 8 false fails and an offset of 84.8 ps. Each pair's direction is now
folded out before the sum.

**Jump check confused by coarse steps.** A 120 ps step of the reference is 0.6 spacing by itself,
and with a whole-number K the decoded error also shifts about 2.5 steps at the window's end, so a
fixed check of a spacing flagged a correct word. Only the excess over the reference's own move
is counted.

**Stale octant at large K (decoder model).** With the stop one octant stale, 40 stages cover both
directions of drift only while the copy lead plus two spacings fits the chain, which holds to
K = 13. At K = 16 to 20 a drift of half a spacing a cycle towards the long end drops every other
word, and each drop blocks the next word. The TDC at tt (K about 12.6, fine codes 9 to 22 over
the sweep) dropped none. At ff, where the vernier step is smallest, this is the risk to watch.

**Calibration word with no octant before it.** A calibration-mode conversion as the first word
of a deck gave fine codes of 0 and 1, because the stop follows the octant that the previous
conversion registered. The calibration word is now the second (divider-edge bench).

**Reference words landing late.** Words landed about 22 ps later than aimed, because the copy of
the reference buffer that times its delay drives 5 fF while the real one drives the TDC. The deck
measures the first word's lateness and moves the later words back (divider-edge bench).

**K from one calibration word.** The fine count of one calibration word is one to two steps
below the spacing over the vernier's step and differs between phase pairs, and each step of K
moves the decoded lock offset by 15 to 40 ps. With it ff shows a fall after an octant boundary
and the crossing at tt and ss lies beyond the near words. Not mended (divider-edge bench).

**Octant search misread by Icarus.** The decoder's nearest-octant search gave octant 0 for the
coarse word 00001111 in Icarus Verilog, written both as a loop in `always_comb` and as an automatic
function, while Verilator read it correctly, and the decoder sweep failed 37 of 56 checks. The
eight clean sampler patterns are now constants in a generate loop with continuous assigns, then a
plain minimum search (`make test`, decoder sweep).

**No wire on the bench's divider output.** The divider-edge bench drove the TDC's `div` pin from
the divider with no wire, while the IP carries 20 fF on `div` and on `div4`. With the 20 fF the
near words read one count higher at the same offsets and put the decoded zero about 13 ps later
at tt (hand run of the CI run's near deck of e596ec6 with 20 fF added). The bench now carries the
IP's wire.

**Lock offset missed on an exact zero.** At ss one word read exactly D and decoded to 0, and the
crossing search bracketed only between words strictly below and above zero, which lay 199.5 ps
apart, over a spacing, so the row got no figure. A word that decodes to zero now marks the
crossing, with its neighbours as the bracket (divider-edge bench at ss, words decoded again).

**Lock offset moved with where the words landed.** With the five words around the zero moved
into the deck of the twelve others, the bench's zero moved from +17.0 to +9.4 ps at tt and from
+13.7 to +2.9 ps at ff on the same calibrations: a decoded error moves in whole steps, so the mean
of the words that read zero, or the interpolation between the words around it, follows where the
words happen to land, and a deck's first word lands 40 to 60 ps before its aim because it goes
out before the deck has found the divider edge. The offset is now the zero of a line fitted to
the words inside the vernier within 80 ps of the crossing, which moved by 0.3 to 4 ps between
the two word sets, and the deck leads with a word aimed at 60 ps so that the words aimed near the
zero land there (loop bench with `LOOP_TR=0` at tt, ss and ff, 2026-12-22 04:00 to 04:40).

## Top level

**No divider output at the top level.** `div` went only to the TDC inside codelock_analog, so a
controller wired to the top level by the pin tables had nothing to connect to `div_clk`. With that
pin idle the sequencer sees no divider edge in its start state, restarts the ring twice more and
stops in fail with `cal_fail` = 3, as the sequencer test of a ring without divider edges shows
(seq_tb). The loop bench had not caught it because its co-simulation read `div_clk` from the node
inside the instance. `div` is now an output port of codelock_analog, and the loop bench wires
`div_clk` to that port and stops when the top level has none (loop bench tests).

## Loop runs

**Operating point of the loop runs.** With the behavioural ring in the deck, ngspice's gmin
stepping ended on a state with about 0.4 A of supply current and the reference buffer's output
and `bias_ok` near vdd/2, and at ff the whole transistor deck did the same. The bias then started
inside the run, the well buffer's slow start (see the DAC buffer) swung the well by up to 0.57 V,
and the ring started about 15 MHz fast, so the loop had not settled after twenty cycles. A 1 GΩ
shunt on every node and nodesets from the transistor deck's own operating point did not cure it.
Both loop runs now power up from rest. The supplies rise from 0 V in 1 ns, where the operating
point is trivial, `en` follows at 3 ns and the ring starts at 250 ns, as the sequencer starts it
once `bias_ok` is up and the well has settled. Each run checks that the well's means over the two
30 ns windows before the ring starts differ by less than 1 mV (loop bench, both runs).

**Reference locked ahead of the divider edge.** The decoder locked the reference half a spacing
after the p0 edge that launches the divider edge. The retimed divider edge comes about 0.6
spacing after that p0 edge, and the TDC's start path leads by about 0.4 spacing, so at lock the
reference led the divider edge by about 100 ps at tt (divider-edge sweep of the TDC bench). That
offset alone used the whole lock_tt limit. The controller now locks the reference one spacing
after p0, where the divider edge lands at tt (loop bench, settling run).

**Loop slow to settle.** The first settling run also showed a tail that decayed over about twenty cycles, set by
the filter's default gains (crossover near 1.5 MHz, zero at 0.33 MHz). The gains were raised by
1.5 (proportional) and 2 (integral) for a crossover near 2.3 MHz and the zero near 0.44 MHz
(loop bench, settling run).

**Overshoot from the loop delay.** With KP at 1.5 times and KI at twice the filter's defaults,
the loop overshot a 0.2 period start by 120% at tt (from +474 ps to -587 ps), and the integrator
that the overshoot wound up left a tail near -110 ps after eighteen cycles. A fit of that run to
a sampled model puts most of a code change's effect on the frequency a cycle after the code
changes (DAC, buffer and well), so the delay is nearer two cycles than the 1.6 assumed. KP went
back to the default, KI to about half of it, and the settling run now lasts 28.5 reference
cycles, eighteen to settle and ten to hold (loop bench, settling run).

**Ring loaded more in the IP than on its bench.** At the band and code that the DCO bench chose
for 640 MHz, the ring in the IP ran at 613 MHz. The TDC inputs, the divider, the output gates and
the wire put 30 fF on each phase and 39 fF on p0 and p4, against 25 fF on the bench. The bench now
measures these loads at the corner (`benches/phase_load.sh`) and loads the ring with them.

**Transistor run drifted off lock.** Started from the DCO bench's operating code, the ring in the
IP ran at 637.6 MHz, because its loads and well differ from the bench's. The error ran -95 ps a
cycle, to -500 ps within ten cycles, and the proportional path cannot hold a frequency error. The
run now measures the ring before the reference is placed and sets the reference period to N ring
periods (loop bench, tt).

**Breakpoint fired again after `delete 1`.** `stop` and `save` share ngspice's debug numbers, so
`delete 1` removed a save and the stop fired at once. The deck uses `delete all` once the
analysis has started.

**Stand-in divider fitted on ideal edges.** Fitted with 60 ps source edges, the stand-in's delays
were 37 and 113 ps. With the ring driving the divider at the IP's loads they came out at 215 and
260 ps (tt). The fit now uses the ring.

**Phase-load operating point at tt.** After the TDC and divider changes, the phase-load deck's tt
operating point failed gmin and source stepping and fell back to a transient operating point of
over 20 minutes. A 1 TΩ shunt on every node (`rshunt`) lets it converge.

**Loop runs slowed by XSPICE's trtol.** The transistor run cost 2756 s of CPU at tt for 10.5
cycles. ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, and the co-simulated
controller and its bridges are such devices, so the ring took 3340 time points a cycle instead of
about 1040, and the 30 ps step limit held the idle power-up to 12771 points. The deck sets xtrtol
back to 7 with a 1 ns limit: 63 s a cycle and 160 s of power-up at tt, the ring period 0.1% off
and the first codes within one step (loop bench, tt).

**Eight settling cycles too few.** From a 342 ps start the error fell below 100 ps only at the
ninth cycle and then held near 70 ps, because the integrator winds down during the start and
unwinds with a time constant of KP over KI, about 40 cycles. The run now settles ten cycles
before the ten it holds (loop bench, tt).

**Loop holds about 100 ps off at ss.** With ten settling cycles the ss run still held 101 to
111 ps with the code back at its preset, and a start at 0.12 period did no better. Part is the
integral's tail and part looks like a lock offset of about 50 ps at ss. Not mended (loop bench,
ss).

**A cycle at ff three times as dear as at tt.** The transistor loop took 207 s of CPU a reference
cycle at ff against 75 s at tt, about 20,400 Newton iterations against 5,900. The divider's
seven idle copies of its counter clock buffer, which only balance the phase loads, drove
nothing, so at ff and -40 C their outputs rose in about 17 ps, less than one 20 to 25 ps step.
Newton failed about six times a ring period, each time after 100 iterations and an eightfold
step cut. Removing the XSPICE bridges, the kit buffers, the well buffer, the bias, the output
path or the TDC changed nothing. A 10 fF stub on each copy brings a cycle at ff to 114 to 118 s
and leaves tt and the loop's first codes and errors as they were (loop deck cut to 3.5 cycles,
ff and tt, 2026-12-21 09:00 to 10:15).

**Held offset and missing step corrections (not mended).** With the new TDC the loop settles in
about eight cycles and then holds the reference 61 to 68 ps ahead of the divider edge at tt,
72 to 81 ps at ss and 58 to 68 ps at ff, where the divider-edge bench puts the decoded zero 25,
28 and 12 ps behind it. At tt and ff the quarter-spacing step that follows did not move the code,
while ss corrected both steps (CI run of commit 7dccadc, 2026-12-21 11:22). A run of the tt deck
started at -38 ps corrected the same step (-4 codes, then +5) and shows the cause: copy 0's
sampler flips between -53 and -69 ps, so the held point near -65 ps sits on a sampler instant,
where the decode changes octant. In the loop that instant lies about 60 ps before the lock point,
against about 106 ps in the TDC sweep bench, and the decoded zero about 50 ps earlier than in the
divider-edge bench. The two benches and the loop differ somewhere in the reference path by about
45 ps; that difference is not traced yet (loop deck at tt, 6.5 cycles, 2026-12-21 12:50).

**Run ended half a cycle short.** With the reference aimed at the ring's period at the operating
code, the period came out 26.2 to 26.5 ns, because the ring in the IP ran 4 to 6% below the DCO
bench's 640 MHz with the phase-load bench's old 13 fF stand-in for the TDC. TSTOP still assumed
25 ns, so the runs stopped before the last code was read. TSTOP now leaves a fifth to spare, and the
phase-load bench carries the TDC's own inputs on each phase (loop bench at tt, ss and ff).

**Held offset set by the proportional path.** The CI run of e596ec6 held the reference 16 to
21 ps earlier than the divider-edge bench's zero at tt and ss (row loop_held_offset). A tt run
with the TDC's fine bits saved showed the loop holding with fine counts of 19 and 20 where D was 17
steps: a decoded error of one to two steps ahead, which the integral (KI = 8, zero near 0.17 MHz)
had not taken up ten cycles after the start. The proportional path held the start's frequency
error as a static phase error; the decoder's zero was not at fault. KI is now twice as large (zero
near 0.34 MHz), and with the run's frequency error restored (the sampler clock, TDC section) the
held offsets came within 3 to 8 ps of the bench's zero at tt, ss and ff (loop bench at the three
corners, 2026-12-21 23:00).

**Frequency error of the run lost to the ring's load.** With the filter preset five codes above
the operating code, the tt run of e596ec6 held code 149 against its preset of 148 and the
operating code of 143, and the ff run held its preset: the ring in the IP ran about 0.5 MHz
slower once the TDC converted than during the power-up, where the run measures it, so the aimed
error was almost cancelled. The cause was the sampler clock (TDC section). With the clock a pulse
the runs held codes 143 to 146 at tt (operating code 143), 180 to 181 at ss (179) and 128 to 130
at ff (129), and the first cycles drift 12 to 17 ps a cycle as a frozen filter would (loop bench,
2026-12-21 23:00).

**Behavioural settling run slower than the transistor run.** The specification lets a settling
run with behavioural ring and divider and ten transistor cycles started in lock stand for a
transistor run of over 30 minutes a corner, which the ff run is. With the stand-ins of
`benches/behav/` (the ring a phase integrator in B sources) the settling run at ff had not reached
the end of its 280 ns power-up after 8 minutes of CPU, where the transistor run gets there in
186 s, and their fit took a further 460 s (loop bench with `LOOP_SETTLE=1`, 2026-12-22 03:45,
stopped). The two runs would cost more than the one, so the transistor run stays whole at every
corner and the stand-ins stay behind `make settle`.

**Calibration deck failed on a K word at its end.** With the calibration's words dealt six decks
of four, four decks ended in a K word right after three D words and the bench failed on a missing
measure: the first K-mode conversion after a D-mode one has no sampler clock in its slot, so
nothing follows it to be found. In the 48-word decks every such word had a later slot, whose
clock the measure took. The K words are fine counts alone, so the deck now requires the phase
pairs at the sampler clock in the normal and D modes only (`benches/tdc.sh`, loop bench at tt and
ss, 2026-12-22 04:00).

**Whole controller in the loop held off the lock point at ss.** With `codelock_ctrl`
co-simulated and started in tracking through its register bus, the tt run met every row (lock
37.1 ps, held offset 13.1 ps from the divider-edge bench's 20.3 ps). At ss the error fell from 337
to 83 ps in ten cycles and then held 66 to 77 ps with the code steady at 176 to 178, 50.3 ps from
the bench's 23.3 ps, as if the decoded zero sat about two steps late. The model's replay of the
same start settled to within 20 ps. The cause is not found. The loop bench runs the filter with
the bench's gains until it is (loop benches with the controller of c94da9c, 2026-12-22 21:00 to
22:10, schematic).

**That ss run held in the integral's tail, not off the zero.** Rerun on the controller of
02a5cf8, the loop held 49.9 ps from the bench's zero again. The decoded zero and the registers were
right: the controller held the NORM, BSTEP, band and code it was written, a testbench gives the
whole controller and the filter wrapper the same codes for the same words, and a fit of the filter
to the run's codes puts the decoded zero at 24 to 35 ps. The error was still falling through the
held cycles. The ring needs code 177.1 where the aim puts 179, because the run measures the ring
period in the pause while the ring is still speeding up after its start (1579.4 ps just after
it, 1579.0 ps at the measure, 1578.8 ps a reference cycle later, all at code 184). The run then
starts about 6.9 codes fast, not 5, and the controller's integral (KI = 3 KP / 64) has not taken
that up by the tenth cycle. The model replay shows the same tail once its ring is given that
error. Held at code 184 with no reference, the ring settles at 1578.20 ps from about 520 ns,
0.85 ps faster than the measure. Not mended (loop bench at ss with `LOOP_CTRL=1`, 2026-12-23
00:24, and the same deck cut to 600 ns without reference, 01:32, schematic).

**Whole-controller run started from another power-up.** The cause of that tail was the band
that the DCO saw before the preset writes. The controller leaves reset at band 64 and code 128,
and the deck passed them to the DCO through the supply ramp until the writes about 30 ns later,
where the filter wrapper holds the preset band 16 and code 184 from reset. With band 64 first the
ring at code 184 ran at 1579.3 ps after its start and sped up to 1578.2 ps by 520 ns. With band 16
throughout it ran at 1575.3 ps and stayed within 0.13 ps of it, so the filter wrapper's run was
aimed as meant. The filter was not at fault: both forms use the same filter, and in the model
replay even the bench's stronger gains left 32 ps from the settled ring. The whole-controller
wrapper now gives the DCO the preset band and code until the controller holds them (decks without
reference at ss, 2026-12-23 01:32 and 05:27, schematic). The ss run with it met every row and held
1.4 ps from the lock point (loop bench at ss with `LOOP_CTRL=1` on commit bcc9f72, 2026-12-23
06:02, schematic).

## Controller

**Calibration taken while the loop still slewed.** The sequencer left pull-in after sixteen words
inside the vernier, while the loop was still taking up its frequency error. With the filter held
the reference then drifted about 12 ps a cycle (from +220 to -560 ps over the 66 calibration
words at N = 16, tt, model), so the words were taken out of lock and the calibration refused 52
of the model's 80 starts. Pull-in now ends only after 32 words in a row within 3 steps with the
integrator's code steady, and the calibration holds the integrator's code without the
proportional kick. The hold then drifts about 1.8 ps a cycle.

**Band search refused a band that covered the target.** A band counted as near only if its
mid-code divider count came out exact over 48 cycles, about 0.14%, so at N = 15 with the ring
1.5% slow the search ended in `cal_fail` 1 between two bands that both covered 600 MHz (model,
tt). The nearer band of the last pair is now taken when its fine range covers the target, on the
slope measured between codes 96 and 160. The DCO gain's drift was also taken over 31 octant
steps in 32 cycles and read about 3% low.

**Preset gains from the old NORM.** In preset mode the controller scaled its gains as soon as
preset was set, and a NORM written after that only cleared the ready flag one edge after the
scaling ended. An enable in that edge started tracking with gains from the reset K and DCO gain
(the logic bench's case preset_gains_tt read GAIN 0x4c8d4d against 0xcc954d). Tracking now waits
until the gains come from the NORM that is held.

**Lock declared at once after a loss.** The lock detector kept its count through a loss of
reference, so `locked` rose again with the fall of `lor` although the returned reference was a
quarter period off, and dropped once as the loop pulled in (logic bench, stuck high and runts, tt
and ff). The hold now clears the count.

**Last good word counted as a code move.** With the reference cut to 0.5 ns runts the model gave
one code change during the loss at ss and none at tt and ff (row lor_hold). The runt's word is
dropped for its missing `done`, but the runt still rises on time, and like any rising edge after
a good word it loads the code that word set. At tt and ff that word left the code where it was.
A clock stuck high makes the same load on its last edge, and there the model began its count
one edge later. The model now counts moves only after the load on the first missing edge, and
still times `lor` from that edge. Every loss gives 0 moves at every corner, and a test logic that
takes runt words moves seven times over six runts and the return (model `figures` on the
committed parameter files, schematic, 2026-12-23 05:30).

**Loss in the band search flagged late.** The logic bench's case lost_in_band_search_tt raised
`lor` 6.3 reference cycles after the first missing edge, against four. Before tracking the
detector caught reference edges with a set-and-clear flag whose clear came back through both
synchronisers, so even with the reference running it heard an edge only once in about four
divider cycles, and the band search's time-out of 6, 8 or 12 divider cycles had to cover that.
That time-out also comes from the last count, which may have been made on a faster band than the
one in use (8 at band 48, where the divider ran at 0.92 of the reference). A 3-bit Gray count of
reference edges now crosses on the toggle's synchronisers, so every divider cycle with an edge is
heard. We flag after two silent divider cycles, or three where the band search has found the
divider over twice the reference or has not counted yet. The case now flags after 3.01 cycles,
and new cases at ss and ff after 2.91 and 3.02 (logic bench on the committed parameter files,
schematic, 2026-12-23 05:50). The flag comes at most 4.5 divider cycles after the last edge, so
it stays within four reference cycles only where the divider runs at 0.9 of the reference or
faster. A detector on the divider cannot do better in the search's slow bands.

**Bandwidth above 3.6 MHz at ff.** The gain scaling aimed at a proportional loop gain of 0.24 a
cycle for a 3 MHz loop, but the model gave 3.55, 3.40 and 3.60 MHz at tt, ss and ff. An aim of 0.2
gave 2.69, 2.67 and 2.49 MHz, and 0.22 gives 3.06, 2.99 and 3.07 MHz with 56 to 58 degrees of
margin (model on the committed parameter files of every corner, schematic). The two-term
rounding of KP and KI moves each corner by up to 9%.

**Band search from one start phase found no band in Icarus.** The band search's unit test
passed here and failed on another host (no band for 600 MHz from start phase 0 of 8), and it
failed in 8 of 40 runs of one compiled test here. Run under valgrind, Icarus's `$countones`
read uninitialised memory when called from procedural code, so the band search's octant, and
with it each drift, changed from run to run (drift at the lower band 3 octants in failing runs
against 27). This is the cause of the decoder's misread octant above, which the continuous
assigns had only moved out of procedural code. Both modules and the decoder's two testbenches
now count the bits with a loop of their own, valgrind reports no error, the search finds band 43
in 120 start phases from 0.3 to 0.3155 cycles, and the test passes in 30 runs out of 30
(`make test`, band search test). Verilator, which builds the model and the logic bench, was not
affected.

**Band search carried on after enable fell.** The band search had no way to stop. With enable
low the sequencer went to off and stopped the ring, but the search went on measuring a ring that
gave no edges. When enable rose again, the sequencer's start reached the search while it was
still busy and was dropped, so the sequencer took the old search's result. The logic bench's case
enable_toggled_in_search_tt ended in `cal_fail` 1 at band 64 (model, tt parameter file, commit
6a94550). The same case in the start-to-lock testbench, run in Icarus on that controller, took
band 32 and then failed with `cal_fail` 2. The search is now held idle at band 64 while the
sequencer is off, and a start restarts it from any step. The sequencer also kept its calibration
flags through enable low, so a start that was stopped while the gains were rescaled would wait in
calibration for a scaling that had already ended (state 6 in the sequencer's restart testbench
without the change). The flags are now cleared with the state. The logic bench's case now locks
21.52 us after enable rises again (model, tt parameter file, 2026-12-23).

**A new N kept the old band.** The sequencer never looked at the ratio, so after N went from 16
to 18 in lock it stayed in tracking, and 40 us later the code stood at 65 at band 40 with the
ring at 633.5 MHz against 720 (logic bench case ratio_changed_in_lock_tt, model, tt, commit
6a94550). We now keep the ratio that the band search ran at and start a new search whenever
CTRL's ratio differs from it during the search, pull-in, calibration or tracking. In hold the
search waits for the release, because a search needs a running loop and a reference. After a
preset start a new ratio also runs the whole search and calibration, since BAND and CODE were
written for the old N. The case now locks 19.12 us after the change with the ring at 720.05 MHz
(model, tt parameter file, 2026-12-23).

## Output path

**Output stage a quarter of its width.** The phase buffer's output devices carried `mult=4`,
which the kit's transistor models only use in their mismatch term, so the stage had one finger's
drive (equal drain current for mult=1 and mult=4, four times with m=4). The devices now carry
m=4 as well, as the DCO's capacitors do.

