Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, each then run on the schematic in the shortest
simulation that shows it. Only the cases that held are entered here.

1. The noise estimate gave the buffer-input path too small a gain
-----------------------------------------------------------------

The plan's noise estimate carried the current-buffer input noise to the output through the switch ring
with a gain of 2 G_ring R_L (about 2.7), while the offset budget gave the same path a gain of 6 to 15. An
error at a buffer input at 1 MHz sees the same gain as one at DC, and frozen switches show neither the
ring nor the on-overlap paths, so the estimate could pass a design that misses the requirement.

Shown by the noise bench (``benches/noise.py``), which now measures the path with the LO running: a
transient of the whole IP steps buffer 0's reference up and buffer 4's down (a small current into each
buffer's local reference filter) and reads the DC step of the four output pairs over that of b0 - b4.
At tt (schematic, ``signoff sim signoff/lufhr8.toml noise --corner tt``) the gains from one buffer input
are 5.3 (I), 2.0 (45), 0.28 (Q) and 0.25 (135); with the buffer's input noise of 12.5 nV/rtHz the ring
adds 5.4 dB, and the estimate reads 15.8 dB against the 12 dB limit. The case held. The measured gains
replace 2 G_ring R_L in nf_db, the ring's share is the project's row ``nf_ring`` (at most 1 dB), and both
rows stand in signoff/pending until the buffer noise and sum(C_t) come down.
