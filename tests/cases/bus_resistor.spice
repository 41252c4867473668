* A megohm from Z to VDD, so the bus feeds VDD with (bus - VDD) / 1 Mohm.
* The NMOS has all four terminals on VSS: it gives the stress check a device and carries no current.
.subckt vtt_resistor A TE_B Z VDD VSS
R1 Z VDD 1Meg
XMN VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vtt_resistor
