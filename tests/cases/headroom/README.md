# Headroom test input

slow_cold_three_devices.txt holds six columns (the vds and vdsat of three devices) cut from a
headroom sweep of the schematic at slow_cold, kept in ngspice's wrdata layout.
