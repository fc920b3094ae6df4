* lodrv -- LO line driver: two tapered inverters, p -> lo (non-inverting).
* Ports: p lo vdd vss
*   p   from the shaper          lo  one LO line: gates of 4 x W 6 um + 4 x W 2.48 um NMOS switches
*       (L 0.13 um, ~50 fF with overlap) plus ~10 fF of wire
* Sized for a switch-gate edge <= 40 ps (10-90 %) at ss 1.08 V -20 C into ~60 fF; taper ~3.3 per
* stage from the shaper's 1.5 / 3 um output inverter. Rise and fall both matter: the rising edge
* closes the next switch, the falling edge opens the last, and the overlap is read at ~0.8 V.
* Delay tables (make tables, build/tables/delay_inv.csv): a 1 / 2 um inverter's output edge is 36 ps at FO1
* and 60 ps at FO2 at tt, 49 and 86 ps at ss 1.08 V -20 C. The 10 / 20 um stage is ten such inverters into
* ~60 fF, about FO1.3 each: ~43 ps at tt and ~58 ps at ss_cold by the table (phasegen bench: 39.5 and 51 ps).
* The table's FO1 edge at ss_cold (49 ps) is already above 40 ps: the 40 ps aim there needs a final stage
* loaded below FO1 per unit, at more LO power (open, doc/design-notes.md).
* Layout: 1.25 to 1.5 um fingers: stage 1 ng = 2 / 4, stage 2 ng = 8 / 16 (NMOS / PMOS); kit junction areas.
.subckt lodrv p lo vdd vss
XM1n lob p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1p lob p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XM2n lo lob vss vss sg13_lv_nmos w=10u l=0.13u ng=8
XM2p lo lob vdd vdd sg13_lv_pmos w=20u l=0.13u ng=16
.ends lodrv
