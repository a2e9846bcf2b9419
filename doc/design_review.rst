Design review
=============

The plan was read for faults before any circuit was designed, in ordinary operation, at the
corners and against its budgets. Each finding below shows a failing case, and the plan was changed
to carry its fix. The last column names the test or run that now covers it. Where that test or run
does not exist yet, the entry says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A retimer clock midway between div3 transitions puts its sampling edges, 2.5 ns either
       side, on the transitions themselves. The flip-flop goes metastable, the duty becomes 25 or
       75%, and div2 and div3 phase errors reach the output.
     - high
     - The retimer is clocked by the div1 tap whose opposite edge meets each div3 transition, so
       the sampling edges fall 1.25 ns from it.
     - The recover bench prints ``retime_margin_ps`` at every corner. The duty and
       ``recover_corners`` rows.
   * - 2
     - A balanced ring rests at its operating point in a noiseless transient. Tail injection is
       common mode and the supply is symmetric, so a ring grows only from round-off, and a short
       trim transient sees no edges or a wrong frequency.
     - high
     - Every bench starts each ring from a differential ``.ic`` on stage 0. The trim procedure
       refuses a frequency unless the oscillation is steady over its window.
     - The trim bench prints ``startup_code00_ns`` and ``startup_code15_ns`` at every corner. The
       tests ``test_frequency_not_started_fails``, ``test_frequency_drifting_fails`` and
       ``test_startup_time_still_moving_fails``.
   * - 3
     - At ss_cold the kit grows a MIM unit near 2 by 2 um by 22% while the device part of the node
       grows 5%, so a 3.8% unit becomes a step over 4%. At ff_hot the unit shrinks 19% and the
       span barely reaches the target.
     - high
     - The unit is 3.2% of the node capacitance at code 0, the tt target sits near code 6, and the
       step is taken over the lower of the two frequencies with a reversal counted.
     - The ``trim_step`` and ``trim_span`` rows at all three corners, and the trim reach at the
       crossings in ``make corners-full``.
   * - 4
     - A trimmed chain with a dead preamp free-runs within 2% of 100 MHz, so one edge falls in each
       comb period in over half of such runs, and recovery passes without lock.
     - medium
     - An edge counts only within 2% of the period of the window's median phase, and the detune
       rows at plus and minus 2.5% show lock.
     - The ``recover_typical``, ``recover_corners`` and ``detune`` rows, and the test
       ``test_free_running_output_counts_as_unlocked``. No planted fault leaves the chain without
       injection now. The fault of that kind was removed when the circuit faults moved out of
       the drawn div1, and the two preamp faults weaken the injection instead.
   * - 5
     - At 0.8 mA with degeneration the preamp cannot reach a gain of 8 at 800 MHz on its real
       load, because that needs 1.4 V across the load resistor.
     - medium
     - The preamp runs at 1.5 mA with at most 1.1 V across a load and a gain of at least 6. The div1
       lock target is plus or minus 10% at tt and 6% at ss_cold.
     - The recover bench prints ``preamp_gain_db`` at every corner. The block bench
       ``benches/blocks/preamp.sp``. The ``detune`` row at ss_cold.
   * - 6
     - Behind a single resonator of Q 10 the 800 MHz envelope decays within each comb period, so
       div1 drifts between bursts and the eight possible edges differ by 12 to 27 ps.
     - medium
     - The board has a third-order band-pass, flat within 1 dB from 780 to 820 MHz with 700 and
       900 MHz at least 30 dB down.
     - The recover bench prints ``tone700_mv`` and ``tone900_mv``. The ``delay_sigma`` row, and
       ``make edges``, which records the delay of the eight edges.
   * - 7
     - A free-run residual can leave the output within 2% of its final phase before the comb
       starts, so "last deviating edge minus comb start" goes negative, and a clamp at zero would
       pass a dead output.
     - medium
     - ``settle_ns`` runs from the comb start to the first edge after which every edge stays
       within 2%. The bench fails when fewer than 40 edges follow the comb start.
     - The ``wake`` row. The tests ``test_settle_time_known``,
       ``test_settle_time_of_settled_output_is_first_edge``, ``test_settle_time_of_dead_output_fails``
       and ``test_settle_time_never_settled_fails``.
   * - 8
     - The rows, the model's bisection, the first divider's own configuration and faults rerun at
       every corner add to about 210 CPU minutes, past the 30-minute aim.
     - medium
     - The model runs its two lock edges as two processes, and faults aim at rows taken at tt alone.
     - The CI wall time, which ``.ci/run`` prints at its end.
   * - 9
     - A sigma from 20 samples is uncertain by about 16%, so a design at a 20 ps target can read
       close to the limit.
     - low
     - The delay target is 25 ps or less, and a 100-sample run is recorded.
     - The ``delay_sigma`` row, and ``make mismatch-long`` over 100 seeds.

