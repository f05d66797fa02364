#!/usr/bin/env bash
# Latched code with the data held only from setup to hold: scripts/latch_limits.sh FOLDER CORNER...
set -u

fail() {
    echo "latch_limits: $*" >&2
    exit 1
}

[ $# -ge 2 ] || fail "usage: latch_limits.sh FOLDER CORNER..."
root=$(cd "$(dirname "$0")/.." && pwd)
deck=${TRAN_DECK:-$root/build/xschem/tran.spice}
folder=$1
shift
[ -s "$deck" ] || fail "no deck at $deck; run make schematics first"
mkdir -p "$folder" || fail "cannot make $folder"
variant=$folder/tran.spice
cells=$(sed -n 's/^set cells = ( \(.*\) )$/\1/p' "$deck" | wc -w)
record=$(sed -n 's/^let nrecord = \([0-9]*\)$/\1/p' "$deck")
[ "$cells" -eq 19 ] && [ -n "$record" ] || fail "$deck names no 19 cells or no record length"

# data window
cat > "$folder/data.txt" <<'EOF'
* data valid from tsetup before each rising CLK edge to thold after the next
* falling edge, at 50 % points of the CLK pin, and complemented outside that
* window; the complement turns over in the middle of CLK low
  let tsetup = 100p
  let thold = 0
  let clk_rise_delay = 0
  let clk_fall_delay = 0
  let bits = 0 * vector(nsamples * 19)
  let input = 0
  foreach source $inputs
    let wave = 0 * vector(6 + 12 * (nsamples - 1))
    let wave[2] = ton
    let wave[4] = tup
    let n = 0
    while n < nsamples
      let code = sequence[n]
      if input < 4
        let bit = floor(code / 2^input) - 2 * floor(code / 2^(input + 1))
      else
        let bit = floor(code / 16) gt input - 4
      end
      let bits[input * nsamples + n] = bit
      if n = 0
        let wave[5] = vlev * bit
        let wave[1] = settled * wave[5]
        let wave[3] = wave[1]
      else
        let rise = (k0 + n + clkphase) * ts
        let m = 12 * n - 6
        let wave[m] = rise - ts / 2 + clk_fall_delay + thold - tdata / 2
        let wave[m + 1] = vlev * previous
        let wave[m + 2] = rise - ts / 2 + clk_fall_delay + thold + tdata / 2
        let wave[m + 3] = vlev * (1 - previous)
        let wave[m + 4] = rise - ts / 4 - tdata / 2
        let wave[m + 5] = vlev * (1 - previous)
        let wave[m + 6] = rise - ts / 4 + tdata / 2
        let wave[m + 7] = vlev * (1 - bit)
        let wave[m + 8] = rise + clk_rise_delay - tsetup - tdata / 2
        let wave[m + 9] = vlev * (1 - bit)
        let wave[m + 10] = rise + clk_rise_delay - tsetup + tdata / 2
        let wave[m + 11] = vlev * bit
      end
      let previous = bit
      let n = n + 1
    end
    alter @{$source}[pwl] = wave
    let input = input + 1
  end

EOF

# held code
cat > "$folder/check.txt" <<'EOF'
* code held by every cell, read just before the next data window opens
linearize
let tread = tsetup + tdata
let wrong_bits = 0
let checked_bits = 0
let margin_v = vlev
let input = 0
foreach cell $cells
  let dp = v(xdut.{$cell}.dp) - vlev / 2
  let dn = v(xdut.{$cell}.dn) - vlev / 2
  let n = nsettle
  while n < nsettle + nrecord
    let bit = bits[input * nsamples + n]
    let k = floor(((k0 + n + 1 + clkphase) * ts + clk_rise_delay - tread) / grid)
    let polarity = 2 * bit - 1
    let margin = min(polarity * dp[k], -polarity * dn[k])
    if margin <= 0
      let wrong_bits = wrong_bits + 1
    end
    if margin < margin_v
      let margin_v = margin
    end
    let checked_bits = checked_bits + 1
    let n = n + 1
  end
  let input = input + 1
end
print wrong_bits checked_bits margin_v
EOF

# Only the deck's record part runs, which starts settled from the operating
# point. One sample is added after the record, on the first code again, so that
# the last record sample is also held through CLK low. Only dp and dn of each
# cell are saved.
record_part() {
    sed -e 's/^let firstpart = 0$/let firstpart = 1/' \
        -e 's/^set cellnets = ( .* )$/set cellnets = ( dp dn )/' \
        -e '/^\* largest drain-source/,/^\.endc/{/^\.endc/!d}' \
        "$@" "$deck"
}

# The CLK pin lags the bench's CLK source by its two-inverter buffer, so the
# window is placed by the buffer's delays, which a short run at each corner
# measures first.
cat > "$folder/delay.txt" <<'EOF'
  let part = part + 1
end
let half = vlev / 2
meas tran clk_rise_delay trig v(clk_in) val=$&half rise=2 targ v(clk) val=$&half rise=2
meas tran clk_fall_delay trig v(clk_in) val=$&half fall=2 targ v(clk) val=$&half fall=2
EOF
probe=$folder/probe.spice
record_part -e 's/^    let tstop = (k0 + nsamples) \* ts$/    let tstop = (k0 + 3) * ts/' \
    -e 's/^save v(outp) .*/& v(clk_in)/' \
    -e "/^\.endc/e cat \"$folder/delay.txt\"" > "$probe"
for line in '^let firstpart = 1$' '^    let tstop = (k0 + 3) \* ts$' '^save v(outp) .* v(clk) v(clk_in)$' \
    '^set cellnets = ( dp dn )$' '^meas tran clk_fall_delay '; do
    grep -q "$line" "$probe" || fail "the delay run lacks $line"
done

record_part -e 's/^let nsamples = nsettle + nrecord$/let nsamples = nsettle + nrecord + 1/' \
    -e 's/codes\[n - nsettle\]$/codes[(n - nsettle) % nrecord]/' \
    -e '/^\* data, launched/,/^\* CLK buffer input high/{/^\* CLK buffer input high/!d}' \
    -e "/^\* CLK buffer input high/e cat \"$folder/data.txt\"" \
    -e "/^\.endc/e printf '  let part = part + 1\\nend\\n'; cat \"$folder/check.txt\"" > "$variant"
grep -q '^ *let launch = \|^meas tran\|^wrdata ' "$variant" && fail "the variant keeps part of the deck's data or figures"
for line in '^let firstpart = 1$' '^\.nodeset ' '^let nsamples = nsettle + nrecord + 1$' '^let clkphase = ' \
    'codes\[(n - nsettle) % nrecord\]$' '^  let tsetup = 100p$' '^  let thold = 0$' '^set cellnets = ( dp dn )$' \
    '^  let clk_rise_delay = 0$' '^  let clk_fall_delay = 0$' \
    '^let tmax = ' '^option method=gear ' '^  let part = part + 1$' '^print wrong_bits '; do
    grep -q "$line" "$variant" || fail "the variant lacks $line"
done

for corner in "$@"; do
    (
        start=$(date +%s)
        bash "$root/scripts/run_bench.sh" "$probe" "$corner" "$folder/$corner/delay" > "$folder/$corner.delay.txt" || exit 1
        rise=$(sed -n 's/^clk_rise_delay \([^ ]*\)$/\1/p' "$folder/$corner.delay.txt")
        fall=$(sed -n 's/^clk_fall_delay \([^ ]*\)$/\1/p' "$folder/$corner.delay.txt")
        [ -n "$rise" ] && [ -n "$fall" ] || exit 1
        sed -e "s/^  let clk_rise_delay = 0$/  let clk_rise_delay = $rise/" \
            -e "s/^  let clk_fall_delay = 0$/  let clk_fall_delay = $fall/" "$variant" > "$folder/$corner.spice"
        grep -q "^  let clk_fall_delay = $fall\$" "$folder/$corner.spice" || exit 1
        BENCH_TIMEOUT=${BENCH_TIMEOUT:-7200} bash "$root/scripts/run_bench.sh" "$folder/$corner.spice" "$corner" "$folder/$corner" > "$folder/$corner.txt" || exit 1
        echo "clk_rise_delay $rise" >> "$folder/$corner.txt"
        echo "clk_fall_delay $fall" >> "$folder/$corner.txt"
        echo "seconds $(( $(date +%s) - start ))" >> "$folder/$corner.txt"
    ) &
done
wait

for corner in "$@"; do
    figures=$folder/$corner.txt
    grep -q '^seconds ' "$figures" 2>/dev/null || fail "the run at $corner failed (see $folder/$corner/delay/run.log and $folder/$corner/run.log)"
    for name in wrong_bits checked_bits margin_v clk_rise_delay clk_fall_delay; do
        grep -q "^$name " "$figures" || fail "no $name at $corner"
    done
    awk -v want=$(( cells * record )) '$1 == "checked_bits" { exit $2 != want }' "$figures" ||
        fail "not all $(( cells * record )) bits were checked at $corner"
    echo "$corner: $(tr '\n' ' ' < "$figures")"
done
