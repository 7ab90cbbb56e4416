Design review
=============

The plan was read before any circuit was drawn, and every fault that a reader
could show with a worked case was fixed in the plan. This table keeps each
finding, the run or test that shows it on the circuit, and where it stands.
Runs are ``signoff sim`` runs of signoff/crestwake.toml at the corner named,
on the schematic, unless said otherwise. A second reading of the plan, made
later, added S1 to S3. The time-shared mirror and the window comparators' biased tails
changed the plan after it was reviewed, and A1 and A2 keep what was found on
them. A review of the first whole circuit added D1 to D7, a review of the
circuit with its core drawn added E1 to E8, and the runs at the crossings of
the specification's ranges added C1 to C4. Simulating the kit cells as drawn
added K1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Status
   * - R1
     - Mirror internal nodes collapse between pulses and take 3 to 10 fC from
       C1 on each pulse, partly with VCAP
     - high
     - Switch below one shared wide-swing cascode per array, Q_x under 3 fC
     - linearity (step_first_mv, step_last_mv, qx_fc); testmode at three corners
     - Met at ss with the core extracted: step 23.43 mV at the first pulse
       and 22.03 mV at the fortieth, change 5.97%; Q_x 2.95 and 1.89 fC
       (linearity, ss, CI run at commit 074ebea). Since D5 every packet refills the drain and
       the packet switch stays closed about 1 ns longer than PULSE, so Q_x is
       close to its 3 fC line
   * - R2
     - Hysteresis plus offset above 15.5 mV loses half-cycles of a 200 kHz
       tone sampled at 18 and 162 degrees, and WAKE rises
     - high
     - Hysteresis 4 to 6 mV, offset sigma under 2 mV
     - slicer, 50 mV at 201 kHz over mismatch samples; hysteresis; wake at
       200 kHz, phase 18 degrees
     - Met at tt: no edge error at 50 mV and 201 kHz and no pulse at 3 mV in
       30 samples (slicer, CI run at commit 074ebea); hysteresis 4.5, 5.125
       and 5.25 mV at tt, ss and ff (slicer_hysteresis row, same run);
       offset sigma 1.8 mV over 10 samples (hysteresis, signoff sim)
   * - R3
     - Hold latch loaded by the XOR captures the precharge, so a 3 mV tone
       makes pulses
     - high
     - SR latch between the StrongARM and the hold latch
     - slicer at tt, ss and ff
     - Met: the nominal slicer gives no pulse at 3 mV and no lost edge at 50
       mV at tt, ss and ff (slicer_quiet_corners and
       slicer_every_edge_corners rows, signoff run). The
       hold_latch_loaded_straight fault, the hold latch fed from the set
       output, fails slicer_quiet (10 pulses at 3 mV in one of 30 samples)
   * - R4
     - Sequencer and monostable at two to three times their power lines
     - high
     - Ripple counter, long-channel second inverter, power counted from VDD,
       IBIAS and the CLK pin
     - wake at tt prints each block's power beside power_uw
     - Open: 0.948 uW at tt with the synthesised sequencer and every kit
       cell as drawn, of which input comparator 170, monostable 190, core
       124, ladder 79, sequencer 227, reference 90 and CLK pin 68 nW (wake,
       tt, 100 kHz, CI run at commit 074ebea); with the routed sequencer, its
       clock tree, port buffers and wiring, the macro draws over 1.0 uW at
       tt, so the power row is not met (signoff/pending,
       flow_clock_tree_power). The input comparator is over its 100 nW line
   * - R5
     - Minimum-length reset PMOS leaks into a low VCAP at ff 85 C
     - high
     - Long reset PMOS, droop taken from VDD and from a low VCAP
     - droop at ff
     - Met: droop 0.93 mV from a VCAP of 1.41 V and -0.62 mV from VDD, core
       idle 1.78 nA (droop, ff, signoff run). The reset_pmos_minimum_length
       fault, a standard minimum-length PMOS, fails the droop row
   * - R6
     - Bias gate still charging when the first frame starts
     - high
     - WAKE blanked in the first frame, bias gate within 0.3 mV at 100 us
     - wake prints bias_error_mv at the start of frame 2
     - Met with the comparators' tails on their own held bias (A2): the bias
       gate is -0.10, 0.03 and -0.24 mV from its settled value at the start
       of frame 2 at tt, ss and ff (wake, 100 kHz, CI run); with the other
       tones it reads -0.43 to 0.33 mV. WAKE is blanked in frame 1 and wakes
       in frame 2 at every corner
   * - R7
     - RST_N released on a CLK edge races the flops, and the extractor
       counted TIN where pulses were lost
     - medium
     - Two-flop synchroniser, release between edges, extractor rejects a TIN
       edge inside the reset
     - tests/test_counts.py; testmode prints pulses beside TIN edges
     - Met: the extractor rejects a TIN edge inside the reset
       (tests/test_counts.py); 64 pulses for 64 TIN edges at tt, ss and ff
       (testmode, signoff run)
   * - R8
     - Reset in phase 0 dropped one sample of 64 and moved the band edges
     - high
     - Strobe in phase 63, reset released by both comparators' READY
     - wake prints reset_to_pulse_ns
     - Met: the least time from RESET_N rising to a pulse is 7.9, 10.2 and
       7.2 ns at tt, ss and ff with the 200 kHz tone (wake, CI run at commit
       074ebea)
   * - R9
     - Error budget summed past 10% and left out systematic terms
     - medium
     - Systematic terms centred by R_m and C_m, spread terms budgeted apart
     - testmode counts at three corners and over 10 samples
     - Counts 19 and 34, 18 and 32, 19 and 35 at tt, ss and ff, and 18 to 20
       and 33 to 36 over 10 samples (testmode, core extracted, CI run at
       commit 074ebea); the model's breakdown by source is in doc/model.rst
   * - R10
     - CPU budget counted the longest run, not the whole CI set
     - medium
     - Only the wake bench simulates the whole macro
     - CI log, minutes of each run
     - The whole CI took 77 minutes on 8 cores, 503.7 run minutes in 188
       runs, the longest a wake run at tt with 200 kHz of 26.1 minutes, with
       each run's minutes in its log (CI run at commit 074ebea). See D7 and E5
   * - R11
     - Linearity bench fed ideal 20 ns pulses and hid the headroom loss at ss
     - medium
     - Core driven through the real monostable
     - linearity at ss
     - Met at ss: 6.89% through the real monostable (linearity, ss, signoff
       run)
   * - R12
     - Window comparator common mode above TAP_HI at ss
     - high
     - Common mode 0.8 to 1.98 V
     - window at ss; testmode at ss
     - Offsets +0.91 and +1.50 mV at 0.8 V and VDD - 0.4 V, 51 ns to decide
       at 1 mV overdrive, no output flip with C1 pulled to VDD (window, ss,
       signoff run); no flip at tt and ff either (window_hold row)
   * - R13
     - A 1 mV bias kick moves the current 3% in weak inversion
     - medium
     - Bias kick under 0.3 mV per pulse
     - linearity step_first_mv; testmode against wake counts
     - Open: the kick from the window comparators' tails is gone (A2), but
       each packet still lifts the bias gate as the collapsed array drain
       rises, 1.9 mV on average over a normal-mode pulse at tt (small deck by
       hand), and the linearity bench reads the first pulse's kick in the
       README's results (linearity, CI run), against the 0.3 mV target. Since
       D5 both modes take the same kick, so the test-mode counts carry it too
   * - S1
     - C1 is not recharged before the first test-mode frame, so a part that
       has just run a normal frame reads half its lower count
     - high
     - RESET_N held low through the synchronised reset (RESET_HOLD), so C1
       starts at VDD in phase 0
     - testmode starts from a normal frame that leaves C1 about 200 mV down
       (vcap_before_mv, vcap_start_mv)
     - Fixed: a normal frame leaves C1 189 mV down, and the first test-mode
       frame starts 0.49 mV above VDD (testmode, tt, signoff run)
   * - S2
     - A 50 mV tone just below 250 kHz beats with the clock, SLICE stops for
       about 39 clocks every 0.5 ms, and a frame holds an in-band count
     - high
     - A frame in which SLICE changed on three consecutive clocks never
       raises WAKE (beat guard in the sequencer)
     - 249 and 249.5 kHz cases of the logic and model benches
     - Met: the beat rule is now part of the frame guard. The logic bench
       holds 249 and 249.5 kHz, 50 mV over at least 20 frames with no WAKE
       (logic_bench row), and the model's false-wake map gives no wake at
       either frequency at any corner (make model-records, doc/model.rst)
   * - S3
     - LADEN falling with the strobe lets TAP_HI rise while the comparators
       decide
     - high
     - LADEN high through phase 63 and the first half of phase 0
     - wake prints tap_lo_mv and tap_hi_mv at the frame-2 decision
     - LADEN is high through phase 63 and the first half of phase 0. At the
       frame-2 decision the taps sit 354.9 and 636.1 mV below VDD (wake, tt,
       100 kHz, CI run); with the ladder on through the test-mode count,
       TAP_LO sits 353.6 to 360.8 mV below VDD before each strobe (normal,
       tt, CI run)
   * - A1
     - The plan's two 40-unit arrays must match to the 2% budget, and C1
       recharges the drains of a large array on every pulse (40 fC extra,
       step change 65% at ss in the first core)
     - high
     - One 40-unit array feeds C1 while PULSE is high and the ladder while
       LADEN is high; the packet has priority. A pulse in phase 63 steals the
       ladder current for 20 ns, but pulses only follow rising CLK edges
       (SLICE and TIN change there) and the comparators decide in the second
       half of the clock, after the taps have settled again
     - linearity at ss; testmode taps between pulses; wake tap_lo_mv and
       tap_hi_mv
     - Step change 6.89% at ss (linearity, signoff run); taps back within
       1 mV of their settled values 0.8 us after a pulse (testmode, tt, run
       by hand)
   * - A2
     - The window comparators' tails, taken from the bias gate, kick it as
       LADEN switches them, and the ladder runs short at the decision
     - medium
     - Tails switched at their drains, so the mirror device's channel stays
       at ground while off
     - wake tap_lo_mv and tap_hi_mv against testmode
     - Source switch: taps 7% short at the decision (wake, tt, hand run);
       drain switch: 4.4% deep at ff, the bias gate kicked 7 mV as LADEN
       rose and as much the other way as it fell (normal bench, extracted,
       hand run). Fixed: the tails mirror from their own gate on a 0.49 pF
       MIM, joined to IBIAS only while LADEN and its delayed copy are low or
       the part is in reset; the bias gate now moves 0.16 mV by the strobe
       at ff (small deck of the two comparators and the switch, hand run).
       See the taps of the README's results (wake, signoff run)
   * - D1
     - In the whole macro at tt an 80 kHz tone never set WAKE: at the top of
       its common-mode range the lower window comparator's latch bottomed out
       near 0.8 V, a pair's source voltage, and its outputs dwelt at the
       buffers' threshold
     - high
     - Once a latch node has fallen an hvt PMOS threshold, the latch is
       detached from the input pair and a second NMOS pair pulls it to ground,
       so the pair's tail never moves and nothing is kicked into the taps or
       C1. The wake deck runs at trtol 2: at the default the upper comparator
       latched the wrong way within one 3 ns step
     - wake_80k_tt row; normal bench (count rows at every corner); window;
       wake at 80 kHz with trtol halved
     - See the results table of the README (signoff run). By hand, on the
       schematic at tt with 80 kHz: frame 2 and WIN_HI low with the deck's
       trtol 2 and with trtol 1, which cuts the step through the strobe
       further (signoff sim of the wake deck and of a copy at trtol 1). The
       window bench reads
       offsets of +2.15 and +0.95 mV at tt, +1.91 and +1.50 mV at ss and +0.61
       and -0.91 mV at ff (window, signoff sim, schematic)
   * - D2
     - A 200 kHz, 12 mV tone loses half-cycles and gives an in-band count
     - high
     - Frame guard in the sequencer: a frame that holds an interval of one
       clock between SLICE changes beside one of three clocks or more never
       raises WAKE
     - reject_weak_200k_tt row; logic bench; model's false-wake map
     - Fixed at 200 kHz, 12 mV: C1 falls 509 mV and WIN_LO is high at the
       frame-2 decision, WAKE stays low (wake, tt, core extracted, CI run
       at commit 074ebea). The logic bench sweeps 30 to 250 kHz at 7, 12 and 50 mV. Weak
       tones of 5 to 10 mV at 135.5 to 144.5 kHz still wake in the model,
       because they lose half-cycles into intervals of 2 and 3 clocks, as an
       in-band tone gives (signoff/pending, model_false_wake_rate)
   * - D3
     - A 150 kHz tone that starts inside a frame gives an in-band count
     - high
     - The same frame guard: a tone above the band always gives intervals of
       one clock, and a start or stop inside the frame gives one of three or
       more, the open interval at the frame's end included
     - reject_gated_150k_tt row; logic bench; model's gated tones
     - Fixed: the 150 kHz tone starting at phase 24 of frame 2 drops C1
       451 mV and WAKE stays low (wake, tt, core extracted, CI run at commit 074ebea). The
       model finds no wake from tones that start or stop at any phase at tt
       and ss; at ff a 140 kHz tone that stops at phase 63 wakes, which is the
       band edge of E1, not the guard (make model-records)
   * - D4
     - The 200 kHz reject case is decided by the beat guard, so no normal-mode
       run tested the upper comparator
     - medium
     - A 150 kHz, 50 mV reject case at every corner; the wake bench prints
       WIN_LO and WIN_HI at the frame-2 decision
     - reject_150k_corners row; win_hi_frame2 in every wake run
     - See the results table of the README (signoff run)
   * - D5
     - Test mode holds the array drain up through the ladder path and normal
       mode lets it collapse, so the two modes take different packets
     - medium
     - The packet switch closes 3 to 6 ns after PULSE (five resistor units
       on 0.1 pF and a kit buffer) while the ladder switch opens at PULSE, so
       the drain has fallen to ground before every packet in both modes. The
       normal bench counts the same part in test-mode timing and in whole
       normal-mode frames
     - normal_count_lower_agreement and normal_count_upper_agreement rows;
       the bench's cross_* figures
     - Fixed: see the README's results (normal, CI run). Before the delay a
       normal-mode packet took about 5% more charge than a test-mode one,
       and the upper row missed at tt and ss (doc/failures.rst)
   * - D6
     - Pulse 1 of the linearity bench follows a rising edge and pulse 40 a
       falling one, so the step change mixes in the monostable's asymmetry
     - medium
     - The row stays as written; the bench also prints the four pulse widths
       and the same-polarity changes (1 against 39, 2 against 40)
     - linearity at ss
     - With the core extracted at ss: 5.80% first to fortieth, 1.73% odd and
       4.49% even; pulses 25.8 ns after a rising edge and 24.7 ns after a
       falling one (linearity, CI run). On the schematic 6.87, 2.83 and 4.88%
       (signoff sim)
   * - D7
     - CI's time rests on the whole-macro wake runs
     - medium
     - The wake deck takes steps of up to 200 ns between clock edges, which
       saves about a tenth of each run, but it now needs trtol 2, which costs
       more, and four wake runs were added
     - CI log, minutes of each run
     - Open: the wake, test-mode, linearity and normal decks use ngspice's KLU
       solver (1.5 times faster on the wake deck) and device bypass (a fifth
       less load time). Looser tolerances were tried on the wake deck and
       dropped: at reltol 2e-4 or 4e-4, or at the default trtol, the ripple
       counter skipped phases, and gear integration took half as long again
       (hand runs at tt, 100 kHz). The normal bench now plays 17 frames, 16
       minutes a run. With the model, logic and flow benches and three more
       whole-macro cases, and the kit cells simulated as drawn, the CI run
       took 77 minutes on 8 cores, 503.7 run minutes in 188 runs (CI run at
       commit 074ebea; 490.7 in the run before it, 402.1 in 137 runs before
       those benches). The CI run at commit 9fac0d6, with the same runs on a
       slower host, took 128 minutes and 860.4 run minutes, so the row stays
       open (signoff/pending, review_d7_wake_minutes)
   * - E1
     - The normal-mode band sits low, most at ss
     - high
     - Not mended yet (next circuit work): end the packet with PULSE, remove
       the fixed excess at its cause, then centre R1, R2 or R_m at tt
     - normal bench crossings; model's transfer curve
     - Open (signoff/pending, review_e1_band_low). The model puts the 50 mV
       band edges at 72.3 to 130.9 kHz at tt, 68.3 to 123.0 at ss and 76.1
       to 138.7 at ff (make model-records at commit 074ebea)
   * - E2
     - The packet delay used up the power margin that the frame guards need
     - high
     - The guards were budgeted first: the synchroniser's clock stops once
       it has released, the guard's three SLICE samples are clocked only when
       their input differs, and its flags are set through their asynchronous
       sets, so with a 100 kHz tone only the counter's low bit sees every clock
     - power row and p_seq_nw at tt with the guards synthesised in
     - Open: 0.948 uW at tt with the guards synthesised in and every kit
       cell as drawn, the sequencer at 227 nW (wake, tt, 100 kHz, CI run at
       commit 074ebea), but not met with the routed sequencer (R4). The
       packet delay itself is unchanged
   * - E3
     - The frame in which TM rises is still judged
     - high
     - A kit flop with asynchronous set, set by TM and cleared at a wrap
       that finds TM low, blanks every frame that TM touches
     - reject_tm_midframe_tt row; logic bench (TM set and cleared mid-frame)
     - Fixed: with TM raised at phase 40 of frame 2 and TIN toggling, C1
       ends frame 2 at 449 mV below VDD, inside the window, and WAKE stays
       low (wake, tt, core extracted, CI run at commit 0026c19)
   * - E4
     - LADEN glitches while the ripple counter carries
     - medium
     - LADEN is the phase-63 decode ORed with a latch that is transparent
       while CLK is low, so no carry reaches it; the phase-0 decode no longer
       reaches an output
     - logic bench on the gate netlist with a unit delay on every gate: no
       pulse shorter than a quarter clock on LADEN, STROBE, RESET_REQ,
       RESET_HOLD or the trigger
     - Fixed (logic_bench row)
   * - E5
     - CI's cost has no margin for the work still to come
     - high
     - The normal bench plays 17 frames around the corners' counts instead
       of 22; the model bench runs its transistor count once a corner and
       skips it for the fault rerun
     - CI log, minutes of each run
     - Open: 77 minutes and 503.7 run minutes (CI run at commit 074ebea);
       see D7 (signoff/pending, review_d7_wake_minutes)
   * - E6
     - A tone that makes no pulse gives the wake bench no figure
     - medium
     - The reset-to-pulse measures may fail and then read 0; WAKE and power
       print whatever the pulse count
     - wake with amp 0 (reject_tm_midframe_tt has no tone until TM rises)
     - Fixed in the deck. The smallest waking amplitude is not yet recorded
       on transistors (signoff/pending, review_e6_smallest_waking_tone)
   * - E7
     - The monostable's rising and falling pulses differ at the supply
       crossings
     - medium
     - Not mended yet (next circuit work)
     - make crossings
     - Open (signoff/pending, review_e7_monostable_polarity)
   * - E8
     - Smaller cases: the window bench's upper common mode, floating TM and
       TIN, stale review statuses, the reset release against removal at ff
     - low
     - flow_hold now times the release of every asynchronous reset, and the
       statuses here name their runs; the window-bench point and the
       pull-downs are not built
     - flow; review table
     - The reset release is met in the flow: on the CLK edge it reaches only
       the phase counter's low bit, with 0.36 ns of removal slack at the fast
       corner (make flow). Removal is waived on the ripple and frame
       registers, whose clocks the same reset holds still; recovery is kept.
       The rest is open (signoff/pending, review_e8_test_pins_floating)
   * - C1
     - At ss, 1.98 V, -20 C and at ff, 1.62 V, 85 C the step changes by 12.73
       and 14.17% from pulse 1 to pulse 40
     - medium
     - Not mended yet: the monostable's sense trip sits at 0.473 and 0.528 VDD
       there, so rising and falling pulses differ by 13 and 16%; the
       same-polarity changes are 1.2 to 4.4%
     - make crossings (doc/crossings.rst)
     - Open (signoff/pending, crossing_linearity_ss_hv and
       crossing_linearity_ff_lv)
   * - C2
     - At ss, 1.98 V, -20 C the input comparator's hysteresis was 3.5 mV
     - low
     - The hysteresis devices were re-balanced with the smaller input pair
       of K1, the source-switched pair lifting ss
     - make crossings
     - Met: 4, 5.875, 5.125 and 5.25 mV at the four crossings (make
       crossings, doc/crossings.rst)
   * - C3
     - At ss, 1.62 V, -20 C with low R and C the test-mode counts are 16 and
       29, below the 10% stretch rows (17.3 and 31.1)
     - low
     - Not mended yet: the drain refill that both modes now take (D5) and the
       packet switch's window, about 1.4 ns longer than PULSE at ss, do not
       scale with R_m C_m, and this crossing has the shortest pulse. The
       specification's 15 to 23 and 28 to 42 hold
     - make crossings
     - Open (signoff/pending, crossing_testmode_ss_rc_low)
   * - C4
     - Every other block and bench at the four crossings
     - medium
     - None needed
     - make crossings
     - Met: slicer, window, droop and the test-mode counts at the other three
       crossings (doc/crossings.rst)
   * - K1
     - Kit cells simulated without junctions or wiring; as drawn, the macro
       drew 1.129 uW at tt
     - high
     - Smaller input pair, CLK-switched tail; gated SLICE history, flags set
       asynchronously
     - power row
     - Open: 0.948 uW with the synthesised sequencer (CI run at commit
       074ebea), but not met with the routed sequencer (R4)
