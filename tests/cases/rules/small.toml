# ---------------------------------------------------------------------------
# small.toml : rule file with values on and off the grid
# ---------------------------------------------------------------------------
[units]
grid_um = 0.005

[rules]
"On.a"   = 0.125                      # on the grid
"Off.a"  = 0.126                      # 1 nm past a grid point
"Off.b"  = 0.1225                     # half a nanometre
"On.b"   = -0.005                     # negative, on the grid

[layers]
Metal1 = [8, 0]
Broken = [8]
