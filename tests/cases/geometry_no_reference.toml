# No reference diode is named.

[optics]
m = 0.9009
z_um = 2712.89
led_x_um = 0.0
led_y_um = 24230.28
reference_current_ua = 0.8

height_um = 836.3628

[[track]]
name = "m2"
fixed_edge_um = 21401.88
grows = "outward"
width_rad = 0.01159657
pitch_rad = 0.01227185
positions = 11
centre = 6

[[track]]
name = "inc"
fixed_edge_um = 22500.0
grows = "outward"
width_rad = 0.00613592
pitch_rad = 0.01227185
positions = 1
centre = 1
