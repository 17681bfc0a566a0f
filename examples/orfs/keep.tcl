# PRE_FLOORPLAN_TCL: keep the hand-instantiated cells as written.  Without this the
# floorplan's repair_timing "unbuffer" move removes hand-placed buffers (it removed u_ob0,
# a palet_buf_2, in the first run) and sizing may swap cells.  Buffers the tools add
# themselves (port buffers, clock tree, hold repair) are not affected.
set_dont_touch [get_cells u_*]
puts "PALET-EXAMPLE: dont_touch on [llength [get_cells u_*]] hand-instantiated cells"
