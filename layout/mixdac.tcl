# Mixing DAC: the source array, the bias branch and nineteen current cells with their drivers

namespace eval mixdac {
    # Cells left to right. T[0] sits in the middle, over the taps of the output
    # rails, and T[1] and T[2], T[3] and T[4] and so on take mirrored places, so
    # every pair of mirrored places holds two cells of one weight and each even
    # thermometer code is balanced about the taps. Which pair takes which places
    # was chosen so that the MSB drain tracks come closest to one length. The
    # binary cells take the ends, 9 units on the left and 6 on the right.
    variable order {B0 B3 T11 T14 T8 T5 T10 T3 T1 T0 T2 T4 T9 T6 T7 T13 T12 B2 B1}

    variable pitch 21.78
    variable stacky 190.0
    variable lanebase 174.0
    variable lanepitch 0.8

    # x of each cell's own wires from its origin: stack taps, the LO pair and
    # CLK (in the middle cell only), then the links from the drivers. LON and
    # LOP come down 7.035 um right of their straps, so they reach every cell
    # over the same length.
    variable slot
    array set slot {
        CS 4.2 VBC 4.9 VBS 5.6 VC 6.3 OUTN 7.0 OUTP 7.7
        LON 7.2 CLK 7.9 LOP 10.7
        LOPI 11.4 LONI 12.1 DP 12.8 DN 13.5 D 14.2
    }

    # Rails over the stacks, {y width} from the stack origin
    variable stackrails {VBC {3.55 0.5} VSS {20.0 1.5} VBS {26.35 0.6} VC {43.0 0.6} OUTN {48.6 1.5} OUTP {52.4 1.5}}

    # Rails over the drivers from the driver origin, and the heights of the
    # jogs from each link's strap to its own wire
    variable driverrails {LON {5.0 1.0} LOP {7.0 1.0} VDD {36.0 1.5} VSS {40.0 1.5} CLK {64.0 0.6}}
    variable jogs {LOPI 0.5 LONI 1.5 DP 30.0 DN 31.0 D 57.0}

    # Bias branch: heights of its links in the block, and the wires at the left edge
    variable biaslinks {IREF 30.0 VBC 60.0 VC 110.0 VSS 80.0}
    variable risers {IREF 0.7 VBC 1.4 VC 2.1}

    # Metal5 VSS and VDD straps, each a pair this far either side of the array's middle
    variable straps {VSS 40.0 VDD 20.0}

    # Probed nets inside a cell: the schematic's name and the layout's
    variable probes {
        xstack.x x xstack.a a xstack.b b xstack.sp sp xstack.sn sn
        xdrivers.xlatch.clkb clkb xdrivers.xlatch.db db xdrivers.xlatch.q q xdrivers.xlatch.qb qb
        xdrivers.xlatch.k1 k1 xdrivers.xlatch.k2 k2 xdrivers.xlatch.xck.c ck_c xdrivers.xlatch.xdb.c db_c
        xdrivers.xlatch.xdp.c dp_c xdrivers.xlatch.xdp.m dp_m xdrivers.xlatch.xdn.c dn_c xdrivers.xlatch.xdn.m dn_m
        xdrivers.xlop.c lop_c xdrivers.xlop.m lop_m xdrivers.xlon.c lon_c xdrivers.xlon.m lon_m
    }

    # Ports in the schematic's order
    variable ports {OUTP OUTN B[3] B[2] B[1] B[0] T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4]
        T[3] T[2] T[1] T[0] CLK LOP LON IREF VDDA VDD VSS}
}

# Data input, array source, stack, drivers and schematic instance of a cell such as T7 or B2
proc mixdac::cell {cell} {
    set index [string range $cell 1 end]
    if {[string index $cell 0] eq "T"} {
        return [list T\[$index\] [string index ABCDEFGHIJKLMNO $index] cell_msb drivers_msb xt$index]
    }
    set weight [expr {1 << $index}]
    return [list B\[$index\] [string index ZYXW $index] cell_b$weight drivers_b$weight xb$index]
}

