Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
They worked concrete cases by hand against the kit's device models and reported each fault with
its failing case. Findings 1 to 11 come from the first review, R1 to R5 from a second reading of
the plan and the specification. Nothing in either review was simulated. The last column names the
bench or test that now carries each case and whether that part is built yet. Rows marked pending
stand in ``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ss (1.71 V, 85 °C) a pfet_01v8 mirror load pins the nfet_01v8_lvt pair's drains near
       0.64 V while the taps sit at 1.40 to 1.69 V. The pair and the output device fall into
       triode, so the buffer cannot settle to half an LSB or hold the well window.
     - serious
     - Folded-cascode first stage with the pair's drains near vdd - 0.2 V, a pfet_01v8_lvt output
       device sized for 40 dB of loop gain at the top code. The top tap was later moved from 1.5%
       to 4.8% of vdd below vdd, because at 27 mV the output device stayed in deep triode and
       the buffer missed its settling time at ss.
     - ``blocks``, DAC bench at codes 0, 128 and 255 at every corner: rows well_max, well_min,
       dac_settle, and the project's own row dac_gain (loop gain at both end codes).
   * - 2
     - With the bias off the well floats. A 10 µs supply ramp forward-biases it through the ring's
       p+ junctions by about 0.48 V at 27 °C and 0.65 V at -40 °C.
     - serious
     - A PMOS clamp holds the well at vdd while ``en`` or ``bias_ok`` is low, and the sequencer
       waits for ``bias_ok``. The loop runs later showed the release itself dragging the well
       0.5 V below its tap, so the clamp now also waits for the buffer's own bias.
     - ``ramp``, the supply-ramp bench (1 µs and 100 µs, ``en`` low) at every corner: the
       project's own row ramp_well. The same bench starts the buffer from ``en`` with the supply
       up: the project's own row well_start. ``dcostart`` starts the ring from six states on
       both ``en`` edges: row dco_start. The sequencer is not built yet (pending).
   * - 3
     - At 720 MHz the next phase rises 0 to 174 ps after the reference, while sampling, one-hot
       selection and gating take about 300 ps at ss. The stop edge is lost and only the coarse
       bins remain, which fails the jitter row.
     - serious
     - The selector gates copies of the phases delayed by about two spacings through a chain
       matched to the start path. Vernier range of at least 1.5 spacings, lock point at
       mid-spacing.
     - ``vernier`` bench in calibration mode (rows tdc_step, tdc_cover and the project's own
       vernier_order) and ``tdcsweep`` (the project's own row tdc_sweep) at every corner. The
       dense sweeps are ``make tdc-sweep`` and ``make tdc-instants``, recorded in
       ``doc/tdc_sweep.md``.
   * - 4
     - ``div`` and an early copy both switch a clock-to-output delay after p0, so the sample pair
       cannot tell the DCO cycle. At tt, N = 16, a reference 40 ps after p0 decodes as -1.52 ns.
     - serious
     - Retime the second copy to p4 and take the cycle from whichever sample lies at least T/4
       from its own edge, as the coarse code shows.
     - The divider-edge bench with the real divider and TDC, each word through the controller's
       own decoder, run in ``loop`` on its calibration: the project's own rows decode_sweep and
       lock_offset, in CI at every corner with sixteen words, the dense set as ``make
       decode-sweep``. Decoder sweeps over ±3 periods in ``make test``.
   * - 5
     - K measured from a free-running beat at the start band can read 16% low at ff, which
       raises the loop gain about 25% and the bandwidth to 3.75 MHz.
     - serious
     - Measure K after the band search in the TDC's calibration mode (start on p[k], stop on
       p[k+1]).
     - The sequencer measures D and K in the TDC's calibration mode at the chosen band, in lock
       with the filter held, and scales the gains from them. ``blocks`` runs the model at every
       corner (row bandwidth), and the logic bench's case cal_fail_k_range gives ``cal_fail`` 2.
   * - 6
     - Loss of reference is flagged 4.3 cycles late, the freeze needs the lost clock, a returning
       reference loads a stale word and runts hide the loss.
     - serious
     - First synchroniser stage on the falling divider edge, flag after two silent cycles, hold
       set asynchronously, a ``done`` bit on every TDC word, realignment on return.
     - ``blocks`` runs the model with the reference stopped at eight points of the divider cycle,
       stuck high, stuck low and cut to runts (rows lor_flag and lor_hold), and the logic bench
       loses and returns the reference while tracking. The divider's realignment on return and
       the pulse run through a loss are pending.
   * - 7
     - Each output-gate flop takes the previous one's output one spacing later, less than its
       clock-to-output delay, so stages slip a cycle and pulses are cut.
     - serious
     - A synchroniser on the rising edge of p0 feeds outputs 0 to 3, output 0 feeds outputs 4 to
       7, each on its own falling edge, so every transfer has half a period.
     - Built in the top level. The pulse run (row min_pulse) is pending.
   * - 8
     - Six band bits are too coarse for the n-well's fine span, which can cover about 3%
       against the 4.1% needed.
     - serious
     - Seven band bits, about 1.35% a step.
     - ``blocks``, DCO bench over every band at three codes at every corner: rows range_low,
       range_high, band_overlap. Tuning-curve plot in ``doc/``.
   * - 9
     - The transistor loop run would take about 85 minutes a corner with an 8-bit
       transmission-gate tree and a fine vernier step everywhere.
     - serious
     - PMOS-only two-level decoder, ``loop`` measures only the operating band, the pulse cases
       run apart, the tt loop run is timed.
     - ``loop`` prints the wall and CPU time of both runs. The whole loop is over 30 minutes a
       corner, so the two-run form serves. CI wall time is recorded with every landing in the
       README.
   * - 10
     - Decode, 1/K scaling, the gain multiplies and the PI update do not fit half a reference
       period at the slow Liberty corner.
     - serious
     - Fold 1/K and the DCO gain into stored gains at calibration, one multiply per path.
     - The stored gains are two-term values, two shifts and an add a path with no multiplier,
       and one build serves every corner. The flow run (rows setup_slow and setup_fast) is
       pending.
   * - 11
     - The loop delay is 1.5 to 1.65 cycles rather than 1.25, which costs 7 to 9° of margin and
       peaks 2.2 dB with the zero at a third of the crossover.
     - minor
     - Model the 1.6-cycle delay, zero at or below a quarter of the crossover.
     - The model holds the loop's delays (the word on the falling edge, the code on the next
       rising edge, the DAC's settling) and prints the margin and peaking beside the bandwidth at
       every corner in ``blocks``.
   * - R1
     - A band step across the binary carry (64 to 63) with the top bit's line 150 ps early
       briefly drops a node from about 370 fF to 200 fF, so a 694 ps pulse ends near 570 ps.
     - serious
     - Thermometer code for the upper band bits and band lines retimed beside the DCO.
       ``pulse`` must step across the worst carry in both directions with routed skew.
     - Pending with the pulse run and the retiming flops.
   * - R2
     - Sense amplifiers that precharge on the falling reference edge clear the TDC word just as
       the controller captures it behind its clock tree.
     - serious
     - Every TDC output holds until the next rising reference edge. The word is valid 8 ns
       after the rising edge at ss, and the flow will take that as the input delay.
     - ``vernier`` and ``tdcsweep``, the TDC benches, read every word 8 ns after the rising
       reference edge. The flow's input delay waits for the flow (pending).
   * - R3
     - p0 alone also clocks the divider and the output-enable synchroniser, about 15 to 20 fF
       more than the other phases, which shifts it by 10 to 13 ps against the 12 ps limit.
     - serious
     - Identical loads on all eight phases and a spacing bench with every load present.
     - The divider now loads every phase alike (an interpolator pair and a clock-buffer copy on
       each, about 40 fF a phase at tt in the phase-load bench, equal within 0.2 fF). The output
       synchroniser still sits on p4 and the spacing bench is pending.
   * - R4
     - After a reference loss ``lor`` is only readable over the reference-domain register bus,
       and ``locked`` needs reference edges to fall.
     - serious
     - ``lor`` and ``locked`` as pins that need no reference clock, ``locked`` forced low while
       ``lor`` is set, the model row measured at the pin.
     - The logic bench's case pins_without_reference_tt stops the reference and reads both pins
       with no reference edge; the model measures lor_flag at the pin.
   * - R5
     - A reference lost during the band search or calibration is never flagged, because the
       detector is armed only in tracking and hold.
     - serious
     - Arm the detector from DCO start with a band-dependent time-out until tracking.
     - The logic bench's cases lost_in_band_search_tt, _ss and _ff flag 3.01, 2.91 and 3.02
       reference cycles after the first missing edge. Where the search has the divider under
       0.9 of the reference the flag can take more than four cycles.

