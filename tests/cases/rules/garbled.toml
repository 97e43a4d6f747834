# ---------------------------------------------------------------------------
# garbled.toml : rule file with a TOML syntax error
# ---------------------------------------------------------------------------
[units]
grid_um = 0.005

[rules]
"Gat.a" = 0.13
"Gat.b" = = 0.18
