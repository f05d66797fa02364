# Data latch, data drivers and LO buffers of the binary current cell of weight 2

gazlay::drivers drivers_b2 -wsw 2 -wlo 2
