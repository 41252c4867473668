* A cell with no MOS device: there is no stress to read, which must not read as zero.
.subckt vtt_pair A TE_B Z VDD VSS
R1 Z VDD 1Meg
.ends vtt_pair
