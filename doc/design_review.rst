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
     - The ``trim_step`` and ``trim_span`` rows at all three corners. ``make corners-full`` is not
       built yet.
   * - 4
     - A trimmed chain with a dead preamp free-runs within 2% of 100 MHz, so one edge falls in each
       comb period in over half of such runs, and recovery passes without lock.
     - medium
     - An edge counts only within 2% of the period of the window's median phase, and the detune
       rows at plus and minus 2.5% show lock.
     - The ``recover_typical``, ``recover_corners`` and ``detune`` rows. The test
       ``test_free_running_output_counts_as_unlocked``. The planted fault
       ``injection_cancelled``, which leaves a trimmed chain with no injection at band centre and must fail the ``detune`` row.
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
     - The recover bench prints ``tone700_mv`` and ``tone900_mv``. The ``delay_sigma`` row.
       ``make edges``, which records the eight edges, is not built yet.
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
     - The ``delay_sigma`` row. ``make mismatch-long`` is not built yet.

A second reading of the plan and the specification found two more cases. Both hold.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The sign-off corners pair high resistance with cold and low resistance with hot, which
       hides the RC extremes. Slow silicon at 125 C and fast silicon at -40 C lie outside the
       span of a linear 4-bit bank whose steps stay under 4%. The ring block bench gives 368 MHz
       at code 0 for slow-hot (7.9% slow) and 446 MHz at code 15 for fast-cold (11.4% fast), and
       the chain gives 91.0 MHz at code 0 for slow-hot.
     - high
     - Not fixed. A linear bank with steps under 4% spans about 1.5x, and the spread needs about
       1.8x. Graded units with a nearly constant step ratio, decoded from the 4-bit code, would
       reach it.
     - The rows ``trim_span_slow_hot`` and ``trim_span_fast_cold`` of ``signoff/gurlock.toml``,
       both open in ``signoff/pending``.
   * - 11
     - The model's lock-range bisection looks for lock edges near 10% detuning through a fixed
       board filter, which is already 3 dB down at 4%. A chain with a true range of 10% then
       unlocks near 4.8%, and a model whose divider range is 50% high still agrees within 20%.
       Above 6.7% the seventh harmonic at the pins is stronger than the eighth.
     - medium
     - The bisection must scale the band-pass centre with the comb, so that the tone near 800 MHz
       stays 30 mV at the pins, and the model must take the same constant tone.
     - Not built yet. The ``model_lock_range`` row stands in ``signoff/pending`` with this rule.
