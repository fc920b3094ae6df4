* cbuf -- the common-gate half of one current buffer of lufhr8 (IHP SG13G2, sg13_lv MOS, cap_cmim)
*
* Ports: in    switch-core output node b_j (low-impedance input, DC at vbref)
*        out   buffer output (current into the pair's load resistor R_L)
*        g     gate of the common-gate device, driven by the pair's gm-boost amplifier (boost)
*        vcp   PMOS load gate, driven by the pair's CMFB
*        vbn   NMOS bias line (sink unit: 25 uA per W=16u L=3u device)
*        vbpc  PMOS cascode bias line
*        vdd vss
*
* Function: Mcg (common gate, source = in, drain = out) carries the sink current (Msk, 25 uA) plus the
* signal current; the pair's boost amplifier drives its gate so that in is a virtual ground at IF,
* R_in = 1/(gm_cg (1 + A)); Cb holds in low at 2 fLO.
* Layout intent (ng): fingers so that each finger is 4-10 um wide; as/ad/ps/pd left at 0 so the kit
* computes the junctions from w, ng.
* MOS count: 4.
.subckt cbuf in out g vcp vbn vbpc vdd vss
* common gate: W/L = 1097, weak inversion, so its gate sits as little as possible above in (the boost
* input device's Vsd is its Vsg less Vgs of this device); no wider, its drain and gate load the output and
* the boost loop (the pair's pole)
XMcg  out g   in  vss sg13_lv_nmos w=768u l=0.7u ng=192 m=1
* input sink 25 uA: WL = 48 um2 -> sigma(I)/I ~0.7 %; its Vds is vbref (sink replica plus a margin)
XMsk  in  vbn vss vss sg13_lv_nmos w=16u l=3u   ng=4 m=1
* cascoded PMOS load, 25 uA: W/L = 20 for a low Vdsat at vdd/2 output common mode; WL = 20 um2
XMl1  xl  vcp vdd vdd sg13_lv_pmos w=20u l=1u   ng=4 m=1
* cascode W/L = 64: small Vsg, so Ml1 keeps its Vsd at the low supply
XMl2  out vbpc xl vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=1
* Cb: 72 x 72 um = 7.8 pF typ, >= 7 pF at cap bcs (-10 %)
XCb   in  vss cap_cmim w=72u l=72u
.ends cbuf
