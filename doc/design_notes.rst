Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that was
taken. Figures come from simulations at the corner named: of the schematic until div1 was drawn,
then with div1 from its extraction and the other blocks from their schematics, unless an entry
says otherwise.

Preamp gain short of 6
----------------------
The first preamp gave a gain of 3.95 at 800 MHz at tt (pair W=40 L=0.15, 100 ohm degeneration,
1 pF coupling). The L=0.15 pair had an output resistance near the 1.4 kohm load, the degeneration
halved its gm, and the gate kept only 0.82 of the pin signal. The pair is now W=80 L=0.25, the
degeneration about 34 ohm and the coupling caps 3.2 pF, which gives 6.8 at tt, 6.9 at ss_cold and
6.4 at ff_hot (``make block BLOCK=preamp``, schematic).

Preamp headroom
---------------
The tail unit (W=2 L=0.5) needs a VGS of 1.10 V at 0.1 mA, so its saturation voltage is 0.33 V at
tt and 0.47 V at ff_hot. With 1.0 to 1.1 V across the load, the pair and the tail share about
0.8 V, and a larger load or input common mode squeezed the pair into triode. The input common
mode now comes from a diode branch that tracks nbias, about 0.1 V above it. The tail carries
1.40 mA at tt instead of 1.5 mA. ff_hot, not ss_cold, is the preamp's headroom corner, because
nbias and the load drop are both largest there.

Retimer hold failure
--------------------
With equal clock pairs, data arriving 1.0 ns after a sampling edge still reached Q, so the margin
was 198 ps. The AC-coupled clock swings about 0.1 V per side, and both latches were partly
transparent around each crossing. The hold-side clock device is now twice as wide, so each latch
closes before the other opens, and the margin in the block bench is about 1.05 ns at all three
corners.

Retimer and converter mismatch over budget
------------------------------------------
A 16-sample mismatch run of the block bench at tt gave about 16 ps of delay sigma from the
retimer and 8 ps from the converter, against about 5 ps each in the budget. The retimer's figure
comes from the clock pair's offset over the slow AC-coupled clock edge, and the converter's from
its slow mirrors. This is not fixed. The chain's own ``delay_sigma`` row holds the total.

Converter headroom at ss_cold
-----------------------------
The conducting input device of the converter has about 0.04 V across it at ss_cold and sits in
triode. It still switches with a 48.9% duty, but that corner has no margin.

Ring fixed capacitance moved with the MIM corner
------------------------------------------------
With the fixed part of each ring node in MIM, the node moved 13.6% at cap high and 12.7% at cap
low, not the 5% the trim budget allows for it. ss_cold ran at 375 MHz at code 0 and ff_hot was
still at 455 MHz at code 12, so neither corner reached 400 MHz. The fixed part is now nfet gate
oxide (L=1.5), which moves less than 1% over the corners. The trim unit was raised from 3.2% to
3.5% of the node, so the span reaches 400 MHz at ff_hot with 3.3% to spare, and the largest step
at ss_cold is 3.68%.

Ring gain
---------
A ring pair of W=4 gave 0.1 V of swing at tt and did not oscillate at ff_hot. The pairs are W=10.

Retimer tap
-----------
With the retimer clocked from a2p, the div3 transitions fell 0.33 ns before a rising clock edge
at tt, so the retimer margin was 332 ps instead of 1.25 ns. The a1n tap rises 0.94 ns later,
which gives 1.13 ns at tt, 1.22 ns at ss_cold and 1.07 ns at ff_hot in the recover bench of the
sign-off run.

Dummy loads drew current
------------------------
The first dummies on the unused ring taps copied the next stage's tail and pair, which drew
1.2 mA and brought the chain to 11.4 mW at tt. The dummies are now the same MIM, feed and gate
area over a grounded channel, so they load each node alike and draw nothing. The chain now draws
7.9 mW at tt in the sign-off run.

Trim window at 65 MHz
---------------------
At ss_cold, code 15 runs free near 65 MHz, and a 100 ns window held only five periods, so the
steady-oscillation check refused it. The free run is now 170 ns with a 120 ns window.

Trim draw repeats to 0.3 ppm across decks
-----------------------------------------
The trim search and the main transient share the netlist and the seed, but the main deck moves
the comb pulse's breakpoints. Under mismatch the same deck repeats its free-running frequency
bit for bit, while the deck with other source values differed by 0.28 ppm with ngspice's default
settings and by 3.2 ppm with the kit's settings, and another seed moved it by about 1%. The first
bound of 1 ppm failed in CI once the kit's settings were in place. The test now compares the same
deck exactly and the other deck within 10 ppm, a hundred times below the draw-to-draw spread.

Simulation time step
--------------------
A 150 ns chain transient took 81 s with a 5 ps step limit. A 20 ps limit takes 20 s and moves the
free-running frequency by 0.07%, well under the trim step, so every chain bench uses 20 ps.

