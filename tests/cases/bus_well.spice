* The pair of bus_pair.spice with its upper divider node named WELL, at 3/4 of the bus.
.subckt vtt_pair A TE_B Z VDD VSS
XMN Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP lower Z WELL WELL sg13_lv_pmos w=0.5u l=0.13u
R1 Z WELL 1k
R2 WELL lower 1k
R3 lower VSS 2k
.ends vtt_pair
