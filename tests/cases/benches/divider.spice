** divider: a half-supply divider whose figure is known by hand
Vs top 0 {vdd}
R1 top mid 1k
R2 mid 0 1k
.control
op
let half_v = v(mid)
echo "half_v = $&half_v"
let current_ma = 1e3 * v(mid) / 1000
echo "current_ma = $&current_ma"
.endc
.end
