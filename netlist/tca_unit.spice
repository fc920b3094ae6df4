* tca_unit -- one transconductor unit of lufhr8: a complementary inverter (IHP SG13G2, sg13_lv).
* Ports: in   gate of both devices (RF input, AC-coupled; self-biased to out through R_f in tca)
*        out  drains (RF current out, AC-coupled to the switch core in tca)
*        vt   unit rail (PMOS source and n-well), fed by the mirror header in tca
*        vss  ground
* Bias: 7.62 uA per unit (1.25 mA / 164 units). Sizes from the gm/ID tables of tools/gmid_tables.py
* (build/tables/gmid_*.csv, tt 27 C, |VDS| 0.5 V). The stack VGS,n + VSG,p is the rail vt, and vt must
* leave >= 0.12 V across the header at ss_cold 1.08 V: at gm/ID 12 and L = 0.25 um the tables give
* 0.465 + 0.510 = 0.975 V at tt (about 1.13 V at ss -20 C), so the unit runs deeper, at gm/ID ~ 20 per
* device (table at L = 0.25 um: gm/ID 18 at ID/W 2.62 uA/um nmos, 0.98 uA/um pmos): vt 0.76 V tt,
* 0.92 V ss -20 C (unit .op at 7.62 uA), gm (n + p) ~ 300 uS, gm/gds ~ 25, Cgg ~ 15 fF.
* ng as the layout draws it: nmos 2 fingers of 2 um, pmos 4 fingers of 3 um.
* Junctions: as/ad/ps/pd left at 0, so the kit computes each MOS's junction areas from w, ng, z1, z2 (its
* layout formula for the finger count given).
.subckt tca_unit in out vt vss
* nmos: 4 um / 0.25 um -> ID/W 1.9 uA/um (gm/ID ~ 20); L = 0.25 not 0.13: lower VGS (0.43 vs 0.52 V at
* gm/ID 14 in the table) and gm/gds 19 vs 15
XMN out in vss vss sg13_lv_nmos w=4u l=0.25u ng=2
* pmos: 12 um / 0.25 um -> ID/W 0.64 uA/um (gm/ID ~ 20), gm matched to the nmos (same |ID|, ~3x W)
XMP out in vt vt sg13_lv_pmos w=12u l=0.25u ng=4
.ends tca_unit
