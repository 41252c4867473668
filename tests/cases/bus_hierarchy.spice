* A cell that calls a subcircuit of its own, whose devices the stress check would not see.
.subckt vtt_half Z VSS
XMN Z VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vtt_half
.subckt vtt_pair A TE_B Z VDD VSS
Xhalf Z VSS vtt_half
XMN VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vtt_pair
