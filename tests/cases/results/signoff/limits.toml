[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
about = "256-code ramp on the model"
max = 0.5

[[spec]]
name = "inl"
figure = "linearity.inl_lsb"
about = "256-code ramp on the model"
max = 1
