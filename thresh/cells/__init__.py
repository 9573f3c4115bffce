# Cell generators
from thresh.cells import schdfrbp, schinv

GENERATORS = {schinv.NAME: schinv.build, schdfrbp.NAME: schdfrbp.build}
