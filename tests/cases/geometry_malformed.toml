[optics]
m = 0.9009
z_um = "tall"