Review of the first loop
------------------------

The first closed loop was reviewed by reading its netlists, benches and run outputs. Each finding
below changed the plan and the circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The TDC's stop raced its own samplers. The one-hot selector decoded sampler latches that
       still held the previous word while the StrongARMs decided, so a late sampler let a stale
       or late select fire the stop, a spacing off (4 faults at tt, 5 at ff, 77 at ss). Fine
       codes at either end of the chain were accepted, and the arbiters were set-reset pairs.
     - serious
     - The stop is selected from the octant registered on the falling reference edge, so the
       selector is static when the phase copies arrive, and every phase reaches the stop
       through a matched transmission-gate input. A 40-stage vernier of StrongARM arbiters
       covers 2.33 spacings at ff and 3.83 at ss. The decoder and the TDC benches drop a word
       with a fine code of 0 or 40.
     - ``vernier`` and ``tdcsweep`` at every corner (rows tdc_step, tdc_cover, vernier_order,
       tdc_sweep), the fault ``vernier_arbiter_swap`` on ``vernier``, the dense sweeps as make
       targets.
   * - L2
     - The lock point sat on a sampler instant, one spacing after p0, to cancel the offset at
       tt. At ss the loop held the reference about 100 ps off and, under signoff's settings,
       ran off to -3.3 ns with the code at full scale, because words near the lock point were
       wrong and the unwrap did not saturate with its sign.
     - serious
     - The lock point is back half a spacing from every sampler instant, on the divider edge
       itself. The divider is retimed on a half-phase interpolated between p0 and p1, and each
       of the TDC's phase copies is clocked by one of the divider's own half-phases through a
       copy of the retiming flop and its output stage, so copy 0 rises with div at every corner
       and the decoder's zero is the copy edge, whatever K reads. The start and every copy pass
       one front end and line, and the clear ends before the start reaches its latch. The
       decoded error saturates with its sign beyond one period.
     - The divider-edge bench in ``loop`` at every corner (rows decode_sweep and lock_offset,
       40 ps), decoder sweeps
       over ±3 periods in ``make test``, ``div`` (half-phase against half-way), row lock_all
       at every corner.
   * - L3
     - The ring's main inverters form one even loop with a static state. Starts from all nodes
       low and all high failed at every corner.
     - serious
     - Each rail-side NMOS series device is gated by the phase two stages on, which leaves the
       ring no static state. The sequencer's restart comes with the controller.
     - ``dcostart`` at every corner from six states at the IP's phase loads (row dco_start).
       The logic-bench case of a ring that does not start is pending with the sequencer.
   * - L4
     - The transistor run started a thirty-second of a period after the divider edge, about
       150 ps from where ss settles, took its spur while the code still moved, checked one
       sign, and the divider stand-in was fitted with 60 ps source edges.
     - serious
     - One transistor run a corner, at a reference period of N measured ring periods, starts
       0.2 period from the divider edge (the lock point), settles ten cycles, holds ten, then
       steps the reference a quarter spacing late and back and checks both corrections against
       KP times the error. The spur is taken over cycles in which the code holds. The stand-in
       settling run stays as ``make settle``, its divider fitted with the ring driving it at the
       IP's loads and its well the ps2nw junction.
     - ``loop`` at every corner, whole form (rows loop_sign, loop_count, ref_spur, power,
       lock_start, lock_tt and lock_all).
   * - L5
     - A fresh-clone CI run took 1 h 55 min and failed by time-out, with three power-ups in
       each loop run and the long sweeps inside ``blocks``.
     - serious
     - ``blocks`` holds only the DCO, the DAC and the vernier. The sweeps, ramps, bias, divider
       and ring start are benches of their own, the loop runs power up once and place the
       reference from the first divider edge, ngspice runs queue for slots counted from every
       core, and the dense sweeps are make targets. The loop deck sets xtrtol back to 7 (XSPICE
       lowers it to 1), the TDC decks step by truncation error at trtol 0.5, and the divider's
       idle clock-buffer copies carry a 10 fF stub, which halves a loop cycle's cost at ff.
     - CI wall time recorded in the README with the run that made the results table.