# The parts, each from its own script, with their netlists written apart
proc mixdac::parts {} {
    set folder [gazlay::output]
    gazlay::output [file join $folder mixdac]
    foreach script {tests/cases/src_dac.tcl layout/bias.tcl
            layout/cell_msb.tcl layout/cell_b8.tcl layout/cell_b4.tcl layout/cell_b2.tcl layout/cell_b1.tcl
            layout/drivers_msb.tcl layout/drivers_b8.tcl layout/drivers_b4.tcl layout/drivers_b2.tcl layout/drivers_b1.tcl} {
        uplevel #0 [list source $script]
    }
    gazlay::output $folder
}

# A bus of a placed cell, in the block
proc mixdac::bus {cell x y net} {
    lassign [gazlay::Bus $cell $net] x1 x2 busy
    return [list [expr {$x1 + $x}] [expr {$x2 + $x}] [expr {$busy + $y}]]
}

# Via3 onto the strap of a net, height over the cell's origin; returns the strap's x in the block
proc mixdac::strap {cell x y net height} {
    set stripx [expr {$x + [gazlay::StrapAt $cell $net $height]}]
    gazlay::Vias $stripx [expr {$y + $height}] metal3 metal4
    return $stripx
}

# A wire from a strap across to x, then down or up on metal3 to y
proc mixdac::link {stripx jogy wirex y} {
    gazlay::Wire metal4 0.4 $stripx $jogy $wirex $jogy
    gazlay::Vias $wirex $jogy metal3 metal4
    gazlay::Wire metal3 0.33 $wirex $jogy $wirex $y
}

# Each source leaves the array on one of its drain tracks, which all run to
# the top of the array. A track within 0.7 um of any stack's CS wire is left
# alone. Each MSB source takes the track that brings its length nearest a
# common target, chosen so that the MSB lengths spread the least, and each
# binary source its nearest track. targets is {letter x ...}.
proc mixdac::exits {tracks targets} {
    set wires [lmap {letter x} $targets {set x}]
    set best {}
    for {set step 0} {$step <= 600} {incr step} {
        set goal [expr {$step * 0.5}]
        set chosen {}
        set spans {}
        foreach {letter x} $targets {
            set pick {}
            foreach track [dict get $tracks $letter] {
                set exit [lindex $track 1]
                set near 0
                foreach wire $wires {
                    if {abs($wire - $exit) < 0.7} {
                        set near 1
                    }
                }
                if {$near} {
                    continue
                }
                set span [expr {abs($exit - $x)}]
                set binary [expr {$letter in {W X Y Z}}]
                set miss [expr {$binary ? $span : abs($span - $goal)}]
                if {$pick eq "" || $miss < [lindex $pick 0] - 1e-9} {
                    set pick [list $miss $exit $span]
                }
            }
            if {$pick eq ""} {
                error "mixdac: source $letter has no free drain track"
            }
            dict set chosen $letter [lindex $pick 1]
            if {!$binary} {
                lappend spans [lindex $pick 2]
            }
        }
        set spread [expr {[tcl::mathfunc::max {*}$spans] - [tcl::mathfunc::min {*}$spans]}]
        if {$best eq "" || $spread < [lindex $best 0] - 1e-9} {
            set best [list $spread $chosen]
        }
    }
    return [lindex $best 1]
}

