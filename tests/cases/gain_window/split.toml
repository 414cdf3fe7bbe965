# made-up test input for tests/test_plots.py: the gain window in two rows, as signoff/birga-cases.toml writes it
[[spec]]
name = "gain_band"
figure = "ac.gain_band_min_db"
min = 14.25

[[spec]]
name = "gain_band_max"
figure = "ac.gain_band_max_db"
max = 17.75