Review of the corners
---------------------

The loop at three corners was reviewed by reading its netlists, decoder, benches and recorded
runs. Findings C1 to C5 come from a second reading of the fixes planned for L6 to L10, and D1 to
D4 from a third, which weighed stopping the vernier on the divider's own edge. That scheme was
adopted, so C1 to C4, which concern the phase copies, are answered by removing the copies.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L6
     - The lock point still sat within about 60 ps of a sampler instant. Copy 0 rose with div,
       and copy 0's sampler, which compares it with copy 4's slow falling edge, flipped with the
       reference 53 to 69 ps ahead of the divider edge, where the loop held at tt.
     - serious
     - The vernier stops on the divider's own edge through a delay D of about 17 to 20 steps.
       In lock every word's fine count is the error and no sampler takes part. The phase copies,
       both eight-way selectors and the octant registers are gone (about 470 devices that switched
       every DCO cycle).
     - ``tdcsweep`` across the stop edge and both ends of the vernier at every corner (row
       tdc_sweep), the divider-edge bench in ``loop`` at every corner, and the held words of ``loop`` (the project's own
       row loop_held_words).
   * - L7
     - A fine code of 0 or 40 dropped the word, and the word after it lost its stop. The late
       quarter-spacing step of the tt run read fine 0, the next word was dropped too, and the code
       did not answer (the recorded loop_sign miss). A DCO fast by more than about 0.9% made every
       word an end code, so the loop could not pull in.
     - serious
     - An end code is a one-sided reading: its sign is the end's, its least magnitude the
       vernier's reach on that side, and the coarse error can only add to it. Only a word
       without ``done`` is dropped.
     - ``loop`` at every corner (row loop_sign, met before and never pending since), the decoder
       sweep in ``make test`` across both ends, the model's lock from a ring 1.5% fast and slow
       (row lock_time) and the logic bench's cases pull_in_fast and pull_in_slow at every
       corner.
   * - L8
     - The loop run aimed the reference at N ring periods measured at the preset code, so it
       started with no frequency error, and a filter that had stopped still met lock_tt,
       lock_all and ref_spur.
     - serious
     - The reference is aimed at N ring periods at the operating code and the filter starts five
       codes above it, so a frozen filter drifts out of lock. Every held word must be valid and
       inside the vernier. The aim first came out near zero, because the phase samplers' clock,
       high with the reference, slowed the ring once the TDC converted; the sampler clock is now
       a pulse of about 2 ns, and the runs hold within three codes of the operating code.
       The integral was doubled, so the frequency error is taken up before the held cycles.
     - ``loop`` at every corner: rows loop_sign, the project's own loop_held_words and
       loop_held_offset, and the first cycles' drift of 12 to 17 ps a cycle in ``tr_err_*``.
   * - L9
     - K in the benches was the spacing over the vernier bench's step, while the calibration word
       carried the vernier's offset, so each unit of K moved the decoded zero by a step.
     - serious
     - D and K are averaged over sixteen calibration words each, with three fractional bits, with
       the reference on div as in lock. With the stop on the divider edge K only scales the gain.
     - ``tdc.sh cal`` feeds ``loop`` and its divider-edge bench at every corner through the controller's own
       calibration (rows lock_offset and the project's own loop_held_offset); the calibration's
       unit tests in ``make test``. The bench converts four D words and one word in each K mode,
       each given to the calibration in turn until its mode has sixteen, because every D and K
       word of each corner's sixteen-word calibration in the CI run of ccd47ef read alike; the
       shorter calibration gave the same D, K and zero octant in the CI run of a786a1e.
   * - L10
     - Band 0 reaches 922.6 MHz at ss on the schematic, while off MIM bottom plates and node
       wiring would put the drawn ring's top code near 740 to 830 MHz.
     - serious at the layout
     - Carry bottom-plate and wire estimates in the schematic and size the ring for 25% above
       720 MHz at ss on band 0.
     - Pending with the DCO layout (row drawn_range_high of the analog configuration).
   * - C1
     - Copies of the ring phases alone would leave each sampler's instant 53 to 69 ps ahead of
       its copy's edge, which reaches the lock point at ss and 720 MHz.
     - serious
     - The copy scheme was dropped: with the stop on the divider edge no sampler decides in
       lock. The samplers are clocked from the start path after its input buffer.
     - ``tdcsweep`` (coarse bits checked against the phases at the sampling instant) and the held
       words of ``loop``.
   * - C2
     - The lock code of K/2 plus the offset (3.5 to 4.4) left an end code on the stepped word,
       which saturated at a period or read a false zero through the slip counter.
     - serious
     - The lock code sits near the middle of the chain (D of about 17 to 20 steps), an end code is
       bounded by the reach and signed by its end, and an end word enters the slip counter with
       its coarse error, never its bound.
     - ``loop`` (row loop_sign) and the decoder sweep in ``make test`` across both ends and
       ±3 periods.
   * - C3
     - A zero word (start and stop on one copy) reads 0 with the vernier's negative offset, so K
       would come out one to two steps low.
     - serious
     - K is the K2 word (p2 against p4) less the K1 word (p2 against p3) on one route, which
       cancels the route and the vernier's offset.
     - The calibration's unit tests in ``make test`` (a swapped K1 and K2 and a factor of two
       are refused), rows lock_offset and loop_held_offset.
   * - C4
     - Each replica would add about 9 fF to a phase on 180 to 260 fF, 3 to 8% of frequency.
     - moderate
     - The replicas are gone. The TDC now puts an input buffer or its first two gates on every
       ring phase, so each phase carries the same load.
     - ``blocks`` (phase-load bench, rows range_high, range_low and band_overlap).
   * - C5
     - With the code five below its operating point the integral first winds the wrong way, over
       100 ps at ss and ff over the held cycles.
     - moderate
     - The filter starts five codes above the operating code, the DCO fast, the same sense as
       the 0.2-period phase error.
     - ``loop`` at every corner (rows lock_start and lock_all).
   * - D1
     - The stop chain clocks the arbiters, so a reference more than about 5.5 ns ahead of div gave
       no ``done`` before the word was registered.
     - serious
     - The start, delayed by about 1.1 ns, is OR-ed into the stop latch, so such a word reads as
       the early end with ``done``.
     - ``tdcsweep``, whose far set moves the reference from -11.25 to +11.25 ns in 2.5 ns steps
       (row tdc_sweep). The model locks from eight phases of the divider cycle (row lock_time),
       and so do the logic bench's cases phase_0_eighths_tt to phase_7_eighths_tt.
   * - D2
     - Calibration words taken out of lock read wrong: with div on both paths the clear and div
       overlap and the D word reads 0.
     - serious
     - The words are taken with the reference on div as in lock (the controller will pull in
       with the design zero of 20 steps and K = 17 first). The calibration refuses a set with an
       end word, K outside 4 to 40 steps or a route offset of half a spacing.
     - ``tdc.sh cal`` in ``loop``, for the transistor run and the divider-edge bench, at every corner, rows lock_offset and
       loop_held_offset.
   * - D3
     - D of one spacing leaves too little reach on the late side at ff and 560 MHz, and the
       coarse error's own zero is not calibrated.
     - moderate
     - D of four stop-chain stages, the lock code near 17 at tt and 20 at ff, and the error taken
       as the sign times the larger of the bound and the coarse error.
     - ``tdcsweep`` across both ends (reaches printed), the divider-edge bench in ``loop`` (row decode_sweep).
   * - D4
     - The reference's own buffer was not in the D word, so the lock point kept the difference
       between the reference buffer and div's slower edges.
     - minor
     - The calibration selector is the first gate of each path, behind identical input buffers
       on ref, div and the phases.
     - The divider-edge bench in ``loop`` (row lock_offset).