# Each drain's exit, CS wire, lane and CS bus height, and the turn {side low
# extra} that brings a short MSB track up to the longest one. A turn goes
# towards the drain's stack where no other drain wire comes within 0.7 um of
# it, else away from it, where it must also make up the two steps across.
proc mixdac::drains {places exits trackup} {
    variable slot
    variable stacky
    variable lanebase
    variable lanepitch
    set plan {}
    set wires {}
    set lane 0
    dict for {cell place} $places {
        lassign $place x - letter stack
        set exitx [dict get $exits $letter]
        set wirex [expr {$x + $slot(CS)}]
        set laney [expr {$lanebase + $lane * $lanepitch}]
        set busy [expr {$stacky + [lindex [gazlay::Bus $stack CS] 2]}]
        dict set plan $cell [list $exitx $wirex $laney $busy {}]
        lappend wires [list $cell $exitx $trackup $laney] [list $cell $wirex $laney $busy]
        incr lane
    }

    set lengths {}
    dict for {cell drain} $plan {
        lassign $drain exitx wirex laney busy
        if {![string match T* $cell]} {
            continue
        }
        dict set lengths $cell [expr {($busy - $trackup) + abs($wirex - $exitx)}]
    }
    set longest [tcl::mathfunc::max {*}[dict values $lengths]]
    set low [expr {$trackup + 0.47}]
    dict for {cell length} $lengths {
        lassign [dict get $plan $cell] exitx wirex laney busy
        set extra [expr {$longest - $length}]
        set toward [expr {$wirex > $exitx ? 1 : -1}]
        foreach side [list $toward [expr {-$toward}]] cost {0 2.8} {
            set need [expr {$extra - $cost}]
            if {$need < 1.4} {
                continue
            }
            set x1 [expr {min($exitx, $exitx + 1.4 * $side)}]
            set x2 [expr {max($exitx, $exitx + 1.4 * $side)}]
            set high [expr {max($laney, $low + $need / 2.0)}]
            set clear 1
            foreach wire $wires {
                lassign $wire owner wx wy1 wy2
                if {$owner ne $cell && $wx > $x1 - 0.7 && $wx < $x2 + 0.7 && $wy1 < $high + 0.5 && $wy2 > $trackup} {
                    set clear 0
                }
            }
            if {$clear} {
                dict set plan $cell [list $exitx $wirex $laney $busy [list $side $low $need]]
                break
            }
        }
    }
    return $plan
}

