# Liberty characterisation
