# Drivers at weight 3: each NAND row falls back to two or one fingers, the LO rows because four would be off the grid
gazlay::drivers drv_w3 -wsw 3 -wlo 3
