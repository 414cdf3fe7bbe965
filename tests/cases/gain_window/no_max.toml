# made-up test input for tests/test_plots.py: gain_band's min with no max anywhere
[[spec]]
name = "gain_band"
figure = "ac.gain_band_min_db"
min = 14.25

[[spec]]
name = "nf_band"
figure = "noise.nf_band_max_db"
max = 5.0
