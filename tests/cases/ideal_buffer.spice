* Ideal buffer: switches of unequal on-resistance drive the load
.subckt ideal_buffer A Y VDD VSS
s_up Y VDD A VSS pull_up
s_down Y VSS VSS A pull_down
c_in A VSS 2f
r_leak VDD VSS 10meg
.model pull_up sw vt=0.6 vh=0 ron=10k roff=1e12
.model pull_down sw vt=-0.6 vh=0 ron=4k roff=1e12
.ends ideal_buffer
