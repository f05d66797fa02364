# Data latch, data drivers and LO buffers of the binary current cell of weight 1

gazlay::drivers drivers_b1 -wsw 1 -wlo 1
