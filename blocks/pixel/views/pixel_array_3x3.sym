v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@VDD @@VSS @@AB_0 @@TX_0 @@TX2_0 @@RST_0 @@ROW_0 @@VRST_0 @@AB_1 @@TX_1 @@TX2_1 @@RST_1 @@ROW_1 @@VRST_1 @@AB_2 @@TX_2 @@TX2_2 @@RST_2 @@ROW_2 @@VRST_2 @@COL_0 @@COL_1 @@COL_2 @symname"
template="name=x1"
description="7T global-shutter pixel with in-pixel CDS (IHP SG13G2, 3.3 V devices)"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 390 100 390 {}
L 4 -100 -20 -100 390 {}
L 4 100 -20 100 390 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -96 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -96 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=AB_0 dir=inout}
T {AB_0} -96 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TX_0 dir=inout}
T {TX_0} -96 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TX2_0 dir=inout}
T {TX2_0} -96 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=RST_0 dir=inout}
T {RST_0} -96 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ROW_0 dir=inout}
T {ROW_0} -96 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VRST_0 dir=inout}
T {VRST_0} -96 134 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=AB_1 dir=inout}
T {AB_1} -96 154 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=TX_1 dir=inout}
T {TX_1} -96 174 0 0 0.15 0.15 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=TX2_1 dir=inout}
T {TX2_1} -96 194 0 0 0.15 0.15 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=RST_1 dir=inout}
T {RST_1} -96 214 0 0 0.15 0.15 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=ROW_1 dir=inout}
T {ROW_1} -96 234 0 0 0.15 0.15 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=VRST_1 dir=inout}
T {VRST_1} -96 254 0 0 0.15 0.15 {}
L 4 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=AB_2 dir=inout}
T {AB_2} -96 274 0 0 0.15 0.15 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=TX_2 dir=inout}
T {TX_2} -96 294 0 0 0.15 0.15 {}
L 4 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=TX2_2 dir=inout}
T {TX2_2} -96 314 0 0 0.15 0.15 {}
L 4 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=RST_2 dir=inout}
T {RST_2} -96 334 0 0 0.15 0.15 {}
L 4 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=ROW_2 dir=inout}
T {ROW_2} -96 354 0 0 0.15 0.15 {}
L 4 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=VRST_2 dir=inout}
T {VRST_2} -96 374 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=COL_0 dir=inout}
T {COL_0} 96 -6 0 1 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=COL_1 dir=inout}
T {COL_1} 96 14 0 1 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=COL_2 dir=inout}
T {COL_2} 96 34 0 1 0.15 0.15 {}
T {@symname} 0 -42 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 394 0 0 0.2 0.2 {hcenter=true}
