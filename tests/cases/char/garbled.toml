# ---------------------------------------------------------------------------
# garbled.toml : characterisation setup with a TOML syntax error
# ---------------------------------------------------------------------------
library = "jutest"
netlist = "tests/cases/char/{cell}.spice"

[grid
slew_ns = [0.02, 0.1]
