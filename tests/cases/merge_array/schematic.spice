* Hand-written case for tools/merge_array.py: two nodes of a small array (2 and 1 units).
.subckt arr g0 g1 o0 o1 vt vss
XMN0 o0 g0 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=2
XMP0 o0 g0 vt vt sg13_lv_pmos w=6u l=0.25u ng=2 m=2
XMN1 o1 g1 vss vss sg13_lv_nmos w=4u l=0.25u ng=2 m=1
XMP1 o1 g1 vt vt sg13_lv_pmos w=6u l=0.25u ng=2 m=1
.ends arr
