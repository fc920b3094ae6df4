* bias -- constant-gm bias with start-up for lufhr8 (IHP SG13G2, sg13_lv MOS, rsil, cap_cmim)
*
* Ports: en     enable (high: on; low: every current off, start-up idle, reference divider cut)
*        itca   sinks I_ref out of the TCA header's diode PMOS (~0.5 V below vdd); I_ref is 25 uA by the
*               square law, 28.65 uA at tt by .op (M2's body effect)
*        vbn    NMOS bias line: the sink unit W=16u L=3u carries I_ref (CB sinks, CMFB tails)
*        vbp    PMOS bias line: the unit W=8u L=1u carries I_ref / 5 (boost amplifiers' tails and their
*               common-mode loops)
*        vbpc   PMOS cascode bias line (CB loads)
*        vbref  CB input reference (DC level of the b nodes): the sink's saturation voltage plus a margin
*        vcmref output common-mode reference, vdd/2
*        vdd vss
*
* Core: beta multiplier, M1 (diode, 1 unit) and M2 (4 units) with R_B (rsil) under M2; the
* PMOS mirror M3/M4 (5 units each, M4 diode) makes both branches equal: gm1 = 1/R_B, so the
* TCA gm tracks 1/R_B and the gain tracks R_L/R_B (both rsil). The current goes as 1/(mu R_B^2).
* Start-up: while vbn is low, Mxn is off and the weak Mxp pulls x high; Msu then pulls vbp
* down and current flows. Once running, Mxn holds x near vss and Msu is off.
* Enable: en low turns Mxp off, holds x low (Mxd), vbp at vdd (Moffp) and vbn at vss (Moffn), and
* cuts the vcmref divider (Men).
* References (design law 9): no operating point hangs on I R of the core. vcmref is a supply ratio;
* vbref comes from a replica of the buffer's sink. Both are low-impedance and carry no filter cap.
* Per-corner levels and the sizes tried are in doc/design-notes.md (section on the buffers and the bias).
* Layout intent: one finger per 4 um of width; junctions from the kit (as/ad = 0).
* MOS count: 20.
.subckt bias en itca vbn vbp vbpc vbref vcmref vdd vss
* enable inverter
XMi1  enb  en  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMi2  enb  en  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* core: 25 uA per branch
XM1   vbn  vbn vss vss sg13_lv_nmos w=16u l=3u ng=4 m=1
XM2   vbp  vbn rb  vss sg13_lv_nmos w=16u l=3u ng=4 m=4
XRB   rb   vss vss rsil w=1u l=140u b=3
* PMOS units W=8u L=1u at 5 uA (0.6 uA/um): low Vdsat for the boost tails at ss_hot (W=4u: 7 mV margin)
XM3   vbn  vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5
XM4   vbp  vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5
* start-up: Msu injects only while the core is off
XMsu  vbp  x   vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMxp  x    enb vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 m=1
XMxn  x    vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMxd  x    enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* disable switches
XMoffp vbp en  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMoffn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* outputs
XMit  itca vbn vss vss sg13_lv_nmos w=16u l=3u ng=4 m=1
* output common-mode reference (design law 9): vdd/2 from an rsil ratio, so the output common mode and
* the PMOS loads' headroom follow the supply, not I R of the core. 2 x 40 kohm (2857 um of 0.5 um rsil
* each, 15 uA at 1.2 V) into the four CMFB gates (~4 x 0.2 pF): tau ~20 ns. No reference cap: its noise
* is common to every output. Men cuts the leg while en is low (~100 ohm against 40 kohm).
XRc1  vdd    vcmref vss rsil w=0.5u l=285.7u b=9
XRc2  vcmref vcm0   vss rsil w=0.5u l=285.7u b=9
XMen  vcm0   en     vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* b-node reference (design law 9): a replica of the buffer's sink (Mrs, the sink device, 25 uA, gate
* vbn) under a source follower Mfr (W/L = 160, weak inversion); the follower's gate is a diode Mdr
* (W/L = 2, 25 uA), so vbref = Vgs(Mdr) - Vgs(Mfr) sits at the sink's saturation voltage plus a
* margin and rises with it where the core's I/gm rises. Mdr's W/L = 2 sets that margin (the sink
* above its Vdsat at every corner, the boost input pairs' headroom kept).
* Output ~1/gm of Mfr (~1.6 kohm) into the four common-mode amplifiers' gates: settles in tens of ns.
XMbr  vgr    vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5
XMdr  vgr    vgr vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XMfr  vdd    vgr vbref vss sg13_lv_nmos w=160u l=1u ng=32 m=1
XMrs  vbref  vbn vss vss sg13_lv_nmos w=16u l=3u ng=4 m=1
* cascode bias of the loads: 6.25 uA into a W/L = 0.9 diode, whose Vsg shares the stack's headroom between
* the load and its cascode
XMc   vbpc vbn vss vss sg13_lv_nmos w=4u l=3u ng=1 m=1
XMpc  vbpc vbpc vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1 m=1
* The core has a zero-current state as well as its on-state: every operating point starts from the on-state
* (core lines at tt), so a .op never settles in the dead state; the start-up device covers power-up in time
.nodeset v(vbn)=0.37 v(vbp)={vdd-0.46}
.ends bias