A dead injection passes recovery at band centre
-----------------------------------------------
With div1's injn moved onto the stage 0 tail beside injp, the two cancel and the tail gates keep
about 1.3 mV of the 85 mV injection. The trim then set div1 free-running at 399.3 MHz, 0.2% from
the comb, and ``recover`` at tt still gave zero edge errors, because the output drifted only 3.7%
of a period over its 200 ns window. A fault of that slip would have to aim at the ``detune``
row, which reruns nine transients; once div1 is simulated from its layout, a patch to its
schematic no longer reaches the chain benches at all. The planted circuit fault is therefore a
slip in the top cell (the retimer's clock pair swapped), aimed at ``retime_margin_typical``.

Own runs differed from the sign-off runs
----------------------------------------
``make recover`` at tt gave a preamp gain of 16.92 dB and 8.08 mW, while the sign-off run of the
same netlist and header gave 16.71 dB and 7.93 mW. The sign-off runs start ngspice with the kit's
settings (``ngbehavior=hsa``, ``ng_nomodcheck``), which the own runs lacked. Every own run folder
now gets the same ``.spiceinit``, and ``make recover`` gives the sign-off figures exactly.

div2 and div3 injected on two tails of four
-------------------------------------------
At ff, 1.62 V, 125 C with low res and cap, the first chain trimmed to 99.9 MHz and ran at div3's
own frequency whichever way the comb moved; at ss, 1.62 V, 125 C with high res and cap, div1
held 400 MHz while div3 ran at 93.8 MHz. The block benches ``div2_range`` and ``div3_range``
(each divider alone, trimmed to its own frequency, injected by a stage of the ring before it and
loaded by the next block's inputs, lock edges by bisection to 1%) gave these ranges, in percent
of the injection below and above the ring's own frequency:

.. list-table::
   :header-rows: 1

   * - ring
     - tt
     - ss_hot_rc
     - ff_hot_low
   * - div2, first cut
     - -27 / +22
     - -20 / +18
     - -15 / +12
   * - div3, first cut
     - -25 / +21
     - -19 / +17
     - -15 / +14
   * - div2, four tails injected
     - -45 / +42
     - -37 / +33
     - -29 / +22
   * - div3, four tails injected
     - -41 / +43
     - -33 / +34
     - -27 / +28

Only stages 0 and 2 took injection, and stages 1 and 3 had their coupling capacitor on vss.
Stages 1 and 3 switch a quarter injection period later, which is the phase of the source ring's
tap 2, already loaded by a dummy of the same input. div2 now takes a2p and a2n on stages 1 and 3,
and div3 takes b2p and b2n, in place of those dummies, so no ring node's load changes. The
opposite sign (a phase lead of a quarter period) unlocks at -32% where the lag locks, at tt.

Ring gain at ff, 1.62 V, 125 C
------------------------------
Four injected tails still left div2 at +22% and div3 at +28% at ff_hot_low, because their
injection was small there: the tail gates saw 90 to 96 mV against 145 to 155 mV at tt. Free
running at that crossing (a copy of the ``rings`` bench, all three rings from their schematics), div1 swung only 52 mV peak differential at code 0 and 16 mV at code 15,
and div2 127 mV, against 270 and 260 mV at tt. At its operating point (op at ff_hot_low) a div1
pair finger of W=5 L=0.15 has gm 0.72 mS and gds 64.5 uS, so the stage gain gm (RL || ro) is
about 1.5 against the sqrt(2) a four-stage ring needs. Every ring pair is now L=0.18, which cuts
gds to 14.8 uS there (27.3 against 56.6 uS at tt) at the same gm. div1 then swings 193 mV at
ff_hot_low and div2 183 mV. The longer pairs slow the rings by about 4% at tt and ss_cold, which
the fixed gate-oxide capacitors give back: div1 16.16 um (4 fingers), div2 22.5 um, div3 20.2 um.
With these, ``div2_range`` gives -33 / +30% and ``div3_range`` -30 / +32% at ff_hot_low.

Drawn wiring against the estimate
---------------------------------
The extraction of the drawn div1 puts 37 to 40 fF of wiring on each ring node: 14 fF to vss,
3.4 fF to its complement, 7.1 fF to the switch node of its 8-unit bank (the bottom plates run
beside the node), 3 fF to each of the 4- and 2-unit switch nodes and 2 to 3 fF to the stage's
source. The schematic had carried 10 fF a node. The coupling to the switch nodes adds to a bank
bit when it is on, so the span widens rather than the code 0 frequency falling. Free-running in
the ``rings`` bench at codes 0, 6 and 15, the extracted div1 (with the L=0.18 pair and 16.16 um
of gate oxide, before the trim units were resized as in the next entry) against the previous schematic (L=0.15, 19 um, 10 fF estimates) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 (MHz)
     - code 6 (MHz)
     - code 15 (MHz)
   * - ss_cold, extracted
     - 428.4
     - 339.6
     - 262.3
   * - ss_cold, previous schematic
     - 413.2
     - 336.7
     - 262.4
   * - tt, extracted
     - 468.2
     - 383.9
     - 306.7
   * - tt, previous schematic
     - 466.2
     - 393.1
     - 317.1

Code 0 at ss_cold, where the span had 1.79% to spare, runs 3.7% faster, so the wiring takes
nothing from that margin. The fixed gate oxide went from 19 to 17.32 um for the wiring and to
16.16 um for the slower pair.

Trim steps after drawing
------------------------
The first chain ``trim`` run on the extracted div1 (``signoff sim signoff/gurlock.toml trim
--corner ss_cold``) gave a largest step of 4.64% against the specification's 4%, from code 1
to 2 and again from 5 to 6. The unit bit was light: its bottom plate ran up past the four trim2
units, coupled 2.1 fF to them and left 5.4 fF on its switch node, so it kept about a quarter of
its capacitance when off. The other bits gain 2.8 to 7.1 fF of node-to-switch-node coupling,
which adds to them when on. The layout now puts the unit on the bottom row, where its plate
drops straight to its switch (3.0 fF left on the node), the units of trim1 to trim3 are 2 um
square and the unit of trim0 is 2.12 um square, in all three rings. In a div1-only free-running
deck on the extraction (codes 0 to 15 at ss_cold), the largest step fell from 4.56% to 3.75%,
and the steps are monotonic.

Preamp gain at the hot, low-supply crossings
--------------------------------------------
The preamp bench gave a gain of 5.40 at 800 MHz at ss, 1.62 V, 125 C with high res and 5.46 at
ff, 1.62 V, 125 C with low res, against the 6 that the architecture's lock-range budget needs.
The output pole sits near 1.6 GHz at every corner, so it costs only 10 to 16% at 800 MHz. The
loss comes from gm times the load: the tail follows (vdd - VGS)/R of the bias, the load resistor
tracks the same R, so the load drop and the gain scale with vdd - VGS, and the pair's gm falls at
125 C. More tail current or a larger load runs the pair towards triode at ff, 1.98 V, 125 C. The
34 ohm degeneration cost 11% of the gain and bought little at a 30 mV tone (compression 0.03 to
0.08 dB without it rose to 0.06 to 0.19 dB). It is removed, and the pair is W=98 L=0.25 in
7 um fingers, whose model bin has a 15 to 27 mV lower threshold. The gain is now 6.19 at
ff_hot_low, 6.22 at ss_hot_rc and 7.15 to 9.61 elsewhere, and the tt supply current rose by
0.03 mA (preamp block bench at every corner and crossing, schematic). The degeneration has since
returned (Preamp degeneration restored, below).

Retimer hold at ff, 1.62 V, 125 C
---------------------------------
The retimer bench gave a margin of 237 ps at ff_hot_low against about 1 ns elsewhere. Q moved
445 ps before the sampling edge. The latch swing fell to 0.28 V, the AC-coupled clock reached the
gates at only 0.15 V a side, so the tracking pairs still carried 9 to 12% of the tail while
holding, and the W=4 hold pairs could not hold against it. A larger clock coupling capacitor made
it worse (158 ps) and would load the div1 tap. The hold pairs are now W=7 in the master and W=10
in the slave, which gives 1018 ps at ff_hot_low and 984 to 1057 ps at the other nine corners,
with the same supply current. A wider master costs setup at ss_hot_rc, because its hold pair
keeps about 30% of the tail while tracking. The output delay at tt grew by about 55 ps.

Ring frequency spread by corner factor
--------------------------------------
``make spread`` runs the ``rings`` bench (div1 from its extraction, div2 and div3 from their
schematics, all three rings free-running) with one factor of the kit moved at a time from tt,
then at the two RC extremes. The ratio is the fast end's frequency over the slow end's. The R
coefficient is the temperature ratio over the same ratio with the resistor's temperature
coefficient set to 0. R x C is the resistor, capacitor and R coefficient ratios together. The
ring part is temperature at a fixed resistor, supply and transistor corner together, which is
what the rings add beyond R times C. Figures from the run of the final circuits, schematic
except div1.

.. list-table::
   :header-rows: 1

   * - factor (slow / fast)
     - div1 code 0
     - div1 code 15
     - div2 code 0
     - div3 code 0
   * - resistor (high / low)
     - 1.2755
     - 1.2816
     - 1.2858
     - 1.2952
   * - capacitor (high / low)
     - 1.0026
     - 1.1323
     - 0.9966
     - 1.0033
   * - temperature (125 / -40 C)
     - 1.1566
     - 1.1517
     - 1.1616
     - 1.1537
   * - temperature, R coefficient 0
     - 1.0831
     - 1.0770
     - 1.0858
     - 1.0775
   * - supply (1.62 / 1.98 V)
     - 1.0616
     - 1.0604
     - 1.0714
     - 1.0660
   * - transistors (ss / ff)
     - 0.9948
     - 0.9880
     - 1.0060
     - 1.0228
   * - RC extremes (ss_hot_rc / ff_cold_rc), measured
     - 1.5545
     - 1.7381
     - 1.5958
     - 1.6276
   * - product of the one-factor ratios
     - 1.5621
     - 1.7511
     - 1.6044
     - 1.6347
   * - R x C part
     - 1.3656
     - 1.5519
     - 1.3710
     - 1.3915
   * - ring part
     - 1.1439
     - 1.1284
     - 1.1703
     - 1.1748

The one-factor ratios multiply to within 0.8% of the measured extremes, so the parts are
independent. The corner probes of the same run give the load resistor unit as 1145 to 1520 ohm
(low to high), the 2 um trim unit as 7.52 to 11.24 fF and the fixed gate oxide of a div1 node
as 191 to 197 fF over every run. The capacitor moves code 15 by 13% and code 0 by under 0.4%,
because the fixed part is gate oxide. In the first cut (L=0.15 pairs, 2.18 um units, div1 from
its schematic) the ring part was 1.19 to 1.23 and the div1 extremes 1.67 to 1.72 at code 0. The
L=0.18 pairs, which switch more fully at 125 C, cut the ring part of div1 to 1.14 and the
extremes to 1.55. A 4-bit bank whose steps stay under 4% spans about 1.6, and the drawn bank
spans 1.52 at ss_cold (codes 0 to 15), so the trim still cannot reach 100 MHz at both extremes.
The dividers' lock range covers the rest: the chain locks at minus and plus 2.5% at both
extremes in ``make corners-full`` below.

Crossed corners
---------------
Besides the three sign-off corners, every block's shortest bench and the chain's ``recover`` and
``detune`` benches were run once at each crossing of the architecture's table (``make
blocks-full`` and ``make corners-full``, outside CI). The block tables below are from the
schematics with div1 from its extraction. The drawn blocks' own benches are in Block benches on
the drawn blocks.
ss_hot_rc and ff_hot_low are also rows of ``signoff/gurlock.toml``.

The chain, trimmed at band centre, from ``make corners-full`` on the circuits of commit
b3771c4 with div1, the preamp, the retimer and the converter extracted (own run):

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - recover edge errors
     - retimer margin (ps)
     - duty (%)
     - power (mW)
     - lock errors at -2.5 / 0 / +2.5%
   * - ss_hot_rc
     - 0
     - 0
     - 1054
     - 48.8
     - 4.90
     - 0 / 0 / 0
   * - ff_cold_rc
     - 15
     - 0
     - 1030
     - 48.4
     - 13.13
     - 0 / 0 / 0
   * - ff_hot_low
     - 8
     - 0
     - 893
     - 48.9
     - 6.38
     - 0 / 0 / 0
   * - ss_cold_low
     - 15
     - 0
     - 980
     - 49.2
     - 6.53
     - 0 / 0 / 0
   * - ff_hot_high
     - 0
     - 0
     - 1207
     - 48.8
     - 9.75
     - 0 / 0 / 0
   * - sf
     - 6
     - 0
     - 1134
     - 48.0
     - 8.51
     - 0 / 0 / 0
   * - fs
     - 6
     - 0
     - 1169
     - 48.8
     - 7.80
     - 0 / 0 / 0

Four crossings trim to an end of the span (code 0 or 15) and lock anyway. The specification
bounds power at tt alone. At ff, 1.98 V, -40 C with low res and cap the chain draws 13.13 mW.
With div1 alone drawn the same record gave 12.86 mW there and margins of 879 to 1199 ps.

The block benches. The lock ranges are in percent of each divider's own trimmed frequency, below
and above it, and ``free`` is the ring's own frequency at its picked code against 400, 200 or
100 MHz. The retimer, div2, div3 and the ring steps come from ``make blocks-full``, and the floor
for div2 and div3 is 30%:

.. list-table::
   :header-rows: 1

   * - corner
     - retimer margin (ps)
     - div2 code, free, range (%)
     - div3 code, free, range (%)
     - largest ring step (%)
   * - tt
     - 1019
     - 6, -1.0, -47 / +45
     - 4, +1.3, -43 / +46
     - 3.27
   * - ss_cold
     - 1021
     - 1, +0.2, -53 / +51
     - 0, -0.3, -47 / +50
     - 3.89
   * - ff_hot
     - 1057
     - 11, -0.1, -38 / +37
     - 11, -0.7, -35 / +39
     - 2.78
   * - ss_hot_rc
     - 984
     - 0, -9.7, -38 / +35
     - 0, -13.4, -34 / +35
     - 3.71
   * - ff_cold_rc
     - 1018
     - 15, +9.1, -55 / +53
     - 15, +6.9, -49 / +55
     - 2.82
   * - ff_hot_low
     - 1018
     - 8, -0.5, -33 / +30
     - 7, +0.2, -30 / +32
     - 2.74
   * - ss_cold_low
     - 1017
     - 15, +1.1, -43 / +40
     - 14, +0.6, -37 / +40
     - 2.75
   * - ff_hot_high
     - 1024
     - 0, -3.7, -48 / +47
     - 0, -5.7, -45 / +48
     - 3.98
   * - sf
     - 1019
     - 6, +0.4, -48 / +46
     - 5, +0.6, -43 / +46
     - 3.33
   * - fs
     - 1019
     - 5, -0.4, -47 / +45
     - 4, -0.9, -42 / +45
     - 3.23

The preamp and div1 come from ``python3 -m gurlock.blocks --benches preamp div1_range`` with the
degenerated preamp (schematic, div1 from its extraction). The load drop is the mean drop across
a load resistor, and gm Rs / 2 is the pair's gm at its operating point times half the
degeneration resistance. div1's floor is 4.4% where the trim reaches 400 MHz, and where it does
not (code 0 at ss_hot_rc and ff_hot_high, code 15 at ff_cold_rc) the shortfall plus the 2.5% of
the detune row on that side. ``gurlock.blocks`` marks a row short against 4.4% alone, so the last
column gives the other three floors.

.. list-table::
   :header-rows: 1

   * - corner
     - preamp gain
     - load drop (V)
     - gm Rs / 2
     - div1 code, free, range (%)
     - div1 floor (%)
   * - tt
     - 7.43
     - 0.89
     - 0.128
     - 5, -0.6, -14.5 / +13
     - -4.4 / +4.4
   * - ss_cold
     - 7.50
     - 0.73
     - 0.134
     - 1, 0.0, -21 / +18.5
     - -4.4 / +4.4
   * - ff_hot
     - 6.80
     - 1.01
     - 0.110
     - 9, -0.5, -8.5 / +8.5
     - -4.4 / +4.4
   * - ss_hot_rc
     - 5.68
     - 0.71
     - 0.090
     - 0, -9.0, -10 / +9.5
     - -4.4 / +12.6, missed
   * - ff_cold_rc
     - 8.78
     - 1.07
     - 0.165
     - 15, +4.1, -18 / +15.5
     - -6.6 / +4.4
   * - ff_hot_low
     - 5.71
     - 0.68
     - 0.084
     - 7, -0.3, -8.5 / +8
     - -4.4 / +4.4
   * - ss_cold_low
     - 7.12
     - 0.68
     - 0.119
     - 14, +0.4, -15 / +14
     - -4.4 / +4.4
   * - ff_hot_high
     - 7.14
     - 1.09
     - 0.125
     - 0, -5.5, -12 / +11
     - -4.4 / +8.4
   * - sf
     - 7.56
     - 0.91
     - 0.129
     - 5, +0.4, -14.5 / +13
     - -4.4 / +4.4
   * - fs
     - 7.29
     - 0.86
     - 0.125
     - 4, +0.9, -14 / +13
     - -4.4 / +4.4

div2 and div3 lock over at least plus and minus 30% everywhere, with ff_hot_low the tightest
(div2 +30%, div3 -30%). div1 meets its floor at every corner and crossing but ss_hot_rc, where it
locks up to +9.5% against +12.6% (+10.5% before the degeneration, also short). Alone, it is
narrowest at the hot corners (-8.5 / +8.5% at ff_hot, -8.5 / +8% at ff_hot_low), where the
preamp's gain is lowest. The ``rings`` bench steps at ff, 1.98 V, 125 C with high res and cap
reach 3.98%, the closest to the 4% that the specification sets at its three corners. The first
cut's failures at these crossings were div1's ring gain and div2 and div3's injection at
ff_hot_low, the preamp's gain and the retimer's hold at the hot low-supply crossings, and the
trim reach at both RC extremes (the entries above). The trim reach is still short at ss_hot_rc
(code 0 runs free at 92.71 MHz, -7.29%) and ff_cold_rc (code 15 at 105.62 MHz, -5.62%), from
``python3 -m gurlock.run reach`` at each, and both rows stay in ``signoff/pending``.

Delay spread rose after the repairs
-----------------------------------
The ``delay_sigma`` row rose from 22.35 ps over 20 samples in the first cut to 32.93 ps in the
CI run of commit 247db57, still under the specification's 40 ps and further from its 15 ps
stretch. Three samples trimmed to code 6 gave 1077 to 1138 ps, and the seventeen at code 5 gave
997 to 1084 ps, so the residual detuning after trim moves the delay through div1's phase offset.
The retimer and converter are not the cause: the ``retimer`` block bench over 16 mismatch samples
at tt (seeds 1 to 16) gave a delay sigma of 22.9 ps with the old hold pairs and 22.6 ps with the
new ones. The rise has not been traced further, because div1's L=0.18 pairs and extraction, the
trim units and the preamp all changed since the first cut, and the stretch row stays in
``signoff/pending``.

Trim bench past the bench time limit
------------------------------------
On a machine about 1.7 times slower than this one, with the rest of the sign-off run sharing it,
the trim bench's sixteen sequential 170 ns free runs at tt did not finish inside signoff's
30-minute bench limit, so ``trim_step`` and ``trim_span`` went unmeasured and the chain's
sign-off ended in SIGNOFF FAIL. Every chain bench also spent about two thirds of its time in a
search of five 170 ns free runs. The rings' period is steady from their first or second edge
(code 15 from 14 ns at tt and 24 ns at ff_hot in the CI run of commit 33402cc, and within 0.05%
from the first edge at ss_cold in an own run), so a free run now takes its window from 20 ns on and is sized to hold five whole periods at the frequency that the period law expects at its
code, with a second, longer run where a code runs slower than expected. The search starts at
code 5, places its next code on the nominal law and then on the line through the codes measured,
and stops once two adjacent codes enclose 100 MHz. At tt it took two free runs (codes 5 and 6,
101.000 and 97.980 MHz), and the sweep of the trim bench runs its sixteen codes as four
processes, which took 7 minutes of wall time and 18 CPU minutes while six other simulations
shared the machine. It gave a largest step of 3.21% and a span margin of 15.61% at tt. In the
CI run of commit 33402cc the trim bench still took 10.7 to 12.4 minutes at the three corners while
the rest of the sign-off run shared the machine, over a third of the 30-minute bench limit, and
the whole CI took 65 minutes. The wake bench, whose 700 ns transient ran while the three sweeps
loaded the machine, took 17 to 19 minutes. Both stay listed in ``signoff/pending``.

Trapezoidal integration
-----------------------
Gear integration at a 20 ps step limit left the chain's sign-off run at 440 to 458 CPU minutes.
The step limit, not the truncation error, sets the step count there, so a longer limit only
helps with a method that is more accurate per step. Own runs of one deck at tt and code 5, div1
extracted, compared the two methods (free run of 106.6 ns, then 300 ns with the comb on):

.. list-table::
   :header-rows: 1

   * - method and step limit
     - free-running frequency (MHz)
     - output delay (ps)
     - 800 MHz tone at the pins (mV)
     - CPU of the free run, four side by side (s)
   * - gear, 10 ps
     - 99.605
     - 1028.4
     - 30.25
     - 92
   * - gear, 20 ps
     - 99.524
     - 1063.2
     - 29.90
     - 49
   * - trapezoidal, 20 ps
     - 99.605
     - 1028.5
     - 30.29
     - 54
   * - trapezoidal, 40 ps
     - 99.522
     - 1063.7
     - 30.37
     - 32

Every run locked with no edge error and settled 11.2 ns after the comb start. Trapezoidal steps
of 40 ps reproduce gear at 20 ps in frequency and delay at two thirds of the CPU, so the chain
and ring decks now use them. Gear also damps the board's resonators, which costs it about 1.2%
of the tone, so the comb height went from 1.752 to 1.730 V for 30 mV at the pins, and
``recover`` at tt then gave 29.99 mV with the duty, power, retime margin and preamp gain of the
last sign-off run (``make recover CORNER=tt``). Both coarse settings put the output about 35 ps
later than the finer ones, which moves the absolute delays (the eight edges, the delay against
the tone) but is the same error in every run of one deck. Whether it is exactly the same in
every mismatch sample was not checked, and the cause of the 35 ps was not traced. About 7 s of
each ngspice run is spent reading and expanding the netlist, whatever its length, so each chain
bench now holds its circuit in one ngspice session for the trim search and the main transient,
and the trim sweep shares its codes among four sessions. The waveforms of a session's runs are
byte-identical to those of separate decks (delay bench at tt, own run).

Trapezoidal steps feel the comb's pulse breakpoints more than gear did. After the fixed gate
oxide cut below, the repeat test's deck with other comb source values (period 9.75 ns, height
0) gave 12 ppm over its 120 ns window, over the test's 10 ppm bound, where gear had given
3.2 ppm. Over a 240 ns window the same decks differ by 4.9 ppm, so the test now runs 290 ns and
keeps its bound.

