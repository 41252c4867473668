* Two devices whose gate voltages a hand calculation gives. MN reads the bus as its Vgd.
* MP sits on a divider at 3/4 and 1/2 of the bus with its gate and body on Z, so no junction
* or channel of it conducts and the divider is exact.
.subckt vtt_pair Z A TE_B VDD VSS
XMN Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP lower Z upper Z sg13_lv_pmos w=0.5u l=0.13u
R1 Z upper 1k
R2 upper lower 1k
R3 lower VSS 2k
.ends vtt_pair
