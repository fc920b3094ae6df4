gm-boost loop of one current buffer (loop deck of the "loops" bench)
* Schematic. One cbpair-like setting: a cbuf with the bias block, its output into a 5.1 kohm
* rsil to vcmref (vdd/2, the pair's centre tap at its output common mode), vcp from a PMOS diode
* carrying the CB current at the load's density (25 uA in W=20u L=1u, as the CMFB's master); input from 1 pF
* (switch-core stand-in). The loop is broken at the common-gate device's gate: the amplifier
* output g and the gate gx are separated by loops.py (directive below) and T is measured by
* Middlebrook's double injection (voltage and current, Tian's combination).
* loops-break cbuf XMcg 2 gx
Vdd  vdd  0 {vdd}
Ven  en   0 {vdd}
XB   en itca vbn vbp vbpc vbref vcmref vdd 0 bias
XMh  hd hd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Vit  hd itca 0
XMd  vcp vcp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=2
XMs  vcp vbn 0 0 sg13_lv_nmos w=16u l=3u ng=4 m=1
XRL  out vcmref 0 rsil w=1u l=72u b=9
XCL  out 0 cap_cmim w=22u l=22u
Cin  in 0 1p
X1   in out vcp vbn vbp vbpc vbref vdd 0 g gx cbuf_brk
Vinj gx g dc 0 ac 1
Iinj 0 gx dc 0 ac 0
.control
set num_threads=1
ac dec 20 1e3 1e10
let tv = -v(g)/v(gx)
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1e3 1e10
let ti = i(vinj)/(1 - i(vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop.txt re(t) im(t)
.endc
.end
