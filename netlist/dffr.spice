* dffr -- D flip-flop of the LO reset retimer: rising edge of ck, complementary clock ckb supplied
* (no local inverter), active-low asynchronous reset (q = 0 while rb = 0), one output.
* Ports: d ck ckb rb q vdd vss
*   d   data in     ck  clock (captures on rising edge)     ckb  complement of ck, crossing with it
*   rb  reset, active low      q  data out
* Structure: transmission-gate master (open while ck = 0), mb = NAND(m, rb), mc = not mb, and a clocked
* keeper m <- mc closed while ck = 1: the master is a regenerative latch while ck = 1, so a capture
* that goes metastable resolves there (the synchroniser's second flop gives it a whole clock).
* Slave: one gate s <- mb (open while ck = 1), q = not s; s keeps its charge while ck = 0 (half a
* clock). Reset: mb = 1 whatever ck does, the keeper carries it to m (a release while ck = 1 changes
* nothing before the next rising edge), and a reset PMOS sets s = 1 while the slave is shut (the
* operating point included). It never fights: while ck = 1 the slave gate writes s = mb = 1 too.
* Clock load: each flop puts the same gates on ck and ckb (0.5 + 0.3 + 1 um each side), so the
* retimer loads the two clock lines equally whichever clock a flop is given.
* No q/qb symmetry is needed here. 15 MOS.
* Layout: all devices ng = 1 except the output PMOS (ng = 2); junction areas from the kit's z1/z2
* formula. Minimum lengths (the hop must close in half a clock at ss 1.08 V -20 C).
.subckt dffr d ck ckb rb q vdd vss
* master input gate, open while ck = 0
XMt1n d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* mb = NAND(m, rb): drives the slave gate and mc
XMa1n mb m xa vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMa2n xa rb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMa1p mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMa2p mb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* mc = not mb: the keeper's source only
XMcn mc mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcp mc mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* master keeper, closed while ck = 1
XMk1n mc ck m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMk1p mc ckb m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave gate, open while ck = 1
XMsn mb ck s vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsp mb ckb s vdd sg13_lv_pmos w=1u l=0.13u ng=1
* q = not s, 1 / 2 um: drives a divider's reset (2 flops, 9 um of gate) and the next flop's input gate
XMqn q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMqp q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* reset of s while the slave is shut
XMrs s rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends dffr
