# Hand values of the fT and fV models of nfet_01v8 at tt, worked from nfet_01v8_tt_off.csv in this folder

# The measured voltage term at 1.40 V and 25 C, the channel current over the one at V* = 1.80 V.
#   fV = 1.41244e-13 / 2.05371e-13 = 0.68775
#   x = (V - V*)/T = (1.40 - 1.80) / 298.15 K = -1.3416e-3 V/K
[voltage]
temperature = 25
voltage = 1.40
channel = 1.41244e-13
reference_channel = 2.05371e-13
f_v = 0.68775
x = -1.3416e-3

# The measured rise of the off channel current at 1.80 V from 25 C to 50 C, which the fT model must give
# again from its own I0 and Vth_eff.
#   rise = 1.03327e-12 / 2.05371e-13 = 5.0312
[thermal]
temperature_low = 25
temperature_high = 50
voltage = 1.80
rise = 5.0312
