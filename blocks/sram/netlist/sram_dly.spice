* sram_dly: write-side clock delay, Y = A delayed by four long-channel inverters, then a
* buffer. The write-port input latches (WA, DI, WE) close on CLKD = delayed CLK, so after
* the falling clock edge the write word line (6 gate delays: and2, predecoder, row driver)
* is off before the write data or address can change (hold on the cell, not a race).
.subckt sram_dly A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 N1 A VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
MP1 N1 A VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
MN2 N2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
MP2 N2 N1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
MN3 N3 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
MP3 N3 N2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
MN4 N4 N3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
MP4 N4 N3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
MN5 N5 N4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP5 N5 N4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MN6 Y N5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
MP6 Y N5 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
