Gurlock clock recovery for SKY130
=================================

Gurlock recovers a 100 MHz sampling clock from the reference pulse comb that the radar chips of
one module share. It locks to the comb's eighth harmonic at 800 MHz, so every chip in the module
gets a clock whose delay from the comb matches the other chips' to within the delay sigma below,
without a PLL. A preamp lifts the 800 MHz tone, three divide-by-two injection-locked ring
oscillators bring it down to 400, 200 and 100 MHz, and a CML flip-flop retimes the 100 MHz ring on
an edge of the 400 MHz ring, which reaches the flip-flop through a DC-coupled CML clock buffer. An
AC-coupled CML-to-CMOS converter and a ``sky130_fd_sc_hd__clkbuf_4`` drive ``clk_out``. A 4-bit
pin code switches the same bank of MIM capacitors on every ring node, and one code trims all three
rings together. The en pin puts the IP in standby, and inj_en takes the injection away so that you
can trim while the module's comb runs.

The IP is built from the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 devices and
needs no external components. It contains no logic, and no feedback amplifier, so it has no
stability or start-up condition beyond the rings' own oscillation.

Block diagram
-------------

::

                         injp: stage 0 tail   a0, a2: all four tails   b0, b2: all four tails
    inp/inn --MIM-- preamp ==+==> div1 400 MHz =====> div2 200 MHz =====> div3 100 MHz
    (pins, high Z)           injn: stage 2 tail   |                            |
                                                  | a0n/a0p               c0p/c0n
                                                  +--> clock  retimer  data <--+
                                                     (clock buffer)
                                                              |
                                                    cml2cmos -> clkbuf_4 -> clk_out

    trim0..trim3 -> the same MIM bank on all 24 ring nodes;  nbias -> every tail
    en -> bias, preamp, converter;  inj_en -> preamp tails

div1 takes the tone on the tails of its stages 0 and 2, which switch half an injection period
apart. div2 and div3 take their source ring's taps 0 and 2 on all four tails. The retimer samples
div3 on the div1 edge that falls nearest 1.25 ns from each div3 transition once the clock buffer's
delay is counted, so the output edge follows div1 alone and the phase errors of div2 and div3 do not
reach ``clk_out``. The retime margin below is taken at the flip-flop's clock pairs, behind the
buffer.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Level
     - Description
   * - inp, inn
     - input
     - comb whose 800 MHz tone is 30 mV peak differential at the pins
     - AC-coupled on chip through MIM capacitors with on-chip bias, so the board may hold any DC
       level. Not terminated, because the comb is multi-drop: at 800 MHz the pair presents about
       970 ohm differential, 199 fF in parallel with 3.7 kohm at tt (193 to 199 fF and 3.4 to
       4.4 kohm at ss_cold and ff_hot), from the preamp's extraction with both mode pins high
       (``make block BLOCK=preamp_input``, own runs).
   * - trim0..trim3
     - input
     - static CMOS, 0 or vdd
     - Trim code, trim3 the MSB. A higher code loads more capacitance and lowers every ring's
       frequency.
   * - en
     - input
     - static CMOS, 0 or vdd
     - Enable. Low turns off every tail through the bias, cuts the bias and input common-mode
       branches, and holds ``clk_out`` low.
   * - inj_en
     - input
     - static CMOS, 0 or vdd
     - Injection enable. Low turns off the preamp's tails, so the rings run free at their code
       while the comb runs. You hold it low while you trim.
   * - clk_out
     - output
     - CMOS, 0 to vdd, 100 MHz
     - Recovered clock from the clkbuf_4. The testbenches load it with one
       ``sky130_fd_sc_hd__dfxtp_1`` clock pin and 100 fF of wire.
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Supply of every block.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - 800 MHz tone at the pins, peak differential
     - 29
     - 30
     - 31
     - mV
   * - Comb rate
     - –
     - 100
     - –
     - MHz
   * - Comb detuning from 100 MHz, trim code held
     - -2.5
     - 0
     - 2.5
     - %

The detuning range holds at the three corners, at fast silicon with 1.62 V and 125 C, and at
slow silicon with 1.62 V, 125 C and high res and cap (the ``detune`` rows below).

