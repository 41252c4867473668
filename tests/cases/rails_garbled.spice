* A netlist whose only element has no value.
.subckt vtt_resistor VDD VSS
R1 VDD VSS
.ends vtt_resistor
