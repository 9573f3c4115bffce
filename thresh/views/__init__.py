# Abstract views of the cells
