** 8T bitcell: 6T storage (Q, QB) + 2T read stack on RWL/RBL (read never disturbs Q)
** Read: RBL precharged high, RWL high; RBL discharges when Q=1 (MRD gate on Q).
.subckt bitcell8t WBL WBLB WWL RWL RBL VDD VSS
*.PININFO WBL:B WBLB:B WWL:I RWL:I RBL:B VDD:B VSS:B
MPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPD1 Q QB VSS VSS sg13_lv_nmos w=0.29u l=0.13u ng=1 m=1
MPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MPD2 QB Q VSS VSS sg13_lv_nmos w=0.29u l=0.13u ng=1 m=1
MPG1 WBL WWL Q VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
MPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
MRD RX Q VSS VSS sg13_lv_nmos w=0.29u l=0.13u ng=1 m=1
MRA RBL RWL RX VSS sg13_lv_nmos w=0.29u l=0.13u ng=1 m=1
.ends
