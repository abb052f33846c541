# Figures not yet met

Nothing here is a table.
