* merge bench, header deck: the TCA header's current into the array's rail at the corner, as the whole IP
* draws it: tca (netlist/tca.spice: header, Cin, R_f, Cout) round the array that the run gives, its itca from
* the real bias block (netlist/bias.spice), the pins at rest behind 50 ohm, the t nodes at the b nodes'
* level (0.3 V; Cout blocks their DC). A .op; writes ihdr.txt: the current into vt (the tca's supply current
* less I_ref, which leaves through itca), A.
* Run by benches/merge.py, which writes the header (models, corner, the array's netlist, the includes).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
* the tca on its own supply, so that its current is read alone; I_ref through a 0 V probe into the bias block
Vddt vddt 0 {vdd}
Viref itcat itca 0
Rsp rfp 0 50
Rsn rfn 0 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itcat vddt 0 tca
Vt t0 0 0.3
Rt1 t1 t0 1
Rt2 t2 t0 1
Rt3 t3 t0 1
Rt4 t4 t0 1
Rt5 t5 t0 1
Rt6 t6 t0 1
Rt7 t7 t0 1
.control
op
let ihdr = -i(vddt) - i(viref)
echo "$&ihdr" > ihdr.txt
.endc
