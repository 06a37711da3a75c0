* Buffer whose output is held low, so no edge is ever measured
.subckt stuck_buffer A Y VDD VSS
r_hold Y VSS 1k
c_in A VSS 2f
.ends stuck_buffer
