# Unseen points, one at 1.425 V, a quarter of the way from 1.40 to 1.50 V
[[point]]
temperature = 118
voltage = 1.92

[[point]]
temperature = -34
voltage = 1.425
