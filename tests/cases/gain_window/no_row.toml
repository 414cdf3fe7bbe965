# made-up test input for tests/test_plots.py: no gain_band row, only its max
[[spec]]
name = "gain_band_max"
figure = "ac.gain_band_max_db"
max = 17.75
