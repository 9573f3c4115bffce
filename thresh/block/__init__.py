# Checks of the placed and routed block
