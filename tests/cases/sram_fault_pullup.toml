# Read-disturb class fault: the Q-side pull-up of bitcell row 9, column 2 removed. A 1 is
# then written only to VDD - Vth through the nmos access device and left floating; the
# cell must be seen failing by the pattern test (weak 1 at the read stack, or lost).
[cell]
row = 9
col = 2
[[cell.edit]]
device = "MPU1"
remove = true
