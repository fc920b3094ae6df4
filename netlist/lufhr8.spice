* lufhr8 -- I/Q harmonic-rejection down-conversion mixer, MedRadio 402-405 MHz (IHP SG13G2): top level.
* Ports: rfp rfn       RF input pins (balanced, unmatched)
*        clkp clkn     differential clock at 4 fLO (1.598 GHz for fLO = 399.5 MHz)
*        en            bias enable (high: on)
*        lo_rst        LO reset (high: LO held with only lo7 on; release after the bias has started)
*        ip in qp qn   I and Q outputs; o45p o45n o135p o135n the 45 and 135 deg outputs (for HR calibration)
*        vdd vss       1.2 V supply (1.08 to 1.32 V), ground
* Parent block: phasegen and hrmcore are included by the deck.
.subckt lufhr8 rfp rfn clkp clkn en lo_rst ip in qp qn o45p o45n o135p o135n vdd vss
Xpg clkp clkn lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss phasegen
Xcore rfp rfn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 en ip in qp qn o45p o45n o135p o135n vdd vss hrmcore
* Estimated wire loads: each LO line, drivers to the switch core (~100 um): 10 fF
Cw_lo0 lo0 vss 10f
Cw_lo1 lo1 vss 10f
Cw_lo2 lo2 vss 10f
Cw_lo3 lo3 vss 10f
Cw_lo4 lo4 vss 10f
Cw_lo5 lo5 vss 10f
Cw_lo6 lo6 vss 10f
Cw_lo7 lo7 vss 10f
.ends lufhr8
