v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@VDD @@VSS @@VRST @@AB @@TX @@TX2 @@RST @@ROW @@COL @symname"
template="name=x1"
description="7T global-shutter pixel with in-pixel CDS (IHP SG13G2, 3.3 V devices)"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 150 100 150 {}
L 4 -100 -20 -100 150 {}
L 4 100 -20 100 150 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
T {VDD} -96 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
T {VSS} -96 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VRST dir=inout}
T {VRST} -96 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=AB dir=inout}
T {AB} -96 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TX dir=inout}
T {TX} -96 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TX2 dir=inout}
T {TX2} -96 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=RST dir=inout}
T {RST} -96 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ROW dir=inout}
T {ROW} -96 134 0 0 0.15 0.15 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=COL dir=inout}
T {COL} 96 -6 0 1 0.15 0.15 {}
T {@symname} 0 -42 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 154 0 0 0.2 0.2 {hcenter=true}
