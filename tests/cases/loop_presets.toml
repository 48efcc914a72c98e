# Preset codes of the closed-loop bench at each corner: twelve fine steps or more above the code
# where the model locks at that corner at 800 MHz (tt 7, 8; ss 2, 10; ff 3, 11, tables of
# 2026-12-23), taking a coarse step as its measured 9.84, 10.04 and 10.04 fine steps, so that the
# phase step passes a carry and the code next to the balance is a small share of it. Each step
# further costs three logic cycles of the loop's transient. The bench prints the error it
# started with (preset_error_steps).
[tt]
coarse = 8
fine = 11

[ss]
coarse = 3
fine = 12

[ff]
coarse = 4
fine = 14
