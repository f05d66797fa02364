gazlay::ring ring_pfet5v_min -type nwell -around [gazlay::mos ring_pfet5v_min_core -device pfet_g5v0d10v5 -w 0.42 -l 0.5 -fingers 1 -ring none]
