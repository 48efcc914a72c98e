# Codes near the lock at each corner at 800 MHz, with the lines on linereg's rails (schematic),
# and the rails' levels at those codes. vdd_coarse and vdd_line are the levels over the linereg
# bench's level window at each code (2026-12-22, and the same to 0.1 mV in the runs of
# 2026-12-23), and vdd_copy is from the bench runs of 2026-12-22.
# The breakdown bench looks for the lock pair within two fine codes
# of them. The model bench holds the assembled core at them, and its decks and the loop deck start
# the rails at these levels (volts), since from the idle operating point vdd_coarse takes 30
# periods or more to settle at a few stages' current. tt and ss lock at three periods, ff at two;
# the loop bench locked at 6, 5 (tt), 1, 13 (ss) and 2, 12 (ff) from its presets. At ff a coarse
# step is about 9 fine steps, so coarse 3 fine 4 has about the delay of coarse 2 fine 13.
[tt]
coarse = 6
fine = 10
vdd_coarse = 1.5237
vdd_line = 1.5227
vdd_copy = 1.6560

[ss]
coarse = 1
fine = 12
vdd_coarse = 1.4808
vdd_line = 1.4788
vdd_copy = 1.6400

[ff]
coarse = 3
fine = 4
vdd_coarse = 1.5856
vdd_line = 1.5868
vdd_copy = 1.7000
