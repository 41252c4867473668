* An inverter whose PMOS line has lost its model name, in a cell named as a library cell.
.subckt vtt_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD w=1.12u l=0.13u
.ends vtt_inv_1
