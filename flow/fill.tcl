# Fill ahead of detailed routing

# Place the fillers before the router runs, so that its own check covers them
filler_placement $::env(FILL_CELLS)
check_placement
