# Gurlock

Gurlock is a clock-recovery IP for SKY130 radar chips. It locks to the eighth harmonic (800 MHz)
of the 100 MHz reference pulse comb that the radar chips of one module share, and it hands the
sampling logic a 100 MHz clock whose chip-to-chip delay spread stays small after trim. A preamp
lifts the 800 MHz tone, three divide-by-two injection-locked ring oscillators bring it down to
400, 200 and 100 MHz, and a CML flip-flop retimes the 100 MHz ring on an edge of the 400 MHz ring,
which reaches the flip-flop's clock pairs through a DC-coupled CML clock buffer. An AC-coupled
CML-to-CMOS converter then drives a `sky130_fd_sc_hd__clkbuf_4`. A 4-bit pin code switches the
same bank of MIM capacitors on every ring node, so one code trims all three rings together, and
two enable pins turn the IP off or take the injection away while the comb runs.

```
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
```

div1 takes the 800 MHz tone on the tails of its stages 0 and 2, which switch half an injection
period apart. div2 and div3 take their source ring's taps 0 and 2, a quarter injection period
apart, on all four tails, which roughly doubles their lock range.

The chain may settle on any of eight output edges 1.25 ns apart. The module's frame start picks
the edge in the sampling logic, outside this IP.

## Results

The figures below come from the `.ci/run` of 2026-12-21 on a clean clone of commit 852a365, whose
`make check` ran `signoff run` on `signoff/gurlock.toml` and then on the four drawn blocks'
configurations. Each chain bench trims first, then runs the whole chain with every block as
transistors: div1, the preamp, the retimer and the converter from their extracted layouts
(capacitance only), and the bias, div2 and div3 from their schematics, which carry estimated
junction areas and wire loads. The model's figures come from the Adler model, whose parameters
come from block simulations made in the same run. The worst point is named. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives every characteristic with its conditions, minimum,
typical and maximum, written from the same run.

| row | limit | value | corner | view |
|---|---|---|---|---|
| recover_typical: comb periods without exactly one edge at the median phase | 0 | 0 | tt | chain |
| recover_corners: the same at every corner | 0 | 0 | tt, ss_cold, ff_hot | chain |
| input_tone: 800 MHz at the pins, peak differential | 29 to 31 mV | 29.87 to 29.96 mV | all three | chain |
| detune: lock errors at -2.5%, 0 and +2.5%, code held | 0 | 0 | all three, all three offsets | chain |
| delay_sigma: delay modulo 1.25 ns over 20 mismatch samples | at most 40 ps | 12.81 ps | tt | chain |
| delay_sigma_stretch | at most 15 ps | 12.81 ps over the sign-off run's 20 samples; not shown met, since the 66-seed record gave 16.41 ps and another 20-sample draw also lies above 15 ps | tt | chain |
| wake: settling after the comb starts | at most 400 ns | 12.36 ns | tt | chain |
| duty: duty cycle into the clkbuf_4 | 45 to 55% | 48.34% | tt | chain |
| power | at most 12 mW | 8.155 mW | tt | chain |
| trim_step: largest free-running step | at most 4% | 3.947% | ss_cold | chain |
| trim_span: target inside the span | at least 0 | 8.086% | ss_cold | chain |
| model_lock_range: the model's lock edges against the chain's under a swept 30 mV tone | at most 20% | 12.54% | tt | model against the chain |
| model_jitter_stretch: additive jitter, 10 kHz to 10 MHz, an estimate from .noise | at most 300 fs | 271.9 fs, met (stretch) | tt | model |
| div1_detune (div1 configuration): div1 alone behind the preamp, lock errors at -2.5%, 0 and +2.5% | 0 | 0 | all three, all three offsets | div1 and preamp extracted |
| preamp_detune (preamp configuration): the same with the preamp's own row | 0 | 0 | all three, all three offsets | preamp and div1 extracted |
| retimer_sample (retimer configuration): data 500 ps before or after a sampling edge | 0 | 0 | all three, both offsets | retimer extracted |
| converter_duty (cml2cmos configuration): duty at the clkbuf_4 input | 45 to 55% | 49.88 to 50.37% | all three | converter extracted |
| modes_free_error (project row): free run with the comb on and inj_en low, against the trim | at most 0.1% | 0.0071% | tt | chain |
| modes_settle (project row): lock after inj_en rises | at most 400 ns | 16.16 ns | tt | chain |
| standby_current, standby_clock_low (project rows): en and inj_en low | at most 1 uA, at most 0.1 V | 0.218 uA at tt, clk_out under 3 uV at all three | tt, all three | chain |
| retime_margin_typical, retime_margin (project rows) | at least 500 ps | 1148 ps at tt, 999.5 ps worst | ff_hot | chain |
| adler_range_typical_low, adler_range_typical_high (project rows): the model's chain lock range | at most -10%, at least 10% | -16.08%, +14.28% | tt | model |
| adler_range_fast_cold (project row) | at most -2.5% | -14.72% | ff, 1.98 V, -40 C | model |
| adler_range_slow_hot (project row) | at least 2.5% | +3.87% | ss, 1.62 V, 125 C | model |
| detune_ff_hot_low, retime_margin_ff_hot_low (project rows) | 0, at least 500 ps | 0, 892.7 ps | ff, 1.62 V, 125 C | chain |
| recover_ss_hot_rc, retime_margin_ss_hot_rc (project rows) | 0, at least 500 ps | 0, 1054 ps | ss, 1.62 V, 125 C | chain |
| detune_ss_hot_rc (project row) | 0 | 0 at all three offsets | ss, 1.62 V, 125 C | chain |
| trim_span_slow_hot (project row) | at least 0 | -5.275%, missed | ss, 1.62 V, 125 C | chain |
| trim_span_fast_cold (project row) | at least 0 | -6.551%, missed | ff, 1.98 V, -40 C | chain |

