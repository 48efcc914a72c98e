# Preset codes of the closed-loop bench at each corner: twelve fine steps above the code where
# the model locks at that corner at 800 MHz (tt 7, 7; ss 2, 8; ff 3, 10, tables of 2026-12-23),
# taking a coarse step as its measured 9.85 to 9.97 fine steps, so that the phase step passes a
# carry and the code next to the balance is a small share of it. Each step further costs three
# logic cycles of the loop's transient. The bench prints the error it started with
# (preset_error_steps).
[tt]
coarse = 8
fine = 9

[ss]
coarse = 3
fine = 10

[ff]
coarse = 4
fine = 12
