# ----------------------------------------------------------------------------------------------------------------------
# rules_supply_joined.tcl : supply labels in two placed cells, joined in the parent by metal and vias
# ----------------------------------------------------------------------------------------------------------------------
# expect supply_labels     = 5 0
# expect supply_pieces     = 2 0
# expect supply_violations = 0 0

source [file join [file dirname [info script]] supply_pair.tcl]
supply_pair rules_supply_joined 1
