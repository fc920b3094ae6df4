* dff -- static master-slave D flip-flop, rising-edge, active-low asynchronous reset (q = 0, qb = 1
* while rb = 0). Used by the LO dividers (1.598 GHz) and the reset retimer.
* Ports: d ck rb q qb vdd vss
*   d   data in            ck  clock (captures on rising edge)     rb  reset, active low
*   q   data out           qb  complement of q, switched at the same instant as q
* Structure: transmission-gate master (open while ck = 0) giving mb = NAND(m, rb) and mc = not mb;
* both are static before the edge, so two slave gates write s (from mb) and sb (from mc) together and
* q = NAND(s, vdd), qb = NAND(sb, rb) are twin gates: q and qb switch within a few ps of each other
* (the Johnson dividers take the 0 and 180 degree squares from q and qb). Every storage node has a
* clocked keeper (a transmission gate closed while the node is written), so nothing is ratioed.
* Reset acts on both latches whatever ck does: mb = 1, qb = 1, and the keepers carry it to m, s, sb, q.
* Layout: all devices ng = 1 (widths <= 2 um); junction areas from the kit's z1/z2 formula.
* Lengths are the minimum 0.13 um everywhere (speed at ss 1.08 V -20 C is the hard case).
.subckt dff d ck rb q qb vdd vss
* local inverted clock; the TGs see ck directly and ckn one gate later
XMckn ckn ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMckp ckn ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* master input gate, open while ck = 0
XMt1n d ckn m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* mb = NAND(m, rb): series NMOS 2 um, PMOS 1 um: drives the slave's s and mc
XMa1n mb m xa vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa2n xa rb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa1p mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa2p mb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* mc = not mb: drives the master keeper and the slave's sb write gate
XMcn mc mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcp mc mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* master keeper, closed while ck = 1
XMk1n mc ck m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMk1p mc ckn m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave write gates, open while ck = 1 (twins: s <- mb, sb <- mc)
XMsan mb ck s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsap mb ckn s vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsbn mc ck sb vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsbp mc ckn sb vdd sg13_lv_pmos w=1u l=0.13u ng=1
* q = NAND(s, vdd), 2 um: drives two shaper inputs and a flop input; the same gate as qb, second input tied on, so q and qb edges match
XMq1n q s xq vss sg13_lv_nmos w=2u l=0.13u ng=1
XMq2n xq vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMq1p q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMq2p q vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* qb = NAND(sb, rb): forces qb = 1 (and through the keeper s = 1, q = 0) in reset
XMb1n qb sb xb vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb2n xb rb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMb1p qb sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMb2p qb rb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* slave keepers, closed while ck = 0 (s <- qb, sb <- q)
XMkan qb ckn s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMkap qb ck s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMkbn q ckn sb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMkbp q ck sb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends dff