proc mixdac::build {} {
    variable order
    variable pitch
    variable stacky
    variable lanebase
    variable lanepitch
    variable slot
    variable stackrails
    variable driverrails
    variable jogs
    variable biaslinks
    variable risers
    variable straps
    variable probes
    variable ports

    parts
    set array src_dac
    set record $gazlay::arrays($array)

    # the array at the origin, the cell row centred on its middle column and the bias at its left
    lassign [gazlay::Bounds cell_msb] sx1 sy1 sx2 sy2
    lassign [gazlay::Bounds drivers_msb] dx1 dy1 dx2 dy2
    lassign [gazlay::Bounds $array] ax1 ay1 ax2 ay2
    lassign [gazlay::Bounds bias] bx1 by1 bx2 by2
    set centre [dict get $record centre]
    set first [gazlay::Snap [expr {$centre - ($sx1 + $sx2) / 2.0 - 9 * $pitch}]]
    set drivery [gazlay::Snap [expr {$stacky + 54.0 - $dy1}]]
    set biasx [gazlay::Snap [expr {$ax1 - 5.335 - $bx2}]]
    set biasy [gazlay::Snap [expr {$ay1 - $by1}]]
    set left [gazlay::Snap [expr {$first + $sx1 - 3.0}]]
    set right [gazlay::Snap [expr {$first + 18 * $pitch + $sx2}]]
    set top [gazlay::Snap [expr {$drivery + $dy2 + 1.0}]]

    set places {}
    set index 0
    foreach cell $order {
        dict set places $cell [concat [gazlay::Snap [expr {$first + $index * $pitch}]] [cell $cell]]
        incr index
    }
    set targets {}
    dict for {cell place} $places {
        lappend targets [lindex $place 2] [expr {[lindex $place 0] + $slot(CS)}]
    }
    set exits [exits [dict get $record tracks] $targets]
    set drains [drains $places $exits [dict get $record tracktop]]

    set body {}
    gazlay::Drawing mixdac {
        gazlay::Place $array 0 0
        gazlay::Place bias $biasx $biasy
        dict for {cell place} $places {
            lassign $place x - - stack drivers
            gazlay::Place $stack $x $stacky
            gazlay::Place $drivers $x $drivery
        }

        # rails; the bias nets reach theirs at the left edge
        foreach {net rail} $stackrails {
            lassign $rail y width
            set from [expr {$net in {VBC VBS VC} ? $left + 0.4 : $first}]
            gazlay::Wire metal4 $width $from [expr {$stacky + $y}] $right [expr {$stacky + $y}]
        }
        foreach {net rail} $driverrails {
            lassign $rail y width
            gazlay::Wire metal4 $width $first [expr {$drivery + $y}] [expr {$right - 5.0}] [expr {$drivery + $y}]
        }

        set lengths {}
        dict for {cell place} $places {
            lassign $place x data letter stack drivers instance

            # stack taps: VBC straight down from its rail, the others by a short wire to their buses
            set bus [bus $stack $x $stacky VBC]
            if {abs([lindex $bus 2] - $stacky - [lindex [dict get $stackrails VBC] 0]) > 1e-6} {
                error "mixdac: the VBC bus of $stack is not under its rail"
            }
            gazlay::BusTap $bus [expr {$x + $slot(VBC)}] metal4
            strap $stack $x $stacky VSS [lindex [dict get $stackrails VSS] 0]
            foreach net {VBS VC OUTN OUTP} {
                set wirex [expr {$x + $slot($net)}]
                set raily [expr {$stacky + [lindex [dict get $stackrails $net] 0]}]
                set bus [bus $stack $x $stacky $net]
                gazlay::Vias $wirex $raily metal3 metal4
                gazlay::Wire metal3 0.33 $wirex $raily $wirex [lindex $bus 2]
                gazlay::BusTap $bus $wirex metal3
            }

            # drain: up its track out of the array, along its lane, up to CS
            lassign [dict get $drains $cell] exitx wirex laney busy turn
            set trackup [dict get $record tracktop]
            if {[llength $turn]} {
                lassign $turn side low extra
                lassign [gazlay::Meander metal3 0.33 $exitx [expr {$trackup - 0.5}] $laney $extra $side 0.7 $low] endx riser
                set riser [expr {$riser - 0.5}]
            } else {
                gazlay::Wire metal3 0.33 $exitx [expr {$trackup - 0.5}] $exitx $laney
                set endx $exitx
                set riser [expr {$laney - $trackup}]
            }
            gazlay::Vias $endx $laney metal3 metal4
            gazlay::Wire metal4 0.4 $endx $laney $wirex $laney
            gazlay::Vias $wirex $laney metal3 metal4
            gazlay::Wire metal3 0.33 $wirex $laney $wirex $busy
            gazlay::BusTap [bus $stack $x $stacky CS] $wirex metal3
            set length [expr {$riser + abs($wirex - $endx) + ($busy - $laney)}]
            lappend lengths [list $cell D$letter [format %.2f $exitx] [format %.2f $length]]

            # drivers: rails, links down to the stack, data input up to the top edge
            foreach {net rail} $driverrails {
                strap $drivers $x $drivery $net [lindex $rail 0]
            }
            foreach net {LOPI LONI DP DN} {
                set height [dict get $jogs $net]
                set stripx [strap $drivers $x $drivery $net $height]
                set bus [bus $stack $x $stacky $net]
                link $stripx [expr {$drivery + $height}] [expr {$x + $slot($net)}] [lindex $bus 2]
                gazlay::BusTap $bus [expr {$x + $slot($net)}] metal3
            }
            set height [dict get $jogs D]
            set stripx [strap $drivers $x $drivery D $height]
            set wirex [expr {$x + $slot(D)}]
            link $stripx [expr {$drivery + $height}] $wirex [expr {$top - 0.165}]
            gazlay::Port $data [expr {[lsearch -exact $ports $data] + 1}] metal3 \
                [expr {$wirex - 0.165}] [expr {$top - 0.5}] [expr {$wirex + 0.165}] $top

            # names of the nets that the testbenches probe
            set y [expr {$stacky + ([lindex [dict get $stackrails OUTN] 0] + [lindex [dict get $stackrails OUTP] 0]) / 2.0}]
            foreach net {DP DN LOPI LONI} {
                gazlay::Name $instance.[string tolower $net] metal3 [expr {$x + $slot($net)}] $y
            }
            foreach {probe net} $probes {
                set part [expr {[string match xstack.* $probe] ? $stack : $drivers}]
                set partx $x
                set party [expr {$part eq $stack ? $stacky : $drivery}]
                if {![catch {gazlay::Strap $part $net} strip]} {
                    lassign $strip x1 y1 x2 y2
                    gazlay::Name $instance.$probe metal3 [expr {$partx + ($x1 + $x2) / 2.0}] \
                        [expr {$party + [gazlay::Snap [expr {($y1 + $y2) / 2.0}]]}]
                } else {
                    lassign [gazlay::Bus $part $net] x1 - y
                    gazlay::Name $instance.$probe metal2 [expr {$partx + $x1 + 0.3}] [expr {$party + $y}]
                }
            }

            # gazlay's netlist of the block
            lappend body "X${instance}s OUTP OUTN D$letter IREF VBC VC $instance.dp $instance.dn $instance.lopi $instance.loni VSS $stack"
            lappend body "X${instance}d $data CLK LOP LON $instance.dp $instance.dn $instance.lopi $instance.loni VDD VSS $drivers"
        }
        variable tracks $lengths

        foreach net {VBC VC} {
            gazlay::Name $net metal4 [expr {$left + 3.0}] [expr {$stacky + [lindex [dict get $stackrails $net] 0]}]
        }

        # LO pair and CLK from the top edge to their rails in the middle cell.
        # LOP's rail is the higher, so its wire steps across high in the cell
        # by the rails' spacing, and both reach every cell over one length.
        set middle [lindex [dict get $places [lindex $order 9]] 0]
        set middledrivers [lindex [dict get $places [lindex $order 9]] 4]
        set lony [expr {$drivery + [lindex [dict get $driverrails LON] 0]}]
        set lopy [expr {$drivery + [lindex [dict get $driverrails LOP] 0]}]
        set shift [expr {[gazlay::StrapAt $middledrivers LOP [expr {$lopy - $drivery}]] - [gazlay::StrapAt $middledrivers LON [expr {$lony - $drivery}]]}]
        if {abs($slot(LON) + $shift - $slot(LOP)) > 1e-6} {
            error "mixdac: the LOP wire must sit [format %.3f $shift] um right of the LON wire"
        }
        set lo {}
        foreach net {LON CLK LOP} {
            set wirex [expr {$middle + $slot($net)}]
            set y [expr {$drivery + [lindex [dict get $driverrails $net] 0]}]
            gazlay::Vias $wirex $y metal3 metal4
            set portx $wirex
            if {$net eq "LOP"} {
                set portx [expr {$wirex + $lopy - $lony}]
                set jogy [expr {$drivery + 70.0}]
                gazlay::Path metal3 0.33 [list $wirex $y $wirex $jogy $portx $jogy $portx [expr {$top - 0.165}]]
            } else {
                gazlay::Wire metal3 0.33 $wirex $y $wirex [expr {$top - 0.165}]
            }
            gazlay::Port $net [expr {[lsearch -exact $ports $net] + 1}] metal3 \
                [expr {$portx - 0.165}] [expr {$top - 0.5}] [expr {$portx + 0.165}] $top

            # length from the pin to each cell's tap on the rail
            set root [expr {$top - $y + abs($portx - $wirex)}]
            dict for {cell place} $places {
                lassign $place x - - - drivers
                set tap [expr {$x + [gazlay::StrapAt $drivers $net [expr {$y - $drivery}]]}]
                dict lappend lo $cell [format %.2f [expr {$root + abs($tap - $wirex)}]]
            }
        }
        variable tree $lo

        # Outputs: each rail is tapped over the middle cell's own tap, so mirrored
        # cells reach it over the same length, and leaves on metal5
        set outp [expr {$middle + $slot(OUTP)}]
        set outn [expr {$middle + $slot(OUTN)}]
        set y [expr {$stacky + [lindex [dict get $stackrails OUTP] 0]}]
        gazlay::Vias $outp $y metal4 metal5
        gazlay::Wire metal5 1.6 $outp $y $outp [expr {$top - 0.8}]
        set y [expr {$stacky + [lindex [dict get $stackrails OUTN] 0]}]
        gazlay::Vias $outn $y metal4 metal5
        gazlay::Path metal5 1.6 [list $outn $y [expr {$outn - 4.0}] $y [expr {$outn - 4.0}] [expr {$top - 0.8}]]
        foreach net {OUTP OUTN} wirex [list $outp [expr {$outn - 4.0}]] {
            gazlay::Port $net [expr {[lsearch -exact $ports $net] + 1}] metal5 \
                [expr {$wirex - 0.8}] [expr {$top - 1.6}] [expr {$wirex + 0.8}] $top
        }

        # Supplies. VSS runs from the bottom edge, where its pin is, over the
        # array's sheet with a via every 10 um, and up through both VSS rails to
        # the top edge. The array draws nearly all of the block's current, and
        # an extraction with wire resistance ties the port at its first label,
        # so the pin sits at the array, not 250 um away at the top. VDD runs
        # from its rail to the top edge.
        set sheet [dict get $record sheet]
        foreach {net offset} $straps {
            foreach wirex [list [expr {$centre - $offset}] [expr {$centre + $offset}]] {
                if {$net eq "VSS"} {
                    set bottom [expr {$ay1 + 1.0}]
                    for {set y [expr {[lindex $sheet 1] + 6.0}]} {$y < [lindex $sheet 3] - 1.0} {set y [expr {$y + 10.0}]} {
                        gazlay::Vias $wirex $y metal4 metal5
                    }
                    gazlay::Vias $wirex [expr {$stacky + [lindex [dict get $stackrails VSS] 0]}] metal4 metal5
                } else {
                    set bottom [expr {$drivery + [lindex [dict get $driverrails VDD] 0]}]
                }
                gazlay::Vias $wirex [expr {$drivery + [lindex [dict get $driverrails $net] 0]}] metal4 metal5
                gazlay::Wire metal5 2.0 $wirex $bottom $wirex [expr {$top - 1.0}]
            }
        }
        set wirex [expr {$centre - [dict get $straps VSS]}]
        gazlay::Port VSS [expr {[lsearch -exact $ports VSS] + 1}] metal5 \
            [expr {$wirex - 1.0}] $ay1 [expr {$wirex + 1.0}] [expr {$ay1 + 2.0}]
        set wirex [expr {$centre - [dict get $straps VDD]}]
        gazlay::Port VDD [expr {[lsearch -exact $ports VDD] + 1}] metal5 \
            [expr {$wirex - 1.0}] [expr {$top - 2.0}] [expr {$wirex + 1.0}] $top

        # bias: its nets out to the left edge and up to their rails
        foreach net {IREF VBC VC} {
            set y [dict get $biaslinks $net]
            set stripx [strap bias $biasx $biasy $net [expr {$y - $biasy}]]
            set wirex [expr {$left + [dict get $risers $net]}]
            set raily [expr {$stacky + [lindex [dict get $stackrails [expr {$net eq "IREF" ? "VBS" : $net}]] 0]}]
            gazlay::Wire metal4 0.6 [expr {$net eq "IREF" ? $left : $wirex}] $y $stripx $y
            gazlay::Vias $wirex $y metal3 metal4
            gazlay::Wire metal3 0.33 $wirex $y $wirex $raily
            gazlay::Vias $wirex $raily metal3 metal4
        }
        gazlay::Port IREF [expr {[lsearch -exact $ports IREF] + 1}] metal4 \
            $left [expr {[dict get $biaslinks IREF] - 0.3}] [expr {$left + 0.5}] [expr {[dict get $biaslinks IREF] + 0.3}]

        # IREF is also the array's gate: its strap runs down under the VSS sheet to a wire below it
        lassign [dict get $record gate] gx1 gy1 gx2 gy2
        set gatex [expr {($gx1 + $gx2) / 2.0}]
        set gatey [expr {[lindex $sheet 1] - 2.4}]
        set stripx [expr {$biasx + [gazlay::StrapAt bias IREF [expr {[dict get $biaslinks IREF] - $biasy}]]}]
        gazlay::Wire metal3 0.33 $gatex [expr {$gy1 + 0.3}] $gatex $gatey
        gazlay::Vias $gatex $gatey metal3 metal4
        gazlay::Path metal4 0.6 [list $gatex $gatey -5.8 $gatey -5.8 [dict get $biaslinks IREF] $stripx [dict get $biaslinks IREF]]

        # VSS of the bias joins the array's sheet
        set y [dict get $biaslinks VSS]
        set stripx [strap bias $biasx $biasy VSS [expr {$y - $biasy}]]
        gazlay::Wire metal4 2.0 $stripx $y [expr {[lindex $sheet 0] + 1.0}] $y

        # reference: DR from the left end of its bus up to NR
        set drbus [bus $array 0 0 DR]
        set nrbus [bus bias $biasx $biasy NR]
        set wirex -4.0
        set nrx [expr {[lindex $nrbus 1] - 1.85}]
        gazlay::BusTap $drbus $wirex metal3
        gazlay::Wire metal3 0.33 $wirex [lindex $drbus 2] $wirex [lindex $nrbus 2]
        gazlay::Vias $wirex [lindex $nrbus 2] metal3 metal4
        gazlay::Wire metal4 0.4 $wirex [lindex $nrbus 2] $nrx [lindex $nrbus 2]
        gazlay::BusTap $nrbus $nrx metal4

        # VDDA: the bias's n-well ring out to the left edge
        lassign [gazlay::LabelOf bias VDDA] - lx1 ly1 lx2 ly2
        set ringx [expr {$biasx + ($lx1 + $lx2) / 2.0}]
        set ringy [expr {$biasy + ($ly1 + $ly2) / 2.0}]
        gazlay::RingLanding $ringx $ringy
        gazlay::Vias $ringx $ringy metal2 metal4
        gazlay::Wire metal4 0.6 $left $ringy $ringx $ringy
        gazlay::Port VDDA [expr {[lsearch -exact $ports VDDA] + 1}] metal4 \
            $left [expr {$ringy - 0.3}] [expr {$left + 0.5}] [expr {$ringy + 0.3}]
    }

    set instances [list "Xsrc IREF [join [lmap net [lrange [dict get $gazlay::netlists($array) ports] 1 end-1] {set net}]] VSS $array" \
        "Xbias IREF DR VBC VC VDDA VSS bias"]
    set children [list $array bias cell_msb cell_b8 cell_b4 cell_b2 cell_b1 drivers_msb drivers_b8 drivers_b4 drivers_b2 drivers_b1]
    gazlay::WriteNetlist mixdac $ports [concat $instances $body] 1 block {} $children
}

mixdac::build
foreach drain $mixdac::tracks {
    puts "mixdac: drain [join $drain]"
}
dict for {cell lengths} $mixdac::tree {
    puts "mixdac: LON CLK LOP $cell [join $lengths]"
}
