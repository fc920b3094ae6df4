* cbpair -- one differential buffer pair of lufhr8: two cbuf, one boost amplifier, 2 R_L with centre
* tap, C_L, cmfb (IHP SG13G2; rsil, cap_cmim). Includes none of its children: a deck includes cbuf,
* boost and cmfb (leaf cells listed in the sign-off configuration) and this file.
*
* Ports: inp inn    buffer inputs (switch-core nodes b_j and b_j+4)
*        outp outn  differential output (baseband)
*        vbn vbp vbpc vbref vcmref   bias lines from the bias block
*        vdd vss
*
* R_L = 5.1 kohm per side (10.2 kohm across): rsil w=1u, 10 segments of 72 um (~730 squares)
* C_L = 0.29 pF per side to vss (14 x 14 um): with the next stage's 200 fF on each pin and the output
* devices' drains it sets the pair's -3 dB point (cb_pole, 31-53 MHz) together with the input's current
* division (Cb and the boost pair's gates against R_in, which rises above the boost loop's crossing).
* Instance names X1, X2, XA, XCM, XRLp, XRLn, XCLp, XCLn are read by the noise bench's device groups.
.subckt cbpair inp inn outp outn vbn vbp vbpc vbref vcmref vdd vss
X1    inp outp gp vcp vbn vbpc vdd vss cbuf
X2    inn outn gn vcp vbn vbpc vdd vss cbuf
XA    inp inn gp gn vbn vbp vbref vdd vss boost
XRLp  outp ct vss rsil w=1u l=72u b=9
XRLn  outn ct vss rsil w=1u l=72u b=9
XCLp  outp vss cap_cmim w=14u l=14u
XCLn  outn vss cap_cmim w=14u l=14u
XCM   ct vcmref vcp vbn vdd vss cmfb
.ends cbpair
