* A helper cell with its own WELL and VSS ahead of vtt_pair, so an island junction can land in the wrong cell.
.subckt vtt_pair_half Z WELL VSS
R1 Z WELL 1k
.ends vtt_pair_half
.SUBCKT vtt_pair A TE_B Z VDD VSS
R1 Z WELL 1k
R2 WELL VSS 3k
XMN VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS vtt_pair
