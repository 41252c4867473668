.SUBCKT vtt_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
