* chain of rppd segments, in the form of an extraction by Magic
.subckt chain TOP TAP BOT VSS
X0 TOP net_1 VSS rppd l=18u w=0.5u b=0
X1 net_2 net_1 VSS rppd l=18u w=0.5u b=0
X2 net_2 TAP VSS rppd l=12u w=0.5u b=0
X3 TAP net_3 VSS rppd l=10u w=0.5u b=0
X4 net_3 BOT VSS rppd l=10u w=1u b=0
X5 BOT net_4 VSS rppd l=5u w=1u b=0
X6 net_4 VSS VSS rppd l=5u w=1u b=0
X7 net_4 VSS VSS rppd l=5u w=1u b=0
Cw0 net_1 VSS 2f
Cw1 net_2 VSS 1f
Cw2 net_1 TAP 1f
Cw3 TOP VSS 0.5f
Cw4 net_3 VSS 1f
Cw5 net_4 VSS 1f
.ends chain
