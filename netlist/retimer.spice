* retimer -- reset release for the two LO dividers.
* Ports: rst ck ckb rbA rbB vdd vss
*   rst  lo_rst, active high, asynchronous       ck, ckb  complementary clocks
*   rbA  reset of divider A (active low), released on a ck edge through a 2-flop synchroniser
*   rbB  reset of divider B (active low): the synchroniser output captured by a flop on ckb, so it is
*        released half a clock after rbA and divider B always starts 312.9 ps after divider A.
* Release: rst falls -> s1 captures 1 on a ck edge (it may go metastable; s2 gives it a whole clock to
* resolve) -> s2 on the next ck edge -> r2 -> hop flop on the following ckb edge -> rbB.
* Divider A counts from the ck edge after r2 rises, divider B from the ckb edge after rbB rises.
* The hop must close in half a clock: clk-to-Q of s2 + setup of the hop <= 200 ps at ss 1.08 V -20 C,
* so s2 drives only the hop flop and a small buffer; the buffer (2 inverters) drives divider A's four
* reset gates, which have nearly a whole clock before A's first edge.
* Assertion: all three flops reset at once from rst (rbA and rbB go low together, the hop included, so
* the reset state holds also at the operating point). The hop's release is not timed by its reset: it
* is let go one to two clocks before r2 rises and holds 0, the value it would capture.
* Parent block: the dff cell is supplied by the including deck.
.subckt retimer rst ck ckb rbA rbB vdd vss
* rst -> active-low reset of the three flops: 6 reset gates (~30 fF), 2 / 4 um so that the release
* reaches the first flop in ~25 ps and the capture instant stays close to the ck edge
XMin rstb rst vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMip rstb rst vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* synchroniser
Xs1 vdd ck rstb r1 r1b vdd vss dff
Xs2 r1 ck rstb r2 r2b vdd vss dff
* half-clock hop onto ckb
Xh r2 ckb rstb rbB rbBb vdd vss dff
* buffer to divider A's reset (4 NAND gates, ~20 fF)
XMb1n r2n r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMb1p r2n r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb2n rbA r2n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMb2p rbA r2n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
.ends retimer
