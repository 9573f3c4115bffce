# Cell generators
from thresh.cells import schdfrbp, schinv, schsdfrbp

GENERATORS = {schinv.NAME: schinv.build, schdfrbp.NAME: schdfrbp.build, schsdfrbp.NAME: schsdfrbp.build}
