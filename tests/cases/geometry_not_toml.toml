[optics
m = 0.9009
