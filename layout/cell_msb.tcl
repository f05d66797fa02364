# Current cell stack of an MSB cell, 16 units
gazlay::stack cell_msb -units 16
