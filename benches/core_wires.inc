* The analog core's estimated wire loads, as netlist/hrmcore.spice gives them (t_i 0.5 fF a unit, so in proportion to
* n_i; b_j 20 fF; the bias lines 50 fF), at top level for the benches that build the core from its blocks
* (benches/rfcore.inc, benches/noise/ring.sp); tests/test_noise_ring.py holds them to netlist/hrmcore.spice.
Cw_t0 t0 0 6f
Cw_t1 t1 0 14.5f
Cw_t2 t2 0 14.5f
Cw_t3 t3 0 6f
Cw_t4 t4 0 6f
Cw_t5 t5 0 14.5f
Cw_t6 t6 0 14.5f
Cw_t7 t7 0 6f
Cw_b0 b0 0 20f
Cw_b1 b1 0 20f
Cw_b2 b2 0 20f
Cw_b3 b3 0 20f
Cw_b4 b4 0 20f
Cw_b5 b5 0 20f
Cw_b6 b6 0 20f
Cw_b7 b7 0 20f
Cw_vbn vbn 0 50f
Cw_vbp vbp 0 50f
Cw_vbpc vbpc 0 50f
Cw_vbref vbref 0 50f
Cw_vcmref vcmref 0 50f
