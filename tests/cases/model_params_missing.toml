# model_params_missing.toml  a parameter table without the strobe figures
[[point]]
vdd          = 1.2
temp         = 27.0
foot         = 0.5067
cell_k       = 0.000153
cell_vt      = 0.524
cell_alpha   = 1.32
cell_lambda  = 0.144
ref_k        = 0.000153
ref_vt       = 0.524
ref_alpha    = 1.32
ref_lambda   = 0.192
leak         = 9.1e-12
cap_top      = 7.93e-14
cap_bottom   = 7.93e-14
sigma_offset = 0.0247
sigma_strobe = 9.5e-12
sigma_cell   = 0.036
sigma_ref    = 0.047
