* An NMOS with its body node missing, in a cell named as a library cell so that the command line takes it.
.subckt vtt_ebufn_2 A TE_B Z VDD VSS
XMN Z A VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vtt_ebufn_2
