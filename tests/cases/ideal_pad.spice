* Ideal pad: switches from IOVDD and VSS drive the load, led by A in the VDD domain
.subckt ideal_pad A VB PAD VDD IOVDD VSS
s_up PAD IOVDD A VSS pull_up
s_down PAD VSS VSS A pull_down
c_in A VSS 2f
r_leak IOVDD VSS 10meg
r_core VDD VSS 40meg
r_bias VB VSS 1meg
.model pull_up sw vt=0.6 vh=0 ron=1k roff=1e12
.model pull_down sw vt=-0.6 vh=0 ron=400 roff=1e12
.ends ideal_pad
