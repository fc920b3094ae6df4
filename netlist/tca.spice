* tca -- the weighted transconductor stage of lufhr8 (IHP SG13G2): tca_array, its rail header and the
* per-node input coupling, self-bias and output coupling.
* Ports: rfp rfn  RF input pins (balanced); rfp drives nodes 0..3, rfn drives nodes 4..7
*        t0..t7   node outputs, AC-coupled, into the switch core (swcore t0..t7)
*        itca     header diode: the bias block sinks I_ref = 25 uA (tt) out of this node
*        vdd vss  supply, ground
* Parent block: tca_array is a listed cell of the sign-off library; this file does not include it.
* Header: a plain PMOS mirror, 1 : 50, so I_TCA = 50 I_ref = 1.25 mA (7.62 uA per unit) tracks the
* constant-gm bias, not the supply. The rail vt (~0.76 V tt, ~0.92 V ss -20 C) leaves >= 0.12 V across
* the mirror at ss_cold 1.08 V; the mirror runs near weak inversion (gm/ID ~ 17 at L = 0.5 um,
* pmos table: ID/W 0.83 uA/um at gm/ID 16) so it stays in saturation at that drop.
* Node i (n_i = 12, 29, 29, 12, 12, 29, 29, 12 units): everything on it scales with n_i, so each node
* has one time constant and the 12:29 ratio holds at RF:
*   Cin_i  = n_i x 100 fF unit cap_cmim (8.11 um square), rf pin to g_i: ~7x the unit's Cgg (~15 fF),
*            so ~87% of the pin voltage reaches the gate
*   R_f,i  = 60 kohm / n_i rsil (o_i to g_i, self-bias out = in at DC): 5.0 kohm (12), 2.07 kohm (29),
*            both 370.1 um long, 0.5 um wide (12) and 1.21 um = 0.5 x 29/12 (29): the rsil's own
*            distributed plate capacitance then scales with n_i like its conductance. (At 240 kohm per
*            unit and equal widths it did not: the 12-unit nodes lost 12.6% of gm against the 29-unit
*            ones at 403.5 MHz.) Loads the gate by 1/(R_f gm) ~ 6% of gm; self-bias loop of node 0 from
*            a hand .ac (Middlebrook double injection): DC gain 24 dB, phase margin ~ 70 deg tt
*   Cout_i = n_i x 48 fF unit cap_cmim (5.6 um square), o_i to t_i: 8.2 kohm per unit at 403.5 MHz
*            against the unit's output resistance ~ 80 kohm; bottom plate on o_i, top plate (Metal3)
*            on t_i, so its plate parasitic stays off the ring (sum C_t)
* rsil 0.5 um wide: R = 18 ohm + 13.46 ohm/um x l (kit model, tt, measured by .op).
* Junctions: as/ad/ps/pd left at 0, so the kit computes each MOS's junction areas from w, ng, z1, z2 (its
* layout formula for the finger count given).
* Parameters (scoped to the subcircuit): cin_w, cout_w the unit coupling capacitors' sides; rf_l, rf12_w, rf29_w the
* R_f length and the widths of the 12- and 29-unit nodes; hdr_m the header mirror ratio.
.subckt tca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd vss cin_w=8.11u cout_w=5.6u rf_l=370.1u rf12_w=0.5u rf29_w=1.21u hdr_m=50
* header: diode 40/0.5 um (8 fingers of 5 um), mirror the same device with m = 50 (ratio by m: matched)
XMHD itca itca vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XMHM vt itca vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m={hdr_m}
* rail decoupling: 5.05 pF (58 um square); the signal currents of the two input sides cancel on vt
XCVT vt vss cap_cmim w=58u l=58u
XA g0 g1 g2 g3 g4 g5 g6 g7 o0 o1 o2 o3 o4 o5 o6 o7 vt vss tca_array
* node 0 (12 units, rfp)
XCI0 g0 rfp cap_cmim w={cin_w} l={cin_w} m=12
XRF0 o0 g0 vss rsil w={rf12_w} l={rf_l}
XCO0 t0 o0 cap_cmim w={cout_w} l={cout_w} m=12
* node 1 (29 units, rfp)
XCI1 g1 rfp cap_cmim w={cin_w} l={cin_w} m=29
XRF1 o1 g1 vss rsil w={rf29_w} l={rf_l}
XCO1 t1 o1 cap_cmim w={cout_w} l={cout_w} m=29
* node 2 (29 units, rfp)
XCI2 g2 rfp cap_cmim w={cin_w} l={cin_w} m=29
XRF2 o2 g2 vss rsil w={rf29_w} l={rf_l}
XCO2 t2 o2 cap_cmim w={cout_w} l={cout_w} m=29
* node 3 (12 units, rfp)
XCI3 g3 rfp cap_cmim w={cin_w} l={cin_w} m=12
XRF3 o3 g3 vss rsil w={rf12_w} l={rf_l}
XCO3 t3 o3 cap_cmim w={cout_w} l={cout_w} m=12
* node 4 (12 units, rfn)
XCI4 g4 rfn cap_cmim w={cin_w} l={cin_w} m=12
XRF4 o4 g4 vss rsil w={rf12_w} l={rf_l}
XCO4 t4 o4 cap_cmim w={cout_w} l={cout_w} m=12
* node 5 (29 units, rfn)
XCI5 g5 rfn cap_cmim w={cin_w} l={cin_w} m=29
XRF5 o5 g5 vss rsil w={rf29_w} l={rf_l}
XCO5 t5 o5 cap_cmim w={cout_w} l={cout_w} m=29
* node 6 (29 units, rfn)
XCI6 g6 rfn cap_cmim w={cin_w} l={cin_w} m=29
XRF6 o6 g6 vss rsil w={rf29_w} l={rf_l}
XCO6 t6 o6 cap_cmim w={cout_w} l={cout_w} m=29
* node 7 (12 units, rfn)
XCI7 g7 rfn cap_cmim w={cin_w} l={cin_w} m=12
XRF7 o7 g7 vss rsil w={rf12_w} l={rf_l}
XCO7 t7 o7 cap_cmim w={cout_w} l={cout_w} m=12
.ends tca
