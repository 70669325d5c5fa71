# ----------------------------------------------------------------------------------------------------------------------
# rules_supply_stray.tcl : as rules_supply_joined, with one more VDD label where no metal lies
# ----------------------------------------------------------------------------------------------------------------------
# expect supply_labels     = 6 0
# expect supply_pieces     = 3 0
# expect supply_violations = 1 0

source [file join [file dirname [info script]] supply_pair.tcl]
supply_pair rules_supply_stray 1

# A VDD label whose centre, where the GDS puts its text, lies off its Metal3
rect m3 39 19 40 21
box 39um 19um 45um 21um
label VDD c m3
