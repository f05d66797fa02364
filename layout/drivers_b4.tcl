# Data latch, data drivers and LO buffers of the binary current cell of weight 4

gazlay::drivers drivers_b4 -wsw 4 -wlo 4
