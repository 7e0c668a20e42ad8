# Fill ahead of detailed routing

# Fill placed after routing can meet routed shapes, so fill goes in first and
# the router sees it.
filler_placement $::env(FILL_CELLS)
check_placement
