# FILLER
filler_placement $fill_cells
