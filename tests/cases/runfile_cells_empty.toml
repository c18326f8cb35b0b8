name = "cells_empty"
process = "tt"
temperature = 25
supplies = [1.80]
cells = []
samples = 1
seed = 1
