.SUBCKT vtt_ebufn_2 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
* enable inverter, oe = !TE_B
MPOE oe TE_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MNOE oe TE_B VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
* pull-up drive, pg = NAND(A, oe)
MPGE pg oe VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MPGA pg A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
MNGE x oe VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MNGA pg A x VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* pull-down drive, c = NOR(A, TE_B)
MPCA y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MPCT c TE_B y VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MNCA c A VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
MNCT c TE_B VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=1 m=1
* output stage
MP1 Z pg VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=2 m=1
MN2 Z c VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
.ENDS
