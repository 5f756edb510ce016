* sram_rsense: single-ended read sense of one column: a skewed inverter on RBL (strong
* pmos, weak nmos: trip point above VDD/2), so SO rises after RBL has fallen by ~0.4 VDD,
* earlier than a balanced gate would see it. SO = not RBL.
.subckt sram_rsense RBL SO VDD VSS
*.PININFO RBL:I SO:O VDD:B VSS:B
MN SO RBL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP SO RBL VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
.ends
