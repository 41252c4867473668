* WELL at 3/4 of VDD on a divider, under a stated island, while Z sees only the bench's load.
*.ISLAND WELL w=2.52u l=4.92u
.subckt vtt_pair A TE_B Z VDD VSS
R1 VDD WELL 1k
R2 WELL VSS 3k
XMN VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vtt_pair
