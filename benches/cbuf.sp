lufhr8 cbuf bench: one buffer pair with the bias block, .op / .ac / .noise
* Schematic bench. The switch core is stood in for by an AC current source with 1 pF at each
* input (no DC: the switch core is AC-coupled); each output pin carries the next stage's input, 200 fF,
* as in the whole-IP decks. The TCA header at itca is stood in for by a diode-connected PMOS (W=4u
* L=1u), which keeps the transconductors out of this block bench.
* Figures: rin_ohm (differential input resistance per side at 4 MHz: v(inp) for +1 A into inp and -1 A
* into inn), rin_cm_ohm (common-mode input resistance at 4 MHz: +1 A into both), rin_2flo_ohm (800 MHz),
* vin_dc_v, vincm_err_mv (the b nodes' common mode less vbref), vout_cm_v, gain_ohm (differential
* transimpedance at 4 MHz), pole_mhz (-3 dB), vn_in_nv (differential input noise v(inp) - v(inn) at
* 1 MHz, flicker included), icb_ua (CG current), i_boost_ua (the boost amplifier's supply current, its
* common-mode loop included), p_cb_mw (4 pairs), p_bias_mw, sat_margin_mv (least Vds - Vdsat over the
* pair's stack, from the .op).
.include netlist/cbpair.spice

Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Ven  en   0 {vdd}
* bias block on its own supply, so its power is read apart
XB   en itca vbn vbp vbpc vbref vcmref vddb 0 bias
* TCA header stand-in: diode PMOS at itca
XMh  hd hd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Vit  hd itca 0
* the pair; differential AC current: +1 into inp, -1 into inn
XP   inp inn outp outn vbn vbp vbpc vbref vcmref vdd 0 cbpair
Iinp 0 inp dc 0 ac 1
Iinn 0 inn dc 0 ac 1 180
Cinp inp 0 1p
Cinn inn 0 1p
* the next stage's input on each output pin
Clp  outp 0 200f
Cln  outn 0 200f

.control
set num_threads=1
op
let vin_dc = v(inp)
let vincm_err = ((v(inp)+v(inn))/2 - v(vbref))*1e3
let vout_cm = (v(outp)+v(outn))/2
let icb = @n.xp.x1.xmcg.nsg13_lv_nmos[ids]
let ibst = (abs(@n.xp.xa.xmt.nsg13_lv_pmos[ids]) + abs(@n.xp.xa.xmct.nsg13_lv_pmos[ids]) + abs(@n.xp.xa.xmx.nsg13_lv_pmos[ids]))*1e6
* pair power: the pair's share of vdd (the header stand-in current itca is subtracted); 4 pairs
let pcb = 4*(-i(vdd) - i(vit))*{vdd}
let pb = -i(vddb)*{vdd}
echo "vin_dc_v = $&vin_dc"
echo "vincm_err_mv = $&vincm_err"
echo "vout_cm_v = $&vout_cm"
let icb_u = icb*1e6
echo "icb_ua = $&icb_u"
echo "i_boost_ua = $&ibst"
let pcb_m = pcb*1e3
let pb_m = pb*1e3
echo "p_cb_mw = $&pcb_m"
echo "p_bias_mw = $&pb_m"
* saturation margin Vds - Vdsat (PSP op parameters vds, vdss, both as magnitudes) of every device of
* the stack that must stay saturated: sinks, CG devices, PMOS loads and cascodes; the boost amplifier's
* tail, input pair and loads, its common-mode amplifier (tail, inputs, mirror output) and the two
* devices that set the common-mode current; the CMFB's tail and pair (diodes are saturated by
* construction); the least is the figure
let sm_x1_xmsk = (@n.xp.x1.xmsk.nsg13_lv_nmos[vds]-@n.xp.x1.xmsk.nsg13_lv_nmos[vdss])*1e3
let smin = sm_x1_xmsk
echo "margin x1.xmsk: $&sm_x1_xmsk mV"
let sm_x1_xmcg = (@n.xp.x1.xmcg.nsg13_lv_nmos[vds]-@n.xp.x1.xmcg.nsg13_lv_nmos[vdss])*1e3
if sm_x1_xmcg < smin
  let smin = sm_x1_xmcg
end
echo "margin x1.xmcg: $&sm_x1_xmcg mV"
let sm_x1_xml1 = (@n.xp.x1.xml1.nsg13_lv_pmos[vds]-@n.xp.x1.xml1.nsg13_lv_pmos[vdss])*1e3
if sm_x1_xml1 < smin
  let smin = sm_x1_xml1
