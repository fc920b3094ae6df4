* clkbuf -- differential clock receiver for the 1.598 GHz bench clock.
* Ports: clkp clkn ck ckb vdd vss
*   clkp, clkn  differential clock in (rail to rail)     ck  in phase with clkp     ckb  in phase with clkn
* Each half is one inverter (ck = not clkn, ckb = not clkp) and the outputs are cross-coupled by a
* quarter-size inverter pair, so ck and ckb cross together: divider A (on ck) and divider B (on ckb)
* are then 312.9 ps apart with no skew from the receiver. Load per output: 3 to 4 flop clock pins
* (~10 fF each) plus wire; 4 um / 8 um keeps the ck edge near 40 ps at tt.
* Layout: drivers ng = 4 (1 um / 2 um fingers), keepers ng = 1; kit junction areas.
.subckt clkbuf clkp clkn ck ckb vdd vss
* drivers
XM1n ck clkn vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XM1p ck clkn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XM2n ckb clkp vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XM2p ckb clkp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* cross-coupled pair: pulls the two halves together, weak enough not to slow the edges
XM3n ck ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3p ck ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM4n ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4p ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends clkbuf