The repeat test's decks differed by 15 ppm over the shorter window
------------------------------------------------------------------
``test_free_frequency_repeats_under_mismatch`` was shortened with the trim runs, and the deck with
other comb source values then gave 101.519 MHz against 101.518 MHz (15 ppm), over its 10 ppm
bound, because the time-step noise at the pulse breakpoints weighs more over a 66 ns window than
over 120 ns. The test keeps its bound and its 170 ns runs with a 120 ns window, which gave
1.7 ppm, and now runs its four simulations side by side, in 140 s instead of 5.6 minutes.
The difference stays several hundred times below the 1% that another mismatch draw moves the
frequency, so the search and the main transient still pick the same code.

Preamp degeneration restored
----------------------------
The specification names a degenerated pair, but the preamp had none (Preamp gain at the hot,
low-supply crossings), and its load drop reached 1.16 V at ff_cold_rc and 1.18 V at ff_hot_high
against the 1.1 V of the architecture. The tail is now two halves of 7.5 units, one on each
source, and the sources are joined by four res_high_po units (W=5.73 L=0.5) in parallel, 25 ohm
at tt and 29 ohm at ss_hot_rc, which carry no DC current. The loads went from L=5 to L=4.5, which
gives a drop of 0.89 V at tt and 1.09 V at ff_hot_high, the highest of every corner. The
coupling capacitors went from 3.2 to 5 pF, so at tt the gates keep 94% of the pin signal at
800 MHz instead of 90%.

