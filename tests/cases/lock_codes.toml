# Codes near the lock at each corner at 800 MHz, with the lines on linereg's rails (schematic),
# and the rails' levels at those codes. The codes are the model's lock from reset at 800 MHz on
# the tables of 2026-12-24 (model bench). vdd_coarse and vdd_line are the loaded levels of the
# linereg bench at those codes at tt and ss (signoff sim, 2026-12-24), and at ff the assembled
# core's levels in the model bench of the same day, since the linereg bench's operating point
# at ff did not converge then; the two agreed within 0.6 mV at tt and ss, and the linereg bench,
# once its static point held the shifter's start levels, put ff's vdd_line 2.4 mV and vdd_coarse
# 0.2 mV lower (signoff sim, 2026-12-24). vdd_copy is the copy's rest
# level from the bench runs of 2026-12-22. The breakdown bench looks for the lock pair within two
# fine codes of them. The model bench holds the assembled core at them, and its decks and the
# loop deck start the rails at these levels (volts). tt and ss lock at three periods, ff at two.
# The tables made at these codes lock the model at the same codes.
[tt]
coarse = 7
fine = 5
vdd_coarse = 1.5224
vdd_line = 1.5258
vdd_copy = 1.6560

[ss]
coarse = 2
fine = 4
vdd_coarse = 1.4788
vdd_line = 1.4816
vdd_copy = 1.6400

[ff]
coarse = 3
fine = 9
vdd_coarse = 1.5850
vdd_line = 1.5880
vdd_copy = 1.7000
