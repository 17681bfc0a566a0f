# PALET block flow (OpenROAD, direct script).  Driven by palet/block.py:
#   openroad -exit -no_init flow/block.tcl   with the environment below.
#
#   PALET_DESIGN      top module name
#   PALET_VERILOG     hand-written netlist
#   PALET_OUT         output folder (build/block/<name>)
#   PALET_TECH_LEF    kit tech LEF
#   PALET_LEFS        cell LEFs (kit stdcell LEF only if kit cells are used, views/palet.lef)
#   PALET_LIBS        Liberty files ("" = no timing)
#   PALET_DIE / PALET_CORE   "x0 y0 x1 y1" in um
#   PALET_TAP_PITCH_SITES  tap column pitch in sites (docs/template.md)
#   PALET_FILLERS     filler masters
#   PALET_RCX_RULES   OpenRCX rules: if set, the routed nets' SPEF is written
#   PALET_STOP_AFTER  "railcheck" to stop after placement + rail check
#   PALET_DENSITY     first global placement density to try (default 0.5)
#   PALET_DRT_END_ITER  last detailed-routing iteration (default 64; diagnosis only)
#   PALET_SIGNAL_LAYERS signal routing layers (default Metal2-Metal5)
#
# Exit status: 0 done; 1 any error (rail check failure included).

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}
set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir railcheck.tcl]
source [file join $flow_dir taps.tcl]
source [file join $flow_dir vddh.tcl]

set design   $::env(PALET_DESIGN)
set out      $::env(PALET_OUT)
set libs     [env_or PALET_LIBS ""]
set fillers  [env_or PALET_FILLERS "palet_fill_4 palet_fill_2 palet_fill_1"]
set stop     [env_or PALET_STOP_AFTER ""]
file mkdir $out

# ------------------------------------------------------------ read
read_lef $::env(PALET_TECH_LEF)
foreach lef $::env(PALET_LEFS) { read_lef $lef }
if {$libs eq ""} {
    puts "PALET-FLOW: no Liberty given -- running without timing (placement and routing are not timing driven)"
} else {
    foreach lib $libs { read_liberty $lib }
}
read_verilog $::env(PALET_VERILOG)
link_design $design

# ------------------------------------------------------------ floorplan
initialize_floorplan -die_area $::env(PALET_DIE) -core_area $::env(PALET_CORE) \
    -site CoreSite -additional_sites PaletDoubleSite
# pin tracks exactly as docs/template.md
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
# upper layers: the tech LEF's own pitches
foreach l {Metal3 Metal4 Metal5} { make_tracks $l }

palet_tap_columns palet_tap $::env(PALET_TAP_PITCH_SITES)

# ------------------------------------------------------------ supplies
# VDD / VSS: Metal1 followpins (0.44, on every row boundary) joined by a core
# ring (Metal3 horizontal / Metal4 vertical) outside the rows -- no power vias
# inside any cell.  The ring's sides reach the die edge; its Metal4 ends are
# the supply block pins.  VDDH (only if a cell has a VDDH pin): see vddh.tcl.
set has_vddh 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] findMTerm VDDH] ne "NULL"} { set has_vddh 1 }
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
if {$has_vddh} { add_global_connection -net VDDH -pin_pattern {^VDDH$} -power }
global_connect

# signal pins on the top and bottom edges only (Metal2); the ring's Metal3
# sides reach the left and right edges
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:* -exclude right:* \
    -min_distance 0.96

# ------------------------------------------------------------ place
palet_pad_double_height palet_tap
# RePlAce can diverge on very small designs at one density and converge at
# another (seen: GPL-0305 at 0.6 on palet_rowcells, 0.3-0.8 otherwise fine):
# try the given density first, then the others; the first that converges wins.
set gpl_ok 0
foreach d [concat [env_or PALET_DENSITY 0.5] {0.4 0.6 0.7 0.3}] {
    if {![catch {global_placement -density $d} err]} {
        puts "PALET-FLOW: global placement converged at density $d"
        set gpl_ok 1
        break
    }
    puts "PALET-FLOW: global placement at density $d failed ($err), retrying"
}
if {!$gpl_ok} { exit 1 }
detailed_placement
palet_taps_beside_double_height palet_tap
global_connect
if {[catch {check_placement -verbose} err]} {
    puts "PALET-FLOW: check_placement failed: $err"
    exit 1
}

# ------------------------------------------------------------ power grid
# (after placement: the VDDH vias need the cells' positions; nothing of the
# grid lies inside a row except the followpins and the VDDH Metal3 stripes)
set ring_nets {VDD VSS}
if {$has_vddh} {
    set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH
    lappend ring_nets VDDH
} else {
    set_voltage_domain -name CORE -power VDD -ground VSS
}
define_pdn_grid -name core -voltage_domains CORE -pins {Metal4}
add_pdn_ring -grid core -layers {Metal3 Metal4} -widths {1.0 1.0} -spacings {0.5 0.5} \
    -core_offsets {0.5 0.5} -extend_to_boundary -nets $ring_nets
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring -nets {VDD VSS}
if {$has_vddh} {
    # one stripe per double-height row: pitch 2 rows, 1.26 um above the
    # double row's lower edge (clear of the Metal1 followpins' via stacks,
    # which only sit at the ring)
    set rowh [expr {[[[lindex [[ord::get_db_block] getRows] 0] getSite] getHeight] / double([[ord::get_db_block] getDefUnits])}]
    add_pdn_stripe -grid core -layer Metal3 -width 1.0 -pitch [expr {2 * $rowh}] \
        -offset [env_or PALET_VDDH_OFFSET 1.26] -nets VDDH -extend_to_core_ring
}
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
pdngen
if {$has_vddh} {
    palet_vddh_vias VDDH
    if {[palet_vddh_check VDDH] != 0} {
        puts "PALET-FLOW: a VDDH pin is not connected to the VDDH grid"
        exit 1
    }
}

# ------------------------------------------------------------ rail check
set nrail [palet_rail_check VSS VDD]
write_def $out/${design}_placed.def
if {$nrail != 0} {
    puts "PALET-FLOW: rail check FAILED on $nrail double-height instance(s)"
    exit 1
}
if {$stop eq "railcheck"} { exit 0 }

# ------------------------------------------------------------ route
set_routing_layers -signal [env_or PALET_SIGNAL_LAYERS Metal2-Metal5]
global_route -verbose
detailed_route -output_drc $out/${design}_route_drc.rpt -verbose 1 -droute_end_iter [env_or PALET_DRT_END_ITER 64]
filler_placement $fillers
if {[catch {check_placement -verbose} err]} {
    puts "PALET-FLOW: check_placement after filler placement failed: $err"
    exit 1
}
set nrail [palet_rail_check VSS VDD]
write_def $out/${design}.def
write_db  $out/${design}.odb
write_verilog $out/${design}_final.v
# parasitics of the routed nets for OpenSTA (palet/sta.py): the kit's OpenRCX
# rules (libs.tech/librelane/openrcx), one nominal corner
set rcx [env_or PALET_RCX_RULES ""]
if {$rcx ne ""} {
    define_process_corner -ext_model_index 0 nom
    extract_parasitics -ext_model_file $rcx
    write_spef $out/${design}.spef
}
if {$nrail != 0} {
    puts "PALET-FLOW: rail check FAILED after filler placement"
    exit 1
}
puts "PALET-FLOW: done"
