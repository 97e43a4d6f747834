# ---------------------------------------------------------------------------
# bad_symmetry.toml : rule file whose site symmetry is not a LEF one
# ---------------------------------------------------------------------------
version = 1

[units]
dbu_um  = 0.001
grid_um = 0.005

[layers]
Activ       = [1, 0]
Metal1      = [8, 0]
Metal1_text = [8, 25]
prBoundary  = [189, 4]

[site]
name     = "jutick"
symmetry = "Y Z"
width    = 0.48
height   = 2.94
