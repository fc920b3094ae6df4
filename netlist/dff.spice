* dff -- master-slave D flip-flop of the LO dividers, rising-edge, active-low asynchronous reset
* (q = 0, qb = 1 while rb = 0), with twin outputs: q and qb switch at the same instant.
* Ports: d ck rb q qb vdd vss
*   d   data in            ck  clock (captures on rising edge)     rb  reset, active low
*   q   data out           qb  complement of q, switched at the same instant as q
* Structure: transmission-gate master (open while ck = 0) giving mb = NAND(m, rb) and mc = not mb,
* held while ck = 1 by a clocked keeper from mc (static). Both are settled before the edge, so two
* equal slave gates write s (from mb) and sb (from mc) together and q = not s, qb = not sb are twin
* inverters (the Johnson dividers take the 0 and 180 degree squares from q and qb; the LO rises
* alternate between q and qb edges and were spaced within 2.4 ps at tt, phasegen bench, schematic).
* The slave is half dynamic: while ck = 0, sb is held from q by a clocked keeper and s keeps its
* charge (half a clock, 313 ps; the dividers run whenever the LO is used). Reset: mb = 1 and mc = 0
* whatever ck does, the master keeper carries it to m (so a release while ck = 1 changes nothing
* before the next rising edge), and a reset PMOS sets s = 1 while the slave is shut (ck = 0, the
* operating point of divider A included); the keeper then gives sb = q = 0, qb = 1. The reset PMOS
* never fights: while ck = 1 the slave gate writes s = mb = 1 too.
* 23 MOS (the 28-MOS version had a clocked keeper on s and a NAND on each output).
* Layout: all devices ng = 1 (widths <= 2 um) except the output PMOS (ng = 2); junction areas from the
* kit's z1/z2 formula. Lengths are the minimum 0.13 um everywhere (speed at ss 1.08 V -20 C).
.subckt dff d ck rb q qb vdd vss
* local inverted clock: drives 5 TG gates (~3 um)
XMckn ckn ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMckp ckn ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* master input gate, open while ck = 0
XMt1n d ckn m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* mb = NAND(m, rb): series NMOS 2 um, PMOS 2 um: drives the slave's s gate and mc. Its pull-up and
* pull-down match mc's (1 / 2 um), as s and sb are charged through the slave gates from mb and mc:
* with 1 um PMOS here s rose late: in a single-release tt transient of the schematic (shapers reading
* both q and qb) the overlaps timed by q falling came out ~17 ps larger than those timed by q rising
XMa1n mb m xa vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa2n xa rb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa1p mb m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMa2p mb rb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* mc = not mb: drives the master keeper and the slave's sb gate
XMcn mc mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcp mc mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* master keeper, closed while ck = 1 (minimum size: it only holds)
XMk1n mc ck m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMk1p mc ckn m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave write gates, open while ck = 1 (twins: s <- mb, sb <- mc); 1 um charges an output gate in ~15 ps
XMsan mb ck s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsap mb ckn s vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsbn mc ck sb vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsbp mc ckn sb vdd sg13_lv_pmos w=1u l=0.13u ng=1
* twin outputs q = not s, qb = not sb, 1.5 / 3 um: each drives two shaper inputs (~8 fF) and, for
* two of the four, the next flop's input gate
XMqn q s vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMqp q s vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMbn qb sb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMbp qb sb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* slave keeper of sb, closed while ck = 0 (sb <- q); minimum size, so q and qb stay equally loaded
XMkbn q ckn sb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMkbp q ck sb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* reset of s while the slave is shut; its drain matches the keeper's on sb
XMrs s rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends dff
