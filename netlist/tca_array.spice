* tca_array -- the weighted transconductor array of lufhr8 (IHP SG13G2, sg13_lv).
* Ports: g0..g7  gate of node i (node i's input)
*        o0..o7  drain of node i (node i's output current)
*        vt      unit rail (PMOS sources and n-wells)
*        vss     ground
* Node i is n_i tca_unit inverters in parallel, n = 12, 29, 29, 12, 12, 29, 29, 12 (sin(pi/8) : sin(3pi/8)
* weights, 164 units). Schematic: per node ONE sg13_lv_nmos and ONE sg13_lv_pmos carrying the kit's
* m = n_i with the unit's w/l/ng (tca_unit), so the kit's mismatch sigma falls as 1/sqrt(n_i) as for n_i
* drawn units. 16 MOS. The unit sizes and their reasons are in tca_unit; keep both files equal.
* Junctions: as/ad/ps/pd left at 0, so the kit computes each MOS's junction areas from w, ng, z1, z2 (its
* layout formula for the finger count given).
.subckt tca_array g0 g1 g2 g3 g4 g5 g6 g7 o0 o1 o2 o3 o4 o5 o6 o7 vt vss
* node 0: 12 units
XMN0 o0 g0 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=12
XMP0 o0 g0 vt vt sg13_lv_pmos w=12u l=0.25u ng=4 m=12
* node 1: 29 units
XMN1 o1 g1 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=29
XMP1 o1 g1 vt vt sg13_lv_pmos w=12u l=0.25u ng=4 m=29
* node 2: 29 units
XMN2 o2 g2 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=29
XMP2 o2 g2 vt vt sg13_lv_pmos w=12u l=0.25u ng=4 m=29
* node 3: 12 units
XMN3 o3 g3 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=12
XMP3 o3 g3 vt vt sg13_lv_pmos w=12u l=0.25u ng=4 m=12
* node 4: 12 units
XMN4 o4 g4 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=12
XMP4 o4 g4 vt vt sg13_lv_pmos w=12u l=0.25u ng=4 m=12
* node 5: 29 units
XMN5 o5 g5 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=29
XMP5 o5 g5 vt vt sg13_lv_pmos w=12u l=0.25u ng=4 m=29
* node 6: 29 units
XMN6 o6 g6 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=29
XMP6 o6 g6 vt vt sg13_lv_pmos w=12u l=0.25u ng=4 m=29
* node 7: 12 units
XMN7 o7 g7 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=12
XMP7 o7 g7 vt vt sg13_lv_pmos w=12u l=0.25u ng=4 m=12
.ends tca_array