The characteristics were simulated with a comb of pulses 1.73 V high on each side, in
antiphase, 80 ps at the top with 20 ps edges, from a 50 ohm source, through a third-order
band-pass on the board that ends in a 50 ohm shunt at each pin. The
tone limits are those of the testbenches, which set the comb once for a 30 mV tone, and the input
tone row holds every run within 29 to 31 mV. Behind that board the tone falls as the comb is
detuned (21 mV at 3.75%), and past 7.5% the seventh or ninth harmonic captures the chain. The
board, not the IP, therefore limits the comb rate beyond the range above.

Electrical characteristics
--------------------------

Every characteristic is taken after trim, at the code that the trim procedure picks at the same
corner. The chain benches simulate div1, the preamp, the retimer and the converter from their
extracted layouts (capacitance only) and the bias, div2 and div3 from their schematics, which carry
estimated junction areas and wire loads. The model's
figures come from the Adler model with parameters from block simulations at the same corner, and
the jitter is an estimate from ``.noise`` at operating points, because ngspice has no periodic
noise analysis.

.. list-table:: Corners
   :header-rows: 1
   :widths: 16 14 14 18 20

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - res and cap
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low

A point such as ``ss_cold temp=125`` is a corner with one condition moved. Min and max name the
point at which they occur, and a value outside its limit is marked missed. The limits of the
retime margin, of the model's chain lock range and of every moved condition are the project's own
rows. The others are the specification's. A stretch row gates nothing.

.. generated tables begin

