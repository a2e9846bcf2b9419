Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that
was taken. Figures come from schematic simulations at the corner named.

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
of a period over its 200 ns window. The planted fault of that slip is therefore aimed at the
``detune`` row, where a 2.5% offset cannot be followed without injection.

Own runs differed from the sign-off runs
----------------------------------------
``make recover`` at tt gave a preamp gain of 16.92 dB and 8.08 mW, while the sign-off run of the
same netlist and header gave 16.71 dB and 7.93 mW. The sign-off runs start ngspice with the kit's
settings (``ngbehavior=hsa``, ``ng_nomodcheck``), which the own runs lacked. Every own run folder
now gets the same ``.spiceinit``, and ``make recover`` gives the sign-off figures exactly.
