# Current cell stack of the 8-unit cell
gazlay::stack cell_b8 -units 8
