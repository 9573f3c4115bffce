# SG13G2 layers and rules

# Layers as (layer, datatype), named as in the kit's layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
PRBOUNDARY = (189, 4)

# Database unit and manufacturing grid, um
DBU = 0.001
GRID = 0.005

# Row template, um
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
CELL_HEIGHT = 2 * ROW_HEIGHT