The tables below were written by ``python3 -m gurlock.datasheet`` from the .ci/run of 2026-12-21 on a clean clone of commit 852a365 (``/work/clean/build/signoff/gurlock``, ``/work/clean/build/signoff/div1``, ``/work/clean/build/signoff/preamp``, ``/work/clean/build/signoff/retimer``, ``/work/clean/build/signoff/cml2cmos``), with the records of ``make corners-full`` and ``make wake-phases``.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 14 22 11 8 11 5 12 17

   * - Characteristic
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - View
   * - Recovered clock edge errors
     - comb periods without exactly one output edge, last 200 ns of 400 ns; at tt, ss_cold, ff_hot, ff_cold_rc, ff_hot_high, ff_hot_low, fs, sf, ss_cold_low, ss_hot_rc, ss_cold temp=125
     - 0
     - 0
     - 0
     - periods
     - 0 at tt, ss_cold, ff_hot, ss_cold temp=125
     - div1, preamp, retimer, converter extracted, rest schematic, and make corners-full
   * - Input tone
     - 800 MHz at the pins, peak differential; at tt, ss_cold, ff_hot, ff_cold_rc, ff_hot_high, ff_hot_low, fs, sf, ss_cold_low, ss_hot_rc
     - 29.87 (ss_cold)
     - 29.89
     - 30 (ff_hot_low)
     - mV
     - 29 to 31 at tt, ss_cold, ff_hot
     - div1, preamp, retimer, converter extracted, rest schematic, and make corners-full
   * - Detune lock errors
     - comb at -2.5, 0 and +2.5%, code held, last 200 ns of 600 ns; at tt, ss_cold, ff_hot, ff_cold_rc, ff_hot_high, ff_hot_low, fs, sf, ss_cold_low, ss_hot_rc, ss_cold temp=125, ff_hot vdd=1.62
     - 0
     - 0
     - 0
     - periods
     - 0 at tt, ss_cold, ff_hot, ss_cold temp=125, ff_hot vdd=1.62
     - div1, preamp, retimer, converter extracted, rest schematic, and make corners-full
   * - div1 lock errors, alone
     - preamp and div1 trimmed to 400 MHz, comb at -2.5, 0 and +2.5%; at tt, ss_cold, ff_hot
     - 0
     - 0
     - 0
     - periods
     - 0
     - div1 configuration, extracted
   * - Preamp and div1 lock errors, alone
     - preamp and div1 both extracted, div1 trimmed to 400 MHz, comb at -2.5, 0 and +2.5%; at tt, ss_cold, ff_hot
     - 0
     - 0
     - 0
     - periods
     - 0
     - preamp configuration, extracted
   * - Retimer sampling errors, alone
     - data transition 500 ps before or after a sampling edge, last 100 ns; at tt, ss_cold, ff_hot
     - 0
     - 0
     - 0
     - periods
     - 0
     - retimer configuration, extracted
   * - Converter duty cycle, alone
     - 100 MHz CML square at its input, at the clkbuf_4 input; at tt, ss_cold, ff_hot
     - 49.88 (tt)
     - 49.88
     - 50.37 (ff_hot)
     - %
     - 45 to 55
     - cml2cmos configuration, extracted
   * - Delay sigma
     - input to output, modulo 1.25 ns, over mismatch; at tt, sigma of 20 samples
     - –
     - 12.81
     - –
     - ps
     - at most 40
     - div1, preamp, retimer, converter extracted, rest schematic
   * - Delay sigma, stretch
     - as above; not shown met, since the 66-seed record of section Delay spread over more samples gave 16.41 ps and another 20-sample draw at tt also lies above 15 ps; at tt, sigma of 20 samples
     - –
     - 12.81 (not shown met)
     - –
     - ps
     - at most 15 (stretch)
     - div1, preamp, retimer, converter extracted, rest schematic
   * - Wake settling
     - comb start to the settled phase, within 2% of the period; at tt, ss_cold, ff_hot; min and max over these points and the eight ring start states at tt and ss_cold, at one comb start phase; other start phases can settle later
     - 8.5 (tt start=3)
     - 12.36
     - 18.5 (ss_cold start=3)
     - ns
     - at most 400 at tt, ss_cold, ff_hot
     - div1, preamp, retimer, converter extracted, rest schematic, and make wake-phases
   * - Duty cycle
     - at the clkbuf_4 input; at tt, ss_cold, ff_hot, ff_cold_rc, ff_hot_high, ff_hot_low, fs, sf, ss_cold_low, ss_hot_rc
     - 47.96 (sf)
     - 48.34
     - 49.24 (ss_cold_low)
     - %
     - 45 to 55 at tt, ss_cold, ff_hot
     - div1, preamp, retimer, converter extracted, rest schematic, and make corners-full
   * - Power
     - comb on, last 200 ns; at tt, ss_cold, ff_hot, ff_cold_rc, ff_hot_high, ff_hot_low, fs, sf, ss_cold_low, ss_hot_rc, ss_cold temp=125, ff_hot vdd=1.62
     - 4.898 (ss_hot_rc)
     - 8.155
     - 13.13 (ff_cold_rc)
     - mW
     - at most 12 at tt
     - div1, preamp, retimer, converter extracted, rest schematic, and make corners-full
   * - Supply current
     - comb on, last 200 ns; at tt, ss_cold, ff_hot, ff_cold_rc, ff_hot_high, ff_hot_low, fs, sf, ss_cold_low, ss_hot_rc, ss_cold temp=125, ff_hot vdd=1.62
     - 3.023 (ss_hot_rc)
     - 4.53
     - 6.63 (ff_cold_rc)
     - mA
     - none
     - div1, preamp, retimer, converter extracted, rest schematic, and make corners-full
   * - Standby current
     - en and inj_en low, comb on; at tt, ss_cold, ff_hot
     - 0.2176 (tt)
     - 0.2176
     - 5.399 (ff_hot)
     - uA
     - at most 1 at tt
     - div1, preamp, retimer, converter extracted, rest schematic
   * - clk_out in standby
     - en low, highest level; at tt, ss_cold, ff_hot
     - 5.026e-09 (ss_cold)
     - 7.715e-09
     - 2.167e-06 (ff_hot)
     - V
     - at most 0.1
     - div1, preamp, retimer, converter extracted, rest schematic
   * - Free run with the comb on
     - inj_en low, against the comb-off trim figure; at tt
     - –
     - 0.007125
     - –
     - %
     - at most 0.1
     - div1, preamp, retimer, converter extracted, rest schematic
   * - Lock after inj_en rises
     - to the settled phase, within 2% of the period; at tt
     - –
     - 16.16
     - –
     - ns
     - at most 400
     - div1, preamp, retimer, converter extracted, rest schematic
   * - Trim step
     - largest step between adjacent codes, over the lower frequency; at tt, ss_cold, ff_hot
     - 2.795 (ff_hot)
     - 3.319
     - 3.947 (ss_cold)
     - %
     - at most 4
     - div1, preamp, retimer, converter extracted, rest schematic
   * - Trim span margin
     - distance of 100 MHz inside the free-running span; at tt, ss_cold, ff_hot, ss_cold temp=125, ff_hot temp=-40
     - -6.551 (ff_hot temp=-40, missed)
     - 17.86
     - 17.86 (tt)
     - %
     - at least 0
     - div1, preamp, retimer, converter extracted, rest schematic
   * - Model lock range error
     - model against the chain, constant 30 mV tone; at tt
     - –
     - 12.54
     - –
     - %
     - at most 20
     - model
   * - Model chain lock range, low edge
     - constant 30 mV tone, block simulations at the point; at tt, ss_cold temp=125, ff_hot temp=-40
     - -16.07 (tt)
     - -16.07
     - -14.72 (ff_hot temp=-40)
     - %
     - at most -10 at tt, at most -2.5 at ff_hot temp=-40
     - model
   * - Model chain lock range, high edge
     - constant 30 mV tone, block simulations at the point; at tt, ss_cold temp=125, ff_hot temp=-40
     - 3.873 (ss_cold temp=125)
     - 14.28
     - 26.51 (ff_hot temp=-40)
     - %
     - at least 10 at tt, at least 2.5 at ss_cold temp=125
     - model
   * - Additive jitter
     - 10 kHz to 10 MHz, estimate from .noise; at tt
     - –
     - 271.9
     - –
     - fs
     - at most 300 (stretch)
     - model, estimate from .noise
   * - Retime margin
     - div3 transition to the nearest sampling edge; at tt, ss_cold, ff_hot, ff_cold_rc, ff_hot_high, ff_hot_low, fs, sf, ss_cold_low, ss_hot_rc, ss_cold temp=125, ff_hot vdd=1.62
     - 892.7 (ff_hot_low)
     - 1148
     - 1207 (ff_hot_high)
     - ps
     - at least 500 at tt, ss_cold, ff_hot, ss_cold temp=125, ff_hot vdd=1.62
     - div1, preamp, retimer, converter extracted, rest schematic, and make corners-full
   * - Preamp gain
     - 800 MHz, pins to div1 injection; at tt, ss_cold, ff_hot, ff_cold_rc, ff_hot_high, ff_hot_low, fs, sf, ss_cold_low, ss_hot_rc, ss_cold temp=125, ff_hot vdd=1.62
     - 14.52 (ss_hot_rc)
     - 17.34
     - 19.14 (ff_cold_rc)
     - dB
     - none
     - div1, preamp, retimer, converter extracted, rest schematic, and make corners-full
   * - Trim code
     - picked by the trim search; at tt, ss_cold, ff_hot, ff_cold_rc, ff_hot_high, ff_hot_low, fs, sf, ss_cold_low, ss_hot_rc, ss_cold temp=125, ff_hot vdd=1.62
     - 0 (ff_hot_high)
     - 6
     - 15 (ff_cold_rc)
     - –
     - none
     - div1, preamp, retimer, converter extracted, rest schematic, and make corners-full

