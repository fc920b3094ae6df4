* cbuf -- one common-gate current buffer of lufhr8 (IHP SG13G2, sg13_lv MOS, rsil, cap_cmim)
*
* Ports: in    switch-core output node b_j (low-impedance input, DC at vbref, 0.21-0.34 V)
*        out   buffer output (current into the pair's load resistor R_L)
*        vcp   PMOS load gate, driven by the pair's CMFB
*        vbn   NMOS bias line (sink unit: 25 uA per W=16u L=3u device)
*        vbp   PMOS bias line (unit W=8u L=1u carries 5 uA)
*        vbpc  PMOS cascode bias line
*        vbref reference for the input DC level (sink replica plus a margin, one line for all eight)
*        vdd vss
*
* Function: Mcg (common gate, source = in, drain = out) carries the sink current (Msk, 25 uA)
* plus the signal current; a PMOS-input gm-boost amplifier (Mp1/Mp2, NMOS mirror Mn1/Mn2,
* tail Mt) compares in with the local reference vrefl and drives the Mcg gate, so that in sits
* at vbref and R_in = 1/(gm_cg (1 + A)). Cb holds in low at 2 fLO. A series Rc-Cc on the
* amplifier output puts a zero (~21 MHz) above the in-node pole (gm_cg/C_in, ~11 MHz), and the tail
* capacitor takes the mirror out of the loop near its crossing, so the loop's slow mode,
* Cc (Rc + 1/gm_p), is short.
* Figures below: schematic, `signoff sim signoff/lufhr8.toml cbuf --corner C` and `... loops
* --corner C` (C = tt, ss_cold, ss_hot, ff_cold), cbuf and loops benches with the bias block:
*   R_in at 4 MHz 75.7 / 88.4 / 83.5 / 37.4 ohm; boost loop phase margin 65.7 / 63.7 / 68.4 / 64.2 deg
*   (crossing 29 / 26 / 27 / 43 MHz);
*   input noise at 1 MHz 6.79 / 6.42 / 7.58 / 5.40 nV/rtHz (the pair 77 %, its white part and the
*   kit's gate term; mirror 13 %; Rf 5 %); least Vds - Vdsat of the stack 86.9 / 63.2 / 59.5 / 90.6 mV.
* Input DC sigma, by hand from the kit's mismatch coefficients: pair sqrt(2) x 2.2 mV um / sqrt(320 um2)
* = 0.17 mV; mirror sqrt(2) x 3.9 mV um / sqrt(168 um2) x gm_n/gm_p (0.31) = 0.13 mV; current
* factors 0.03 mV: 0.22 mV in all.
* Layout intent (ng): fingers so that each finger is 4-10 um wide; as/ad/ps/pd left at 0 so
* the kit computes the junctions from w, ng.
* MOS count: 9.
.subckt cbuf in out vcp vbn vbp vbpc vbref vdd vss
* common gate: W/L = 512, weak inversion, so its gate sits as little as possible above in: Mp1's
* Vsd is Vsg(Mp1) - Vgs(Mcg), whatever the level of in (W/L = 256 left Mp1 33 mV over its Vdsat at
* ss_hot with the 320 um pair). L = 0.5 um keeps its gate capacitance (with Rc, a pole) small.
XMcg  out g   in  vss sg13_lv_nmos w=256u l=0.5u ng=64 m=1
* input sink 25 uA: WL = 48 um2 -> sigma(I)/I ~0.7 %; its Vds is vbref (sink replica plus a margin)
XMsk  in  vbn vss vss sg13_lv_nmos w=16u l=3u   ng=4 m=1
* cascoded PMOS load, 25 uA: W/L = 20 for a low Vdsat at vdd/2 output common mode; WL = 20 um2
XMl1  xl  vcp vdd vdd sg13_lv_pmos w=20u l=1u   ng=4 m=1
* cascode W/L = 64 (twice the first circuit's): small Vsg, so Ml1 keeps its Vsd at the low supply
XMl2  out vbpc xl vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=1
* gm-boost amplifier: tail 120 uA (24 units of the PMOS bias line), twice the pair current of the
* first circuit, for the input noise (design law 4)
XMt   s   vbp vdd vdd sg13_lv_pmos w=8u  l=1u   ng=2 m=24
* tail node held to vdd (~18 pF, 110 um square): above the tail node's corner (2 gm_p / Cs, ~18 MHz) Mp1
* works as a common source with its full gm, so the mirror's pole (~22 MHz) leaves the loop: this is what
* lets the lead zero sit above the in-node pole (below). With that zero, 5.4 pF (60 um) gave 42.6 deg at
* tt and 10.8 pF (85 um) 55.6 deg (53.1 at ff_cold)
XCs   s   vdd cap_cmim w=110u l=110u
* PMOS input pair at 60 uA each, W/L = 320 (gm/ID ~20 at tt, 1.2 mS): white noise ~3.6 nV/rtHz a
* device; WL = 320 um2: sigma(dVth) 0.12 mV a device and little flicker at 1 MHz. W/L = 160 gave
* 7.96 nV/rtHz at tt.
XMp1  g   in    s vdd sg13_lv_pmos w=320u l=1u ng=32 m=1
XMp2  d   vrefl s vdd sg13_lv_pmos w=320u l=1u ng=32 m=1
* NMOS mirror, low gm: W/L = 3.4 at L = 7 um, gm_n/gm_p 0.29-0.33 over the corners, WL = 168 um2 each:
* its mismatch and noise reach in divided by gm_p/gm_n; Vgs ~0.6 V keeps Mp2 saturated (61 mV over
* its Vdsat at ss_hot)
XMn1  d   d   vss vss sg13_lv_nmos w=24u l=7u   ng=4 m=1
XMn2  g   d   vss vss sg13_lv_nmos w=24u l=7u   ng=4 m=1
* lead network on the amplifier output: Rc ~7.5 kohm (550 um of 0.5 um rsil), Cc ~1.0 pF (26 um square):
* zero at 21 MHz, above the in-node pole (~11 MHz); Rc sets the loop gain above it (crossing ~29 MHz at
* tt), and Rc with Mcg's gate capacitance is the next pole. Cc (Rc + 1/gm_p) ~8.5 ns is the loop's slow
* mode, the tail of every settling after a step in the b node's DC current (3.8 kohm / 3.3 pF, with the
* zero on the in-node pole: 15 ns)
XRc   g   gc  vss rsil w=0.5u l=55u b=9
XCc   gc  vss cap_cmim w=26u l=26u
* Cb: 72 x 72 um = 7.8 pF typ, >= 7 pF at cap bcs (-10 %)
XCb   in  vss cap_cmim w=72u l=72u
* local reference resistor, 100 ohm (1.3 nV/rtHz), no cap: vbref is low-impedance and its noise is
* common to all eight buffers; vrefl is the node a bench may step
XRf   vbref vrefl vss rsil w=2u l=26.4u b=0
.ends cbuf
