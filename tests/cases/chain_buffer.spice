* Stand-in of sg13g2_buf_1: switches of unequal on-resistance drive 10 fF of its own
.subckt sg13g2_buf_1 X A VDD VSS
s_up X VDD A VSS pull_up
s_down X VSS VSS A pull_down
c_in A VSS 20f
c_out X VSS 10f
.model pull_up sw vt=0.6 vh=0 ron=6k roff=1e12
.model pull_down sw vt=-0.6 vh=0 ron=3k roff=1e12
.ends sg13g2_buf_1
