# Fillers before detailed routing; the stock fill step after it then finds no empty site.
filler_placement $::env(FILL_CELLS)
check_placement
