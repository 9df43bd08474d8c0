# Unseen points with a table header left open
[[point
temperature = -34
voltage = 1.426
