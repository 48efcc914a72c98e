# Preset codes of the closed-loop bench at each corner: twelve fine steps above the code where
# the model locks at that corner with the lines on linereg's rails (tt 5, 14; ss 1, 10; ff 2, 11),
# taking a coarse step as its measured 9.2 to 9.7 fine steps, so that the phase step passes a
# carry and the code next to the balance is a small share of it. Each step further costs three
# logic cycles of the loop's transient. The bench prints the error it started with
# (preset_error_steps).
[tt]
coarse = 7
fine = 7

[ss]
coarse = 2
fine = 13

[ff]
coarse = 3
fine = 14
