# Codes near the lock at each corner: the loop bench's frozen codes at a 5 ps step without
# device bypass, with the fine cell at 4.5 times the coarse width (schematic). The breakdown
# bench looks for the lock pair within two fine codes of them, and the model bench holds the
# assembled core at them.
[tt]
coarse = 4
fine = 6

[ss]
coarse = 7
fine = 7

[ff]
coarse = 11
fine = 11
