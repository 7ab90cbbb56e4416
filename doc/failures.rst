Design failures
===============

Each failure met while building crestwake, with its cause and the fix. The
runs named are ``signoff sim`` runs of signoff/crestwake.toml unless said
otherwise.

Monostable pulse 15% long with 15 resistor units
------------------------------------------------

The first monostable used the plan's 15 units of R_m and gave 23 ns at tt
instead of 20 ns. The distributed capacitance of the res_high_po units and
the gate load of the ramp sense add to C_m. R_m was cut to 13 units, which
gives 19.95 ns rising and 20.04 ns falling at tt (hand run of the block with
an 80-gate load on its output).

Monostable rising and falling widths 30% apart
----------------------------------------------

With a standard PMOS in the ramp-sense inverter its trip point sat near
0.4 VDD, so the pulse started by a rising input ended much later than one
started by a falling input. The sense inverter now uses an lvt PMOS against a
long NMOS, which puts the trip between 0.49 and 0.52 VDD at the three
corners (DC sweep of the inverter).

Test-mode record framed on the wrong reset
------------------------------------------

The test-mode bench first discharges C1 with a normal frame and then pulls
the reset again, as a tester would. The count extractor takes its frame from
the first rise of RESET_N in the record, which in the first version of the
bench was the end of the power-up reset, so the extractor would have searched
the discharge frame for a comparator trip. This was found by reading the
bench against the extractor, before the bench was run. The bench now saves its
record from 30 us, after the discharge frame and before the second reset.
