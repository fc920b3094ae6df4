* tca_unit -- one transconductor unit of lufhr8: a complementary inverter (IHP SG13G2, sg13_lv).
* Ports: in   gate of both devices (RF input, AC-coupled; self-biased to out through R_f in tca)
*        out  drains (RF current out, AC-coupled to the switch core in tca)
*        vt   unit rail (PMOS source and n-well), fed by the mirror header in tca
*        vss  ground
* Bias: the header's current over 164 units, ~10.4 uA a unit at tt (tca: 60 x I_ref 28.65 uA; .op 10.41 uA).
* Sizes from the gm/ID tables of tools/gmid_tables.py (build/tables/gmid_*.csv, tt 27 C, |VDS| 0.5 V). The
* stack VGS,n + VSG,p is the rail vt, and vt must leave >= 0.12 V across the header at ss_cold 1.08 V: at
* gm/ID 12 and L = 0.25 um the tables give 0.465 + 0.510 = 0.975 V at tt, too much, so the unit runs
* deeper, at gm/ID ~ 18 per device (table at L = 0.25 um: gm/ID 18 at ID/W 2.62 uA/um nmos, 0.98 uA/um
* pmos); gm (n + p) ~ 380 uS a unit at tt (.op).
* ng as the layout draws it: nmos 2 fingers of 2 um, pmos 4 fingers of 3 um.
* Junctions: as/ad/ps/pd left at 0, so the kit computes each MOS's junction areas from w, ng, z1, z2 (its
* layout formula for the finger count given).
.subckt tca_unit in out vt vss
* nmos: 4 um / 0.25 um -> ID/W 2.6 uA/um (gm/ID ~ 18); L = 0.25 not 0.13 for a lower VGS at the same gm/ID
* (0.43 vs 0.52 V at gm/ID 14 in the table), so the stack fits under the header
XMN out in vss vss sg13_lv_nmos w=4u l=0.25u ng=2
* pmos: 12 um / 0.25 um -> ID/W 0.87 uA/um (gm/ID ~ 18): ~3x the nmos width, so its gm matches the nmos's
XMP out in vt vt sg13_lv_pmos w=12u l=0.25u ng=4
.ends tca_unit
