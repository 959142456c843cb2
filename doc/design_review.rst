=======================================
kaus2d — second review of the plan
=======================================

Cases found by reading the plan and the specification, without simulation, and checked here with
the shortest run that shows each. Only cases that held for the plan are entered. Their tests and
results now stand in the project's review table, ``doc/review.md`` (section "Second review"), which
also holds the findings on the first circuit (3R1-3R4) and on the plan for the drawn core (4R2-4R5).

2R1. READY could rise before the bias settled when AVDD ramps with EN already high
-------------------------------------------------------------------------------------

The sequencer counts CLK edges from EN; it cannot see the bias. If DVDD and CLK are up and EN is
already high while AVDD ramps from 0 to 3.0 V in 10 us, the release comes about 3 us after EN and
READY about 3.5 us, with AVDD near 1 V, while the bias can settle only after AVDD does. Holds would be
marked valid while wrong, and the CMFB preset would be released before it could charge. No bench of
the plan covered it: the start-up bench has no sequencer and the wake bench starts with AVDD up.

Fix: an operating rule, stated with the pins in ``doc/datasheet.md``: EN stays low until AVDD and
DVDD are both in range. The ``powerup`` bench follows it on the whole circuit: AVDD ramps 0 to the
corner's supply in 10 us with EN low, EN rises 5 ns after a CLK rise once AVDD is final, and the
project's row ``powerup_first_ready`` holds the first hold with READY high within 0.1 % of the last.
A circuit that would enforce the rule itself (a supply-good detector holding the sequencer in reset)
is not built.
