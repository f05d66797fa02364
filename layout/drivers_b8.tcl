# Data latch, data drivers and LO buffers of the binary current cell of weight 8

gazlay::drivers drivers_b8 -wsw 8 -wlo 8
