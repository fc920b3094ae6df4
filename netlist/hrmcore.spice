* hrmcore -- the analog core of lufhr8: weighted transconductors, rotary switch core, eight current
* buffers in four pairs, and the bias (IHP SG13G2). The LO lines come from phasegen (in lufhr8).
* Ports: rfp rfn            RF input pins (balanced, unmatched: gain is defined here)
*        lo0..lo7           LO phases 0..7 (0 to vdd), from phasegen
*        en                 bias enable (high: on)
*        ip in              I output:   b0 - b4  (cbpair 0)
*        o45p o45n          45 deg:     b1 - b5  (cbpair 1)
*        qp qn              Q output:   b2 - b6  (cbpair 2)
*        o135p o135n        135 deg:    b3 - b7  (cbpair 3)
*        vdd vss
* Parent block: its children (tca, swcore, cbpair, bias) are included by the deck, not here.
* Switch S(i,j) joins t_i to b_j in LO phase (i + j) mod 8 (swcore), so buffer j integrates the staircase
* sin(2 pi k/8 + pi/8 - 2 pi j/8): I = CB0 - CB4, 45 = CB1 - CB5, Q = CB2 - CB6, 135 = CB3 - CB7.
.subckt hrmcore rfp rfn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 en ip in qp qn o45p o45n o135p o135n vdd vss
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd vss tca
Xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vss swcore
Xbias en itca vbn vbp vbpc vbref vcmref vdd vss bias
Xp0 b0 b4 ip in vbn vbp vbpc vbref vcmref vdd vss cbpair
Xp1 b1 b5 o45p o45n vbn vbp vbpc vbref vcmref vdd vss cbpair
Xp2 b2 b6 qp qn vbn vbp vbpc vbref vcmref vdd vss cbpair
Xp3 b3 b7 o135p o135n vbn vbp vbpc vbref vcmref vdd vss cbpair
* Estimated wire loads (plain C: wiring, not devices).
* t_i, array to switch core (~100 um): drawn with width in proportion to n_i, 0.5 fF per unit, so the
* wire keeps node i's single time constant (design law 1): 6 fF on the 12-unit nodes, 14.5 fF on the 29.
Cw_t0 t0 vss 6f
Cw_t1 t1 vss 14.5f
Cw_t2 t2 vss 14.5f
Cw_t3 t3 vss 6f
Cw_t4 t4 vss 6f
Cw_t5 t5 vss 14.5f
Cw_t6 t6 vss 14.5f
Cw_t7 t7 vss 6f
* b_j, switch core to buffer (~150 um each): 20 fF (beside the buffer's 7 pF Cb)
Cw_b0 b0 vss 20f
Cw_b1 b1 vss 20f
Cw_b2 b2 vss 20f
Cw_b3 b3 vss 20f
Cw_b4 b4 vss 20f
Cw_b5 b5 vss 20f
Cw_b6 b6 vss 20f
Cw_b7 b7 vss 20f
* bias lines run past all eight buffers (~400 um): 50 fF each
Cw_vbn vbn vss 50f
Cw_vbp vbp vss 50f
Cw_vbpc vbpc vss 50f
Cw_vbref vbref vss 50f
Cw_vcmref vcmref vss 50f
.ends hrmcore
