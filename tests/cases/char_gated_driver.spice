* A three-state cell made of one gated conductance of 10 kOhm from A to Z, which TE_B turns off
* through an RC of 20 ps. Held at half the supply, its output current falls to half where the
* gate node g passes half the supply, 20 ps after TE_B on a slow edge.
.subckt vtt_ebufn_2 A TE_B Z VDD VSS
rg TE_B g 20k
cg g VSS 1f
ca A VSS 1f
bdrive Z VSS i=-(1-v(g)/v(VDD))*(v(A)-v(Z))/10k
.ends vtt_ebufn_2
