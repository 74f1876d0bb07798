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

2.2 Full-core transient stalled at -40 C
-----------------------------------------

The access bench took about 80 s of CPU a cycle at ss_cold against 15 s at
tt, and a 15 ns slice showed 0.6 s for each Newton iteration. The default
sparse solver is the cause: at -40 C the conductances of the off devices are
so small that its pivoting loses the sparsity of the matrix. With KLU the same
slice took 26 s instead of 275 s, with the same iterations and time points.
KLU was adopted for the full-core transients after the access bench at tt gave
the same figures to four digits and the same 664 time points with both
solvers.

3 Periphery
===========

3.1 Late precharge, pull-up and latch clocks
---------------------------------------------

The first delay PMOS of the PRE_N, PU_N and LCLK gates in ``clock_gen`` were
0.6 um long and held those clocks high about 1.3 ns past their triggers at tt,
which would have taken about 3 ns of the low phase at ss_cold. They were
shortened to 0.20 um. In the whole signoff run on the schematic the ordering
rows stay met at all five corners, with their least slack at ff_hot:
precharge_order 97.7 ps (at least 0 ps), pullup_order 660.9 ps, and
write_hold_data 1177 ps (both at least 100 ps).

3.2 Write driver fighting the pull-ups
---------------------------------------

PU_N first rose 204 ps after WCLK at tt, so the write driver pulled a bitline
against its pull-up for that long. The NOR that makes PU_N got 0.6 um NMOS and
its output inverter a 4 um PMOS, which cut the delay to 145 ps at tt.