end
echo "margin x1.xml1: $&sm_x1_xml1 mV"
let sm_x1_xml2 = (@n.xp.x1.xml2.nsg13_lv_pmos[vds]-@n.xp.x1.xml2.nsg13_lv_pmos[vdss])*1e3
if sm_x1_xml2 < smin
  let smin = sm_x1_xml2
end
echo "margin x1.xml2: $&sm_x1_xml2 mV"
let sm_x2_xmsk = (@n.xp.x2.xmsk.nsg13_lv_nmos[vds]-@n.xp.x2.xmsk.nsg13_lv_nmos[vdss])*1e3
if sm_x2_xmsk < smin
  let smin = sm_x2_xmsk
end
echo "margin x2.xmsk: $&sm_x2_xmsk mV"
let sm_x2_xmcg = (@n.xp.x2.xmcg.nsg13_lv_nmos[vds]-@n.xp.x2.xmcg.nsg13_lv_nmos[vdss])*1e3
if sm_x2_xmcg < smin
  let smin = sm_x2_xmcg
end
echo "margin x2.xmcg: $&sm_x2_xmcg mV"
let sm_x2_xml1 = (@n.xp.x2.xml1.nsg13_lv_pmos[vds]-@n.xp.x2.xml1.nsg13_lv_pmos[vdss])*1e3
if sm_x2_xml1 < smin
  let smin = sm_x2_xml1
end
echo "margin x2.xml1: $&sm_x2_xml1 mV"
let sm_x2_xml2 = (@n.xp.x2.xml2.nsg13_lv_pmos[vds]-@n.xp.x2.xml2.nsg13_lv_pmos[vdss])*1e3
if sm_x2_xml2 < smin
  let smin = sm_x2_xml2
end
echo "margin x2.xml2: $&sm_x2_xml2 mV"
let sm_xa_xmt = (@n.xp.xa.xmt.nsg13_lv_pmos[vds]-@n.xp.xa.xmt.nsg13_lv_pmos[vdss])*1e3
if sm_xa_xmt < smin
  let smin = sm_xa_xmt
end
echo "margin xa.xmt: $&sm_xa_xmt mV"
let sm_xa_xmp1 = (@n.xp.xa.xmp1.nsg13_lv_pmos[vds]-@n.xp.xa.xmp1.nsg13_lv_pmos[vdss])*1e3
if sm_xa_xmp1 < smin
  let smin = sm_xa_xmp1
end
echo "margin xa.xmp1: $&sm_xa_xmp1 mV"
let sm_xa_xmp2 = (@n.xp.xa.xmp2.nsg13_lv_pmos[vds]-@n.xp.xa.xmp2.nsg13_lv_pmos[vdss])*1e3
if sm_xa_xmp2 < smin
  let smin = sm_xa_xmp2
end
echo "margin xa.xmp2: $&sm_xa_xmp2 mV"
let sm_xa_xmn1 = (@n.xp.xa.xmn1.nsg13_lv_nmos[vds]-@n.xp.xa.xmn1.nsg13_lv_nmos[vdss])*1e3
if sm_xa_xmn1 < smin
  let smin = sm_xa_xmn1
end
echo "margin xa.xmn1: $&sm_xa_xmn1 mV"
let sm_xa_xmn2 = (@n.xp.xa.xmn2.nsg13_lv_nmos[vds]-@n.xp.xa.xmn2.nsg13_lv_nmos[vdss])*1e3
if sm_xa_xmn2 < smin
  let smin = sm_xa_xmn2
end
echo "margin xa.xmn2: $&sm_xa_xmn2 mV"
let sm_xa_xmct = (@n.xp.xa.xmct.nsg13_lv_pmos[vds]-@n.xp.xa.xmct.nsg13_lv_pmos[vdss])*1e3
if sm_xa_xmct < smin
  let smin = sm_xa_xmct
end
echo "margin xa.xmct: $&sm_xa_xmct mV"
let sm_xa_xmca = (@n.xp.xa.xmca.nsg13_lv_pmos[vds]-@n.xp.xa.xmca.nsg13_lv_pmos[vdss])*1e3
if sm_xa_xmca < smin
  let smin = sm_xa_xmca
