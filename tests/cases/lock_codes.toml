# Codes near the lock at each corner, around which the breakdown bench looks for the lock pair
# within two fine codes.
[tt]
coarse = 4
fine = 6

[ss]
coarse = 7
fine = 7

[ff]
coarse = 11
fine = 10
