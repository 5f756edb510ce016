* sram_wldrv3: row (word-line) driver for 64 rows (three 2->4 groups) or 32/128 with a 1->2 group: WL = AND of 3 predecoded lines.
* NAND3 (series nmos 0.9u each) + inverter n 1u / p 2u: drives a word line of up to
* ~128 bitcell gates plus wire with a slew below ~100 ps at tt (sized by simulation).
.subckt sram_wldrv3 P0 P1 P2 WL VDD VSS
*.PININFO P0:I P1:I P2:I WL:O VDD:B VSS:B
MN0 N P0 S1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN1 S1 P1 S2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MN2 S2 P2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
MP0 N P0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP1 N P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MP2 N P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNO WL N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MPO WL N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
