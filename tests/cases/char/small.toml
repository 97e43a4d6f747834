# ---------------------------------------------------------------------------
# small.toml : characterisation setup on a 2x2 grid
# ---------------------------------------------------------------------------
library = "jutest"
netlist = "tests/cases/char/{cell}.spice"
lef     = "tests/cases/char/cells.lef"

[spice]
models  = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
section = "mos_{process}"
osdi    = ["$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
           "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi"]
reltol  = 1e-4
power   = "VDD"
ground  = "VSS"

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25

[[corner]]
name    = "slow_1p08V_125C"
process = "ss"
vdd     = 1.08
temp    = 125

[grid]
slew_ns        = [0.02, 0.1]
load_pf        = [0.001, 0.01]
capacitance_at = [1, 0]
specify_at     = [0, 1]

[window]
start_ns         = 0.05
settle_ns        = 0.5
settle_ns_per_pf = 40.0
settle_tolerance = 0.01
step_fraction    = 15
step_ps_per_pf   = 100
step_min_ps      = 1
step_max_ps      = 20

[[cell]]
name      = "JU_INV_X1"
footprint = "inv"
outputs   = { Y = "!A" }

[[cell]]
name      = "JU_BUF_X1"
footprint = "buf"
outputs   = { X = "A" }

[[cell]]
name      = "JU_XNOR2_X1"
outputs   = { Y = "A&B | !A&!B" }

[[cell]]
name     = "JU_TAP"
physical = "tap"

[[cell]]
name     = "JU_FILL1"
physical = "filler"
