# Small locked-limits file for the datasheet generator's tests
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
vdd = 1.14
temp = -40
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
cap = "bcs"

[[spec]]
name = "psrr_dc"
figure = "psrr.dc_db"
min = 30
unit = "dB"
about = "rejection at DC"

[[spec]]
name = "clock_swing"
figure = "osc.swing_pct"
min = 90
unit = "%"
about = "CLK swing"

[[spec]]
name = "phase_noise"
figure = "noise.pn_1mhz_dbc"
max = -95
unit = "dBc/Hz"
about = "Leeson estimate at 1 MHz"
stretch = true

[[spec]]
name = "supply_current"
figure = "osc.idd_ma"
max = 5
unit = "mA"
about = "supply current"
corners = ["tt"]
reason = "typical only"
