# made-up test input for tests/test_plots.py: not TOML
[[spec]
name = "gain_band"
