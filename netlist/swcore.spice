* swcore -- the switch core of lufhr8: a rotary switch of 64 sg13_lv_nmos (IHP SG13G2).
* Ports: t0..t7   TCA node outputs (AC-coupled through Cout in tca: no DC through the switches)
*        b0..b7   current-buffer inputs (held near 0.3 V DC by the buffers)
*        lo0..lo7 LO phases, 0 to vdd; phase k is on during one eighth of the LO period
*        vss      ground (bulk of every switch)
* S(i,j) joins t_i (drain) to b_j (source) and is gated by lo_k, k = (i + j) mod 8: in phase k node t_i
* feeds b_(k-i) mod 8, so each node always sees one closed path and each lo_k drives one switch per node
* (4 wide + 4 narrow gates, equal for every phase).
* Widths scale with the node weight (everything on node i scales with n_i): W = 6 um on the 29-unit
* nodes 1, 2, 5, 6 (the gate charge kept small for the LO drivers), 6 x 12/29 = 2.48 um on the 12-unit nodes
* 0, 3, 4, 7. The on-resistance is ~1/4 of the node's TCA output impedance at 403.5 MHz, so a share of each
* node's current stays in the node: the model's share (model/gain.py; figures in doc/design-notes.md).
* Minimum L 0.13 um (least on-resistance and gate charge). Drain on t_i, source on b_j.
* Fingers of one width on both sizes, so the on-resistance scales with W: 2.48 um as ng = 2 (1.24 um),
* 6 um as ng = 5 (1.2 um).
* Junctions: as/ad/ps/pd left at 0, so the kit computes each MOS's junction areas from w, ng, z1, z2 (its
* layout formula for the finger count given).
.subckt swcore t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vss
* node t0 (12 units): W = 2.48u
XMS00 t0 lo0 b0 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS01 t0 lo1 b1 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS02 t0 lo2 b2 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS03 t0 lo3 b3 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS04 t0 lo4 b4 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS05 t0 lo5 b5 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS06 t0 lo6 b6 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS07 t0 lo7 b7 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
* node t1 (29 units): W = 6u
XMS10 t1 lo1 b0 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS11 t1 lo2 b1 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS12 t1 lo3 b2 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS13 t1 lo4 b3 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS14 t1 lo5 b4 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS15 t1 lo6 b5 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS16 t1 lo7 b6 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS17 t1 lo0 b7 vss sg13_lv_nmos w=6u l=0.13u ng=5
* node t2 (29 units): W = 6u
XMS20 t2 lo2 b0 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS21 t2 lo3 b1 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS22 t2 lo4 b2 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS23 t2 lo5 b3 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS24 t2 lo6 b4 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS25 t2 lo7 b5 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS26 t2 lo0 b6 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS27 t2 lo1 b7 vss sg13_lv_nmos w=6u l=0.13u ng=5
* node t3 (12 units): W = 2.48u
XMS30 t3 lo3 b0 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS31 t3 lo4 b1 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS32 t3 lo5 b2 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS33 t3 lo6 b3 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS34 t3 lo7 b4 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS35 t3 lo0 b5 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS36 t3 lo1 b6 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS37 t3 lo2 b7 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
* node t4 (12 units): W = 2.48u
XMS40 t4 lo4 b0 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS41 t4 lo5 b1 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS42 t4 lo6 b2 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS43 t4 lo7 b3 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS44 t4 lo0 b4 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS45 t4 lo1 b5 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS46 t4 lo2 b6 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS47 t4 lo3 b7 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
* node t5 (29 units): W = 6u
XMS50 t5 lo5 b0 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS51 t5 lo6 b1 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS52 t5 lo7 b2 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS53 t5 lo0 b3 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS54 t5 lo1 b4 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS55 t5 lo2 b5 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS56 t5 lo3 b6 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS57 t5 lo4 b7 vss sg13_lv_nmos w=6u l=0.13u ng=5
* node t6 (29 units): W = 6u
XMS60 t6 lo6 b0 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS61 t6 lo7 b1 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS62 t6 lo0 b2 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS63 t6 lo1 b3 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS64 t6 lo2 b4 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS65 t6 lo3 b5 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS66 t6 lo4 b6 vss sg13_lv_nmos w=6u l=0.13u ng=5
XMS67 t6 lo5 b7 vss sg13_lv_nmos w=6u l=0.13u ng=5
* node t7 (12 units): W = 2.48u
XMS70 t7 lo7 b0 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS71 t7 lo0 b1 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS72 t7 lo1 b2 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS73 t7 lo2 b3 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS74 t7 lo3 b4 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS75 t7 lo4 b5 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS76 t7 lo5 b6 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
XMS77 t7 lo6 b7 vss sg13_lv_nmos w=2.48u l=0.13u ng=2
.ends swcore
