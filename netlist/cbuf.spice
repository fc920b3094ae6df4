* cbuf -- one common-gate current buffer of lufhr8 (IHP SG13G2, sg13_lv MOS, rsil, cap_cmim)
*
* Ports: in    switch-core output node b_j (low-impedance input, DC ~0.3 V)
*        out   buffer output (current into the pair's load resistor R_L)
*        vcp   PMOS load gate, driven by the pair's CMFB
*        vbn   NMOS bias line (sink unit: 25 uA per W=16u L=3u device)
*        vbp   PMOS bias line (unit W=2u L=1u carries 5 uA)
*        vbpc  PMOS cascode bias line
*        vbref reference for the input DC level (~0.3 V, one line for all eight buffers)
*        vdd vss
*
* Function: Mcg (common gate, source = in, drain = out) carries the sink current (Msk, 25 uA)
* plus the signal current; a PMOS-input gm-boost amplifier (Mp1/Mp2, NMOS mirror Mn1/Mn2,
* tail Mt) compares in with the local reference vrefl and drives the Mcg gate, so that in sits
* at vbref and R_in = 1/(gm_cg (1 + A)). Cb holds in low at 2 fLO. A series Rc-Cc on the
* amplifier output puts a zero on the in-node pole (gm_cg/Cb, ~10 MHz) so the boost loop
* has one dominant integrator (crossing ~25 MHz at tt in the loops bench, schematic).
* Layout intent (ng): fingers so that each finger is 4-5 um wide; as/ad/ps/pd left at 0 so
* the kit computes the junctions from w, ng.
* MOS count: 9.
.subckt cbuf in out vcp vbn vbp vbpc vbref vdd vss
* common gate: W/L = 40, L = 0.6 um (shorter L raises Vth here): gate ~0.33 V above in
* (~0.62 V), leaving Mp1 ~0.19 V of Vsd
XMcg  out g   in  vss sg13_lv_nmos w=24u l=0.6u ng=4 m=1
* input sink 25 uA: Vov ~0.16 V at tt (<= 0.17 V), WL = 48 um2 -> sigma(I)/I ~0.7 %
XMsk  in  vbn vss vss sg13_lv_nmos w=16u l=3u   ng=4 m=1
* cascoded PMOS load, 25 uA: Vov ~0.2 V, WL = 10 um2 -> sigma(I)/I ~0.7 %
XMl1  xl  vcp vdd vdd sg13_lv_pmos w=10u l=1u   ng=2 m=1
* cascode: W/L = 32 keeps Vsg ~0.55 V so Ml1 keeps Vsd ~0.25 V
XMl2  out vbpc xl vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
* gm-boost amplifier: tail 60 uA (12 units of the PMOS bias line)
XMt   s   vbp vdd vdd sg13_lv_pmos w=2u  l=1u   ng=1 m=12
* tail node held to vdd (~1.9 pF): above ~30 MHz Mp1 works as a common source with its
* full gm, where the mirror alone would halve it
XCs   s   vdd cap_cmim w=36u l=36u
* PMOS input pair, WL = 100 um2 each: sigma(dVth) 0.22 mV per device; weak/moderate
* inversion at 30 uA for gm ~0.4 mS (noise) and a source ~0.5 V above in (headroom)
XMp1  g   in    s vdd sg13_lv_pmos w=80u l=1.5u ng=10 m=1
XMp2  d   vrefl s vdd sg13_lv_pmos w=80u l=1.5u ng=10 m=1
* NMOS mirror (WL = 40 um2); W/L = 2.5 keeps d ~0.46 V so Mp2 stays saturated; its gm
* (~0.2 mS, half the pair's) refers its mismatch to in as ~0.3 mV
XMn1  d   d   vss vss sg13_lv_nmos w=10u l=4u   ng=2 m=1
XMn2  g   d   vss vss sg13_lv_nmos w=10u l=4u   ng=2 m=1
* lead network on the amplifier output: Rc ~14 kohm (1000 um of 0.5 um rsil), Cc ~1 pF,
* Rc Cc ~ Cb/gm_cg (zero on the in-node pole)
XRc   g   gc  vss rsil w=0.5u l=100u b=9
XCc   gc  vss cap_cmim w=26u l=26u
* Cb: 72 x 72 um = 7.8 pF typ, >= 7 pF at cap bcs (-10 %)
XCb   in  vss cap_cmim w=72u l=72u
* local reference filter: 250 ohm (2 nV/rtHz) and 4 pF, pole ~160 MHz; vrefl is the
* node a bench may step
XRf   vbref vrefl vss rsil w=2u l=66u b=0
XCf   vrefl vss cap_cmim w=52u l=52u
.ends cbuf
