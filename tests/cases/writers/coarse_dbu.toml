# ---------------------------------------------------------------------------
# coarse_dbu.toml : rule file with a 10 nm database unit
# ---------------------------------------------------------------------------
version = 1

[units]
dbu_um  = 0.01
grid_um = 0.005

[layers]
Activ       = [1, 0]
Metal1      = [8, 0]
Metal1_text = [8, 25]
prBoundary  = [189, 4]

[site]
name     = "jutick"
symmetry = "Y"
width    = 0.48
height   = 2.94
