gazlay::ring ring_quad -type substrate -around [gazlay::quad ring_quad_core -w 2 -l 0.15 -fingers 1 -ring none]