.. list-table:: Free-running span at each point
   :header-rows: 1
   :widths: 20 12 12 12 12 14

   * - Point
     - Code 0 (MHz)
     - Code 15 (MHz)
     - Span margin (%)
     - Largest step (%)
     - Code picked
   * - tt
     - 117.86
     - 81.08
     - 17.86
     - 3.319
     - 6
   * - ss_cold
     - 108.09
     - 69.70
     - 8.086
     - 3.947
     - 2
   * - ff_hot
     - 125.80
     - 91.89
     - 8.114
     - 2.795
     - 10
   * - ss_cold temp=125
     - 94.73
     - 61.54
     - -5.275
     - not swept
     - 0
   * - ff_hot temp=-40
     - 146.28
     - 106.55
     - -6.551
     - not swept
     - no recover run

.. generated tables end

Temperature
-----------

The characteristics above hold for a code picked at each corner's own temperature. ``make
temperature`` shows what happens when you trim once and the temperature then moves: it trims the
chain at tt and 27 C, holds that code (code 6), and runs the chain free and locked at -40, 27, 85
and 125 C (an own run on the circuits of commit b3771c4, four blocks extracted, record
``build/temperature.txt``).

.. list-table:: Trim held from 27 C, tt
   :header-rows: 1
   :widths: 16 20 18 14 22

   * - Temperature (C)
     - Free-running (MHz)
     - Off 100 MHz (%)
     - Edge errors
     - Delay modulo 1.25 ns (ps)
   * - -40
     - 105.130
     - +5.13
     - 0
     - 1113.6
   * - 27
     - 99.442
     - -0.56
     - 0
     - 1081.8
   * - 85
     - 94.596
     - -5.40
     - 0
     - 1134.2
   * - 125
     - 91.344
     - -8.66
     - 0
     - 1277.6

