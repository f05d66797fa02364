# A pfet row in its n-well ring above an nfet row in its substrate ring

proc gazlay::Place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0um 0um parent [Um [Snap $x]] [Um [Snap $y]]
}

proc gazlay::cmos {name args} {
    variable rule
    variable device
    variable netlists
    variable shapes
    set options [Options cmos {wp \0required wn \0required l 0.15 fingers 1 nets ""} $args]
    CellName cmos $name
    CellName cmos ${name}_p
    CellName cmos ${name}_n
    set pinfo $device(pfet_01v8)
    set ninfo $device(nfet_01v8)
    set wp [Size cmos wp [dict get $options wp] [dict get $pinfo wmin] [dict get $pinfo wmax]]
    set wn [Size cmos wn [dict get $options wn] [dict get $ninfo wmin] [dict get $ninfo wmax]]
    set length [Size cmos l [dict get $options l] [dict get $pinfo lmin] [dict get $pinfo lmax]]
    set fingers [Fingers cmos [dict get $options fingers]]

    set nets [dict get $options nets]
    if {$nets eq ""} {
        set nets {p {OUT IN VDD} n {OUT IN VSS}}
    }
    if {[catch {dict size $nets}] || [lsort [dict keys $nets]] ne {n p}} {
        Fail cmos "-nets must give {drain gate source} for p and for n"
    }
    set ports {}
    foreach side {p n} {
        set terminals [dict get $nets $side]
        if {[llength $terminals] != 3} {
            Fail cmos "-nets entry for $side must be {drain gate source}, got '$terminals'"
        }
        lassign $terminals drain - source
        if {$drain eq $source} {
            Fail cmos "the $side device has drain and source both on $drain"
        }
        foreach net $terminals {
            NetName cmos $net
            if {$net eq [expr {$side eq "p" ? "VSS" : "VDD"}]} {
                Fail cmos "the $side device cannot reach $net, the other row's body net"
            }
            if {$net ni $ports && $net ni {VDD VSS}} {
                lappend ports $net
            }
        }
    }
    set shared {}
    set single {}
    foreach net $ports {
        if {$net in [dict get $nets p] && $net in [dict get $nets n]} {
            lappend shared $net
        } else {
            lappend single $net
        }
    }
    set order [concat $shared $single VDD VSS]

    # straps sit side by side from the left end of the buses, so make the buses long enough
    set strap $rule(strap)
    set strappitch $rule(strap_pitch)
    set reach [expr {-$rule(bus_overhang) + 0.2 + [llength $shared] * $strappitch + 0.2}]

    set made {}
    set code [catch {
        foreach side {p n} {
            set info [expr {$side eq "p" ? $pinfo : $ninfo}]
            set width [expr {$side eq "p" ? $wp : $wn}]
            lassign [dict get $nets $side] drain gate source
            set childports [Order [list $drain $gate $source [dict get $info bulk]]]
            set devices [dict create A [list M$side $drain $gate $source]]
            Primitive cmos ${name}_$side -info $info -w $width -l $length -fingers $fingers \
                -pattern [string repeat A $fingers] -devices $devices -ring [dict get $info ring] \
                -ports $childports -reach $reach
            lappend made ${name}_$side
        }

        set gap $rule(ring_gap)
        set dy [Snap [expr {[lindex [dict get $shapes(${name}_n) outer] 3] + $gap - [lindex [dict get $shapes(${name}_p) outer] 1]}]]
        Drawing $name {
            Place ${name}_n 0 0
            Place ${name}_p 0 $dy

            set index 1
            set x [expr {-$rule(bus_overhang) + 0.2 + $strap / 2.0}]
            set nbuses [dict create {*}[join [dict get $shapes(${name}_n) buses]]]
            set pbuses [dict create {*}[join [dict get $shapes(${name}_p) buses]]]
            # nets of both rows joined on metal3 straps, which carry the labels
            foreach net $shared {
                set bottom [dict get $nbuses $net]
                set top [expr {[dict get $pbuses $net] + $dy}]
                Paint metal3 [expr {$x - $strap / 2.0}] [expr {$bottom - $strap / 2.0 - 0.05}] \
                    [expr {$x + $strap / 2.0}] [expr {$top + $strap / 2.0 + 0.05}]
                PaintAt via2 $x $bottom $rule(via2) $rule(via2)
                PaintAt via2 $x $top $rule(via2) $rule(via2)
                set middle [Snap [expr {($bottom + $top) / 2.0}]]
                Port $net $index metal3 [expr {$x - $strap / 2.0}] [expr {$middle - 0.2}] \
                    [expr {$x + $strap / 2.0}] [expr {$middle + 0.2}]
                incr index
                set x [expr {$x + $strappitch}]
            }

            foreach net [concat $single VDD VSS] {
                set side [expr {$net eq "VDD" || $net in [dict get $nets p] ? "p" : "n"}]
                set offset [expr {$side eq "p" ? $dy : 0}]
                foreach label [dict get $netlists(${name}_$side) labels] {
                    if {[lindex $label 0] eq $net} {
                        Relabel $label $index $offset
                        incr index
                        break
                    }
                }
            }
        }
    } message options]
    if {$code == 1} {
        foreach child $made {
            Discard $child
        }
        return -options $options $message
    }

    set body {}
    foreach side {p n} {
        lappend body "X${name}_$side [join [dict get $netlists(${name}_$side) ports]] ${name}_$side"
    }
    WriteNetlist $name $order $body 0 both {} [list ${name}_p ${name}_n]
    return $name
}
