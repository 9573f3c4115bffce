"""Cell generators: each writes one flat cell with thresh.pcells' drawing functions."""
from thresh.cells import schinv

GENERATORS = {schinv.NAME: schinv.build}
