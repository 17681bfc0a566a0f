# TAPCELL_TCL for designs with PALET cells: PALET logic cells are tapless (kit cells carry
# their own ties), so palet_tap goes in aligned columns at both row ends and at most
# PALET_TAP_PITCH_SITES sites apart (docs/template.md: 81).  Uses the project's
# flow/taps.tcl (PALET_ROOT = the PALET checkout).
cut_rows
source $::env(PALET_ROOT)/flow/taps.tcl
palet_tap_columns palet_tap $::env(PALET_TAP_PITCH_SITES)
