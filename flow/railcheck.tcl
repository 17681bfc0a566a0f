# PALET rail check (odb): every double-height instance must have VSS followpins
# on both outer rails and a VDD followpin on its middle rail, and the cell's own
# full-width Metal1 rail pins there must be VSS / VDD / VSS as well.
# OpenROAD does not check rail parity (KIT-NOTES); this is the project's check.
#
#   palet_rail_check ?ground? ?power?   -> number of failing instances
# Prints one "PALET-RAIL" line per double-height instance and a summary line.

proc palet_rail__followpins {block layer_name} {
    # {net xlo ylo xhi yhi} for every FOLLOWPIN Metal1 shape of a special net
    set out {}
    foreach net [$block getNets] {
        if {![$net isSpecial]} { continue }
        foreach sw [$net getSWires] {
            foreach sb [$sw getWires] {
                if {[$sb isVia]} { continue }
                if {[[$sb getTechLayer] getName] ne $layer_name} { continue }
                if {[$sb getWireShapeType] ne "FOLLOWPIN"} { continue }
                lappend out [list [$net getName] [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]
            }
        }
    }
    return $out
}

proc palet_rail__rail_net_at {rails y xlo xhi} {
    # nets of followpins that contain y and cover [xlo, xhi] entirely
    set nets {}
    foreach r $rails {
        lassign $r n x1 y1 x2 y2
        if {$y1 <= $y && $y <= $y2 && $x1 <= $xlo && $xhi <= $x2} {
            if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
        }
    }
    if {$nets eq {}} { return "none" }
    return [join [lsort $nets] "+"]
}

proc palet_rail__covers {spans lo hi} {
    # do the intervals {{x1 x2} ...} cover [lo, hi] without a gap?
    set at $lo
    foreach sp [lsort -integer -index 0 $spans] {
        lassign $sp a b
        if {$a > $at} { break }
        if {$b > $at} { set at $b }
    }
    return [expr {$at >= $hi}]
}

proc palet_rail__cell_net_at {inst y layer_name} {
    # net of the instance's supply pin shapes on layer_name that contain y and
    # together span the whole cell width (a LEF may split a rail into several
    # rectangles, e.g. where a pin stub joins it)
    set bb [$inst getBBox]
    set orient [$inst getOrient]
    if {[lsearch -exact {R0 MX MY R180} $orient] < 0} { error "rail check: $orient not handled ([$inst getName])" }
    set mw [[$inst getMaster] getWidth]
    set mh [[$inst getMaster] getHeight]
    set nets {}
    foreach it [$inst getITerms] {
        set mt [$it getMTerm]
        set st [$mt getSigType]
        if {$st ne "POWER" && $st ne "GROUND"} { continue }
        set net [$it getNet]
        set nn [expr {$net eq "NULL" ? "[$mt getName](unconnected)" : [$net getName]}]
        set spans {}
        foreach mp [$mt getMPins] {
            foreach g [$mp getGeometry] {
                if {[$g isVia]} { continue }
                if {[[$g getTechLayer] getName] ne $layer_name} { continue }
                # master coordinates -> placed (R0 / MX / MY / R180 only:
                # row cells are never rotated by 90 degrees)
                set x1 [$g xMin]; set x2 [$g xMax]; set y1 [$g yMin]; set y2 [$g yMax]
                if {$orient eq "MX" || $orient eq "R180"} {
                    lassign [list [expr {$mh - $y2}] [expr {$mh - $y1}]] y1 y2
                }
                if {$orient eq "MY" || $orient eq "R180"} {
                    lassign [list [expr {$mw - $x2}] [expr {$mw - $x1}]] x1 x2
                }
                set y1 [expr {$y1 + [$bb yMin]}]; set y2 [expr {$y2 + [$bb yMin]}]
                if {$y1 <= $y && $y <= $y2} { lappend spans [list $x1 $x2] }
            }
        }
        if {$spans ne {} && [palet_rail__covers $spans 0 $mw] && [lsearch -exact $nets $nn] < 0} {
            lappend nets $nn
        }
    }
    if {$nets eq {}} { return "none" }
    return [join [lsort $nets] "+"]
}

proc palet_rail_check {{ground VSS} {power VDD} {layer_name Metal1}} {
    set block [ord::get_db_block]
    set dbu [$block getDefUnits]
    # single row height = smallest row site height
    set rowh 0
    foreach row [$block getRows] {
        set h [[$row getSite] getHeight]
        if {$rowh == 0 || $h < $rowh} { set rowh $h }
    }
    set rails [palet_rail__followpins $block $layer_name]
    set nfail 0
    set ncheck 0
    foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
        set m [$inst getMaster]
        if {[$m getHeight] < 2 * $rowh} { continue }
        incr ncheck
        set bb [$inst getBBox]
        set xlo [$bb xMin]; set xhi [$bb xMax]
        set ylo [$bb yMin]; set yhi [$bb yMax]
        set ymid [expr {($ylo + $yhi) / 2}]
        set ok 1
        set parts {}
        foreach {tag y want} [list bottom $ylo $ground middle $ymid $power top $yhi $ground] {
            set fp [palet_rail__rail_net_at $rails $y $xlo $xhi]
            set cn [palet_rail__cell_net_at $inst $y $layer_name]
            if {$fp ne $want || $cn ne $want} { set ok 0 }
            lappend parts [format "%s y=%.3f followpin=%s cell=%s" $tag [expr {double($y)/$dbu}] $fp $cn]
        }
        set verdict [expr {$ok ? "PASS" : "FAIL"}]
        if {!$ok} { incr nfail }
        puts [format "PALET-RAIL %s %s %s %s at (%.3f, %.3f): %s" $verdict [$inst getName] [$m getName] \
                  [$inst getOrient] [expr {double($xlo)/$dbu}] [expr {double($ylo)/$dbu}] [join $parts " | "]]
    }
    puts "PALET-RAIL SUMMARY checked=$ncheck failed=$nfail"
    return $nfail
}
