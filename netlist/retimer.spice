* retimer -- reset release for the two LO dividers.
* Ports: rst ck ckb rbA rbB vdd vss
*   rst  lo_rst, active high, asynchronous       ck, ckb  complementary clocks
*   rbA  reset of divider A (active low), released on a ck edge through a 2-flop synchroniser
*   rbB  reset of divider B (active low): the synchroniser output captured by a flop on ckb, so it is
*        released half a clock after rbA and divider B always starts 312.9 ps after divider A.
* Release: rst falls -> s1 captures 1 on a ck edge (it may go metastable; s2 gives it a whole clock to
* resolve) -> s2 on the next ck edge -> r2 = rbA -> hop flop on the following ckb edge -> rbB.
* Divider A counts from the ck edge after rbA rises, divider B from the ckb edge after rbB rises.
* The hop must close in half a clock: clk-to-Q of s2 + setup of the hop <= 200 ps at ss 1.08 V -20 C.
* s2 drives divider A's reset (2 flops x (NAND gate pair + reset PMOS), 9 um of gate) and the hop's
* input gate directly; its output inverter is sized for that load.
* The three flops are dffr cells, which take ck and ckb both (no local inverter) and put equal gate
* load on the two clock lines, so ck and ckb stay equally loaded (divider A and divider B are alike).
* Assertion: all three flops reset at once from rst (rbA and rbB go low together, the hop included, so
* the reset state holds also at the operating point). The hop's release is not timed by its reset: it
* is let go one to two clocks before r2 rises and holds 0, the value it would capture.
* 47 MOS (90 with three 28-MOS dff flops and a 4-MOS buffer to rbA).
* Parent block: the dffr cell is supplied by the including deck.
* Junctions: as/ad/ps/pd left at 0, so the kit computes them from w, ng, z1, z2 (its layout formula).
.subckt retimer rst ck ckb rbA rbB vdd vss
* rst -> active-low reset of the three flops: 3 x (NAND gate pair + reset PMOS, 3 um of gate), 1 / 2 um
* (fan-out 3), so that the release reaches the first flop quickly and its capture instant stays close
* to the ck edge
XMin rstb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMip rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* synchroniser
Xs1 vdd ck ckb rstb r1 vdd vss dffr
Xs2 r1 ck ckb rstb rbA vdd vss dffr
* half-clock hop onto ckb (its ck port on ckb, its ckb port on ck)
Xh rbA ckb ck rstb rbB vdd vss dffr
.ends retimer
