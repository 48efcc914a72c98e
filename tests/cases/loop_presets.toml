# Preset codes of the closed-loop bench at each corner: four to six fine steps from the code
# where the closed loop locked at that corner, so that each run starts with a phase error.
# The bench prints the error it started with (preset_error_steps).
[tt]
coarse = 4
fine = 11

[ss]
coarse = 7
fine = 12

[ff]
coarse = 11
fine = 15
