# PRE_FLOORPLAN_TCL: keep the hand-instantiated logic cells as written.  Without this the
# floorplan's repair_timing "unbuffer" move removes hand-placed buffers (it removed u_ob0,
# a palet_buf_2, in the first run) and sizing may swap cells.  The flops are left out:
# clock tree synthesis must reconnect their CLK pins (ODB-0370 on a dont_touch flop).
# Buffers the tools add themselves (port buffers, clock tree, hold repair) are not affected.
set keep [get_cells {u_inv* u_nand u_xor u_and u_one u_ob* u_oi*}]
set_dont_touch $keep
puts "PALET-EXAMPLE: dont_touch on [llength $keep] hand-instantiated logic cells"
