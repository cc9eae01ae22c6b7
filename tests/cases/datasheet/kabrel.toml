# A small configuration for tests/test_datasheet_tables.py: two corners, two cells, the pulse rows.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"

[[cell]]
name = "kabrel_csa"
schematic = "ip/kabrel_csa.spice"
layout = "build/layout/kabrel_csa.gds"

[[cell]]
name = "kabrel_disc"
schematic = "ip/kabrel_disc.spice"

[[spec]]
name = "peak_a"
figure = "pulse.peak_a_mv"
min = 180
unit = "mV"

[[spec]]
name = "range_ratio"
figure = "pulse.range_ratio"
min = 0.225
max = 0.275

[[spec]]
name = "recovery_a"
figure = "pulse.settle_a_ns"
max = 10
unit = "ns"
corners = ["ss_cold"]

[[spec]]
name = "model_peak"
figure = "model.peak_error_pct"
max = 5
unit = "%"
