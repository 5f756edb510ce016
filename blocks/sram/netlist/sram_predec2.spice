* sram_predec2: 2->4 predecoder with enable. P<k> = EN and (A1 A0 == k).
* The enable is the clock-gated port enable (WEN/REN), so the predecoded lines and hence
* the word lines are high only in the evaluate phase of a cycle that uses the port.
* NAND3 (n 0.9u: three in series) + output inverter sized for up to 64 row-driver inputs.
.subckt sram_predec2 A0 A1 EN P0 P1 P2 P3 VDD VSS
*.PININFO A0:I A1:I EN:I P0:O P1:O P2:O P3:O VDD:B VSS:B
MNA0 A0B A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPA0 A0B A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNA1 A1B A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPA1 A1B A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* P0 = EN & A1B & A0B
MN0A N0 EN N0X VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN0B N0X A1B N0Y VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN0C N0Y A0B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP0A N0 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP0B N0 A1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP0C N0 A0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN0O P0 N0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP0O P0 N0 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
* P1 = EN & A1B & A0
MN1A N1 EN N1X VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN1B N1X A1B N1Y VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN1C N1Y A0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP1A N1 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP1B N1 A1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP1C N1 A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN1O P1 N1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP1O P1 N1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
* P2 = EN & A1 & A0B
MN2A N2 EN N2X VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN2B N2X A1 N2Y VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN2C N2Y A0B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP2A N2 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP2B N2 A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP2C N2 A0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN2O P2 N2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP2O P2 N2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
* P3 = EN & A1 & A0
MN3A N3 EN N3X VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN3B N3X A1 N3Y VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN3C N3Y A0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP3A N3 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP3B N3 A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP3C N3 A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MN3O P3 N3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MP3O P3 N3 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
.ends