gm Rs / 2 is 0.128 at tt, 0.090 at ss_hot_rc and 0.165 at ff_cold_rc, the highest. In the
preamp bench (schematic, ``python3 -m gurlock.blocks --benches preamp div1_range`` before and
after the change) the gain at 800 MHz fell from 8.20 to 7.43 at tt, from 6.22 to 5.68 at
ss_hot_rc and from 6.20 to 5.71 at ff_hot_low, and the compression of the 30 mV tone at tt from
0.074 to 0.046 dB. The noise at tt, referred to the pins, rose from 2.88 to 2.96 nV/rtHz, of which
the degeneration makes 6.9% of the output noise power. div1's range fell from -16 / +14.5% to -14.5 / +13% at tt and from
-11 / +10.5% to -10 / +9.5% at ss_hot_rc, and it meets its floor everywhere but at ss_hot_rc,
where it was short before as well (Crossed corners). ``recover`` at tt
(``python3 -m gurlock.run recover --corner tt``, div1 extracted) trimmed to code 5 and gave 0
edge errors, a duty of 49.55%, 7.995 mW, a retime margin of 1026 ps and a preamp gain of
17.37 dB.

The +12.6% floor at ss_hot_rc is out of the preamp's reach. With the tone raised to 36 mV, a
bisection of the upper edge in the ``div1_range`` deck at ss_hot_rc and code 0 gave 12.5 to
12.875%, so the floor needs a gain near 7.4 there. At a 1.1 V drop the pair gives 6.04 without
degeneration and 6.20 with the 5 pF coupling. Neither device size nor bias buys back the rest at
800 MHz. With the four units, 3.2 pF coupling and a 1.1 V drop, the preamp bench at ss_hot_rc gave
5.54 for 14 fingers of L=0.25, 5.43 and 5.06 for 20 and 28 fingers, at most 5.38, 5.13 and 5.02 for
L=0.18, 0.35 and 0.15, 5.51 for 9 tail units a side on a lower load, and 5.57 with the gate common
mode 35 mV higher. A wider pair adds drain and Miller capacitance faster than it adds gm / Id. A
cascode on the pair brings the degenerated gain back to about 6.2 at ss_hot_rc with about 0.1 V of
pair headroom left there, still short of 7.4, and it is not the block that the specification names.
So ss_hot_rc allows no degeneration at all, and the four units keep it light, with gm Rs / 2 under
0.17 at every corner.

The chain's ``detune`` row at ss_cold with temp 125 and +2.5% passed before only because the top
cell carries no wire estimate on div1's a1 pair (next entry). div1 alone behind the comb board,
with its a1 pair loaded as in the top cell, runs free at 370.13 MHz at ss_hot_rc and code 0,
within 0.2% of the chain's div1, and at +2.5% it gave 0 lock errors with the previous preamp and
38 with this one (own runs of the ``div1`` chain deck, div1 extracted). That row is therefore
expected to fail in CI until div1's range at ss_hot_rc grows by means outside the preamp.

div1's range at ss_hot_rc against the chain's detune row
--------------------------------------------------------
The block table gave div1 -11 / +10.5% at ss_hot_rc, where code 0 leaves div1 9.0% slow, so the
detune row at +2.5% needs +12.6%. The chain's ``detune`` row at ss_cold with temp 125 and +2.5%
passed all the same. The ``div1_range`` bench takes its range against twice the ring's own
free-running frequency at the code nearest 400 MHz, not against 800 MHz, and at ss_hot_rc that
code is 0, as in the chain's trim, so neither the reference nor the code explains the gap.

The load does. The block bench and the ``div1`` chain bench put a retimer clock dummy on every
div1 tap pair, and the dummy carries 20 fF of wire on each ring node. In the top cell the a1
pair drives the retimer's clock input with no wire estimate on it, so the chain's div1 runs
faster. At ss_hot_rc and code 0 it runs free at 370.84 MHz in a chain free run (92.71 MHz at
clk_out, as ``reach`` gives), at 364.71 MHz in the same run with 20 fF added on a1p and a1n, and
at 363.99 MHz in the ``div1`` chain bench (``python3 -m gurlock.run div1 --corner ss_hot_rc
--detune 2.5``). From 370.84 MHz the +2.5% row needs only +10.6%, which the block bench's edge
of +10.5 to +11% just covers.

The block table is right. The ``div1`` chain bench gave 39 lock errors at +2.5%, and a 600 ns
chain transient at code 0 and +2.5% with the 20 fF added gave 19 lock errors, with div1 at a
mean of 378.4 MHz against the 410 MHz that the comb asks for (own runs on the chain deck, div1
extracted). The top cell now carries the 20 fF wire estimate on a1p and a1n that the other
taps' dummies carry, which also keeps the quadrature phases of div1 equal. With it and the
degenerated preamp, the chain trims to code 0 at ss_hot_rc (91.175 MHz at clk_out), and a
``detune`` run at +2.5% gave 20 lock errors (``python3 -m gurlock.run detune --corner ss_hot_rc
--detune 2.5``). The row stays in ``signoff/pending`` until div1's range at ss_hot_rc reaches its
floor. div1 runs free at about 364.7 MHz there and needs about 374.4 MHz to reach 820 MHz with
its +9.5%, so a bank whose fixed part is about 3% smaller would close the row on paper. The
same cut raises every unit's share of the node, which takes the largest step at ss_cold from
3.81% to about 3.92% against the specification's 4%, and it means redrawing div1's fixed
gate-oxide capacitors. That change was not tried.

Model against the transistor chain at tt
----------------------------------------
The ``model`` bench (own run, ``python3 -m gurlock.run model --corner tt``, div1 extracted, the
rest schematic, the degenerated preamp) trimmed the chain to code 5 and took div1's
parameters from its block runs: 397.42 MHz free-running, f_Li 124.3 MHz below and 119.1 MHz
above. The model's static chain range is -16.18 / +14.24%. Along the 300 ns sweeps its edges
fall at -17.36 / +15.31%, and the transistor chain's first slips at -16.24 / +13.86%, so
``lock_range_error_pct`` is 10.5%, under the specification's 20%. A sweep that fast carries the
phase past the static edge, by about 8% of the range in both. Before the preamp was degenerated
and the a1 wire estimate was added, the same bench gave 14.1% (model -19.00 / +16.93%, chain
-16.65 / +16.83%).

The model's delay slope is lower than the chain's. With div1's parameters from the ``adler``
bench at tt, the model moves the output by -29.9 and +29.7 ps at -2.5 and +2.5%, while the
``detune`` bench's delay against the tone at the pins moved by -36.8 and +38.7 ps (own runs at
tt, before the preamp was degenerated). The tone at the pins was 29.5 mV at +2.5%, so the board
does not explain the 20%. The cause is not traced.

