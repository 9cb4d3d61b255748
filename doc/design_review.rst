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
     - ``blocks``, supply-ramp bench (1 µs and 100 µs, ``en`` low) at every corner: the
       project's own row ramp_well. The same bench starts the buffer from ``en`` with the supply
       up: the project's own row well_start. DCO start from three states on both ``en`` edges:
       row dco_start. The sequencer is not built yet (pending).
   * - 3
     - At 720 MHz the next phase rises 0 to 174 ps after the reference, while sampling, one-hot
       selection and gating take about 300 ps at ss. The stop edge is lost and only the coarse
       bins remain, which fails the jitter row.
     - serious
     - The selector gates copies of the phases delayed by about two spacings through a chain
       matched to the start path. Vernier range of at least 1.5 spacings, lock point at
       mid-spacing.
     - ``blocks``, TDC bench sweeping the reference over two spacings in 2 ps steps at 560 and
       720 MHz at every corner: rows tdc_step, tdc_cover and the project's own row tdc_sweep
       (monotonic code, no missed stop). The sweep row is still open: late sampler decisions
       decode a spacing off on a few conversions.
   * - 4
     - ``div`` and an early copy both switch a clock-to-output delay after p0, so the sample pair
       cannot tell the DCO cycle. At tt, N = 16, a reference 40 ps after p0 decodes as -1.52 ns.
     - serious
     - Retime the second copy to p4 and take the cycle from whichever sample lies at least T/4
       from its own edge, as the coarse code shows.
     - ``blocks``, TDC bench with divider samples swept over ±1.5 DCO periods around the
       divider edge, decoded by the controller's own decoder: the project's own row
       decode_sweep (monotonic, no jump of a period), open for the same sampler fault. Decoder
       unit tests in ``make test``, including sweeps over ±1.5 periods with wrap tracking.
   * - 5
     - K measured from a free-running beat at the start band can read 16% low at ff, which
       raises the loop gain about 25% and the bandwidth to 3.75 MHz.
     - serious
     - Measure K after the band search in the TDC's calibration mode (start on p[k], stop on
       p[k+1]).
     - TDC calibration mode is built and run by ``loop`` to preset K. The model row bandwidth
       and the logic bench case with K out of range wait for the model and the sequencer
       (pending).
   * - 6
     - Loss of reference is flagged 4.3 cycles late, the freeze needs the lost clock, a returning
       reference loads a stale word and runts hide the loss.
     - serious
     - First synchroniser stage on the falling divider edge, flag after two silent cycles, hold
       set asynchronously, a ``done`` bit on every TDC word, realignment on return.
     - The TDC's ``done`` and the decoder's dropping of words without it are built and unit
       tested. The detector, model rows lor_flag and lor_hold and the pulse run are pending.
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
     - ``loop`` prints the CPU time of its transistor run (figure loop.tr_cpu_s, 1,804 s at tt in the CI run of 2026-12-20), and the whole loop at about 3.3 s a nanosecond is over 30 minutes a corner, so the two-run form serves.
   * - 10
     - Decode, 1/K scaling, the gain multiplies and the PI update do not fit half a reference
       period at the slow Liberty corner.
     - serious
     - Fold 1/K and the DCO gain into stored gains at calibration, one multiply per path.
     - Flow run, rows setup_slow and setup_fast (pending until the controller is complete).
   * - 11
     - The loop delay is 1.5 to 1.65 cycles rather than 1.25, which costs 7 to 9° of margin and
       peaks 2.2 dB with the zero at a third of the crossover.
     - minor
     - Model the 1.6-cycle delay, zero at or below a quarter of the crossover.
     - The model (pending).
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
     - Every TDC output holds until the next rising reference edge, at least 3 ns past the
       falling edge. The TDC bench reads the word 3 ns after the falling edge, and the flow
       will take this as the minimum input delay.
     - ``blocks``, TDC bench (every row is read at the falling edge plus 3 ns). The flow's
       minimum input delay waits for the flow (pending).
   * - R3
     - p0 alone also clocks the divider and the output-enable synchroniser, about 15 to 20 fF
       more than the other phases, which shifts it by 10 to 13 ps against the 12 ps limit.
     - serious
     - Identical loads on all eight phases and a spacing bench with every load present.
     - Pending with the spacing bench.
   * - R4
     - After a reference loss ``lor`` is only readable over the reference-domain register bus,
       and ``locked`` needs reference edges to fall.
     - serious
     - ``lor`` and ``locked`` as pins that need no reference clock, ``locked`` forced low while
       ``lor`` is set, the model row measured at the pin.
     - Pending with the lock and loss-of-reference detectors.
   * - R5
     - A reference lost during the band search or calibration is never flagged, because the
       detector is armed only in tracking and hold.
     - serious
     - Arm the detector from DCO start with a band-dependent time-out until tracking.
     - Pending with the sequencer and the detector.
