# ----------------------------------------------------------------------------------------------------------------------
# rules_supply_split.tcl : as rules_supply_joined, with the VSS bridge's second via left out
# ----------------------------------------------------------------------------------------------------------------------
# expect supply_labels     = 5 0
# expect supply_pieces     = 3 0
# expect supply_violations = 1 0

# The VSS bridge reaches the second leaf's rail on Metal2 but has no Via1 there. Both rails tie one substrate in a
# block, so LVS would join them.
source [file join [file dirname [info script]] supply_pair.tcl]
supply_pair rules_supply_split 0
