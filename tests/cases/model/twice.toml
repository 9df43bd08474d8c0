# Unseen points, one of them given twice
[[point]]
temperature = 118
voltage = 1.92

[[point]]
temperature = -34
voltage = 1.426

[[point]]
temperature = -34
voltage = 1.426
