# Unseen points, one at 25 C, a temperature of the grid
[[point]]
temperature = 118
voltage = 1.92

[[point]]
temperature = 25
voltage = 1.626