The same run printed these figures without a row. The retime margin is the distance from each
div3 transition to the nearest sampling edge at the flip-flop's clock pairs, 1.25 ns by design.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code | 6 | 2 | 10 |
| preamp gain at 800 MHz | 17.34 dB | 17.26 dB | 16.63 dB |
| retime margin | 1148 ps | 1205 ps | 999.5 ps |
| 700 / 900 MHz at the pins | 0.23 / 0.76 mV | 0.23 / 0.76 mV | 0.23 / 0.76 mV |
| power | 8.155 mW | 5.396 mW | 11.77 mW |
| supply current, comb on | 4.53 mA | 3.33 mA | 5.94 mA |
| supply current with en and inj_en low | 0.218 uA | 0.358 uA | 5.40 uA |

At tt the model puts the chain's lock edges at -17.24% and +15.35% along the same 300 ns sweeps
on which the transistor chain first slips at -16.51% and +13.64% (the `model` bench of the same
run). The same bench's jitter estimate, from `.noise` at operating points with the drawn blocks
from their extractions, splits into the clock buffer 215.7 fs, div1 105.2 fs, the retimer's
latches 91.7 fs, the preamp 84.8 fs, the converter 26.4 fs and the clkbuf_4 2.2 fs.

Records made outside CI on the circuits of commit b3771c4, four blocks extracted, own runs:

| record | result |
|---|---|
| `make wake-phases` | wake from the worst of the eight ring start states 17.4 ns at tt and 18.5 ns at ss_cold |
| `make temperature` | code 6 held from 27 C at tt and 1.8 V locks at -40 to 125 C, free-running -0.084% per kelvin, delay moves up to 196 ps (at 125 C) |
| `make corners-full` | every crossing recovers and locks at -2.5, 0 and +2.5%, retime margin at least 893 ps, power up to 13.13 mW (ff_cold_rc) |
| `make edges` | all eight edges reached, delay modulo 1.25 ns 1081.8 to 1085.8 ps |

The 20-sample delay figure is not yet backed by the 100-seed record: `make mismatch-long`,
stopped after seeds 1 to 66 on the circuits of commit 005ac56 (before the preamp, retimer and
converter were drawn), gave 16.41 ps with a 95% interval of 14.01 to 19.81 ps.

The open rows and parts stand in `signoff/pending`, with their reasons. The trim bank does not
reach 100 MHz at the two ends of the RC spread (slow silicon with high res and cap at 125 C,
fast silicon with low res and cap at -40 C), where code 0 runs 5.3% slow and code 15 runs 6.6%
fast. div1's lock range covers the rest, so the chain locks at -2.5, 0 and +2.5% at the slow end
(detune_ss_hot_rc), and the model's range at the fast end reaches -14.7%. The planted fault
`preamp_degeneration_narrow` is no longer caught on the drawn preamp and stands open there too.

