* boost -- fully differential gm-boost amplifier of one buffer pair of lufhr8 (IHP SG13G2, sg13_lv MOS,
* rsil, cap_cmim)
*
* Ports: inp inn  the pair's buffer inputs b_j, b_j+4 (sensed)
*        gp gn    gates of the pair's two common-gate devices (driven)
*        vbn      NMOS bias line of the pair's blocks (not used by this amplifier)
*        vbp      PMOS bias line (unit W=8u L=1u carries 5 uA)
*        vbref    reference for the b nodes' common mode
*        vdd vss
*
* Differential loop: PMOS pair Mp1/Mp2 (gates inp/inn, drains gp/gn) on one tail Mt, NMOS loads Mn1/Mn2.
* inp up -> gp down -> the common-gate device conducts less -> inp down. Rcm1/Rcm2 join gp and gn at m,
* the loads' gate: m is a virtual ground for the differential signal (each side loaded by Rcm || r_o,
* DC loop gain ~30 dB), while for the common mode the loads are diode-connected through Rcm (~1/(2 gm_n)).
* The dominant pole is the b nodes' Miller capacitance (the pair's gate-drain overlap times the gain);
* Rz-Cz across gp-gn lowers the gain above ~10 MHz for the phase margin and carries no common-mode signal.
* Only the difference b_j - b_j+4 drives current round the switch ring, and one pair of input devices
* serves both buffers (design law 4): the tail, the common-mode loop and the bias lines enter both sides
* alike and add no differential noise.
* Common-mode loop (slow): the error amplifier Mca/Mcb/Mcr compares the mean of inp and inn with vbref and
* sets the current Mf sinks from m against the fixed source Mx; the rest, I_x - I_f, flows out of m
* through Rcm into gp and gn, so the CG gates' common mode sits (I_x - I_f) Rcm / 2 below m, the loads'
* Vgs. b common mode up -> vc down -> I_f down -> gp, gn down -> b down. Cc on vc is its dominant pole.
* Input DC sigma by hand from the kit's mismatch coefficients: pair sqrt(2) x 2.2 mV um / sqrt(720 um2)
* = 0.12 mV; loads sqrt(2) x 3.9 mV um / sqrt(80 um2) x gm_n/gm_p (0.22) = 0.14 mV; current factors
* 0.03 mV; the CG devices and sinks, inside the loop, under 0.01 mV: 0.18 mV in all.
* Layout intent: fingers 3.5-10 um wide; junctions from the kit (as/ad = 0).
* MOS count: 12.
.subckt boost inp inn gp gn vbn vbp vbref vdd vss
* tail: 33 units of the PMOS bias line, 165 uA: the current the noise needs inside the pairs' budget
XMt   s   vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=33
* input pair, W/L = 2880 (gm/ID ~28 at tt, weak inversion) for the least noise per current; W/L = 3840
* left it under 50 mV of Vsd - Vdsat at ss_hot (its Vsd is its Vsg less the CG device's Vgs)
XMp1  gp  inp s   vdd sg13_lv_pmos w=1440u l=0.5u ng=144 m=1
XMp2  gn  inn s   vdd sg13_lv_pmos w=1440u l=0.5u ng=144 m=1
* NMOS loads, Vdsat ~0.3 V for a low gm (gm_n/gm_p 0.22): WL = 80 um2 for their flicker and mismatch, no more,
* since their gates with Rcm make the common-mode pole at m
XMn1  gp  m   vss vss sg13_lv_nmos w=20u l=4u ng=2 m=1
XMn2  gn  m   vss vss sg13_lv_nmos w=20u l=4u ng=2 m=1
* common-mode sense resistors, 30 kohm each (0.5 um rsil, 10 segments of 214.3 um): the differential load,
* and Rcm/2 with the loads' gates puts m's pole above the CMFB loop's crossing
XRcm1 gp  m   vss rsil w=0.5u l=214.3u b=9
XRcm2 gn  m   vss rsil w=0.5u l=214.3u b=9
* lead-lag of the differential loop: 2 Rz ~11 kohm (10 segments of 80 um) in series with Cz 0.94 pF
XRz   gp  z   vss rsil w=0.5u l=80u b=9
XCz   z   gn  cap_cmim w=25u l=25u
* common-mode error amplifier: one unit (5 uA) tail; each b-side device half the vbref side's width, so
* the two sides balance at the mean of inp and inn; W/L = 10 keeps the tail saturated at ss_hot
XMct  sc  vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XMca  vc  inp sc  vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
XMcb  vc  inn sc  vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
XMcr  y   vbref sc vdd sg13_lv_pmos w=20u l=1u ng=4 m=1
* NMOS mirror, L = 8 um for its output resistance (the loop's DC gain)
XMcm1 y   y   vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1
XMcm2 vc  y   vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1
* Cc 0.69 pF (21.5 um square): the loop's crossing at 2-4 MHz over the corners, under the CMFB's
XCc   vc  vss cap_cmim w=21.5u l=21.5u
* common-mode actuator: Mf (gate vc) at the mirror's density, so that vc sits near y when it carries
* its ~3 uA share of Mx's one unit (5 uA)
XMf   m   vc  vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1
XMx   m   vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
.ends boost
