# Tap columns for PALET rows.
#
# tapcell staggers its taps (checkerboard: a row's taps 2 x distance apart,
# alternate rows shifted by distance).  Staggered taps leave no window wide
# enough for a double-height cell once every row carries its own taps (tried:
# -distance 9.72 in a 52.8 um core -> DPL-0036 for both palet_lsup_1), and with
# -distance 19.44 (same-row pitch 38.88) a row can end up 32.6 um from its own
# nearest tap.  PALET therefore places taps in aligned columns, the same x in
# every CoreSite row, at both row ends and at most `pitch_sites` apart
# (docs/template.md: every 81 sites or closer), so that double-height cells fit
# between two columns.
#
#   palet_tap_columns master pitch_sites  -> number of taps inserted

proc palet_tap_columns {master_name pitch_sites} {
    # columns at both ends of every row (so that no cell, double-height cells
    # included, ends at the core edge without a tap beyond it) and between
    # them, evenly, no further than pitch_sites apart
    set db [ord::get_db]
    set block [ord::get_db_block]
    set master [$db findMaster $master_name]
    if {$master eq "NULL"} { error "tap master $master_name not found" }
    set n 0
    set r 0
    foreach row [$block getRows] {
        set site [$row getSite]
        if {[$site getName] ne "CoreSite"} { continue }
        set sw [$site getWidth]
        set tw [expr {[$master getWidth] / $sw}]
        set bb [$row getBBox]
        set wsites [expr {([$bb xMax] - [$bb xMin]) / $sw}]
        set span [expr {$wsites - $tw}]
        set ncol [expr {max(2, int(ceil(double($span) / $pitch_sites)) + 1)}]
        for {set c 0} {$c < $ncol} {incr c} {
            set off [expr {($c * $span) / ($ncol - 1)}]
            set x [expr {[$bb xMin] + $off * $sw}]
            set inst [odb::dbInst_create $block $master "PALET_TAP_${r}_${c}"]
            $inst setOrient [$row getOrient]
            $inst setLocation $x [$bb yMin]
            $inst setPlacementStatus FIRM
            incr n
        }
        incr r
    }
    puts "PALET-FLOW: inserted $n $master_name in aligned columns (row ends + at most every $pitch_sites sites)"
    return $n
}

# Taps on both sides of every double-height cell.
#
# palet_lsup_1's 1.2 V NWell band (around its middle VDD rail) has no tie of
# its own and continues only to the left; its 3.3 V island cuts the band, so
# the cells to its right lose their well connection to taps on its left.  The
# first block without this rule failed LU.a on palet_lsup_1's left PMOS (kit
# DRC, 1 violation).  Every double-height instance is therefore padded by one
# tap width on each side during placement (set_placement_padding) and a tap is
# put into each padding, in both of its rows.

proc palet_double_height_masters {} {
    set block [ord::get_db_block]
    set rowh 0
    foreach row [$block getRows] {
        set h [[$row getSite] getHeight]
        if {$rowh == 0 || $h < $rowh} { set rowh $h }
    }
    set out {}
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        # only cells with signal pins carry devices that need a tap beside them;
        # the double-height tap, fills and VDDH tie are physical cells
        set logic 0
        foreach mt [$m getMTerms] {
            if {[lsearch -exact {POWER GROUND} [$mt getSigType]] < 0} { set logic 1 }
        }
        if {$logic && [$m getHeight] >= 2 * $rowh && [lsearch -exact $out [$m getName]] < 0} {
            lappend out [$m getName]
        }
    }
    return $out
}

proc palet_pad_double_height {master_name} {
    set dh [palet_double_height_masters]
    if {$dh eq {}} { return }
    set db [ord::get_db]
    set master [$db findMaster $master_name]
    set block [ord::get_db_block]
    set sw [[[lindex [$block getRows] 0] getSite] getWidth]
    set tw [expr {[$master getWidth] / $sw}]
    set_placement_padding -masters $dh -left $tw -right $tw
    puts "PALET-FLOW: double-height masters {$dh} padded by $tw sites each side for their taps"
}

proc palet_taps_beside_double_height {master_name} {
    set dh [palet_double_height_masters]
    set db [ord::get_db]
    set block [ord::get_db_block]
    set master [$db findMaster $master_name]
    set tw [$master getWidth]
    # CoreSite rows by lower y
    set rows {}
    foreach row [$block getRows] {
        if {[[$row getSite] getName] eq "CoreSite"} {
            dict set rows [[$row getBBox] yMin] $row
        }
    }
    set n 0
    foreach inst [$block getInsts] {
        if {[lsearch -exact $dh [[$inst getMaster] getName]] < 0} { continue }
        set bb [$inst getBBox]
        set rh [expr {([$bb yMax] - [$bb yMin]) / 2}]
        foreach y [list [$bb yMin] [expr {[$bb yMin] + $rh}]] {
            if {![dict exists $rows $y]} { error "no CoreSite row at y=$y for [$inst getName]" }
            set row [dict get $rows $y]
            set rb [$row getBBox]
            foreach {side x} [list L [expr {[$bb xMin] - $tw}] R [$bb xMax]] {
                if {$x < [$rb xMin] || $x + $tw > [$rb xMax]} {
                    error "no room for a tap $side of [$inst getName] (core edge)"
                }
                set t [odb::dbInst_create $block $master "PALET_TAP_[$inst getName]_${side}_$y"]
                $t setOrient [$row getOrient]
                $t setLocation $x $y
                $t setPlacementStatus FIRM
                incr n
            }
        }
    }
    if {$dh ne {}} {
        # the padding now holds the taps: drop it so check_placement checks the cells as placed
        set_placement_padding -masters $dh -left 0 -right 0
    }
    if {$n} { puts "PALET-FLOW: inserted $n $master_name beside double-height cells" }
    return $n
}
