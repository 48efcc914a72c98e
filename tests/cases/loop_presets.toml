# Preset codes of the closed-loop bench at each corner: three fine steps above the code where
# the closed loop locked at that corner, so that each run starts with a phase error of three
# steps. The bench prints the error it started with (preset_error_steps).
[tt]
coarse = 4
fine = 9

[ss]
coarse = 7
fine = 11

[ff]
coarse = 11
fine = 14
