# Replica study with two pairs, as sizing/replica_mismatch.py writes it

[study]
models      = "tt_mm"
temp        = 27
seed        = 1
samples     = 400

[[pair]]
cell              = "mos_resistor"
units             = 4
unit_w            = 3.75
replica_ua        = 49.204
unit_sigma_mv     = 4.234
one_unit_mv       = [-0.090, 4.531]
separate_mv       = [-0.013, 3.078]
whole_mv          = [-0.266, 4.721]

[[pair]]
cell              = "mos_resistor_500"
units             = 8
unit_w            = 3.00
replica_ua        = 14.698
unit_sigma_mv     = 4.734
one_unit_mv       = [-0.107, 5.127]
separate_mv       = [0.134, 2.357]
whole_mv          = [0.001, 5.072]