Delay spread after the degenerated preamp
-----------------------------------------
The first 25 seeds of ``make mismatch-long`` (the delay bench at tt with mismatch, seeds 1 to 25,
before the run was stopped for CI) all trimmed to code 5 and gave a delay sigma of 22.4 ps, with
a 95% interval of 17.5 to 31.1 ps. With the a1 wire estimate, code 5 runs free at 99.5 MHz at tt
without mismatch, so the samples no longer split between codes 5 and 6, which put about 50 ps
between them in the CI run of commit 247db57 (32.9 ps). The free-running residual after trim has
a sigma of 0.32%. The model's slope at tt, from div1's f_Li of 124.3 MHz on the side that a fast
ring sees, is -12.8 ps per percent of residual, so the trim residual through div1's phase gives
about 4.1 ps. A straight fit over the samples gives -31.1 ps per percent and 10.0 ps, because
the mismatch that moves the free-running frequency also moves div1's own delay. The rest,
20.4 ps, matches the retimer's clock-pair offset over the AC-coupled div1 clock (22.6 ps over 16
samples in its block bench) with the converter's few picoseconds beside it. The 15 ps stretch
row therefore needs the retimer's share cut first, by a steeper clock or a larger clock pair.

Eight output edges
------------------
``make edges`` ran the delay bench at tt with the rings started in each of their eight states
(own run, div1 extracted, the rest schematic, trim code 5). Every start locked, the eight starts
reached all eight output edges, and the delay modulo 1.25 ns ranged over 1064.3 to 1069.6 ps,
a spread of 5.3 ps. These figures are history: they were taken at code 5, before the fixed gate
oxide cut, and the datasheet's table at code 6 (``make edges`` after the cut) replaces them.

Retimer clock bias noise leads the jitter estimate
--------------------------------------------------
The additive-jitter estimate at tt is 324.7 fs (``model`` bench, own run), over the 300 fs
stretch row. Its largest part, 246.6 fs, is the noise of the two 40 kohm res_high_po feeds on
the retimer's AC-coupled clock gates, 0.37 mV rms over a clock edge of 0.68 V/ns. A larger gate
capacitance (a bigger coupling MIM) or a steeper clock would cut it. Neither is tried, and the
stretch row stays listed.

Noise runs in ngspice
---------------------
The ``.noise`` decks met three traps. The plot that ``noise`` writes is noise1 or noise2 by the
analyses run before it, so each deck reads its result with ``setplot previous``. A ``save``
list left from a transient makes ``.noise`` report no data, so each deck runs ``delete all``
first, and the noise input source needs an AC value. At a static CMOS threshold the output noise
carries the stage's whole DC gain (25 mV at the converter output), which is not timing noise, so
the converter and clkbuf_4 terms are referred to their inputs through their AC gain. res_high_po
makes 4kT/R in ``.noise`` to within 0.0002% at the three corners. In the model's tests,
``pytest.approx`` at its default absolute tolerance of 1e-12 let factors of 2 in seconds and
V^2/Hz pass, so every such comparison now gives a relative tolerance and ``abs=0``.

div2 and div3 phase points carried div1 off its centre
------------------------------------------------------
The ``adler`` bench measures div2 and div3 behind div1, so their centre tone is also div1's.
At tt four times div2's free-running frequency sits 1.7% above twice div1's, at ss_hot_rc eight
times div3's sits 3.3% below it, and at ff_cold_rc four times div2's sits 4.8% above it. A fixed
4% step on the followers could therefore push div1 past its lock range at a narrow corner. The
followers' step is now held so that div1 stays within 70% of its half-ranges, and the bench
stops with the ring's name where no step fits.

Fixed gate oxide cut for the detune row at ss_hot_rc
----------------------------------------------------
At ss, 1.62 V, 125 C with high res and cap, code 0 left div1 running free at 364.7 MHz, and div1
locks only up to +9.5% of its own frequency there, so the ``detune`` row gave 20 lock errors at
+2.5%, where div1 must run at 410 MHz. The preamp has no gain to spare there (Preamp
degeneration restored), so the rings now run faster at code 0.

The fixed gate-oxide capacitor of every ring node is 1.16 um narrower in all three rings: div1
has 15 um in four fingers of 3.75 um (16.16 um before), div2 21.34 um and div3 19.04 um. An equal
width removes an equal capacitance from every node, so the three rings keep one trim law. In
layout/gurlock_div1.tcl only ``fixed_w`` changed. The outline stays 120.48 by 90.31 um, and the
extracted wiring (``gurlock_div1.wiring_fF`` of ``signoff run signoff/div1.toml``) went from 694
to 691 fF. The cut removes a fixed part, so code 0 speeds up more than code 15 and the span
widens. Every unit's share of the node grows with it, which raises the largest step at ss_cold
from 3.753% to 3.914%.

Two other changes were compared in div1 free runs on the extraction (the ``div1`` chain deck with
the comb off). Loads of L=4.4 instead of 4.6 raised code 0 at ss_hot_rc by 2.9% and code 15 at
ff_cold_rc by 2.6%, against 4.7% and 3.6% for the 15 um cut. They keep the steps, but a lower
load lowers the swing and the ring gain in the same ratio, and ff_hot_low has little of either
(Ring gain at ff, 1.62 V, 125 C). A cut to 14.6 um raised code 0 by 6.5% and took the step at
ss_cold to 3.97%.

In the ``div1`` chain deck at ss_hot_rc (``python3 -m gurlock.run div1 --corner ss_hot_rc
--detune D``), div1 now locks at +3.0% and slips at +3.5%, so the row keeps 0.5 to 1% of comb
detuning in hand. The edge lies below the +4.4% that ``div1_range`` gives against a constant
30 mV tone, because behind the comb board the tone falls as the comb moves off 100 MHz.

The figures below come from own runs of the changed circuits, div1 extracted and the rest
schematic. The earlier figures are those of the CI run of commit 33402cc. You can repeat the chain
rows with ``python3 -m gurlock.run BENCH --corner CORNER`` (``--detune D`` for ``detune``), which
``make detune``, ``make trim`` and ``make recover`` call.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - earlier
     - now
   * - ``detune`` lock errors at -2.5 / 0 / +2.5%
     - ss_hot_rc
     - 0 / 0 / 20
     - 0 / 0 / 0
   * - ``detune`` lock errors at -2.5 / 0 / +2.5%
     - tt, ss_cold, ff_hot, ff_hot_low
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - ``detune`` lock errors at -2.5%, code 15
     - ff_cold_rc
     - not a CI row
     - 0
   * - ``trim`` code picked
     - tt, ss_cold, ff_hot
     - 5, 1, 9
     - 6, 2, 11
   * - ``trim`` largest step (%)
     - tt, ss_cold, ff_hot
     - 3.162, 3.753, 2.688
     - 3.298, 3.914, 2.809
   * - ``trim`` span margin (%)
     - tt, ss_cold, ff_hot
     - 13.69, 3.954, 10.26
     - 18.02, 8.935, 7.035
   * - ``reach`` code 0 (MHz), span margin (%)
     - ss_hot_rc
     - 91.175, -8.825
     - 95.490, -4.51
   * - ``reach`` code 15 (MHz), span margin (%)
     - ff_cold_rc
     - 104.30, -4.303
     - 108.073, -8.073
   * - ``adler`` chain lock range, high edge (%)
     - ss_hot_rc
     - 0.678
     - 5.262
   * - ``recover`` at tt: code, duty (%), power (mW), retime margin (ps)
     - tt
     - 5, 49.56, 7.995, 1015
     - 6, 49.54, 7.996, 978.3
   * - ``model`` lock_range_error_pct, jitter_fs (model)
     - tt
     - 10.5, 324.7
     - 10.45, 323.6

``recover`` gave 0 edge errors at tt, ss_cold, ff_hot, ss_hot_rc and ff_hot_low, with a duty of
48.84 to 49.89% and a retime margin of 801.5 ps (ff_hot_low) to 1206 ps (ss_hot_rc). ``wake``
settled in 0.99, 21.6 and 22.1 ns at tt, ss_cold and ff_hot. The ``div1_range`` bench
(``python3 -m gurlock.blocks --benches div1_range``) keeps div1's range in percent at every
corner that it ran, and div1 meets its floor at each:

.. list-table::
   :header-rows: 1

   * - corner
     - div1 code, free (%)
     - range (%)
     - floor (%)
   * - tt
     - 6, +0.4
     - -14.5 / +13
     - -4.4 / +4.4
   * - ss_cold
     - 2, +0.8
     - -21 / +18.5
     - -4.4 / +4.4
   * - ff_hot
     - 11, -0.4
     - -8.5 / +8.5
     - -4.4 / +4.4
   * - ss_hot_rc
     - 0, -4.7
     - -10 / +9.5
     - -4.4 / +7.2
   * - ff_cold_rc
     - 15, +7.9
     - -18 / +15.5
     - -10.4 / +4.4
   * - ff_hot_low
     - 9, -0.7
     - -8.5 / +8
     - -4.4 / +4.4

The span rows at the two RC extremes move in opposite directions. Code 0 at ss_hot_rc now misses
100 MHz by 4.51% instead of 8.825%, and code 15 at ff_cold_rc by 8.073% instead of 4.303%,
because the cut also lifts code 15. The chain still locks at -2.5% at ff_cold_rc, where div1 has
-18% against the -10.4% it needs. Note that the ``rings`` block bench, whose tap loads are lighter
than the top cell's, gives div1 a largest step of 4.07% at ss_cold (3.89% before). The
specification's step is judged on the chain's ``trim`` sweep, which gives 3.914%.

