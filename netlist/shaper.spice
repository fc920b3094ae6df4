* shaper -- overlap shaper of one LO phase: p = a AND NOT b.
* Ports: a b p vdd vss
*   a  S_k (turns the phase on when it rises)   b  S_(k+1) (turns it off when it rises)   p  to lodrv
* Both edges of p come from rising edges of the squares. Turn-on: a -> NAND -> inverter (2 gates).
* Turn-off: b -> inverter bb -> NAND -> inverter (3 gates). The extra, deliberately slow bb inverter
* is the on-overlap: phase k ends later than phase k+1 begins (set for 10-30 ps at the switch
* threshold after lodrv). a sits on the NAND stack's top device, next to the output (the late input).
* Layout: ng = 1 except the 3 um output PMOS (ng = 2); kit junction areas.
.subckt shaper a b p vdd vss
* bb = not b: its delay sets the overlap (~20 ps at the threshold, tt)
XMbn bb b vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1
XMbp bb b vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1
* pb = NAND(a, bb)
XMn1 pb a xn vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMn2 xn bb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMp1 pb a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMp2 pb bb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* p = not pb: first taper stage towards lodrv
XMon p pb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMop p pb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
.ends shaper
