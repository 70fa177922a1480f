# Fill cells ahead of detailed routing

# Place the fillers before the router runs, so that it routes around them
filler_placement $::env(FILL_CELLS)
check_placement
