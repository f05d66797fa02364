# Data latch, data drivers and LO buffers of one MSB current cell

gazlay::drivers drivers_msb -wsw 16 -wlo 16
