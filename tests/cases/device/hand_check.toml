# Hand values of n and the doubling temperature of nfet_01v8 at tt (W = 1 um, L = 0.15 um), worked from
# the points of nfet_01v8_tt_sweep_25C.csv and nfet_01v8_tt_off.csv in this folder
flavour = "nfet_01v8"
process = "tt"

# Two points of the 25 C gate sweep, both inside the slope window of 6.667e-11 to 6.667e-9 A
# (1e-4 and 1e-2 times 0.1 uA W/L), with the drain at 1.80 V.
#   VT = k_B T/q = 1.380649e-23 * 298.15 / 1.602176634e-19 = 0.0256926 V
#   channel_high / channel_low = 5.58742e-09 / 4.41666e-10 = 12.6508
#   ln(12.6508) = 2.53772
#   n = (drive_high - drive_low) / (VT ln(channel_high / channel_low))
#     = 0.10 / (0.0256926 * 2.53772) = 0.10 / 0.0652006 = 1.5337
[slope]
temperature = 25
drain = 1.80
thermal_voltage = 0.0256926
drive_low = 0.30
channel_low = 4.41666e-10
drive_high = 0.40
channel_high = 5.58742e-09
n = 1.5337

# The off channel current at 1.80 V, at 25 C and 50 C.
#   channel_high / channel_low = 1.03327e-12 / 2.05371e-13 = 5.03124
#   ln(5.03124) = 1.61567
#   doubling = 25 K * ln 2 / ln(channel_high / channel_low) = 25 * 0.693147 / 1.61567 = 10.725 K
[doubling]
voltage = 1.80
temperature_low = 25
channel_low = 2.05371e-13
temperature_high = 50
channel_high = 1.03327e-12
doubling = 10.725
