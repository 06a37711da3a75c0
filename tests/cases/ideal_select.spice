* Ideal buffer with a two-bit setting: S0 and S1 add pull-up paths, so the rise resistance is 40k / (1 + S0 + 2 S1)
.subckt ideal_select A S0 S1 Y VDD VSS
s_up Y VDD A VSS pull_up
s_up0 Y n0 A VSS pull_up
s_on0 n0 VDD S0 VSS select
s_up1 Y n1 A VSS pull_up_half
s_on1 n1 VDD S1 VSS select
s_down Y VSS VSS A pull_down
c_in A VSS 2f

* S0 charges 5 fF from VDD when high and drains it when low
c_s0 S0 VSS 1f
s_charge q VDD S0 VSS charge
s_drain q VSS VSS S0 drain
c_q q VSS 5f

* S1 draws a second leakage current when high
c_s1 S1 VSS 3f
s_leak l VDD S1 VSS select
r_leak1 l VSS 20meg
r_leak VDD VSS 10meg

.model pull_up sw vt=0.6 vh=0 ron=40k roff=1e12
.model pull_up_half sw vt=0.6 vh=0 ron=20k roff=1e12
.model pull_down sw vt=-0.6 vh=0 ron=4k roff=1e12
.model select sw vt=0.6 vh=0 ron=10 roff=1e12
.model charge sw vt=0.6 vh=0 ron=10k roff=1e12
.model drain sw vt=-0.6 vh=0 ron=10k roff=1e12
.ends ideal_select
