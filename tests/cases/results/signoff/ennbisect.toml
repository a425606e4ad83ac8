include = "signoff/limits.toml"

[[spec]]
name = "window_width"
figure = "window.width_mv"
about = "window width"
min = 1.76
