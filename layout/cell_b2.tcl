# Current cell stack of the 2-unit cell
gazlay::stack cell_b2 -units 2
