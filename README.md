# crestwake

crestwake is a tone wake-up macro for the always-on path of a sub-GHz radio on SKY130 at 1.8 V. WAKE is meant to rise for a tone below 250 kHz that lies between 75 and 135 kHz. The band is not yet centred. In normal mode the thresholds sit at 17.94 and 32.77 edges at tt, 16.65 and 30.41 at ss and 18.45 and 33.73 at ff against 19.2 and 34.6 (normal bench), so the band sits low at every corner, most at ss (signoff/pending). With a 100 kHz, 50 mV tone the whole macro draws 0.948 uW at tt with the synthesised sequencer, against the 1.0 uW limit (wake bench). With the routed sequencer, its clock tree, port buffers and wiring, the macro draws over 1.0 uW at tt, so the power row is not met (signoff/pending). Each edge of the sliced tone fires a 20 ns pulse that takes a 20 mV charge packet off a 2 pF capacitor (C1). At the end of every 128 us frame two clocked comparators judge C1 against a resistor ladder that carries the same mirrored current, so the thresholds track the packet through resistor and capacitor ratios alone.

```
IN, VREF --[cw_input_comparator]--SLICE--+
             clocked, hysteresis         |
TIN, TM, CLK, RST_N ------------> [cw_sequencer]--EDGE--> [cw_monostable]--PULSE--+
                                    sync, /64, strobe,        RC 20 ns             |
WAKE, CMP_LO, CMP_HI <------------  reset, WAKE register                           |
                                         |  LADEN, STROBE, RESET_REQ, RESET_HOLD   |
                                         v                                         v
IBIAS --> [cw_core] reference -- 40-unit array --+-- switch -- cascode -- VCAP (C1, reset PMOS)
                                                 +-- switch -- cascode -- LADBOT
                    window comparators: TAP_LO and TAP_HI against VCAP, WIN_LO, WIN_HI
          [cw_ladder] VDD -- R1 (20 units) -- TAP_LO -- R2 (16 units) -- TAP_HI -- LADBOT
```

One array of 40 mirror units serves both paths in turn: it feeds C1 while PULSE is high and the ladder while LADEN is high, with the packet taking priority. The ladder lets go at PULSE and the packet switch closes 3 to 6 ns later, so the array's drain is at ground when every packet starts, in test mode as between normal-mode pulses. The packet and the thresholds therefore come from the same transistors. The lower threshold sits (R1/R_m)(C1/C_m)/ln 2 = 19.2 packets below VDD and the upper one 34.6 packets below, and process, temperature and the absolute bias current cancel.

Each window comparator is a StrongARM latch whose tail is mirrored and turned on by LADEN a microsecond before the strobe, so the charge that the input pair takes from C1 and the taps has settled before the decision. The tails mirror from a gate of their own, held on a 0.49 pF MIM, which a switch joins to IBIAS only while LADEN is low or the part is in reset. Their drains swing about 0.8 V as LADEN switches them, and on the array's gate that kick left the ladder 4% above its settled current at the strobe. At the top of the common-mode range the pair's sources sit about 0.8 V up, which is as far as the latch could pull through them. Once either latch node has fallen an hvt PMOS threshold, the latch is detached from the pair and a second NMOS pair pulls it to ground, so the outputs reach full levels without moving the pair's tail.

The sequencer counts a frame only when its edges could come from one steady tone. A tone inside the band gives intervals of one and two, two and three, or three and four clocks between changes of SLICE, so a frame that holds an interval of one clock beside one of three clocks or more never raises WAKE, and neither does a frame in which SLICE changed on three clocks in a row (a beat with the clock near 250 kHz). A weak tone above the band that loses half-cycles (a 200 kHz, 12 mV tone gives SLICE - - - + -) and a tone that starts or stops inside a frame are refused this way, because the open interval after the frame's last change counts too. WAKE also stays low for the first frame after reset, for every frame in which TM was high at any time, and for the frame after TM falls. LADEN is the phase-63 decode ORed with a latch that is open in the low halves of phases 62 to 1, so it stays clean while the ripple counter carries. The guard keeps three samples of SLICE, each clocked through an OR with CLK only when its input differs from it, and its three flags are set at once through their asynchronous sets in the low half after a change. The synchroniser's clock stops once it has released the counter, so with a 100 kHz tone the counter's low bit is the only flop that sees every clock, and CLK enters six cells of the sequencer.

