common-mode loop of one buffer pair's boost amplifier (loop deck of the "loops" bench)
* Schematic. One cbpair with the bias block; inputs from 1 pF each (switch-core stand-in), 200 fF on each
* output (the next stage). The loop is broken on both gate lines, between the boost amplifier's outputs
* (gp, gn) and the common-gate devices' gates (gx1, gx2), by loops.py (directives below: one copy of
* cbpair with both breaks), so that the common-mode loop is probed alone (a break on one line would mix
* the differential and common-mode loops).
* Common-mode probe pair: gx1 = gp + v/2 and gx2 = gn + v/2 (voltage run), then +i/2 into each (current
* run); the loop's common-mode quantities are the sums of the two lines.
* T by Middlebrook's double injection (Tian's combination).
* loops-break cbpair X1 3 gx1
* loops-break cbpair X2 3 gx2
.include netlist/cbpair.spice
Vdd  vdd  0 {vdd}
Ven  en   0 {vdd}
XB   en itca vbn vbp vbpc vbref vcmref vdd 0 bias
XMh  hd hd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Vit  hd itca 0
Cinp inp 0 1p
Cinn inn 0 1p
Clp  outp 0 200f
Cln  outn 0 200f
XP   inp inn outp outn vbn vbp vbpc vbref vcmref vdd 0 gp gx1 gn gx2 cbpair_brk
Vinjp gx1 gp dc 0 ac 0.5
Vinjn gx2 gn dc 0 ac 0.5
Iinjp 0 gx1 dc 0 ac 0
Iinjn 0 gx2 dc 0 ac 0
.control
set num_threads=1
ac dec 20 1e3 1e10
let tv = -(v(gp)+v(gn))/(v(gx1)+v(gx2))
alter Vinjp acmag=0
alter Vinjn acmag=0
alter Iinjp acmag=0.5
alter Iinjn acmag=0.5
ac dec 20 1e3 1e10
let ix = i(vinjp)+i(vinjn)
let ti = ix/(1 - ix)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop.txt re(t) im(t)
.endc
.end
