* A resistor with no value, which only ngspice can find.
.subckt vtt_pair A TE_B Z VDD VSS
R1 Z VDD
XMN VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends vtt_pair
