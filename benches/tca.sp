* tca bench -- the weighted transconductors into the switch core, one LO phase held on
* (schematic netlists). tca (netlist/tca.spice) with its next stage, the swcore, lo0 held at vdd and
* lo1..lo7 at 0 (phase 0: node t_i feeds b_(8-i) mod 8); the eight b nodes on the real buffer pairs
* (cbpair: cbuf, cmfb, loads; 200 fF of next stage on each output pin), each behind a 0 V sense source, and
* itca and the buffers' lines from the real bias block (bias), so that the common impedance of the buffers'
* inputs is in the node gm (design law 3); bias and buffers on their own supply, vddb, so that vdd carries the
* tca's current alone; RF from a balanced source, 50 ohm per side.
* .op, then .ac at 403.5 MHz, 1.2065 GHz and 2.0095 GHz (wanted, 3rd, 5th harmonic tone), then an .ac
* with every switch off and 1 A AC injected into each t node for the node capacitance C_t.
* Figures:
*   tca_itot_ma    supply current of the tca (header mirror + reference leg), mA; also written to tca_op.txt for
*                  the post's guard (design law 11)
*   vt_v, hdr_vsd_v  unit rail and the drop across the header mirror, V
*   gm_node<i>_ms, gm_ph<i>_deg  node gm at 403.5 MHz: -(AC current through node i's b sense source) / (AC voltage
*                  at its RF pin: rfp for nodes 0..3, rfn for 4..7), magnitude and phase
*   gtot_ms        sum of the node gm magnitudes (from the pins, so it includes the Cin and Cout losses)
*   ratio_err_pct  worst over the 16 pairs (12-unit node a, 29-unit node b) of |(g_b / g_a)(12/29) - 1|,
*                  complex, in %, at 403.5 MHz; ratio_err3_pct, ratio_err5_pct the same at 1.2065 and
*                  2.0095 GHz
*   sumct_pf       sum over the eight t nodes of Im(Y_t)/w at 403.5 MHz, switches all off (switch
*                  junctions and overlaps, Cout in series with the node output); cu_ff = sumct / 164 units
*   cin_pf         input capacitance per side, Im(I_rfp / V_rfp)/w at 403.5 MHz, balanced drive
* It writes the eight complex node gm at each tone to gm1.txt, gm3.txt and gm5.txt (frequency, then the real and
* imaginary part of g0..g7), from which benches/tca_post.py prints the model's HR3 and HR5 with ideal LO edges,
* behind the guard of the TCA's supply current and the sum of its node gm against their hand values (meas/guards.py).
.include netlist/tca.spice
.include netlist/cbpair.spice

