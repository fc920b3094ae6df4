* Synthetic test input of tests/test_datasheet.py, written by tests/cases/datasheet/make_cases.py: the top's ports alone.
.subckt lufhr8 rfp rfn clkp clkn en lo_rst ip in qp qn o45p o45n o135p o135n vdd vss
.ends lufhr8