Review of the first chain
-------------------------

The first chain was read (circuits, benches, measurements and sign-off configuration), its
measurements were given cases with known answers, and the chain was run at the crossings of the
supply, temperature and process ranges outside CI. The plan's sections on budgets, crossed corners
and the drawn first divider were then read again against the specification. Case 20 comes from an
earlier reading of the plan for the model.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ff, 1.62 V, 125 C with low resistance and capacitance, the chain trims to 99.9 MHz and
       gives 17 and 18 lock errors at -2.5% and +2.5%. The output stays at div3's own frequency
       whichever way the comb moves, and the retimer margin is 262 ps.
     - high
     - Each divider's lock range was measured alone at every corner and crossing. div2 and div3
       take injection on all four tails, every ring pair is L=0.18 (div1 swung 52 mV there), the
       preamp lost its degeneration and the retimer's hold pairs are wider.
     - The rows ``detune_ff_hot_low`` and ``retime_margin_ff_hot_low``. The lock-range table
       and the crossing tables in the design notes.
   * - 11
     - At ss, 1.62 V, 125 C with high resistance and capacitance, code 0 runs free at 91.0 MHz.
       div1 holds 400 MHz while div3 runs at 93.8 MHz, with 18 edge errors, no lock at +2.5% and
       a retimer margin of 8 ps.
     - high
     - The same divider fix. The preamp's higher gain at this crossing widens div1's lock range,
       so div1 locks over the trim's shortfall. The ring's spread beyond R times C was not
       reduced.
     - The rows ``recover_ss_hot_rc``, ``detune_ss_hot_rc`` and ``retime_margin_ss_hot_rc``.
   * - 12
     - The trim spans 1.37x at ff, 1.98 V, -40 C and 1.56x at ss, 1.62 V, 125 C, while code 0
       moves 1.67x between the two. No 4-bit bank with steps under 4% spans that.
     - high
     - The spread is split into its resistor, capacitor, temperature, supply and transistor parts,
       and the dividers' lock range covers what the bank cannot reach.
     - The rows ``trim_span_slow_hot`` and ``trim_span_fast_cold``, listed in
       ``signoff/pending`` until met. The spread table in the design notes.
   * - 13
     - With a window of 20.5 comb periods (detune at +2.5%), ``edge_errors`` read 0 for a missing
       last edge and 1 for a missing first edge. Edges jittering by 0.5% of a period around a
       median phase on the window start read 0 or 1 by the sign of the first jitter.
     - medium
     - Every median-phase time inside the window is a slot, matched against the edges of the
       whole record.
     - The tests ``test_missing_edge_at_either_window_end_counts`` and
       ``test_jitter_across_window_start_counts_nothing``, each in both orders.
   * - 14
     - ``delay_modulo`` and ``span_margin_percent`` returned NaN for a NaN input.
     - low
     - Both refuse it with ``MeasureError``.
     - The tests ``test_delay_refuses_nan`` and ``test_span_margin_refuses_nan``.
   * - 15
     - Once div1 is extracted, a fault that patches ``circuits/gurlock_div1.spice`` no longer
       reaches the chain benches, so it goes uncaught and CI fails.
     - high
     - Circuit faults are planted in the top cell or in blocks that stay schematic, and aim at
       rows taken at tt alone. The retimer's swapped clock pair reruns ``retime_margin_typical``.
     - The faults check of ``signoff run signoff/gurlock.toml``.
   * - 16
     - At ss_cold, code 0 runs 1.79% above 100 MHz, which is 5.6 fF on a 311 fF div1 node. Drawn
       wiring of 12 to 18 fF a node against the schematic's 10 fF breaks ``trim_span``.
     - high
     - Each ring node has a wiring budget, and the fixed gate-oxide capacitor shrinks by any
       excess before the layout key goes in. The drawn wiring also coupled onto the switch nodes
       and made the trim bits unequal, so the unit bit moved and the units were resized.
     - The ``trim_span`` and ``trim_step`` rows on the extracted divider.
       ``gurlock_div1.wiring_fF`` in the sign-off report of ``signoff/div1.toml``.
   * - 17
     - Where the trim runs out, every ring is off by the same amount and the phase offsets of
       div2 and div3 add. At ff, 1.98 V, -40 C and -2.5%, every ring is 13.3% off, and a 15% lock
       range would put div3 0.87 ns and div2 0.44 ns off, past the 1.25 ns retimer margin.
     - medium
     - div2 and div3 lock over at least plus or minus 30%, and the retimer margin is a row.
     - The rows ``retime_margin``, ``retime_margin_ff_hot_low`` and ``retime_margin_ss_hot_rc``,
       at least 500 ps.
   * - 18
     - The first CI used about five of eight cores on average, so 210 CPU minutes would take over
       40 minutes, and a fault on the ``detune`` row reruns nine transients.
     - medium
     - Faults aim at rows taken at tt alone, the model runs its two lock edges as two processes,
       and a whole CI stays at or under 40 minutes.
     - The CI wall time, which ``.ci/run`` prints at its end.
   * - 19
     - At +2.5% a locked div1 runs at 410 MHz, so slots of 400 MHz periods count about 39 errors
       on a perfect lock. An 800 MHz source in place of the preamp would be an ideal block
       standing in for the IP.
     - medium
     - The div1 bench's slots follow the injection, and div1 is driven by the preamp behind the
       comb board.
     - The ``div1_detune`` row of ``signoff/div1.toml``.
   * - 20
     - Behind the fixed band-pass the eighth harmonic at the pins falls to 21 mV at 3.75%
       detuning and to 8 to 10 mV at 5%, so a lock-range search through the board measures the
       board. A model whose range is 50% high then still agrees within 12%.
     - high
     - The model and its transistor comparison both take a constant 30 mV tone at the pins
       through the board's 25 ohm source impedance.
     - The ``model`` bench and the ``model_lock_range`` row, which print both edges of both.
   * - 21
     - The preamp had no source degeneration, though the specification names a degenerated pair.
     - high
     - The tail is split in two halves and the sources are joined by a res_high_po resistor. The
       preamp file gives what it buys and the largest gm Rs / 2 that the gain at ss_hot_rc allows.
     - The preamp block bench at every corner and crossing (``make blocks-full``), and every row
       that was met before.
   * - 22
     - In a divide-by-two stage the locking term is sin 2 theta of the output phase. A model in
       theta reads f_L 1.93 times too high from a phase at half the range, starts the transistor
       sweep past the true edge and misses a preamp slip that cuts the range from 13% to 9%. Its
       jitter-transfer corner is half the true one.
     - high
     - The model works in psi, the injection's phase against the output's second harmonic.
     - ``tests/test_model.py`` on a synthetic divider with a known lock range, and the
       ``model_lock_range`` row.
   * - 23
     - Phase points centred on 800 MHz while the ring sits off centre by the trim residual give
       sin(psi - psi0) in place of sin psi, so the near edge at ss_cold reads 4.24% against 5.1%,
       and a step taken from tt leaves the upper point out of lock.
     - medium
     - The points are centred on twice the ring's own free-running frequency, the step is scaled
       to the corner, and a point whose phase is not steady is refused.
     - ``tests/test_model.py`` and ``tests/test_adler.py`` (a residual, a lopsided range, an
       unsteady point), and the ``adler`` bench.
   * - 24
     - div2's phase points at 15% need div1 to carry a 15% tone, which it cannot, so div2 sees a
       beating injection with no steady phase.
     - medium
     - div2 and div3 are measured about 4% from centre, their phase is resolved to a fraction of
       a degree, and their f_L is printed as extrapolated.
     - The ``adler`` bench prints every parameter.
   * - 25
     - The floors at the RC extremes exceed the tt target. Code 0 leaves div1 9.0% slow at
       ss_hot_rc, so the detune row at +2.5% needs about +12.6% while the block table gave
       +10.5%. Degeneration costs range that tail current does not buy back.
     - high
     - The worst crossing sets the preamp. Project rows hold the model's chain range to the
       detune row's 2.5% on the short side at both RC extremes.
     - The rows ``adler_range_slow_hot``, ``adler_range_fast_cold`` and ``detune_ss_hot_rc``.
   * - 26
     - A chain bench trimmed with five 170 ns free runs of about 100 s each under full load, so
       one bench run cost about 12 CPU minutes, and CI took 41 minutes before the model.
     - medium
     - The trim search starts from code 6, tt's code, and the period law, sizes each free run for the
       frequency it expects, and stops once two adjacent codes enclose the target. The sweep of
       16 codes runs as four processes.
     - ``tests/test_trim.py`` (the nearest code from a poor first guess, a slow code rerun
       longer), and the CI wall time and CPU minutes in the closing note of each change.
   * - 27
     - A chain still locked at 130% of the model's edge bounds the error at 23%, not 30%.
     - low
     - The ``model`` bench prints the least error that the sweep supports on each side.
     - The ``model`` bench.
   * - 28
     - The delay sigma of 32.9 ps over 20 samples has a 95% upper bound near 45 ps, above the
       40 ps limit.
     - medium
     - The design aims at 25 ps, and a 100-sample run is recorded with its interval.
     - The ``delay_sigma`` row and ``make mismatch-long``.
   * - 29
     - The retimer block bench included the standard-cell library by an absolute path, so it
       failed on a machine whose kit is elsewhere.
     - low
     - The run folder gets the kit's cells from under ``PDK_ROOT`` beside its header.
     - ``make block BLOCK=retimer`` on a clean clone.
   * - 30
     - On a slower machine with eight runs sharing it, the trim bench's sixteen sequential
       170 ns free runs passed signoff's 30-minute bench limit, so the chain's sign-off ended in
       SIGNOFF FAIL.
     - high
     - Shorter free runs sized for each code, and the sweep in four processes. No time limit was
       raised.
     - The trim bench's time in the CI run, given in the closing note of each change.

