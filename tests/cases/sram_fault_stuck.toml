# Stuck-at-0 bit: in bitcell row 6, column 9 the Q-side pull-down's gate is tied to VDD,
# so Q cannot be written to 1 (the pull-down wins over the 0.2 um access device).
# The pattern test must report reads of row 6 with bit 9 wrong.
[cell]
row = 6
col = 9
[[cell.edit]]
device = "MPD1"
pin = "g"
net = "VDD"
