* Hand-written case for tools/merge_array.py: Magic-style extraction of the array above, finger by finger
* (node 0: 4 NMOS and 4 PMOS fingers, node 1: 2 and 2), drain and source in either order, one shorted
* dummy finger of each type, and the wiring as capacitors. Ports in another order than the schematic's.
.subckt arr o0 o1 g0 g1 vss vt
X0 o0 g0 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.25u pre_layout=0
X1 vss g0 o0 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.25u pre_layout=0
X2 o0 g0 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.25u pre_layout=0
X3 vss g0 o0 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.25u pre_layout=0
X4 o0 g0 vt vt sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.25u pre_layout=0
X5 o0 g0 vt vt sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.25u pre_layout=0
X6 vt g0 o0 vt sg13_lv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.25u pre_layout=0
X7 vt g0 o0 vt sg13_lv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.25u pre_layout=0
X8 o1 g1 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.25u pre_layout=0
X9 vss g1 o1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.25u pre_layout=0
X10 o1 g1 vt vt sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.25u pre_layout=0
X11 vt g1 o1 vt sg13_lv_pmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.25u pre_layout=0
X12 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.47n ps=3.8m w=2u l=0.25u pre_layout=0
X13 vt vt vt vt sg13_lv_pmos ad=0.57p pd=3.38u as=0.64n ps=6.5m w=3u l=0.25u pre_layout=0
Cw0 g0 g1 4.5e-15
Cw1 o0 o1 2.5f
Cw2 o0 vt 1.2e-15
Cw3 g1 vss 0.8f
.ends arr
