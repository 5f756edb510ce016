* sram_predec1: 1->2 predecoder with enable (odd number of address bits).
* P0 = EN & A0B, P1 = EN & A0: NAND2 + output inverter, sized as sram_predec2.
.subckt sram_predec1 A0 EN P0 P1 VDD VSS
*.PININFO A0:I EN:I P0:O P1:O VDD:B VSS:B
MNA0 A0B A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPA0 A0B A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN0A N0 EN N0X VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN0B N0X A0B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP0A N0 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP0B N0 A0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN0O P0 N0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP0O P0 N0 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
MN1A N1 EN N1X VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN1B N1X A0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP1A N1 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP1B N1 A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN1O P1 N1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP1O P1 N1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
.ends
