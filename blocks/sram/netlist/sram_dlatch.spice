* sram_dlatch: input register bit. Transparent while CLK=0, holds while CLK=1, so the
* value present at the rising edge is held through the evaluate phase (setup/hold to
* CLK rising). Transmission-gate latch; the feedback gate is off while transparent, so
* the write-in never fights a keeper.
.subckt sram_dlatch D CLK Q QB VDD VSS
*.PININFO D:I CLK:I Q:O QB:O VDD:B VSS:B
MNCK CKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCK CKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNTI D CKB X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPTI D CLK X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNI1 XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPI1 XB X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNI2 Y XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPI2 Y XB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNTF Y CLK X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPTF Y CKB X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNQ Q XB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQ Q XB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MNQB QB X VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPQB QB X VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends
