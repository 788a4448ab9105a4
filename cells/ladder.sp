.subckt ladder TOP FB REF VSS

* END DUMMIES
xdtop TOP TOP VSS rhigh w=1u l=13.4u b=0         ; same unit as the string
xdbot VSS VSS VSS rhigh w=1u l=13.4u b=0         ; same unit as the string

* TOP TO FB
* Every unit is 20 kOhm (w = 1u, l = 13.4u), so the string carries 5 uA at 1.3 V.
xr1 TOP FB VSS rhigh w=1u l=13.4u b=0

* FB TO REF
xr2 FB TAP2 VSS rhigh w=1u l=13.4u b=0
xr3 TAP2 TAP3 VSS rhigh w=1u l=13.4u b=0
xr4 TAP3 REF VSS rhigh w=1u l=13.4u b=0

* REF TO VSS
xr5 REF TAP5 VSS rhigh w=1u l=13.4u b=0
xr6 TAP5 TAP6 VSS rhigh w=1u l=13.4u b=0
xr7 TAP6 TAP7 VSS rhigh w=1u l=13.4u b=0
xr8 TAP7 TAP8 VSS rhigh w=1u l=13.4u b=0
xr9 TAP8 TAP9 VSS rhigh w=1u l=13.4u b=0
xr10 TAP9 TAP10 VSS rhigh w=1u l=13.4u b=0
xr11 TAP10 TAP11 VSS rhigh w=1u l=13.4u b=0
xr12 TAP11 TAP12 VSS rhigh w=1u l=13.4u b=0
xr13 TAP12 VSS VSS rhigh w=1u l=13.4u b=0
.ends ladder
