# Small configuration for the datasheet generator's tests
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "psrr_ends"
figure = "psrr.dc_db"
min = 30
unit = "dB"
about = "rejection at DC at both supply ends"
at = {vdd = [1.14, 1.32]}

[[spec]]
name = "duty_mismatch"
figure = "bufduty.duty_pct"
min = 40
max = 60
unit = "%"
about = "duty under mismatch"
samples = 2
corners = ["tt", "ss_cold"]
reason = "test"

[[spec]]
name = "model_row"
figure = "model.freq_error_pct"
max = 0.5
unit = "%"
about = "a row whose bench is not in the run"