![Comb at the pins and recovered clock at tt](doc/plots/recover_tt.png)

The plot is written by `make recover` (an own run at tt on the circuits of commit b3771c4, with
div1, the preamp, the retimer and the converter extracted and the other blocks
schematic).

## Commands

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt`, and the sign-off command `signoff`. Only the last line `SIGNOFF PASS` of
`signoff run` means signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make check` | installs the Python packages, draws and extracts the four drawn blocks, runs the tests beside `signoff run` on the chain's configuration and then on the four drawn blocks' configurations side by side, each configuration into `build/NAME.signoff.log` and the tests into `build/pytest.log`, prints each log once all have ended and then prints `signoff/pending` (the CI entry, `.ci/run`, calls it) |
| `make recover` | trims and runs the chain at tt, prints the recovery figures and writes `doc/plots/recover_tt.png` |
| `make detune DETUNE=2.5`, `make delay`, `make wake`, `make trim`, `make model`, `make modes`, `make standby` | one chain bench at `CORNER=tt` (or `ss_cold`, `ff_hot`) |
| `make adler` | the Adler model alone at `CORNER`, from its block simulations, with every parameter and the model's chain lock range |
| `make block BLOCK=preamp` | one block bench of `benches/blocks/` (`preamp`, `preamp_input`, `preamp_standby`, `rings`, `div1_lock`, `div1_range`, `div2_range`, `div3_range`, `retimer`, `cml2cmos`) at `CORNER`, which may also name a crossing (`ss_hot_rc`, `ff_cold_rc`, `ff_hot_low`, `ss_cold_low`, `ff_hot_high`, `sf`, `fs`) |
| `make layout`, `make extract`, `make layout-plot` | draws every block that has a script in `layout/` with Magic into `build/layout/`, extracts each through its own configuration (capacitance only) into `build/extracted/`, and writes `doc/plots/NAME_layout.png` with a scale bar |
| `make blocks-full` | each block's shortest bench at every corner and crossing, one table a bench |
| `make corners-full` | the chain's recover and detune benches at every crossing |
| `make spread` | the rings' free-running frequency split into its resistor, capacitor, temperature, supply and transistor parts |
| `make datasheet RUN=... RUN_NAME=...` | writes the tables and plots of `doc/datasheet.rst` from a whole sign-off run's folder (the chain's and each drawn block's configuration) and the records `build/edges.txt`, `build/corners-full.json` and `build/wake-phases.txt` |
| `make edges` | the delay bench at tt with the rings started in each of their eight states, a row an edge |
| `make mismatch-long` | the delay bench over 100 fixed seeds at tt, six at a time, with the sigma, its 95% interval and the part that the trim residual explains |
| `make attribution` | the delay bench on the 20 seeds of the sign-off run with mismatch in one block at a time, and the sigma of each |
| `make temperature` | trims at tt and 27 C, holds the code, and records the free-running frequency, lock and delay at -40, 27, 85 and 125 C |
| `make wake-phases` | the wake bench at tt and ss_cold from each of the eight ring start states, and `doc/plots/wake_phases.png`, the output phase against time after the comb starts |

A whole `make check` draws and checks the four drawn blocks, runs the tests beside every chain
bench at every corner, the 20-sample mismatch run, the model and the four planted faults, and
then the four block configurations together. In the run named under Results it took 38.8
minutes of wall time (2328 s) and 275.9 CPU minutes (274.1 user and 1.8 system) on eight cores.
The chain's configuration took 1885 s for its rows and 178 s for its faults, the block
configurations after it up to 222 s of rows each, and the longest chain bench took under 10
minutes of wall time, against signoff's 30-minute bench limit.

## Ports of `gurlock`

| port | direction | description |
|---|---|---|
| inp, inn | input | comb, differential, coupled on chip through MIM capacitors with on-chip bias, so the board may hold any DC level; no termination, because the comb is multi-drop |
| trim0..trim3 | input | static CMOS code, trim3 the MSB; a higher code loads more capacitance and lowers every ring's frequency |
| en | input | static CMOS; low turns off every tail through the bias and holds clk_out low |
| inj_en | input | static CMOS; low turns off the preamp's tails, so the rings run free at their code while the comb runs |
| clk_out | output | 100 MHz CMOS clock from the clkbuf_4 |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 125 C |

