# Preset codes of the closed-loop bench at each corner: a few fine steps from where the loop
# settles, so that the run starts with a phase error. The bench prints the error it started with.
[tt]
coarse = 4
fine = 14

[ss]
coarse = 4
fine = 14

[ff]
coarse = 4
fine = 14
