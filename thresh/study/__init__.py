# Studies of the Schmitt core
