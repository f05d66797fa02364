# Current cell stack of the 4-unit cell
gazlay::stack cell_b4 -units 4