Review of the stretch figures and the modes
-------------------------------------------

The landed model, datasheet and degenerated preamp were read again, a clean-clone CI run was
repeated, and the numbers behind the stretch figures were worked by hand. The plan then gained a
DC-coupled clock buffer in the retimer, the en and inj_en modes and the power-up search.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The retimer block bench and the retimer's noise deck clocked the retimer with a trapezoid
       steeper than div1's tap, which is a near-sine of 0.55 V peak-to-peak differential. The
       jitter estimate and the block bench's delay spread were both optimistic.
     - high
     - Every bench that stands in for the tap drives a 400 MHz sine at the tap's common mode and
       swing through div1's load resistance (``benches/blocks/div1_tap.inc``). It matches the
       chain's free-running tap within 5 mV at tt, ss_cold and ff_hot.
     - The ``model_jitter_stretch`` row on the ``model`` bench, and ``make block BLOCK=retimer``.
   * - 32
     - The model bench printed the jitter total as a bare ``jitter_fs``, and no line called it an
       estimate.
     - medium
     - The bench prints a line beside it that names the figure an estimate from ``.noise``.
     - The ``model`` bench's log, and a test of the printed lines.
   * - 33
     - No test reached the noise glue. Setting the tone at the pins to the source's 15 mV a side
       quadrupled the preamp's phase noise and every test still passed.
     - medium
     - A known-answer test of the noise terms on stored ``.noise`` output, and a synthetic check of
       the phase noise of a tone plus white noise.
     - ``tests/test_noise.py``.
   * - 34
     - The noise command's default codes were those of an older trim, so run alone it estimated
       div1 at the wrong code.
     - low
     - The command needs ``--code``.
     - ``tests/test_noise.py``, on the command's arguments.
   * - 35
     - This table named a planted fault that no longer exists, called built make targets unbuilt,
       and gave an old first trim code.
     - medium
     - Each entry names what covers it now.
     - Entries 3, 4, 6, 9 and 26 above.
   * - 36
     - The retimer's clock pairs (W=4 and 8, L=0.15, about 8 mV of offset) at a 0.50 V/ns gate
       slope give 16 to 22 ps alone, so the chain cannot meet the 15 ps stretch.
     - high
     - A DC-coupled CML clock buffer and clock pairs of four times the area.
     - The ``delay_sigma_stretch`` row and ``make mismatch-long``.
   * - 37
     - At 1.62 V the converter's input pair sits with about 0.04 V across it, in triode.
     - medium
     - The slave latch's output common mode was lowered about 0.3 V by a shared resistor, and
       the converter is now AC-coupled into self-biased inverters, so it has no input pair and
       its input level no longer matters.
     - ``make block BLOCK=cml2cmos`` at every corner and crossing (own runs), the ``duty``
       row, and the drawn converter's own row ``converter_duty`` in ``signoff/cml2cmos.toml``.
   * - 38
     - With gate oxide as the fixed node and MIM units that move 1.25 to 1.5 times over the cap
       corners, a binary bank with 4% steps at cap high spans at most 1.42 to 1.50 times at cap
       low, against the 1.556 times between the RC extremes.
     - medium
     - The analysis is recorded, and a fourth attempt with fifteen large thermometer units waits
       for the redraw of the rings.
     - The rows ``trim_span_slow_hot`` and ``trim_span_fast_cold``, open in ``signoff/pending``.
       Design notes, Trim reach at the two RC extremes.
   * - 39
     - A user cannot design the IP in from the datasheet alone (input impedance, supply current,
       comb pulse height, the long mismatch record, the jitter-transfer plot's range, a layout
       scale, the delay at a held code over temperature).
     - medium
     - Datasheet rows and plots, and a temperature record.
     - The datasheet: the input impedance from the preamp's extraction (``make block
       BLOCK=preamp_input``), the supply current row from the recover bench, the comb pulse
       height, the long mismatch record, the jitter-transfer plot cut at 50 MHz with the jitter
       band marked, a scale bar on every layout plot (``make layout-plot``), and the delay at a
       held code over temperature from ``make temperature`` (section Temperature).
   * - 40
     - The output is a 100 MHz clock alone, so logic clocked by it cannot tell which of the eight
       edges it has.
     - low
     - The datasheet's edge-ambiguity section says what the sampling logic must do.
     - The datasheet's section Edge ambiguity, with the ``make edges`` record. An edge-select
       input is named there as a candidate mode, not built.
   * - 41
     - Separate mode rows at three corners would cost about 51 CPU minutes and push CI past
       40 minutes.
     - high
     - One ``modes`` transient at tt covers en rising, the free run with the comb on and inj_en
       rising. The standby current is a short run.
     - The rows ``modes_free_error``, ``modes_settle``, ``standby_current`` and
       ``standby_clock_low``, and the CI time in the closing note.
   * - 42
     - The delay budget did not close. The clock pairs' share left about 18 ps of the measured
       24 ps that neither the buffer nor larger pairs touch.
     - high
     - The spread is attributed by block first (the delay bench on the 20 sign-off seeds with
       mismatch in one block at a time), and the budget is set from that record.
     - ``make attribution``, recorded in the design notes, and the ``delay_sigma_stretch`` row.
   * - 43
     - The DC-coupled buffer's outputs carry their own RC noise, about 217 fs at a 1.0 V/ns edge.
     - medium
     - A limiting buffer drives the clock pairs' gates at 1.5 V/ns or more, and the noise deck
       includes the buffer.
     - The ``model_jitter_stretch`` row.
   * - 44
     - A search record with a window of a few tens of counts errs by a whole trim step.
     - medium
     - The record's window holds at least 250 target counts.
     - Not covered yet. It comes with the power-up search, with ``make search-record``.
   * - 45
     - Once the preamp is drawn and has its layout key, the chain and adler benches simulate its
       extraction, so the two planted faults that patch its schematic plant nothing.
     - high
     - Each slip is drawn in the preamp's layout script and written in its schematic alike, so
       that LVS still matches and the extraction carries it, with ``build = "make layout"``.
     - The faults check of ``signoff/gurlock.toml``: ``preamp_coupling_small`` fails
       ``adler_range_typical_high``. ``preamp_degeneration_narrow`` is a listed miss in
       ``signoff/pending``, because the twelve degeneration units of the drawn preamp leave the
       slip a fifth of the gain (design notes, Drawn preamp against its wire estimates).
   * - 46
     - The datasheet and README claimed lock at any held code, the delay stretch met, and a wake
       maximum that the runs do not bound.
     - medium
     - Each statement narrowed to the runs.
     - The datasheet's Temperature section and characteristics, the README's tables.