The free-running frequency moves -0.084% per kelvin. At tt and 1.8 V the chain stays locked over
the whole range with code 6 held. A held code does not keep lock at every point: a tt code picked
at 1.8 V and 27 C loses lock at 1.62 V and 125 C, and on slow silicon at 1.62 V a code picked at
-40 C loses lock by 125 C. Trim again once the temperature or supply has moved. The delay follows
the locked phase, which moves with the drift: it rises 0.90 ps per kelvin from 27 to 85 C, 3.6 ps
per kelvin from 85 to 125 C, and also rises, 0.47 ps per kelvin, as the chip cools from 27 to
-40 C. The least-squares
coefficient over the four points is +0.90 ps per kelvin. Chips of one module that were trimmed
together and then run at different temperatures differ in delay by these amounts, on top of the
delay sigma. To hold that share under 10 ps, trim again once a chip's temperature has moved
about 10 K from the temperature at which it was trimmed (3 K above 85 C), or trim each chip at
its operating temperature, with inj_en low while the comb runs.

Delay spread over more samples
------------------------------

The delay sigma above comes from the sign-off run's 20 mismatch samples at tt. ``make
mismatch-long`` runs the same delay bench over seeds 1 to 100. Its one run so far was stopped
after 66 seeds so that it ended within its session, on the circuits of commit 005ac56, before the
preamp, the retimer and the converter were drawn. The 66 samples gave 16.41 ps, with a 95%
interval of 14.01 to 19.81 ps, so the stretch figure of 15 ps that the 20 samples meet is not
shown by the longer record. The whole record on the present circuits was not run, and it stands
open in ``signoff/pending``.

Trim procedure
--------------

Because the trim code is static, it must be picked for each instance at the supply and
temperature at which it will run. The characteristics above hold for a code picked at the corner's
own conditions. A code picked at 27 C and held to -40, 85 and 125 C is in the section Temperature.

The product's procedure, ``gurlock/trim.py``, runs short free-running transients of the whole
chain with the comb held at zero and inj_en low, and measures the frequency at ``clk_out``. Each
run is sized for the frequency that its code should give: 30 ns for the rings and the converter's
coupling capacitors to settle, then about six periods. A
frequency is refused unless at least five whole periods fall in the window and the mean period
agrees to 0.2% between the window's two halves. The search begins at code 6 and places each next
code on the straight line of period against code through the measured codes nearest 100 MHz. It
stops once two adjacent codes enclose 100 MHz, or an end of the bank lies beyond it, and picks the
nearer code. A search usually takes 2 to 4 free runs. The search and the testbench's own transient
run in one ngspice session on one netlist and seed, so they see the same mismatch draw.

On silicon you do the same with inj_en low, so the module's comb can keep running for the other
chips. Set each code on trim0..trim3, measure the free-running frequency of ``clk_out`` with a
counter, and keep the code whose frequency lies nearest 100 MHz. Following the period line as
above takes two to four measurements. Then raise inj_en. The output locks within the settling time
after inj_en rises (the characteristics above). With inj_en low the preamp's tails are off, and
the comb's feedthrough to div1 is too small to pull the rings, so the free-running frequency with
the comb on stays within 0.1% of the comb-off figure (the ``modes`` bench at tt).

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - en
     - inj_en
     - Mode
   * - low
     - either
     - Standby. No tail current flows, and ``clk_out`` is held low.
   * - high
     - low
     - Free run. The rings run at the trim code, and the comb does not reach them.
   * - high
     - high
     - Locked to the comb.

