* cmfb -- common-mode feedback amplifier of one buffer pair (IHP SG13G2, sg13_lv MOS)
*
* Ports: vcm_sense  centre tap of the pair's 2 R_L (output common mode)
*        vref       common-mode reference (vcmref, ~0.6 V)
*        vcp        gate line of the pair's PMOS loads (output)
*        vbn        NMOS bias line (sink unit: 25 uA per W=16u L=3u device)
*        vdd vss
*
* Function: NMOS pair with the tail from vbn. The reference side's PMOS diode Md2 is the
* master of the two PMOS loads (mirror ratio 2 : load W=10u L=1u at 25 uA, diode W=5u L=1u
* at 12.5 uA), so vcp is a low-impedance (1/gm) node: the loop has one dominant pole at the
* outputs (C_L, cascoded high-Z nodes) and the vcp pole sits well above the crossing.
* Polarity: vcm up -> M1 more, M2 less -> vcp up -> loads deliver less -> vcm down.
* Md1 matches Md2 so both pair drains sit alike (no systematic offset).
* Layout intent: one finger per 4 um of width; junctions from the kit (as/ad = 0).
* MOS count: 5.
.subckt cmfb vcm_sense vref vcp vbn vdd vss
* tail 25 uA: the sink unit
XMt   t    vbn       vss vss sg13_lv_nmos w=4u l=3u ng=1 m=1
* pair, long L: low gm (~0.1 mS) sets the crossing near 20 MHz on the ~1.6 pF output CM node
XM1   n1   vcm_sense t   vss sg13_lv_nmos w=48u l=2u ng=12 m=1
XM2   vcp  vref      t   vss sg13_lv_nmos w=48u l=2u ng=12 m=1
* PMOS diodes, half a load device each
XMd1  n1   n1  vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 m=1
XMd2  vcp  vcp vdd vdd sg13_lv_pmos w=12.5u l=1u ng=5 m=1
* bleed: half a sink unit (12.5 uA) through the master diode halves the loop gain
XMb   vcp  vbn vss vss sg13_lv_nmos w=8u l=3u ng=2 m=1
.ends cmfb