## Modes

| en | inj_en | mode |
|---|---|---|
| low | either | standby: no tail current, clk_out low |
| high | low | free run: the rings run at the trim code and ignore the comb |
| high | high | locked to the comb |

The `modes` bench shows the sequence that a power-up takes, in one transient at tt with the comb
running: en rises with inj_en low, the rings start and run free at their code, and inj_en rises
250 ns later. A noiseless transient can leave a balanced ring at rest, so the bench puts a small
differential current on each ring for 10 ns after en rises, standing in for noise. The
`standby` bench takes the supply current with both pins low at each corner.

## Trim procedure

Every figure is taken after trim. `gurlock/trim.py` runs free-running transients of the whole
chain with the comb held at zero and inj_en low, and picks the code whose frequency at `clk_out`
lies nearest 100 MHz. Each free run settles for 30 ns and is sized to hold five whole periods at the
frequency that the period law expects at its code, and a frequency is refused unless the
oscillation is steady over that window. The search measures code 6, places its next code on the
nominal period law and then on the line through the codes measured, and stops once two adjacent
codes enclose 100 MHz, which takes two to four free runs. The search and the main transient run
in one ngspice session on one netlist and seed, so they see the same mismatch draw. On silicon you do
the same with inj_en low, which turns the preamp off so that the module's comb can keep running:
measure the free-running frequency at `clk_out` and keep the code nearest 100 MHz, then raise
inj_en. The `modes` bench shows that the free run with the comb on matches the comb-off figure.
The datasheet, `doc/datasheet.rst`, gives the span at each corner.

## Layout

Four blocks are drawn, each by one Magic script in `layout/` that sources the shared drawing
primitives of `layout/draw.tcl`, places the kit's generated devices and draws every wire at fixed
coordinates. `make layout` runs every script in batch into `build/layout/`. Each block has its own
configuration of kind analog, `signoff/NAME.toml`, which checks it in Magic's full rules and the
kit's KLayout deck, matches it with netgen against its schematic in `circuits/`, and runs the
block's own row on its extraction. Every chain bench simulates the four from their extractions,
and the bias, div2 and div3 from their schematics.

| block | script | matched as | own row |
|---|---|---|---|
| div1 | `layout/gurlock_div1.tcl` | four stages two by two, so every stage-to-stage wire has the same length, the pair ABBA between dummies, mirror-image trim banks | `div1_detune` |
| preamp | `layout/gurlock_preamp.tcl` | input pair common-centroid between dummies, tail halves interdigitated, degeneration units and loads side by side | `preamp_detune` |
| retimer | `layout/gurlock_retimer.tcl` | clock buffer pair ABBAABBA, both latches' clock pairs common-centroid between dummies, data and hold pairs interdigitated, ckbp and ckbn as a pair over a vss line | `retimer_sample` |
| converter | `layout/gurlock_cml2cmos.tcl` | two mirrored sides about one axis, so a and b see the same wiring | `converter_duty` |

The areas and wiring that signoff reports are in the datasheet's area table.

![div1 layout](doc/plots/gurlock_div1_layout.png)
![preamp layout](doc/plots/gurlock_preamp_layout.png)
![retimer layout](doc/plots/gurlock_retimer_layout.png)
![converter layout](doc/plots/gurlock_cml2cmos_layout.png)

## Files

| path | what it holds |
|---|---|
| `circuits/` | one block a file, hand-written SPICE, and the top cell `gurlock.spice` |
| `layout/` | the Magic scripts that draw div1, the preamp, the retimer and the converter, their shared primitives, and the KLayout script that plots each |
| `benches/comb_board.spice` | the board band-pass between the comb source and the pins |
| `benches/blocks/` | plain ngspice decks of single blocks, run by `make block` from a folder holding the corner's `header.spice` and the kit's `.spiceinit` settings, and the `.noise` decks of the jitter estimate |
| `gurlock/` | the trim procedure, the chain benches, the measurements, the Adler model (`model.py`), its block parameter runs (`adler.py`) and noise runs (`noise.py`), the datasheet generator, the records, and the runners of `make blocks-full`, `make corners-full` and `make spread` |
| `signoff/` | the sign-off configurations of the chain and of each drawn block, the locked limits and the open items |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design notes and the plots |