vdd vdd 0 {vdd}
* the real bias block: itca sinks I_ref out of the header diode; bias and buffers on vddb
vddb vddb 0 {vdd}
ven en 0 {vdd}
xbias en itca vbn vbp vbpc vbref vcmref vddb 0 bias
* balanced RF source, 50 ohm per side, DC 0 (the pins are AC-coupled by Cin)
vrfp sp 0 dc 0 ac 0.5
rsp sp rfp 50
vrfn sn 0 dc 0 ac 0.5 180
rsn sn rfn 50
xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
xsw t0 t1 t2 t3 t4 t5 t6 t7 bs0 bs1 bs2 bs3 bs4 bs5 bs6 bs7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 swcore
* LO held in phase 0
vlo0 lo0 0 {vdd}
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0
* the real current buffers, each input behind a 0 V sense source (current from the switch core into b_j)
vb0 bs0 b0 0
vb1 bs1 b1 0
vb2 bs2 b2 0
vb3 bs3 b3 0
vb4 bs4 b4 0
vb5 bs5 b5 0
vb6 bs6 b6 0
vb7 bs7 b7 0
xp0 b0 b4 o0p o0n vbn vbp vbpc vbref vcmref vddb 0 cbpair
xp1 b1 b5 o1p o1n vbn vbp vbpc vbref vcmref vddb 0 cbpair
xp2 b2 b6 o2p o2n vbn vbp vbpc vbref vcmref vddb 0 cbpair
xp3 b3 b7 o3p o3n vbn vbp vbpc vbref vcmref vddb 0 cbpair
* the next stage on each output pin
cl0p o0p 0 200f
cl0n o0n 0 200f
cl1p o1p 0 200f
cl1n o1n 0 200f
cl2p o2p 0 200f
cl2n o2n 0 200f
cl3p o3p 0 200f
cl3n o3n 0 200f
* t nodes held at their working DC (0.3 V, as through the switches) by 1 Gohm each, so that the C_t run
* with every switch off has a defined operating point (1 Gohm is 1e-6 of the node's reactance there)
rdc0 t0 vtd 1g
rdc1 t1 vtd 1g
rdc2 t2 vtd 1g
rdc3 t3 vtd 1g
rdc4 t4 vtd 1g
rdc5 t5 vtd 1g
rdc6 t6 vtd 1g
rdc7 t7 vtd 1g
vtd vtd 0 0.3
* AC probes for C_t (off in the gm runs)
it0 0 t0 dc 0 ac 0
it1 0 t1 dc 0 ac 0
it2 0 t2 dc 0 ac 0
it3 0 t3 dc 0 ac 0
it4 0 t4 dc 0 ac 0
it5 0 t5 dc 0 ac 0
it6 0 t6 dc 0 ac 0
it7 0 t7 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
let itot = -i(vdd)*1e3
let vtv = v(xtca.vt)
let vsd = v(vdd) - v(xtca.vt)
echo "tca_itot_ma = $&itot"
echo "itca_op_ma = $&itot" > tca_op.txt
echo "vt_v = $&vtv"
echo "hdr_vsd_v = $&vsd"
* node i feeds b_(8-i) mod 8 in phase 0
set fl = ( 403.5meg 1.2065g 2.0095g )
set k = 0
foreach f $fl
  ac lin 1 $f $f
  let g0 = -i(vb0)/v(rfp)
  let g1 = -i(vb7)/v(rfp)
  let g2 = -i(vb6)/v(rfp)
  let g3 = -i(vb5)/v(rfp)
  let g4 = -i(vb4)/v(rfn)
  let g5 = -i(vb3)/v(rfn)
  let g6 = -i(vb2)/v(rfn)
  let g7 = -i(vb1)/v(rfn)
  let hk = 2*$k + 1
  wrdata gm{$&hk}.txt real(g0) imag(g0) real(g1) imag(g1) real(g2) imag(g2) real(g3) imag(g3) real(g4) imag(g4) real(g5) imag(g5) real(g6) imag(g6) real(g7) imag(g7)
  let emax = 0
  foreach a 0 3 4 7
    foreach b 1 2 5 6
      let e = 100*mag((g{$b}/g{$a})*(12/29) - 1)
      if e > emax
        let emax = e
      end
    end
  end
  if $k = 0
    let gtot = 0
    foreach i 0 1 2 3 4 5 6 7
      let gm = 1e3*mag(g{$i})
      let ph = 180/pi*ph(g{$i})
      let gtot = gtot + gm
      echo "gm_node{$i}_ms = $&gm"
      echo "gm_ph{$i}_deg = $&ph"
    end
    echo "gtot_ms = $&gtot"
    echo "ratio_err_pct = $&emax"
    let yin = -i(vrfp)/v(rfp)
    let cin = 1e12*imag(yin)/(2*pi*403.5e6)
    echo "cin_pf = $&cin"
  end
  if $k = 1
    echo "ratio_err3_pct = $&emax"
  end
  if $k = 2
    echo "ratio_err5_pct = $&emax"
  end
  let kn = $k + 1
  set k = "$&kn"
end
* node capacitance: all switches off, RF at rest, 1 A AC into each t node
alter vlo0 dc=0
alter vrfp ac=0
alter vrfn ac=0
alter it0 ac=1
alter it1 ac=1
alter it2 ac=1
alter it3 ac=1
alter it4 ac=1
alter it5 ac=1
alter it6 ac=1
alter it7 ac=1
ac lin 1 403.5meg 403.5meg
let ct = 0
foreach i 0 1 2 3 4 5 6 7
  let ct = ct + imag(1/v(t{$i}))/(2*pi*403.5e6)
end
let sumct = ct*1e12
let cu = ct*1e15/164
echo "sumct_pf = $&sumct"
echo "cu_ff = $&cu"
.endc
.end