crestwake has no feedback amplifier and no self-biased block. Its only bias is the 50 nA reference current into IBIAS, and the wake bench prints how far the bias gate still is from its final value at the start of the second frame.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 500 kHz frame clock, through a kit buffer |
| RST_N | in | reset, synchronised to CLK by two flops |
| IN, VREF | in | tone about 0.9 V and its 0.9 V reference, each through 10 kOhm |
| IBIAS | in | 50 nA reference current |
| TM, TIN | in | test mode, and the tester's edge input while TM is high |
| WAKE | out | high for a frame when the last frame's count lay inside the window |
| CMP_LO, CMP_HI | out | window comparator results in test mode |

## Results

Every figure below comes from the CI run of `make check` on a clean clone at commit 074ebea (77 minutes on 8 cores, 503.7 run minutes in 188 runs, the longest a wake run at tt with 200 kHz of 26.1 minutes, while up to eight other simulations shared the machine in its first half hour), that is `signoff run signoff/core.toml` and `signoff run signoff/crestwake.toml`, both ending SIGNOFF PASS. The core (cw_core, with both window comparators) is drawn, and every bench that holds it ran on its extracted netlist (capacitance only); the input comparator, monostable, ladder and sequencer are schematics. Every kit cell, in the sequencer, the schematic blocks and the benches' drivers, is simulated as the kit draws it, extracted from its own layout with its junction areas and in-cell wiring (signoff/kit_cells.toml). Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C) and ff (1.98 V, 85 C, low R and C). Mismatch samples are fixed-seed samples at tt. The datasheet (doc/datasheet.rst, made by `make datasheet` from the same run) gives every row with its minimum, typical and maximum.

| Row of the specification | Limit | Result | View | Bench, corners |
|---|---|---|---|---|
| wake_tt, wake_corners: 100 kHz, 50 mV sets WAKE by frame 2 | frame 1 or 2 | frame 2 at tt, ss and ff | core extracted | wake, tt ss ff |
| reject_tt, reject_corners: 40 and 200 kHz leave WAKE low | 0 frames | 0 at tt, ss and ff | core extracted | wake, tt ss ff |
| power at 100 kHz | at most 1.0 uW | 0.948 uW with the synthesised sequencer; over 1.0 uW with the routed sequencer, its clock tree, port buffers and wiring, so not met (signoff/pending) | core extracted | wake, tt |
| count_lower | 15 to 23 | 19, 18, 19 | core extracted | testmode, tt ss ff |
| count_upper | 28 to 42 | 34, 32, 35 | core extracted | testmode, tt ss ff |
| count_lower_mismatch, count_upper_mismatch | as above | 18 to 20, 33 to 36 | core extracted | testmode, 10 samples |
| count_lower_10pct, count_upper_10pct (stretch) | 17.3 to 21.1, 31.1 to 38.1 | 18 to 19, 32 to 35 | core extracted | testmode, tt ss ff |
| slicer_quiet: 3 mV gives no pulse | 0 pulses | 0 in 30 samples | schematic | slicer, tt |
| slicer_every_edge: 50 mV at 201 kHz, a pulse on every edge | 0 errors | 0 in 30 samples | schematic | slicer, tt |
| step_linearity | under 10% | 5.97%, ladder off between pulses (linearity bench) | core extracted | linearity, ss |
| droop | under 10 mV | 1.10 mV | core extracted | droop, ff |
| model_agreement: model's lower count less the transistors' | at most 1 pulse | 0, 0, 1 | model, fitted to the core extracted | model, tt ss ff |
| logic_bench | 0 failures | 0 | RTL and gate netlist | logic (Icarus) |
| logic_reset | 0 unknown outputs | 0 | RTL and gate netlist | logic (Icarus) |
| flow_setup, flow_hold | at least 0 ns | 0.229 and 0.204 ns | routed | flow, slow and fast Liberty |
| flow_route | 0 violations | 0 | routed | flow |
| core_droop (drawn core alone) | -10 to 10 mV | 1.30, 1.02, 1.18 mV | extracted | droop, signoff/core.toml |

The flow times each frame flag's set gate as a zero-cycle data check, the gate's history clock against its data inputs, because STA infers no check there (flow/constraint.sdc). The model's lower and upper counts are 19 and 34 at tt, 18 and 32 at ss and 20 and 35 at ff, against the transistors' 19 and 34, 18 and 32, 19 and 35 in the same bench; these are model figures.

The drawn core passes the kit's KLayout DRC deck and Magic's full rules with no error, and its LVS matches 263 devices and 15 ports. It measures 57.00 by 96.71 um (5512.5 um2). The plot is doc/plots/core_layout.png, made by `make layout-png`.

The project's own rows, at every corner unless named:

