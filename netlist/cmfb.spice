* cmfb -- common-mode feedback amplifier of one buffer pair (IHP SG13G2, sg13_lv MOS)
*
* Ports: vcm_sense  centre tap of the pair's 2 R_L (output common mode)
*        vref       common-mode reference (vcmref, vdd/2)
*        vcp        gate line of the pair's PMOS loads (output)
*        vbn        NMOS bias line (sink unit: 25 uA per W=16u L=3u device)
*        vdd vss
*
* Function: NMOS pair with a 6.25 uA tail from vbn. The reference side's PMOS diode Md2 is the
* master of the two PMOS loads; it carries the pair's 3.1 uA and a fixed 12.5 uA bleed (Mb), and the
* loads mirror it 1.6 : 1 (load W=20u L=1u at 25 uA, diode W=12.5u L=1u at 15.6 uA), so vcp is a
* low-impedance (1/gm) node: the loop has one dominant pole at the outputs (C_L, the next stage's input,
* cascoded high-Z nodes). The bleed divides the loop gain by (3.1 + 12.5)/3.1, which puts the crossing
* near 5-10 MHz over the corners, above the boost amplifiers' common-mode loops (2-4 MHz).
* Polarity: vcm up -> M1 more, M2 less -> vcp up -> loads deliver less -> vcm down.
* Md1 matches Md2's density so both pair drains sit alike.
* Works from 0.45 V of common mode: the output common mode is vdd/2 (0.54 V at 1.08 V), the pair's
* Vgs in weak inversion ~0.3 V at ss_cold.
* Layout intent: one finger per 4 um of width; junctions from the kit (as/ad = 0).
* MOS count: 6.
.subckt cmfb vcm_sense vref vcp vbn vdd vss
* tail 6.25 uA: a quarter of the sink unit
XMt   t    vbn       vss vss sg13_lv_nmos w=4u l=3u ng=1 m=1
* pair W/L = 24 at 3.1 uA: weak inversion, low Vgs for the tail's headroom; W/L = 12 left the tail
* 56 mV over its Vdsat at ss_hot, W/L = 48 left M2 50 mV
XM1   n1   vcm_sense t   vss sg13_lv_nmos w=48u l=2u ng=12 m=1
XM2   vcp  vref      t   vss sg13_lv_nmos w=48u l=2u ng=12 m=1
* PMOS diodes at the load's current density (1.25 uA/um)
XMd1  n1   n1  vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 m=1
XMd2  vcp  vcp vdd vdd sg13_lv_pmos w=12.5u l=1u ng=5 m=1
* bleed: half a sink unit (12.5 uA) through the master diode
XMb   vcp  vbn vss vss sg13_lv_nmos w=8u l=3u ng=2 m=1
.ends cmfb
