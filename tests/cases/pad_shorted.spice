* pe_iopad_ws stand-in whose pad is shorted to VSS by a source, so no sweep point has a solution
.subckt pe_iopad_ws A VBN VBP PAD VDD IOVDD VSS
v_short PAD VSS 0
.ends
