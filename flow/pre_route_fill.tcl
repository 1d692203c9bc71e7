# Filler cells (no decaps) before detailed routing, so that the router's own check covers them.
filler_placement $::env(FILL_CELLS)  ;# the flow's later fill step then finds no gap left
check_placement -verbose