Planted coupling fault hidden by the trim shift
-----------------------------------------------
After the fixed gate oxide cut, the planted fault ``preamp_coupling_small`` (the preamp's input
coupling capacitors drawn a tenth of their size) no longer failed the row that it names. In the
CI run of commit c88d6b9 the ``adler`` bench at tt gave the model's chain lock range as
-9.53 / +10.14% under the fault, against -15.29 / +15.43% without it. The high row still passed
by 0.14% while the low row failed. The cut moved tt's trim from code 5 to code 6, and div1's
free-running residual from -0.6% to +0.4%, which turned the shrunken range toward the high side.
The fault stays in the configuration as it was and is listed in ``signoff/pending``. A second
preamp fault, ``preamp_degeneration_narrow``, draws the four degeneration resistors at the
generator's 0.69 um width instead of 5.73 um. In an own run of the ``adler`` bench at tt on a
patched copy it gave -8.71 / +9.28%, and it names the low row, which it misses by 1.3%. A first
try at 0.35 um took so much gain that div1 no longer held a div2 side point steady, and the
bench stopped, which would have caught the fault only by a failed run.

CI time after the trapezoidal steps and sessions
------------------------------------------------
Three changes took the whole ``.ci/run`` from 63 to 65 minutes (3786 s in the run of commit
383d40d) to 34 minutes. Trapezoidal steps of 40 ps replaced gear at 20 ps (Trapezoidal
integration). Each chain bench holds its circuit in one ngspice session, and the two
configurations run side by side. With these and the fixed gate oxide cut, the CI run of commit
c88d6b9 took 2567 s of wall time and 293 CPU minutes. Its chain benches ran about 1.3 times
faster than before, not the 1.5 times that a lone run showed, because eight runs at once slow
each other by 2 to 2.5 times on this machine. The cut had also moved tt's trim to code 6, so
every search at tt took three free runs from its start at code 5. The search now starts at
code 6, and the chain rows of the crossings come first among the project's rows, so that their
600 ns runs no longer start last. The CI run of commit 3e17cdd then took 2057 s of wall time and
248 CPU minutes. The trim bench took 4.8 to 5.7 minutes, the wake bench 8.2 to 8.9 minutes, a
detune run 5.3 to 7.3 minutes and a delay sample 2.9 to 3.4 minutes, and pytest 134 s.

Delay spread after the fixed gate oxide cut
-------------------------------------------
``make mismatch-long`` (the delay bench at tt with mismatch, own run on the circuits of commit
3e17cdd, four samples at a time) was stopped after seeds 1 to 64 of its 100, to end within the
working session. The 64 samples gave a delay sigma of 24.01 ps, with a 95% interval of 20.45 to
29.08 ps, against the 20.88 ps of the 20-sample CI figure. 62 samples trimmed to code 6 and two to
code 7. A straight fit gives -13.1 ps per percent of trim residual, which explains 5.8 ps, and
23.5 ps remains, which the retimer's clock-pair offset leads (Delay spread after the degenerated
preamp). The specification's 40 ps lies above the whole interval, and the 15 ps stretch lies
below it.

Trim reach at the two RC extremes
---------------------------------
The two rows ``trim_span_slow_hot`` and ``trim_span_fast_cold`` stay missed after three recorded
attempts (first cut, the repaired rings, the fixed gate oxide cut). This is the analysis behind
them.

At code 0, div1 runs 1.556 times faster at ff_cold_rc than at ss_hot_rc (``make spread``). The
resistor corner gives 1.28x, temperature 1.16x (of which the resistor's own coefficient is
1.07x), supply 1.06x and the transistor corner almost nothing. The fixed part of each node is
gate oxide, which barely moves. A MIM unit near the 2 um minimum moves 1.495 times between cap low
and cap high, because the kit moves its edge term, and a large unit at least 1.253 times (its
area term).

The 4% step limit binds at cap high (3.914% at ss_cold in CI). A capacitor bank whose first step
is a fraction u of the fixed node gives a step of 1 + u, and fifteen equal units span 1 + 15 u.
With u at 4% an ideal binary 4-bit bank spans 1.600 times, and 1.628 times with the best weights
(1 : 2.04 : 4.16 : 8.49). At cap low the same units shrink against the fixed gate oxide, so the
span falls to about 1.42 times with small units and 1.50 times with large ones. Both ends need
1.556 times. The drawn bank spans 1.536 times at the slow end and 1.375 times at the fast end, so
code 0 runs 4.51% slow at ss_hot_rc and code 15 runs 8.08% fast at ff_cold_rc (CI run of commit
3e17cdd). Moving the whole bank only moves the shortfall to the other end.

One route is left within the specification: decode the pin code into fifteen thermometer units of
large MIM, each sized for a 4% step at cap high, which spans about 1.60 times at cap low. It needs
a decoder of static CMOS gates on every ring's bank lines and a bank of about 180 fF a node, and
div1 must be redrawn, so it is the fourth attempt and waits for the redraw of the rings. The
dividers lock over the shortfall meanwhile: the chain recovers and holds plus and minus 2.5% at the
slow end (``detune_ss_hot_rc``), and the model's range reaches -13.2% at the fast end
(``adler_range_fast_cold``).

Jitter estimate on the real tap clock
-------------------------------------
The retimer's noise deck clocked the retimer with a pulse-driven pair whose edge at the clock
gates was 0.68 V/ns. div1's tap is a near-sine of 0.55 V peak-to-peak differential, and behind the
40 fF coupling capacitors the gates saw 0.435 V/ns. With the deck clocked from the tap source
(``benches/blocks/div1_tap.inc``, a sine at the tap's levels through div1's load resistance), the
estimate at tt and code 6 rose from 325.4 to 465 fs (``python3 -m gurlock.noise --corner tt
--code 6``, own run, schematic retimer). The kT/C term of the clock gates alone went from 246.6
to 406.5 fs. The DC-coupled clock buffer below removes that term.

Preamp switches for inj_en and en
---------------------------------
An nfet alone passing nbias to the preamp's tail gates stayed nearly off at ss_cold, where nbias
sits at 1.05 V under a 1.62 V gate, and took 4% of the tail current and 0.30 dB of gain. The pass
is now a transmission gate. The common-mode switch and an inverter at L=0.15 leaked 1.9 uA with
en low at ff_hot, and at L=0.5 they leak 1.9 nA. The common-mode switch's drop lowered the gates
by 10 to 37 mV, which cost gain at ss_cold where the tails are near triode, so the switch is
40 um wide and R1 is 0.5 um shorter. The gain at 800 MHz is now within 0.16 dB of the preamp
without switches at tt, ss_cold, ff_hot and ss_hot_rc (``make block BLOCK=preamp``, own runs).

Bias switch moved every tail
----------------------------
The first enable switch in the bias (a W=8 pfet above the reference resistor) dropped about 30 mV
and lowered nbias by 11 mV at tt, which cut every tail current by about 5% and slowed the rings
by 0.6% at code 6. The switch is now W=24 and the resistor 0.3 um shorter, which puts nbias within
0.5 mV of the unswitched reference at tt, ss_cold and ff_hot (operating points, own runs).

Free run with the comb on against the trim
------------------------------------------
The first ``modes`` run at tt gave a free-running frequency with the comb on 0.135% under the
trim's figure. Two causes were found by rerunning the transient with the comb off and with inj_en
held high. The rings kept settling for about 100 ns after they started from the kick, so the
window began too early. And div1 runs 0.07% slower with inj_en low than with it high, because
the preamp's output short couples the injection capacitors of stages 0 and 2. The window now
starts at 150 ns, the kick is 20 uA, and the product's trim runs with inj_en low, as the trim on
silicon does with the comb running. The bench then gave 0.040% (own run at tt).

Converter mismatch with longer channels
---------------------------------------
The converter's mirrors at longer channels gave more delay spread, not less: the slower mirror
nodes turned the same current mismatch into more time (10.2 to 13.2 ps over 16 seeds against
7.4 ps, converter bench at tt). Wide pfets at L=0.15 keep the headroom at 1.62 V but run at a low
overdrive, where a threshold offset is a large current error. The pfet mirrors gave 6.5 ps, the
nfet mirror 4.7 ps and the input pair 1.5 ps.

Retimer clock buffer
--------------------
With 0.41 V dropped above the buffer's loads, the clock crossing fell to 0.97 V and the clock
pairs' tails to 0.15 V at tt. A 0.27 V drop holds them at 0.29 V at the crossing and 0.45 to
0.58 V while a clock is high. Loads of 1.67 kohm gave a gate slope of 1.29 V/ns, and 2.5 kohm
give 1.85 V/ns at tt with a 0.67 V swing that turns the idle clock devices fully off. The block
bench (own runs, schematic) gives the retimer's own delay sigma as 5.70 ps over seeds 1 to 16
at tt, against 16.95 ps for the AC-coupled clock on the same tap source, and a retime margin of
1049 to 1125 ps at every corner and crossing.

