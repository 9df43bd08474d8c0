# Unseen points with none between 100 and 125 C
[[point]]
temperature = -34
voltage = 1.426

[[point]]
temperature = 94
voltage = 1.92
