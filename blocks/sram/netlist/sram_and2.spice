* sram_and2: port clock gate, Y = A and B (CLK and the latched port enable -> WEN/REN).
* NAND2 + strong inverter (n 2u / p 4u): REN drives a column group's precharge gates and
* output-register clocks plus a predecoder enable.
.subckt sram_and2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA N A S1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MNB S1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPA N A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPB N B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNO Y N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MPO Y N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
