"""Views of a block for its users: xschem symbols, LEF abstracts, a Verilog-A behavioural
model and the generated datasheet (`elpix views`). The engine knows no block by name: a
block declares what it offers in blocks/<block>/views/views.toml."""
