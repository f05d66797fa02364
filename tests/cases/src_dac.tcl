gazlay::csarray src_dac -w 8 -l 4 -fingers 2 -pattern [gazlay::dacmap] -counts [gazlay::daccounts] -dummies 1