end
echo "margin xa.xmca: $&sm_xa_xmca mV"
let sm_xa_xmcb = (@n.xp.xa.xmcb.nsg13_lv_pmos[vds]-@n.xp.xa.xmcb.nsg13_lv_pmos[vdss])*1e3
if sm_xa_xmcb < smin
  let smin = sm_xa_xmcb
end
echo "margin xa.xmcb: $&sm_xa_xmcb mV"
let sm_xa_xmcr = (@n.xp.xa.xmcr.nsg13_lv_pmos[vds]-@n.xp.xa.xmcr.nsg13_lv_pmos[vdss])*1e3
if sm_xa_xmcr < smin
  let smin = sm_xa_xmcr
end
echo "margin xa.xmcr: $&sm_xa_xmcr mV"
let sm_xa_xmcm2 = (@n.xp.xa.xmcm2.nsg13_lv_nmos[vds]-@n.xp.xa.xmcm2.nsg13_lv_nmos[vdss])*1e3
if sm_xa_xmcm2 < smin
  let smin = sm_xa_xmcm2
end
echo "margin xa.xmcm2: $&sm_xa_xmcm2 mV"
let sm_xa_xmf = (@n.xp.xa.xmf.nsg13_lv_nmos[vds]-@n.xp.xa.xmf.nsg13_lv_nmos[vdss])*1e3
if sm_xa_xmf < smin
  let smin = sm_xa_xmf
end
echo "margin xa.xmf: $&sm_xa_xmf mV"
let sm_xa_xmx = (@n.xp.xa.xmx.nsg13_lv_pmos[vds]-@n.xp.xa.xmx.nsg13_lv_pmos[vdss])*1e3
if sm_xa_xmx < smin
  let smin = sm_xa_xmx
end
echo "margin xa.xmx: $&sm_xa_xmx mV"
let sm_xcm_xmt = (@n.xp.xcm.xmt.nsg13_lv_nmos[vds]-@n.xp.xcm.xmt.nsg13_lv_nmos[vdss])*1e3
if sm_xcm_xmt < smin
  let smin = sm_xcm_xmt
end
echo "margin xcm.xmt: $&sm_xcm_xmt mV"
let sm_xcm_xm1 = (@n.xp.xcm.xm1.nsg13_lv_nmos[vds]-@n.xp.xcm.xm1.nsg13_lv_nmos[vdss])*1e3
if sm_xcm_xm1 < smin
  let smin = sm_xcm_xm1
end
echo "margin xcm.xm1: $&sm_xcm_xm1 mV"
let sm_xcm_xm2 = (@n.xp.xcm.xm2.nsg13_lv_nmos[vds]-@n.xp.xcm.xm2.nsg13_lv_nmos[vdss])*1e3
if sm_xcm_xm2 < smin
  let smin = sm_xcm_xm2
end
echo "margin xcm.xm2: $&sm_xcm_xm2 mV"
echo "sat_margin_mv = $&smin"
ac dec 40 1e5 2e9
let zd = (v(outp)-v(outn))
let zdm = mag(zd)
meas ac gain_ohm find zdm at=4e6
meas ac rin_ohm find vm(inp) at=4e6
meas ac rin_2flo_ohm find vm(inp) at=800e6
meas ac zlf find zdm at=1e5
let z3 = zdm/zlf
meas ac pole_hz when z3=0.70711 fall=1
let pole_m = pole_hz/1e6
echo "pole_mhz = $&pole_m"
* input noise: the differential noise v(inp) - v(inn), the part that drives current round the switch
* ring (bias-line noise is common to all eight inputs and drives none); the single-ended v(inp) noise,
* bias lines included, is printed for information.
* The sweep has 10 points a decade from 100 kHz: index 10 is 1 MHz.
noise v(inp,inn) Iinp dec 10 1e5 1e8
let vn_nv = noise1.onoise_spectrum[10]*1e9
let f10 = noise1.frequency[10]
echo "vn_in_nv = $&vn_nv"
echo "noise read at $&f10 Hz"
noise v(inp) Iinp dec 10 1e5 1e8
let vse_nv = noise3.onoise_spectrum[10]*1e9
echo "single-ended v(inp) noise with the bias lines: $&vse_nv nV/rtHz"
* common-mode input resistance: +1 A into both inputs
alter Iinn acphase=0
ac lin 1 4e6 4e6
let rcm = vm(inp)
echo "rin_cm_ohm = $&rcm"
.endc
.end
