# Fillers go in before detailed routing, so that the router's last count of
# violations covers them. The flow's own filler step then finds no room left.
filler_placement $::env(FILL_CELLS)
check_placement
