* A gigaohm between the rails: the rails bench must read vdd / 1 Gohm.
.subckt vtt_resistor VDD VSS
R1 VDD VSS 1G
.ends vtt_resistor
