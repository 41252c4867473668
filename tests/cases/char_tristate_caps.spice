* A three-state cell whose output holds only two capacitors, 3 fF to VSS and 2 fF to VDD, so that its
* charge over swing with the driver off is 5 fF on either edge.
.subckt vtt_ebufn_2 A TE_B Z VDD VSS
c1 Z VSS 3f
c2 Z VDD 2f
ca A VSS 1f
ct TE_B VSS 1f
.ends vtt_ebufn_2