The buffer's input pair and its dummies put about 28 fF more on every div1 node than the old
clock input (42.6 against 14.6 fF at tt, large-signal). The fixed gate oxide of div1 was first
cut by the equivalent 2.3 um, which left the rings 1.2% slow at tt and 1.0% slow at ss_hot_rc
(``reach`` bench, own runs). A cut of 2.6 um put the trim law back within 0.2% at tt, but the
buffer's input is 1.8 fF smaller at ss_cold than at tt, and the largest step there rose to 3.989%
against the 4% limit (trim bench, own run). A cut of 2.4 um gave 3.942% there but left code 0 at
ss_hot_rc 5.1% slow. The cut is therefore 2.5 um, 12.5 um in four fingers.

Delay spread by block
---------------------
The ``delay_sigma`` row gave 20.88 ps over the 20 sign-off seeds in the CI run of commit
3e17cdd, against the stretch figure of 15 ps. Before any block was changed, ``make attribution``
ran the delay bench on the same 20 seeds and circuits with mismatch in one group of blocks at a
time (own run, div1 extracted, the rest schematic, 249 CPU minutes). A ``.param mismatch_factor``
of 0 at the head of the top cell and of 1 at the head of the block confines the draw, and a run
with no block switched on gave the same delay on seeds 1 to 3 within 0.02 ps.

.. list-table:: Delay sigma at tt with mismatch in one group of blocks
   :header-rows: 1

   * - Mismatch in
     - Sigma (ps)
     - Spread over 20 seeds (ps)
   * - retimer
     - 18.23
     - 64.0
   * - converter
     - 7.61
     - 28.2
   * - div1
     - 5.64
     - 21.1
   * - bias
     - 4.68
     - 17.7
   * - preamp
     - 0.54
     - 2.5
   * - div2 and div3
     - 0.08
     - 0.3

The parts add to 21.08 ps root-sum-square, against 20.88 ps with every block at once, so the
split accounts for the whole. div1's part is almost all trim residual: its delay falls 14.9 ps for
each percent of residual, which explains 5.10 ps of its 5.64 ps. The bias's part reaches the
output the same way, through every tail's current and so through the rings' frequency.

The retimer carries the spread, and the converter is second. For 12 ps by design, so that a
20-sample figure meets 15 ps, the budget is at most 7 ps for the retimer and 5 ps for the
converter, with div1's 5.6 ps and the bias's 4.7 ps as they are (about 11 ps root-sum-square).

AC-coupled converter
--------------------
The converter's mirrors could not reach its 5 ps share of the delay spread (Converter mismatch
with longer channels), so the converter is now AC-coupled. Each input drives a self-biased
inverter through a 0.5 pF MIM and a 200 kohm feedback resistor, rail-restoring inverters and a
weak cross pair follow, and the output inverter takes one side with a dummy on the other. Its
delay sigma over seeds 1 to 20 at tt is 3.52 ps against 12.36 ps for the mirror converter on the
same seeds and bench, and it draws 0.10 mW while it toggles at tt against 0.59 mW (``make block
BLOCK=cml2cmos``, own runs, schematic, mismatch in the converter alone).

Self-bias does not cancel the inverters' threshold offset once their outputs rail, because the
gate's mean then settles where the output's mean is, about half the supply. Area and speed set
the spread instead. The first inverters alone gave 4.5 ps, and slow later stages 17.5 ps, so the
rail-restoring stage is fast (L=0.15) and the cross pair too weak to latch. Longer channels on the
first inverters gave 5.9 to 6.7 ps, because their slower edges spread more.

At ss_cold the duty first read 44.2%, because a side's pfet-driven edge lagged the other's
nfet-driven one. The stronger cross pair and a W=16 header bring it to 46.2%. In standby both
sides sat high and the cross pair fought the stages driving it, which drew 250 uA, so the pair has
an nfet foot switched by en and now draws 1.6 nA. When the input stops toggling with en high,
every stage rests at its trip point and draws 0.36 mA at tt. That happens only with the rings
stopped. After en rises, the coupling nodes need about 200 ns to settle within 22 ps of the final
delay at tt (88 ps at ss_cold), which the modes sequence allows before inj_en rises. The
trim's free runs take their window from 30 ns rather than 20 ns on, because with the coupling
capacitors still settling the frequency of code 0 at ss_cold moved 0.2% between 20 and 40 ns.

Clock buffer noise
------------------
The DC-coupled buffer removed the gates' kT/C term, but its own noise at the clock pairs' gates
is 1.29 mV rms over 1.877 V/ns at tt, 307 fs, twice the plan's figure, mostly from its input pair
(own run of ``python3 -m gurlock.noise --corner tt --code 6``, schematic). 44% of that power came
from the tap source's series resistor, which stands in for div1's load. In the chain that noise is
div1's own ring noise, which the div1 term already counts, so the clock term now leaves it out
and prints it apart. The buffer's term is then 229.9 fs.

A fourth tail unit with the loads scaled for the same swing gave 218.5 fs and a total of 276.6 fs
at tt (own run, before the converter changed). The gate slope barely moved (1.84 against
1.85 V/ns), because the sine at the tap keeps the buffer in its linear region through the
crossing, where the output slope is the gain times the input slope. There the timing noise goes
as one over the square root of the gain times the output capacitance, and more tail current at
the same swing lowers the gain. The architecture's 250 fs design target is missed by this much.
A wider input pair would raise the gain at the cost of more load on div1.

CI time with the modes and the larger retimer
---------------------------------------------
The first whole CI run of this design (commit da2a346) took 2635 s of wall time and 283 CPU
minutes on eight cores, past the 40-minute aim. The modes and standby benches added about 10 CPU
minutes, the clock buffer and the AC-coupled converter made every chain transient slower, and
the trim's free runs start their window 10 ns later. Two savings followed. The wake bench now runs
500 ns after the comb starts instead of 600 ns, which still holds 50 edges against the bench's
floor of 40 and the 400 ns limit with a settled tail, and the tests run beside the sign-off runs
instead of before them.

Delay spread and jitter after the clock path
--------------------------------------------
With the DC-coupled clock buffer, the larger clock pairs and the AC-coupled converter, the
``delay_sigma`` row gave 13.54 ps over the 20 sign-off seeds at tt, against 20.88 ps before, and
the model bench's jitter estimate gave 275.3 fs (CI runs of commits ac2353e and 005ac56, div1
extracted, the rest schematic, the jitter from the model). Both stretch rows passed. The
architecture's design targets of 12 ps for the spread and 250 fs for the jitter are not: the
first is within a 20-sample run's uncertainty of 13.54 ps (its 95% interval is 10.3 to 19.8 ps),
and the second is held by the clock buffer's 218 fs (Clock buffer noise). The power at tt is
8.165 mW against the 9 mW budget.

``make mismatch-long`` on the same circuits was stopped after seeds 1 to 66 of 100, six at a time,
so that it ended within the session (own run, div1 extracted, the rest schematic). Every seed
trimmed to code 6 and locked. The 66 samples give a sigma of 16.41 ps, with a 95% interval of
14.01 to 19.81 ps, so the 20-sample figure of 13.54 ps sits low in its spread, and the design
itself lies near or above the 15 ps stretch figure rather than at 12 ps. The trim residual
explains 6.76 ps of it, at -16.8 ps per percent, and 15.07 ps remains. Seeds 1 to 20 of the
record repeat the sign-off samples exactly.

Shorter delay transient
-----------------------

The delay bench ran 300 ns with the comb on and took its delay over the last 100 ns, and its 20
mismatch samples were about a quarter of the chain sign-off run's CPU time. One delay transient at
tt from t = 0 (own runs, seeds 1 and 2, div1 extracted, rest schematic) gave the same delay in
every 100 ns window from 60 ns on: 982.74, 982.70, 982.68 and 982.67 ps for seed 1 in the windows
from 60, 100, 150 and 200 ns, and 948.16 to 948.28 ps for seed 2. The bench now stops at 200 ns
and takes the window from 100 to 200 ns, which saves a third of each sample's main transient.

Drawn retimer and converter against their wire estimates
--------------------------------------------------------

Each block was drawn by its Magic script and extracted by ``make extract`` (capacitance only).
The tables give each net's whole extracted capacitance, coupling to other nets included, beside
the wire estimate that the schematic carried until then.

The retimer, ``layout/gurlock_retimer.tcl``, 36.5 by 36.3 um:

.. list-table::
   :header-rows: 1

   * - net
     - estimate (fF)
     - extracted (fF)
   * - ckbn, ckbp
     - 20, 20
     - 17.25, 16.87
   * - qn, qp
     - 20, 20
     - 10.33, 10.04
   * - mn, mp
     - 5, 5
     - 11.40, 10.79 (3.48 between them)
   * - ms1, ms2, mt
     - 2, 2, 2
     - 10.26, 13.35, 10.88
   * - ss1, ss2, st
     - 2, 2, 2
     - 10.41, 15.16, 11.07
   * - buffer_tail, buffer_top, slave_top
     - 2, 2, 2
     - 15.58, 1.81, 3.11

The latches' inner nodes carry more than the estimate because their metal2 lines run across a
whole row of fingers. ckbn and ckbp couple 4.48 fF to each other. They were 6% apart
(17.14 against 16.20 fF) until they swapped places between the two latches, and are 2% apart now.
The retimer block bench at tt (``benches/blocks/retimer.sp``, schematic before, extraction after)
moved the retime margin from 1089.0 to 1088.3 ps and the clock slope at the clock pairs' gates
from 1.843 to 1.848 V/ns, so nothing was changed for the wiring. The 20 fF on each of qp and qn
that the schematic carried stands for the wire to the converter, and the top cell carries it now.

