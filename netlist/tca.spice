* tca -- the weighted transconductor stage of lufhr8 (IHP SG13G2): tca_array, its rail header and the
* per-node input coupling, self-bias and output coupling.
* Ports: rfp rfn  RF input pins (balanced); rfp drives nodes 0..3, rfn drives nodes 4..7
*        t0..t7   node outputs, AC-coupled, into the switch core (swcore t0..t7)
*        itca     header diode: the bias block sinks its constant-gm copy I_ref out of this node (28.65 uA at
*                 tt, 1.2 V, 27 C by .op; it goes as 1/(mu R_B^2) over the corners)
*        vdd vss  supply, ground
* Parent block: tca_array is a listed cell of the sign-off library; this file does not include it.
* Header: a plain PMOS mirror 1 : hdr_m, so I_TCA = hdr_m I_ref tracks the constant-gm bias, not the supply
* (design law 2); the units' rail vt must leave >= 0.12 V across the mirror at ss_cold 1.08 V.
* Node i (n_i = 12, 29, 29, 12, 12, 29, 29, 12 units): everything on it scales with n_i (design law 1), so
* each node has one time constant and the 12:29 ratio holds at RF:
*   Cin_i  = n_i x 200 fF unit cap_cmim, rf pin to g_i
*   R_f,i  = 90 kohm / n_i rsil, o_i to g_i (self-bias: out = in at DC); 7.5 kohm (12), 3.1 kohm (29)
*   Cout_i = n_i x 48 fF unit cap_cmim, o_i to t_i; bottom plate on o_i, top plate (Metal3) on t_i, so that
*            its plate parasitic stays off the ring (sum C_t)
* rsil 0.5 um wide: R = 18 ohm + 13.46 ohm/um x l (kit model, tt, measured by .op).
* Junctions: as/ad/ps/pd left at 0, so the kit computes each MOS's junction areas from w, ng, z1, z2 (its
* layout formula for the finger count given).
* Parameters (scoped to the subcircuit), each with the reason for its value:
*   cin_w  = 11.5 um, side of the unit Cin (200 fF): ~7x the gate's load of a unit (Cgg with its Miller part,
*            ~30 fF), so ~87 % of the pin voltage reaches the gate
*   cout_w = 5.6 um, side of the unit Cout (48 fF): ~8 kohm a unit at 403.5 MHz, well under the unit's
*            output resistance, so the unit's current passes to t_i
*   rf_l   = 555.9 um, the R_f length: short enough that the model's HR3 keeps > 2 dB over its row at every
*            corner (the rsil's plate capacitance grows with the length), long for less R_f noise
*   rf12_w = 0.5 um (the rsil's least width) and rf29_w = 1.21 um = 0.5 x 29/12 at one length: R_f's
*            conductance in proportion to n_i
*   hdr_m  = 60, the header mirror ratio: the most unit current (gm against the TCA's noise) that the
*            power row leaves, with the header drop at ss_cold over its 0.12 V
.subckt tca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd vss cin_w=11.5u cout_w=5.6u rf_l=555.9u rf12_w=0.5u rf29_w=1.21u hdr_m=60
* header diode: L = 0.5 um at ~0.7 uA/um, near weak inversion, so the mirror stays saturated at the least drop
XMHD itca itca vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
* header mirror: hdr_m copies of the diode device, so the ratio is set by count and matched
XMHM vt itca vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m={hdr_m}
* rail decoupling, 5.05 pF (58 um square): the two input sides' signal currents cancel on vt, so it holds only
* the rail's residue at RF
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
