** garbled_figure: a figure that is not a number
Vs top 0 1
R1 top 0 1k
.control
op
echo "broken_v = nan"
.endc
.end
