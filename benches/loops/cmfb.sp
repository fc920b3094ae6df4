common-mode feedback loop of one buffer pair (loop deck of the "loops" bench)
* Schematic. One cbpair with the bias block; inputs from 1 pF each (switch-core stand-in), 200 fF on each
* output (the next stage).
* The loop is broken at vcp between the CMFB output (its diode, vcpx) and the two load gates
* (vcp), by loops.py (directive below); T by Middlebrook's double injection (Tian's combination).
* loops-break cbpair XCM 3 vcpx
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
XP   inp inn outp outn vbn vbp vbpc vbref vcmref vdd 0 vcp vcpx cbpair_brk
Vinj vcp vcpx dc 0 ac 1
Iinj 0 vcp dc 0 ac 0
.control
set num_threads=1
ac dec 20 1e3 1e10
let tv = -v(vcpx)/v(vcp)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1e3 1e10
let ti = i(vinj)/(1 - i(vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop.txt re(t) im(t)
.endc
.end
