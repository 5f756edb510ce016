* sram_rpre: read bit-line precharge and keeper of one column. The precharge pmos is on
* while REN=0 (between reads); REN rising releases RBL just as the read word line rises.
* Half keeper (long weak pmos, gate = sense output SO): holds RBL high against the
* leakage of the unselected read stacks when the selected cell does not discharge; it
* lets go as soon as SO rises, so it only slows the discharge by its ~uA current.
.subckt sram_rpre RBL REN SO VDD
*.PININFO RBL:B REN:I SO:I VDD:B
MPP RBL REN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPK RBL SO VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
.ends