| Row | Limit | Result | View | Bench |
|---|---|---|---|---|
| wake_80k_tt: 80 kHz, 50 mV sets WAKE by frame 2 | frame 1 or 2 | frame 2 | core extracted | wake, tt |
| reject_150k_corners: 150 kHz, 50 mV leaves WAKE low | 0 frames | 0 at tt, ss and ff, WIN_HI high at every decision | core extracted | wake |
| reject_weak_200k_tt: 200 kHz, 12 mV at the 18 degree phase | 0 frames | 0, with C1 509 mV down and WIN_LO high at the frame-2 decision | core extracted | wake, tt |
| reject_gated_150k_tt: 150 kHz, 50 mV starting at phase 24 of frame 2 | 0 frames | 0 | core extracted | wake, tt |
| reject_tm_midframe_tt: TM raised at phase 40 of frame 2, TIN toggling, no tone | 0 frames | 0 | core extracted | wake, tt |
| normal_count_lower_agreement: normal-mode less test-mode lower count | -1 to 1 | 0, -1, 0 | core extracted | normal, tt ss ff |
| normal_count_upper_agreement: the same for the upper count | -1 to 1 | 0, -1, 0 | core extracted | normal, tt ss ff |
| model_count_lower: the model's lower count from block simulations alone | 15 to 23 | 19, 18, 20 | model | model at transistors=0 |
| slicer_every_edge_corners, slicer_quiet_corners (stretch) | 0 | 0 at tt, ss and ff | schematic | slicer |
| slicer_hysteresis (stretch) | 4 to 6 mV | 4.5, 5.125, 5.25 mV | schematic | hysteresis |
| window_hold (stretch) | 0 flips | 0 at tt, ss and ff | schematic | window |

All eight planted faults are caught in the same run: a doubled count, a swapped edge and a garbled record in the count extractor (its tests), a minimum-length reset PMOS (droop), the hold latch loaded straight from the set output (slicer_quiet), the monostable with 7 of its 13 R_m units (model_count_lower: 33, 30 and 34), the strobe decoded one phase late (logic_bench), and a mirror unit missing from the layout (LVS, signoff/core.toml).

The normal bench counts the same part in test-mode timing and then in whole normal-mode frames of 64 clocks with 15 to 21 and 29 to 38 edges, one strobe a frame. Interpolated between frames, it gives the normal-mode thresholds in the first paragraph of this page (normal, CI run), so the normal-mode band sits low at every corner. The model's band edges (doc/model.rst) sit low at ss too, but a little high at ff, because the model reads the taps settled rather than at the normal-mode decision (signoff/pending, review_f1_model_band). With the kit cells as drawn the monostable's pulses are 0.1 to 0.3 ns longer than with the kit's plain netlists (model bench), and these crossings sit 0.08 to 0.32 edges lower than in the run before.

The same run prints these figures beside the rows:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| power at 100 kHz, synthesised sequencer (uW) | 0.948 | 0.779 | 1.436 | wake |
| input comparator, monostable, core, ladder, sequencer (nW) | 170, 190, 124, 79, 227 | 132, 158, 103, 73, 178 | 283, 383, 192, 83, 309 | wake, 100 kHz |
| CLK pin (nW) | 68 | 54 | 87 | wake, 100 kHz |
| taps below VDD at the frame-2 decision (mV) | 355, 636 | 394, 709 | 309, 552 | wake, 100 kHz |
| C1 drop at the frame-2 decision, 40, 100, 150 and 200 kHz (mV) | 199, 491, 736, 978 | 237, 584, 878, 1166 | 169, 417, 624, 830 | wake |
| bias gate error at the start of frame 2 (mV) | -0.08 | 0.05 | -0.24 | wake, 100 kHz |
| least time from RESET_N rising to a pulse (ns) | 7.9 | 10.2 | 7.2 | wake, 200 kHz |
| step at pulses 1 and 40 (mV) | | 23.43, 22.03 | | linearity |
| pulse widths after a rising and a falling edge (ns) | 20.09, 20.18 | 26.09, 25.00 | 15.40, 16.41 | model |
| window comparator offsets, lower and upper, at the real taps (mV) | +4.0, +8.0 | +3.0, +7.1 | +4.0, +9.0 | model |

With the kit cells as drawn and nothing else changed, the wake bench read 1.129 uW at tt (input comparator 248, sequencer 296 and CLK pin 101 nW, signoff sim). The input comparator's smaller input pair and CLK-switched tail, and the sequencer's gated SLICE history and asynchronously set flags, brought it to the figures above (doc/failures.rst). The input comparator (170 nW at tt) is still over its 100 nW line in the plan's power budget. The wake bench simulates the synthesised sequencer, so signoff's pass of the power row holds only that netlist, not the routed one (signoff/pending, flow_clock_tree_power).

