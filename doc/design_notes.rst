..
   ---------------------------------------------------------------------------
   design_notes.rst  -  design failures met and their fixes
   ---------------------------------------------------------------------------

==========================
novatestsram design notes
==========================

Each note gives a failure met while the macro was designed, its cause and the
fix that was made.

1 Bit cell
==========

1.1 Write sweep rejected at the first point
-------------------------------------------

With the first sizes (PD 0.30 um, PG 0.20 um, PU 0.15/0.13 um) the low storage
node sat at 115 to 173 mV with WWL and both write bitlines at VDD, above the
10 % start window of the write-trip measurement at 1.08 V, so every write sweep
was rejected. The nominal write margin at tt was also only 319 mV against a
350 mV target. The pull-downs were widened to 0.80 um and the pull-ups
lengthened to 0.40 um. The low node now starts at 48 to 79 mV (nominal) and
the tt write margin is 388 mV.

2 Full core
===========

2.1 Output latch flipped after a read of 0
-------------------------------------------

In the first access run at tt every output latch that had read a 0 flipped to
1 about 1.5 ns after CLK fell, as the precharge lifted the read bitline. RCLK
had fallen 1 ns earlier and the latch was closed. The internal feedback node
swung to -0.3 V in one 0.35 ns step, which is trapezoidal-rule ringing and not
circuit behaviour. The same deck with ``method=gear`` holds the latch, so every
full-core deck now uses Gear integration, at about 35 % more time points.