The first cut failed the full rules three times: the buffer's load resistors sat 0.4 um from the
clock row's gate poly (moved up 0.6 um), a via2 beside a via1 on one metal2 line left notches
(0.5 um metal2 pads under each riser via, risers 0.8 um apart), and the master's data row was
more than 15 um from a substrate tap (substrate strips in both gaps).

The converter, ``layout/gurlock_cml2cmos.tcl``, 37.8 by 31.35 um, is drawn as two mirrored sides:

.. list-table::
   :header-rows: 1

   * - net
     - estimate (fF)
     - extracted (fF)
   * - inp, inn
     - 10
     - 32.1
   * - ga, gb
     - 5
     - 32.2
   * - ya, yb
     - 5
     - 11.8
   * - za, zb
     - 5
     - 8.00, 7.93
   * - top
     - 5
     - 18.0
   * - enb
     - 2
     - 7.4
   * - out
     - 20
     - 2.0
   * - dummy
     - 22
     - 2.1

23.7 fF of the 32 fF on inp and on ga is Magic's plate-to-plate fringe across each MIM, which it
extracts beside the device, as on div1's MIMs. The converter's block bench at ss_cold moved the
delay from 1507 to 1620 ps and the duty from 47.90 to 47.71%, mostly from the coupling on ya
through the inverters' interleaved strips (1196 ps with the wiring capacitors stripped). No row
limits the delay, and the block's own row, ``converter_duty``, reads 49.88% at tt, 49.96% at
ss_cold and 50.37% at ff_hot. The 20 fF on out was the wire to the clkbuf_4, which the top cell
now carries on cmos. The 22 fF on dummy was dropped, because the dummy already gives za the
same gate load as zb.

The first LVS runs met two faults. The schematic's wire estimates are ideal capacitors, which
LVS refuses, so they went first. Then the generator drew an L=0.15, nf=2 device with one gate
pad above and one below its diffusion even with ``topc 0``, and the upper pad touched the source
strips on vdd. Those devices are now drawn as pairs of single fingers with their drains joined.
The a-side's z wire first ran beside the enb track alone and was 0.56 fF heavier than zb's,
until enb moved between the two crossing tracks.

Drawn preamp against its wire estimates
---------------------------------------

The preamp, ``layout/gurlock_preamp.tcl``, 107.0 by 108.2 um, has its input pair common-centroid
between dummies, the tail halves interdigitated, and the degeneration units and the two loads side
by side. Its extraction against the estimates:

.. list-table::
   :header-rows: 1

   * - net
     - estimate (fF)
     - extracted (fF)
   * - gatep, gaten
     - 5, 5
     - 235.6, 237.1 (215.8 of each to its pin)
   * - outp, outn
     - 5, 5
     - 28.2, 29.2 (about 14 to the other side's source, 4.5 between them)
   * - sourcep, sourcen
     - 5, 5
     - 67.9, 66.9
   * - tailgate
     - 3
     - 31.1
   * - cm, cmdiode
     - 5, 2
     - 28.4, 22.7
   * - enb, injb, cmtop
     - 1, 1, 1
     - 26.5, 23.1, 25.6

The 216 fF from each gate to its pin is Magic's metal4-over-metal3 overlap inside the 50 by 50 um
coupling capacitor, in parallel with its 5 pF. The static nets carry their parallel bias buses,
on which no figure depends. The outputs carry about 28 fF against the 5 fF estimate, most of it
drain-to-source coupling inside the generated fingers.

That wiring took the gain at 800 MHz from 7.35 on the schematic at tt to 6.43 on the first
complete draw, and to 6.90 once neighbouring fingers of a side shared their drains. Trading tail
current against load resistance, a wider or shorter pair, and a smaller output short each gained
at most 1.5%. Twelve degeneration units in place of four, which take gm Rs / 2 from 0.13 to 0.043
at tt, brought it to 7.42 at tt, 7.37 at ss_cold and 6.82 at ff_hot on the extraction
(``benches/blocks/preamp.sp`` with the extraction included, own runs), against 7.35, 7.39 and
6.75 on the schematic with its estimates. The preamp's own row, ``preamp_detune``, gave no lock
error at -2.5, 0 and +2.5% at tt, ss_cold and ff_hot on the preamp's and div1's extractions.

Three drawing faults were met. A 5.73 um unit at L=0.5 fails poly.1a, because the kit's generator
draws its body 0.34 um long, so the units are L=0.52. The kit's MIM generator stops at 30 um
unless given ``wmax 50 lmax 50``. Separate one-finger pair devices doubled the drain area, 28.4
against 14.21 um2, until neighbouring fingers shared their drains.

With twelve units the planted slip ``preamp_degeneration_narrow`` (each unit drawn 0.69 um wide)
costs a fifth of the gain rather than nearly half. On the extraction at tt the model's chain lock
range moved from -16.08 / +14.28% to -12.74 / +11.38% (own ``adler`` runs), which stays inside the
-10% of ``adler_range_typical_low``, so the fault is a listed miss. ``preamp_coupling_small``
(coupling capacitors a tenth of their size, drawn and in the schematic) gave -10.25 / +9.05% and
is caught by ``adler_range_typical_high``.

CI time with four blocks drawn
------------------------------

The first whole ``.ci/run`` with four blocks extracted (commit b3771c4, clean clone) was green,
but took 3310 s of wall time and 394.5 CPU minutes on eight cores, against 2468 s and 287 CPU
minutes with div1 alone drawn. Two causes were measured.

- The extractions make the chain slower per simulated nanosecond. Five 100 ns free runs of the
  chain at tt side by side took 37.1 s of CPU each with the preamp, retimer and converter
  extracted, and 29.2 s with all three from their schematics. The preamp alone accounts for
  5.2 s and the converter for 3.6 s, because their extractions hold every finger as a device
  (78 and 68 devices against 27 and 26 in the schematics) and the preamp's twelve degeneration
  units are twelve resistor subcircuits.
- All five configurations started at once, each with its own parallel benches, beside the tests.
  In the first 15 minutes a chain bench took three times as long as later in the same run (a
  free run at tt 5.5 minutes against 0.9), because some thirty simulations shared eight cores.

The next run (commit 0baeddc) started the block configurations and the tests at a lower priority
(nice 15) beside the chain. The chain's first benches then ran at their later speed (a free run at
tt in 1.0 minute against 5.5), but the retimer's configuration, starved of cores, reached
signoff's 30-minute bench limit in all six runs of ``retimer_sample``, and that CI run failed.
Raising the time-out would have eased a gate, so now the chain's configuration runs first, beside
the tests, and the four block configurations run together once it has ended. The trim search's
first free run is sized
for code 6 as it runs (95 MHz) rather than for the slowest corner's law (77.7 MHz), which cuts
that run from 115 to 100 ns. The free runs' settling and length, which the trim's accuracy and
the ``modes`` row depend on, stay as they are. The run of commit 852a365 in this order was green
in 2328 s of wall time and 275.9 CPU minutes, with the same figures as the run of 0baeddc.

Block benches on the drawn blocks
---------------------------------

``make blocks-full`` reran the shortest bench of each of the three newly drawn blocks at every
corner and crossing, each block from its extraction (``python3 -m gurlock.blocks --benches preamp
preamp_input retimer cml2cmos``, own run on the circuits of commit b3771c4). Every run ended
without an ngspice error, which the runner now refuses.

.. list-table::
   :header-rows: 1

   * - point
     - preamp gain at 800 MHz
     - input impedance at 800 MHz (ohm)
     - retime margin (ps)
     - converter duty (%)
     - converter delay (ps)
   * - tt
     - 7.423
     - 965.2
     - 1088
     - 48.05
     - 650.2
   * - ss_cold
     - 7.371
     - 982.4
     - 1088
     - 47.71
     - 1620
   * - ff_hot
     - 6.824
     - 986.4
     - 1128
     - 48.98
     - 411.7
   * - ss_hot_rc
     - 5.394
     - 1143
     - 1048
     - 48.21
     - 897.3
   * - ff_cold_rc
     - 9.089
     - 850.2
     - 1124
     - 48.32
     - 458.7
   * - ff_hot_low
     - 5.623
     - 1078
     - 1050
     - 48.66
     - 596.2
   * - ss_cold_low
     - 7.117
     - 994.9
     - 1086
     - 48.73
     - 1397
   * - ff_hot_high
     - 7.032
     - 971.6
     - 1127
     - 48.93
     - 456.6
   * - sf
     - 7.59
     - 951
     - 1128
     - 47.7
     - 705.6
   * - fs
     - 7.234
     - 980.5
     - 1088
     - 48.43
     - 604.3

The preamp's gain is lowest at the two hot, low-supply points (5.39 at ss_hot_rc, 5.62 at
ff_hot_low), the same two points that were lowest for an earlier preamp's schematic (5.40 and
5.46, section Preamp gain at the hot, low-supply crossings). The retimer bench's margin stays between 1048 and 1128 ps and the
converter's duty between 47.7 and 49.0%, the latter at its own input square, not the chain's.
