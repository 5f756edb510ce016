* sram_wdrv: write driver of one column. WBLB = NAND(WE, D), WBL = NAND(WE, DB): with the
* latched write enable WE=1 the pair carries the latched datum (full swing), with WE=0 both
* rest high. Gated by the latched WE, not by the clock, so the bit lines are steady for the
* whole time the write word line is on (it is the word line that times the write).
* Series nmos 1.2u each: the pull-down must win over the cell's pull-up through the access
* device (write margin is the bitcell's; this only keeps the driver from eating it).
.subckt sram_wdrv D DB WE WBL WBLB VDD VSS
*.PININFO D:I DB:I WE:I WBL:O WBLB:O VDD:B VSS:B
MNB1 WBLB WE SB VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MNB2 SB D VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MPB1 WBLB WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPB2 WBLB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNT1 WBL WE ST VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MNT2 ST DB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MPT1 WBL WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPT2 WBL DB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
