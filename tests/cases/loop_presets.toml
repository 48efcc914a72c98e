# Preset codes of the closed-loop bench at each corner: twelve fine steps above the code where
# the closed loop locked at that corner, so that the phase step passes a carry and the code next
# to the balance is a small share of it. The bench prints the error it started with
# (preset_error_steps).
[tt]
coarse = 5
fine = 8

[ss]
coarse = 8
fine = 9

[ff]
coarse = 12
fine = 13