At power-up you raise en with inj_en low, let the rings start, trim if needed, and then raise
inj_en. The rings start within a few tens of nanoseconds of en rising, and the input's bias
recharges the coupling capacitors with a time constant of about 100 ns, so raise inj_en at least
250 ns after en, as the ``modes`` bench does.

The span of the bank reaches 100 MHz at all three corners (the table of free-running span at each
point above). It does not at the two ends of the RC spread, which the three corners pair away:
slow silicon at 1.62 V and 125 C with high res and cap (trim_span_slow_hot), and fast silicon at
1.98 V and -40 C with low res and cap (trim_span_fast_cold). The table above gives both, and both
rows stand open in ``signoff/pending``. At those two points the search picks the end code, and
the dividers' lock range covers the rest. At the slow end div1 runs 4.8% slow at code 0, and the
chain holds lock at -2.5, 0 and +2.5% (detune_ss_hot_rc). At the fast end code 15 runs 7.0% fast,
and the model's chain range there reaches -13.9% (adler_range_fast_cold).

Edge ambiguity
--------------

The chain divides the 800 MHz tone by eight, so ``clk_out`` may settle on any of eight rising
edges 1.25 ns apart within a comb period. Which one a chip takes depends on the state in which its
rings start. The delay sigma above is taken modulo 1.25 ns, and it holds whichever edge a chip
takes as long as every edge has the same delay modulo 1.25 ns, which the record below shows.

What the IP gives you:

- a ``clk_out`` whose delay from the comb pulse is D + k × 1.25 ns, where D matches between
  chips to within the delay sigma and k is a whole number from 0 to 7;
- a k that stays fixed from lock until en falls, inj_en falls or the comb stops, because the
  chain does not slip while it is locked (the detune rows);
- no pin that tells k. Every one of the eight clocks is a 100 MHz clock, so logic that samples
  a 100 MHz event on ``clk_out`` alone sees the same thing for every k.

What the sampling logic must do, once after each wake and after each rise of inj_en:

- find k from a reference that carries timing finer than 1.25 ns, such as the comb pulse or the
  module's frame-start pulse as the chip's own receive path samples it on ``clk_out``. Between
  chips that reference arrives k × 1.25 ns apart, 45 degrees of the 100 MHz clock a step;
- then either shift its data by k × 1.25 ns, or lower en, raise it again and measure once more,
  until k takes the value that it wants.

Whether the eight values of k are equally likely after a wake on silicon was not simulated; the
record below started the rings in each state on purpose. An edge-select input on the IP is a
candidate mode for later work, and not built.

``make edges`` runs the delay testbench at tt with the rings started in each of their eight states
and records the delay of each edge. The table below is written
from its record, ``build/edges.txt``, by ``python3 -m gurlock.datasheet`` with ``--edges``.

.. edges table begin

Written by ``python3 -m gurlock.datasheet`` from build/edges.txt (``make edges``, tt, the chain as the sign-off runs simulate it).

.. list-table:: Delay of each output edge at tt
   :header-rows: 1
   :widths: 12 12 22 8 22

   * - Start state
     - Edge errors
     - Delay modulo 10 ns (ps)
     - Edge
     - Delay modulo 1.25 ns (ps)
   * - 0
     - 0
     - 1081.8
     - 0
     - 1081.8
   * - 1
     - 0
     - 9831.8
     - 7
     - 1081.8
   * - 2
     - 0
     - 8583.1
     - 6
     - 1083.1
   * - 3
     - 0
     - 7335.0
     - 5
     - 1085.0
   * - 4
     - 0
     - 6085.8
     - 4
     - 1085.8
   * - 5
     - 0
     - 4834.8
     - 3
     - 1084.8
   * - 6
     - 0
     - 3583.7
     - 2
     - 1083.7
   * - 7
     - 0
     - 2332.9
     - 1
     - 1082.9

