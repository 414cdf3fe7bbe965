# made-up test input for tests/test_plots.py: a window the wrong way round (min over max)
[[spec]]
name = "gain_band"
figure = "ac.gain_band_min_db"
min = 17.75

[[spec]]
name = "gain_band_max"
figure = "ac.gain_band_max_db"
max = 14.25
