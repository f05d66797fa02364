# Current cell stack of the 1-unit cell
gazlay::stack cell_b1 -units 1
