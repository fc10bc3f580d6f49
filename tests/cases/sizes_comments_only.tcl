# Sizes of the first integrator, not filled in yet
