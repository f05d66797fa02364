# Record variants of the tran testbench: tclsh scripts/record_benches.tcl OUT.sch SAMPLES BIN[,BIN]
# benches/twotone.sch is written by: tclsh scripts/record_benches.tcl benches/twotone.sch 128 9,11

set root [file dirname [file dirname [file normalize [info script]]]]
set template [file join $root benches tran.sch]

proc fail {message} {
    puts stderr "record_benches: $message"
    exit 1
}

proc gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# codes of the tones sampled offset/64 of a sample late, or nothing if a level sits on a rounding tie
proc sampled {samples bins amplitude offset} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < $samples} {incr n} {
        set level 127.5
        foreach bin $bins {
            set level [expr {$level + $amplitude * sin(2 * $pi * $bin * ($n + $offset / 64.0) / $samples)}]
        }
        if {abs($level - floor($level) - 0.5) < 1e-6} {
            return {}
        }
        lappend codes [expr {int(floor($level + 0.5))}]
    }
    return $codes
}

# magnitudes of the plain DFT of 2c - 255 at bins 0 to samples/2
proc spectrum {codes} {
    set samples [llength $codes]
    set pi [expr {acos(-1)}]
    for {set m 0} {$m < $samples} {incr m} {
        set cosine($m) [expr {cos(2 * $pi * $m / $samples)}]
        set sine($m) [expr {sin(2 * $pi * $m / $samples)}]
    }
    set result {}
    for {set k 0} {$k <= $samples / 2} {incr k} {
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach code $codes {
            set m [expr {$k * $n % $samples}]
            set real [expr {$real + (2 * $code - 255) * $cosine($m)}]
            set imaginary [expr {$imaginary - (2 * $code - 255) * $sine($m)}]
            incr n
        }
        lappend result [expr {hypot($real, $imaginary)}]
    }
    return $result
}

# largest spur against the tone, or larger IM3 product against the smaller tone
proc floor_ratio {magnitudes bins} {
    if {[llength $bins] == 1} {
        set spur 0.0
        for {set k 1} {$k < [llength $magnitudes]} {incr k} {
            if {$k != $bins} {
                set spur [expr {max($spur, [lindex $magnitudes $k])}]
            }
        }
        return [expr {$spur / [lindex $magnitudes $bins]}]
    }
    lassign $bins low high
    set product [expr {max([lindex $magnitudes [expr {2 * $low - $high}]], [lindex $magnitudes [expr {2 * $high - $low}]])}]
    return [expr {$product / min([lindex $magnitudes $low], [lindex $magnitudes $high])}]
}

if {$argc != 3} {
    fail "usage: record_benches.tcl OUT.sch SAMPLES BIN\[,BIN\]"
}
lassign $argv out samples binlist

# arguments
# The phase search costs samples^2 / 2 terms per offset, about 25 s at 1024.
if {![string is digit -strict $samples] || $samples < 8 || $samples > 1024} {
    fail "SAMPLES must be a whole number from 8 to 1024, not '$samples'"
}
set bins [split $binlist ,]
if {[llength $bins] ni {1 2}} {
    fail "give one tone bin or two, such as 3 or 9,11, not '$binlist'"
}
foreach bin $bins {
    if {![string is digit -strict $bin] || $bin < 1 || $bin >= $samples / 2} {
        fail "tone bin '$bin' must lie from 1 to [expr {$samples / 2 - 1}]"
    }
    if {[gcd $bin $samples] != 1} {
        fail "tone bin $bin shares a factor with the $samples-sample record"
    }
}
if {[llength $bins] == 2 && [lindex $bins 0] == [lindex $bins 1]} {
    fail "the two tone bins must differ"
}
set bins [lsort -integer $bins]
set name [file rootname [file tail $out]]
if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
    fail "bench name '$name' must be lower case letters, digits and underscores"
}

# IM3 products inside the band
if {[llength $bins] == 2} {
    lassign $bins low high
    foreach product [list [expr {2 * $low - $high}] [expr {2 * $high - $low}]] {
        if {$product < 1 || $product > $samples / 2} {
            fail "IM3 product of bins $low and $high at bin $product lies outside 1 to [expr {$samples / 2}]"
        }
    }
}

# code table: full scale shared between the tones
# A level on a rounding tie (such as 127.5 at a zero crossing) always rounds
# up, which moves the mean off mid-scale and puts a line on the LO bin. We
# sample the sines k/64 of a sample late and keep the k whose table has no
# tie, exactly mid-scale as its mean and the lowest spur or IM3 products in
# its plain DFT; a k must beat the one before by 1e-9 to win, because k and
# 64 - k give mirrored tables with the same spectrum.
set amplitude [expr {127.5 / [llength $bins]}]
set best {}
for {set offset 0} {$offset < 64} {incr offset} {
    set candidate [sampled $samples $bins $amplitude $offset]
    if {![llength $candidate] || 2 * [tcl::mathop::+ {*}$candidate] != 255 * $samples} {
        continue
    }
    set ratio [floor_ratio [spectrum $candidate] $bins]
    if {![llength $best] || $ratio < [lindex $best 0] * (1 - 1e-9)} {
        set best [list $ratio $offset $candidate]
    }
}
if {![llength $best]} {
    fail "no offset of bins $binlist over $samples samples keeps the mean at mid-scale"
}
lassign $best ratio offset codes
set table {}
for {set first 0} {$first < $samples} {incr first 16} {
    set prefix [expr {$first ? "+" : "compose codes values"}]
    lappend table "$prefix [join [lrange $codes $first [expr {$first + 15}]]]"
}

if {[llength $bins] == 1} {
    set title "a full-scale tone over a $samples-sample record"
    set comment "* code table: bin $bins of $samples, sampled $offset/64 of a sample late, 127.5 codes"
} else {
    set title "two tones at -6 dBFS over a $samples-sample record"
    set comment "* code table: bins [join $bins { and }] of $samples, sampled $offset/64 of a sample late, [format %g $amplitude] codes each"
}

# template
if {[catch {open $template} channel]} {
    fail "cannot read $template"
}
set lines [split [read $channel] \n]
close $channel

set result {}
set found {title 0 nrecord 0 table 0 firstpart 0}
set skipping 0
foreach line $lines {
    if {$skipping} {
        if {[string match "+ *" $line]} {
            continue
        }
        set skipping 0
    }
    if {[regexp {^T \{tran: [^\}]*\}(.*)$} $line -> rest]} {
        lappend result "T \{$name: $title, from the operating point\}$rest"
        lappend result "T \{$name: generated by scripts/record_benches.tcl from benches/tran.sch, do not edit\} -400 -800 0 0 0.3 0.3 \{\}"
        dict incr found title
    } elseif {$line eq "let firstpart = 0"} {
        # the record alone: the power-up and its switch voltages belong to tran
        lappend result "let firstpart = 1"
        dict incr found firstpart
    } elseif {[regexp {^let nrecord = } $line]} {
        lappend result "let nrecord = $samples"
        dict incr found nrecord
    } elseif {[string match "\\* code table:*" $line]} {
        lappend result $comment
        set skipping 1
    } elseif {[string match "compose codes values *" $line]} {
        lappend result {*}$table
        set skipping 1
        dict incr found table
    } else {
        lappend result $line
    }
}
dict for {part count} $found {
    if {$count != 1} {
        fail "$template holds $count places for the $part, not one"
    }
}

if {[catch {
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [join $result \n]
    close $channel
} message]} {
    fail "cannot write $out ($message)"
}
puts "wrote $out: $samples samples, [llength $bins] tone(s) at bin [join $bins ,]"
