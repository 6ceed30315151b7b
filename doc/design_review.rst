Second review of the plan: cases that held
==========================================

Two cases were raised by reading the plan and the specification. Both held for the plan. This
file says each briefly, with what the project does about it; the review table of the first round
(R1-R11) is docs/review.md.

1. Extracted rows miss the wiring between the OTA's stages
----------------------------------------------------------

The three stages are to be drawn as separate cells and placed and wired in one ``ota`` cell, but
the binding rows simulate each stage's own extraction, so the wires that join the stages (o1, o2
and the crossed feedforward path from one side's o1 to the other side's output device) belong to
no netlist that the rows read. With about 0.45 pF allowed on o2 for a 168 MHz pole, 50 fF more
costs about 2 degrees of phase margin: a printed 51 deg could be 49 deg in silicon.

State: not built yet (no layout exists). The rule for the layout step: the binding benches run on
the netlist extracted from the whole ``ota`` cell, or the parasitics of its inter-stage wiring,
extracted from ``ota``, are added to ``spice/ota.spice``. Until then the schematics carry
estimated wire loads on o1, o2 and the feedforward nets. Listed in ``signoff/pending`` as
``layout_ota_interstage``.

2. The first SAR decision could use a comparison made before the comparator was on
-----------------------------------------------------------------------------------

Nothing ties the release of the logic's reset to the clock phase, and the comparator is off in
reset. Released while the clock is high, the next falling edge would take a decision latched
while the comparator was off: a wrong bit 5 sends the other five trials into the wrong half, and
calibration ends near code 31 or 32 with the offset uncorrected, while ``done`` still rises.

State: fixed in ``rtl/stitia_cal.sv``: after reset release the logic holds code 32, raises
``cmp_en`` at the first falling edge and ignores that edge's decision; bit 5 is taken on the second
falling edge. A self-checking Icarus test (``tests/cal_reset_phase_tb.sv``) releases reset once
in each clock phase, with the comparator's output unknown until it has been enabled through a
rising edge, and checks the final code and that no output is unknown after reset.
