Design review
=============

The plan was read before any circuit was drawn, and every fault that a reader
could show with a worked case was fixed in the plan. This table keeps each
finding, the run or test that shows it on the circuit, and where it stands.
Runs are ``signoff sim`` runs of signoff/crestwake.toml at the corner named,
on the schematic, unless said otherwise. A second reading of the plan, made
later, added S1 to S3.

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
     - STATUS_R1
   * - R2
     - Hysteresis plus offset above 15.5 mV loses half-cycles of a 200 kHz
       tone sampled at 18 and 162 degrees, and WAKE rises
     - high
     - Hysteresis 4 to 6 mV, offset sigma under 2 mV
     - slicer, 50 mV at 201 kHz over mismatch samples; hysteresis; wake at
       200 kHz, phase 18 degrees
     - STATUS_R2
   * - R3
     - Hold latch loaded by the XOR captures the precharge, so a 3 mV tone
       makes pulses
     - high
     - SR latch between the StrongARM and the hold latch
     - slicer at tt, ss and ff
     - STATUS_R3
   * - R4
     - Sequencer and monostable at two to three times their power lines
     - high
     - Ripple counter, long-channel second inverter, power counted from VDD,
       IBIAS and the CLK pin
     - wake at tt prints each block's power beside power_uw
     - STATUS_R4
   * - R5
     - Minimum-length reset PMOS leaks into a low VCAP at ff 85 C
     - high
     - Long reset PMOS, droop taken from VDD and from a low VCAP
     - droop at ff
     - STATUS_R5
   * - R6
     - Bias gate still charging when the first frame starts
     - high
     - WAKE blanked in the first frame, bias gate within 0.3 mV at 100 us
     - wake prints bias_error_mv at the start of frame 2
     - STATUS_R6
   * - R7
     - RST_N released on a CLK edge races the flops, and the extractor
       counted TIN where pulses were lost
     - medium
     - Two-flop synchroniser, release between edges, extractor rejects a TIN
       edge inside the reset
     - tests/test_counts.py; testmode prints pulses beside TIN edges
     - STATUS_R7
   * - R8
     - Reset in phase 0 dropped one sample of 64 and moved the band edges
     - high
     - Strobe in phase 63, reset released by both comparators' READY
     - wake prints reset_to_pulse_ns
     - STATUS_R8
   * - R9
     - Error budget summed past 10% and left out systematic terms
     - medium
     - Systematic terms centred by R_m and C_m, spread terms budgeted apart
     - testmode counts at three corners and over 10 samples
     - STATUS_R9
   * - R10
     - CPU budget counted the longest run, not the whole CI set
     - medium
     - Only the wake bench simulates the whole macro
     - CI log, minutes of each run
     - STATUS_R10
   * - R11
     - Linearity bench fed ideal 20 ns pulses and hid the headroom loss at ss
     - medium
     - Core driven through the real monostable
     - linearity at ss
     - STATUS_R11
   * - R12
     - Window comparator common mode above TAP_HI at ss
     - high
     - Common mode 0.8 to 1.98 V
     - window at ss; testmode at ss
     - STATUS_R12
   * - R13
     - A 1 mV bias kick moves the current 3% in weak inversion
     - medium
     - Bias kick under 0.3 mV per pulse
     - linearity step_first_mv; testmode against wake counts
     - STATUS_R13
   * - S1
     - C1 is not recharged before the first test-mode frame, so a part that
       has just run a normal frame reads half its lower count
     - high
     - RESET_N held low through the synchronised reset (RESET_HOLD), so C1
       starts at VDD in phase 0
     - testmode starts from a normal frame that leaves C1 about 200 mV down
       (vcap_before_mv, vcap_start_mv)
     - STATUS_S1
   * - S2
     - A 50 mV tone just below 250 kHz beats with the clock, SLICE stops for
       about 39 clocks every 0.5 ms, and a frame holds an in-band count
     - high
     - A frame in which SLICE changed on three consecutive clocks never
       raises WAKE (beat guard in the sequencer)
     - 249 and 249.5 kHz cases of the logic and model benches
     - STATUS_S2
   * - S3
     - LADEN falling with the strobe lets TAP_HI rise while the comparators
       decide
     - high
     - LADEN high through phase 63 and the first half of phase 0
     - wake prints tap_lo_mv and tap_hi_mv at the frame-2 decision
     - STATUS_S3
