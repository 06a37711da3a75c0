* pe_iopad_ws whose final NMOS lost a terminal, so ngspice cannot build the circuit
.subckt pe_iopad_ws A VBN VBP PAD VDD IOVDD VSS
XMNF PAD A VSS sg13_hv_nmos w=36u l=0.6u ng=8
.ends
