# Wrong address: the outputs of the write-port row drivers of rows 4 and 5 swapped in the
# netlist (a write to address 4 lands in row 5 and vice versa; reads decode correctly).
# Rows 4 and 5 hold different checkerboard words, so the pattern test must fail.
[[swap]]
a = "WWL4"
b = "WWL5"
instances = "^Xwd[45] "
