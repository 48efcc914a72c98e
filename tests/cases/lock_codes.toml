# Codes at which the closed transistor loop froze at each corner, read by the breakdown bench,
# which looks for the lock pair within two fine codes of them.
[tt]
coarse = 4
fine = 11

[ss]
coarse = 7
fine = 12

[ff]
coarse = 12
fine = 10