The crossings of the specification's ranges (ss at 1.98 V, ff at 1.62 V, and each process with the other's passives) are run by `make crossings` outside CI, on the schematic, and tabled in doc/crossings.rst. The step change misses 10% at ss with 1.98 V (12.73%) and at ff with 1.62 V (14.17%), and at ss with low R and C the test-mode counts (16 and 29) fall below the 10% stretch rows, though inside the specification's limits. These are in signoff/pending. The hysteresis is now 4 mV at ss with 1.98 V, inside the project's 4 to 6 mV.

## Model

The error model (crestwake/model.py) counts packets as the core does, with each term fitted by the model bench to block simulations of the same corner: pulse widths by edge polarity and their spread over mismatch, the packet's excess charge and its change with VCAP, droop, the window comparators' offsets and noise, and the input comparator's hysteresis, offset, noise and sampling, with the frame guard exactly as the sequencer has it. Its long records (`make model-records MODEL_AT=transistors=1` at commit 074ebea, doc/model.rst) give the transfer curve, the false-wake and miss maps and the breakdown of the count error by source. At 50 mV the model's band runs from 72.3 to 130.9 kHz at tt, 68.3 to 123.0 kHz at ss and 76.1 to 138.7 kHz at ff; no 249 or 249.5 kHz beat case and no tone that starts or stops inside a frame wakes at tt or ss. The aims of under 1e-6 false wakes and 1e-3 misses a frame at 50 mV are missed near the band edges, and weak tones of 5 to 10 mV just above the band still wake; doc/model.rst lists every case and signoff/pending holds them. Noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

Open rows and parts not yet built are listed in signoff/pending with their reasons. `make wake` runs the wake bench alone at tt with the 100 kHz tone and prints the same wake and power figures.

## Set-up and use

The project needs ngspice, yosys (with read_slang built in), Magic, netgen, KLayout, Icarus Verilog, OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with gdstk, numpy and matplotlib (from requirements.txt), the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine two commands do all of the set-up:

```
make wake      # whole-macro wake bench at typical: WAKE per frame and the power
make check     # pytest tests, then signoff run on every configuration in signoff/
```

Both build the project's venv (.venv, from requirements.txt) when it is missing, and `make check` runs signoff with the venv first on PATH, so that the model bench finds numpy. `.ci/run` makes the same venv itself, prints signoff/pending and runs `make check`, then the minutes of every simulation and their sum.

Other targets:

| Target | What it does |
|---|---|
| `make flow` | the sequencer through the stock OpenROAD flow (sky130hd), timed at the slow and fast Liberty corners one at a time (flow/run.sh) |
| `tests/logic/run.sh` | the sequencer's self-checking testbench and reset test in Icarus, on the RTL and on the synthesised netlist |
| `make model-records` | the model's long records at tt, ss and ff into doc/model.rst and its three plots (about 16 minutes on 2 cores, never run by CI) |
| `make datasheet` | doc/datasheet.rst and its power and C1 plots from the last `make check` (RUNS=folder for another run) |
| `make sizing` | the gm/ID, current density and delay tables that the blocks were sized from (build/sizing) |
| `make kit-cells` | the kit cells inside the schematic blocks, extracted from the kit's own layouts by `signoff extract` (build/extracted); `make wake` and `make check` make them |
| `make wake-ss` | the wake bench at the slow corner with the 200 kHz tone |
| `make layout`, `make layout-png` | the core drawn into build/layout, and doc/plots/core_layout.png from it |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (crossings/crossings.toml, never run by CI) into doc/crossings.rst |

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE, and the top level crestwake.spice |
| rtl/ | the sequencer in SystemVerilog, synthesised by make to kit cells (build/rtl) |
| benches/ | ngspice decks, one for every transistor row and a few of the project's own; benches/model holds the model bench's block decks |
| crestwake/ | the count extractor, the error model and its bench, the sizing sweeps and the netlist writer |
| flow/ | the sequencer's configuration, constraints and scripts for the stock OpenROAD flow |
| layout/ | the core's layout script (gdstk, with the kit's Magic device generators) and the window comparator's |
| signoff/ | the configurations of the macro and of the drawn core, the copies of the locked limits, the kit cells simulated as drawn (kit_cells.toml), and the pending list |
| crossings/ | the configuration of the runs at the crossings of the specification's ranges |
| tests/ | extractor and model tests, their records (tests/cases), the sequencer's Icarus benches (tests/logic) and planted bugs (tests/faults) |
| doc/ | the datasheet, the error model's records, the design review table, the design failures met so far, the crossings table and the plots |
| scripts/ | synthesis script, run minutes, the datasheet, the model's records and the crossings table |
