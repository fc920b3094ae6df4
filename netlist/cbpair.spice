* cbpair -- one differential buffer pair of lufhr8: two cbuf, 2 R_L with centre tap, C_L, cmfb
* (IHP SG13G2; rsil, cap_cmim). Includes none of its children: a deck includes cbuf and cmfb
* (leaf cells listed in the sign-off configuration) and this file.
*
* Ports: inp inn    buffer inputs (switch-core nodes b_j and b_j+4)
*        outp outn  differential output (baseband)
*        vbn vbp vbpc vbref vcmref   bias lines from the bias block
*        vdd vss
*
* R_L = 5.1 kohm per side (10.2 kohm across): rsil w=1u, 10 segments of 72 um (~730 squares)
* C_L = 1.10 pF per side to vss (27 x 27 um). The buffer's -3 dB point (cb_pole) is set by R_L
* with C_L and the output devices' capacitance together with the input's current division (Cb and the
* boost pair's gate against R_in, which rises above the boost loop's crossing). With the boost loop
* crossing at 26-43 MHz, R_L C_L now sets more of it (27 -> 28 um: -3 %); 18.1 um gave 36.3 / 33.6 /
* 35.8 / 55.7 MHz, over 53 at ff_cold. Centred for the rsil and cap_cmim spread: 34.0 / 31.6 / 33.8 /
* 52.4 MHz at tt / ss_cold / ss_hot / ff_cold (schematic, `signoff sim signoff/lufhr8.toml cbuf --corner
* C`), inside 31-53 MHz by 0.6 MHz at ss_cold and at ff_cold.
.subckt cbpair inp inn outp outn vbn vbp vbpc vbref vcmref vdd vss
X1    inp outp vcp vbn vbp vbpc vbref vdd vss cbuf
X2    inn outn vcp vbn vbp vbpc vbref vdd vss cbuf
XRLp  outp ct vss rsil w=1u l=72u b=9
XRLn  outn ct vss rsil w=1u l=72u b=9
XCLp  outp vss cap_cmim w=27u l=27u
XCLn  outn vss cap_cmim w=27u l=27u
XCM   ct vcmref vcp vbn vdd vss cmfb
.ends cbpair
