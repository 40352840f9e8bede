# Fillers go in before detailed routing, so the router sees their rails and
# its own count covers them.
filler_placement $::env(FILL_CELLS)
check_placement
