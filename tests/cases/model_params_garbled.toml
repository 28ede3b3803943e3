# model_params_garbled.toml  a parameter table cut off mid-line
[[point]]
vdd          = 1.2
temp         = 27.0
foot         = 0.5067
cell_k       = 0.000153
cell_vt      =
