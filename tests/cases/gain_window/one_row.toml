# made-up test input for tests/test_plots.py: gain_band with both bounds; its own max wins over gain_band_max's
[[spec]]
name = "gain_band_max"
figure = "ac.gain_band_max_db"
max = 19.0

[[spec]]
name = "gain_band"
figure = "ac.gain_band_min_db"
min = 13.5
max = 18.5