The same review read the corner crossings: the well buffer forward-biased the well by 0.368 V
while it started at ss devices, -40 °C and 1.71 V. The folding sources now carry 1.2 to 1.45 times
the tail current at every corner, and the crossing gives 0.315 V (supply-ramp bench, recorded with
the other crossings in ``doc/crossings.md``).

Review of the acting loop
-------------------------

The loop stopped on the divider edge was reviewed on a fresh-clone CI run by reading its
per-cycle errors and codes, on two loop runs beyond CI, and by a reading of the landed design
against the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - At N = 18 and 720 MHz at ss the calibration's D words read octants 5 and 7 and the
       controller refused the table.
     - serious
     - The calibration deck ended each ``div`` pulse at the end of its slot, so the samplers'
       clock pulse had not recovered before the next D word. ``div`` now falls with the
       reference, as in the chip.
     - ``cal`` at 560 and 720 MHz at every corner (the project's own row cal_ends), and two word
       tables from ss at 720 MHz in ``make test``.
   * - A2
     - The lock rows hold only for the start that the bench chose. Twelve codes below with the
       reference late, the loop overshot and held 90 ps off at ff.
     - moderate
     - The model replays any transistor start, and the logic bench starts from a frequency error
       against the phase error.
     - ``codelock_model replay``, the logic bench's cases frequency_against_phase at every
       corner, and row lock_time.
   * - A3
     - The filter gains lived in the bench, so the transistor loop, the model and the bandwidth
       row could judge different loops.
     - moderate
     - The controller scales its gains from its own calibration. In preset mode it scales them
       from the written NORM.
     - The model and the logic bench run the controller's own gains (row bandwidth). The loop
       bench runs the whole controller on transistors, and the model replays that run (row
       model_agree). It met every loop row at tt, ss and ff in the CI run of 5783089
       (schematic), model within 6.31, 4.63 and 5.40%.
   * - A4
     - A band carry re-centred by a fixed 108 codes against measured steps of 42 to 124, so
       ``locked`` dropped at every carry at tt and ff.
     - serious
     - Up and down band steps as registers, measured at both neighbours of the chosen band and
       refreshed by the settled integrator after each carry.
     - The logic bench's cases band_carry_up and band_carry_down at every corner hold
       ``locked``. The pulse run across a carry is pending.
   * - A5
     - The drawn ring will not reach 720 MHz at ss once its MIM bottom plates and wiring count.
     - serious at the layout
     - Bottom plates in the schematic, and band 0 at the top code at least 945 MHz at ss.
     - Pending. Ring devices four times wider reached 956.7 MHz but put 2.66 pF on the n-well,
       where the DAC buffer no longer settles.
   * - A6
     - The quarter-spacing step is 2.2 counts at ss, so the model comparison over it is
       dominated by quantisation.
     - serious
     - Compare over the first 20 cycles from the run's own start, the model started from the
       same preset, D, K and ring period.
     - ``codelock_model replay`` in the loop bench with the whole controller: 6.31% at tt and
       4.63% at ss (loop bench on bcc9f72, 2026-12-23, schematic). Row model_agree is pending
       with A3.
   * - A7
     - One build had the same KP and KI at every corner, 4.6 MHz of bandwidth at ff, and a
       run-time multiply does not fit the half cycle.
     - serious
     - KP and KI as two-term values in GAIN, set by the calibration.
     - ``blocks`` at every corner (row bandwidth), the logic bench's cases bandwidth_tt, _ss and
       _ff. Row setup_slow is pending with the flow.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A controller wired to codelock_analog by its pin tables had nothing for ``div_clk``, so it
       stopped in fail with ``cal_fail`` = 3.
     - serious
     - ``div`` is an output port.
     - The loop bench wires ``div_clk`` to that port and stops if it is missing.
   * - T2
     - A step into code 255, or a start there, overshot the well past 0.35 V (0.461 V at ff).
     - serious
     - Pull-down at twice the tail, larger Cc.
     - Rows well_step and well_start_top, met in the CI run of a25f07e.
