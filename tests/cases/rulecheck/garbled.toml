# ---------------------------------------------------------------------------
# garbled.toml : rule file with an unclosed inline table
# ---------------------------------------------------------------------------
version = 1

[units]
dbu_um  = 0.001
grid_um = 0.005

[template]
poly_edge = { value = 0.09, formula = "Gat.b / 2"
