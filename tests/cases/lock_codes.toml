# Codes near the lock at each corner at 800 MHz, with the lines on linereg's rails (schematic),
# and the rails' levels at those codes. The codes are the model's cold lock at 800 MHz on the
# tables of 2026-12-23 (logic bench); vdd_coarse and vdd_line are the loaded levels of the
# linereg bench at those codes (signoff sim, 2026-12-23), and vdd_copy is the copy's rest level
# from the bench runs of 2026-12-22. With the coarse line's dummy, vdd_coarse no longer moves
# with the coarse code. The breakdown bench looks for the lock pair within two fine codes of
# them. The model bench holds the assembled core at them, and its decks and the loop deck start
# the rails at these levels (volts). tt and ss lock at three periods, ff at two. The tables
# made at these codes lock the model at the same codes.
[tt]
coarse = 7
fine = 8
vdd_coarse = 1.5222
vdd_line = 1.5212
vdd_copy = 1.6560

[ss]
coarse = 2
fine = 10
vdd_coarse = 1.4787
vdd_line = 1.4760
vdd_copy = 1.6400

[ff]
coarse = 3
fine = 11
vdd_coarse = 1.5845
vdd_line = 1.5838
vdd_copy = 1.7000
