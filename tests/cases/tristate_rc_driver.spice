* A three-state cell that drives Z from A through 10 kOhm up and 5 kOhm down while TE_B is low,
* with a conductance that follows TE_B linearly, and 5 fF of its own on Z.
.subckt vtt_ebufn_2 A TE_B Z VDD VSS
cz Z VSS 5f
bdrive Z VSS i=-(1-v(TE_B)/v(VDD))*(v(A)-v(Z))/(v(A)>v(Z) ? 10k : 5k)
.ends vtt_ebufn_2
