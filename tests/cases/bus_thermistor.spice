* Stands in for vtt_ebufn_2 so that the command line takes it. R1 is 1 Mohm at 27 C with 1 %/K,
* so the current it passes tells the temperature of the run.
.subckt vtt_ebufn_2 A TE_B Z VDD VSS
R1 Z VDD 1Meg tc1=0.01
XMN VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vtt_ebufn_2