.. edges table end

The record comes from an own run of ``make edges`` on the circuits of commit b3771c4, with div1,
the preamp, the retimer and the converter extracted (trim code 6). Every start locked, the eight
starts reached all eight edges, and the delay modulo 1.25 ns spans 4.0 ps, from 1081.8 to
1085.8 ps.

Area
----

Four blocks are drawn: div1, the preamp, the retimer and the converter, each by its own Magic
script in ``layout/``. The sign-off run of each block's own configuration reports its bounding box
as ``NAME.area_um2``, which the table gives as drawn. The bias, div2, div3 and the top cell's dummy
loads are not drawn, and their areas are an estimate from their devices in the schematics. Each
transistor's and resistor's W times L is summed and multiplied by a factor, and each MIM capacitor
adds its plate with 1.5 um on every side. The factor is the one at which the same sum gives the
drawn blocks' area, so the estimate assumes that the other blocks pack like those. It leaves out
the clkbuf_4 and the wiring between blocks.

.. area table begin

Written by ``python3 -m gurlock.datasheet`` from the bounding boxes that the .ci/run of 2026-12-21 on a clean clone of commit 852a365 reports for the drawn blocks (div1, preamp, retimer, converter) and from the schematics in ``circuits`` for the rest, with the factor 21.8 at which the drawn blocks' devices give their drawn area.

.. list-table:: Area
   :header-rows: 1
   :widths: 30 20 20 30

   * - Block
     - Transistors and resistors, W times L (um2)
     - MIM plates (um2)
     - Area (um2)
   * - gurlock_bias
     - 14
     - 484
     - 900, estimate
   * - gurlock_preamp
     - 168
     - 5000
     - 11578, drawn
   * - gurlock_div1
     - 350
     - 773
     - 10835, drawn
   * - gurlock_div2
     - 503
     - 773
     - 14500, estimate
   * - gurlock_div3
     - 576
     - 773
     - 16100, estimate
   * - gurlock_retimer
     - 108
     - 0
     - 1361, drawn
   * - gurlock_cml2cmos
     - 65
     - 512
     - 1167, drawn
   * - dummy loads in the top cell
     - 270
     - 578
     - 6900, estimate
   * - gurlock
     - 2054
     - 8893
     - 63400, drawn blocks and estimate

.. area table end

Plots
-----

The first three plots are written by ``python3 -m gurlock.datasheet`` from the run named in their
titles, and the fourth by ``make wake-phases``.

.. figure:: plots/trim_law.png

   Free-running frequency at ``clk_out`` against the trim code at the three corners, with the comb
   off (trim testbench, four blocks extracted).

.. figure:: plots/delay_detune.png

   Change of the output delay against comb detuning, each corner against its own delay at 0%.
   The markers are transistors: the detune testbench on the chain with four blocks extracted.
   The line is the model, drawn at tt only because the model bench ran there alone, over its
   lock range, from block simulations at the code that the chain picked.

.. figure:: plots/jitter_transfer.png

   Jitter transfer of div1 in the model at tt, up to the 50 MHz Nyquist limit of the 100 MHz
   output. The comb's jitter reaches ``clk_out`` through ``|H|``, and div1's own phase noise
   through ``|1 - H|``. The shaded band, 10 kHz to 10 MHz, is the one the jitter figure
   integrates.

.. figure:: plots/wake_phases.png

   Output phase against time after the comb starts, at tt from each of the eight ring start
   states, written by ``make wake-phases`` (the transistor chain, four blocks extracted).

.. figure:: plots/gurlock_div1_layout.png

   Layout of div1, written by ``make layout-plot`` from the drawn cell.

.. figure:: plots/gurlock_preamp_layout.png

   Layout of the preamp. The two squares are the 5 pF input coupling capacitors.

.. figure:: plots/gurlock_retimer_layout.png

   Layout of the retimer: the clock buffer, the master and the slave latch from left to right.

.. figure:: plots/gurlock_cml2cmos_layout.png

   Layout of the converter, its a and b sides mirrored about the middle.
