* pe_iopad_ws stand-in whose pad is pulled 1 V above IOVDD through 1 kohm, so it never sinks
.subckt pe_iopad_ws A VBN VBP PAD VDD IOVDD VSS
v_above above IOVDD 1
r_pad PAD above 1k
.ends
