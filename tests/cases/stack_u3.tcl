gazlay::stack stack_u3 -units 3
