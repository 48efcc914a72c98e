# Preset codes of the closed-loop bench at each corner: about five fine steps from where an
# open-loop run of the schematic put the balance, so that each run starts with a phase error.
# The bench prints the error it started with (preset_error_steps).
[tt]
coarse = 4
fine = 7

[ss]
coarse = 7
fine = 8

[ff]
coarse = 12
fine = 12
