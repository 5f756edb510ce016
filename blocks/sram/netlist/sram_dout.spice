* sram_dout: output register of one column (master-slave, no glitch on DO).
* Master: transparent while REN=1 (evaluate phase of a read), follows SO, closes when REN
* falls, i.e. before the precharge (also timed by REN) can move RBL/SO.
* Slave: transparent while CLK=0, so DO changes only after the falling clock edge and
* keeps its value through cycles without a read (REN stays 0, master holds).
* DO = SO: with bitcell8t's read stack on Q, a stored 1 discharges RBL, so SO = DO = the bit.
.subckt sram_dout SO REN CLK DO VDD VSS
*.PININFO SO:I REN:I CLK:I DO:O VDD:B VSS:B
MNR RENB REN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPR RENB REN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNC CKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPC CKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* master
MNTM SO REN M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPTM SO RENB M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNM1 MB M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPM1 MB M VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNM2 MF MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPM2 MF MB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNFM MF RENB M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPFM MF REN M VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* slave
MNTS MB CKB S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPTS MB CLK S VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNS1 SB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPS1 SB S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNS2 SF SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPS2 SF SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNFS SF CLK S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPFS SF CKB S VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* output: S = not SO, DO = not S = SO (S is also held by the slave's feedback pair)
MNO DO S VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
MPO DO S VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
.ends
