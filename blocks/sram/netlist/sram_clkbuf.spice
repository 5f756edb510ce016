* sram_clkbuf: clock buffer, two inverters (1x, 4x), Y = A. One per 16-column group.
.subckt sram_clkbuf A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 N A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 N A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MN2 Y N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MP2 Y N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
