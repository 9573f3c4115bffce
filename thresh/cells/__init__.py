# Cell generators
from thresh.cells import schinv

GENERATORS = {schinv.NAME: schinv.build}
