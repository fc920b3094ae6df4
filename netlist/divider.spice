* divider -- divide-by-4 Johnson counter (2 dff): Q1 <= not Q2, Q2 <= Q1.
* Ports: ck rb s0 s1 s2 s3 vdd vss
*   ck  clock (1.598 GHz)   rb  reset, active low (all squares low-high as s0 = s1 = 0, s2 = s3 = 1)
*   s0 = Q1, s1 = Q2, s2 = not Q1, s3 = not Q2: four 50% squares at fLO, 90 degrees apart, each
*   rising one clock after the one before (s0 first after reset release).
* The loop is one flop (clk-to-Q + setup, no logic) and must close in 0.7 of the clock period.
* Parent block: the dff cell is supplied by the including deck.
.subckt divider ck rb s0 s1 s2 s3 vdd vss
X1 s3 ck rb s0 s2 vdd vss dff
X2 s0 ck rb s1 s3 vdd vss dff
.ends divider
