# The small end of the optimiser's range: 4 fingers a pair unit, the shortest tail and
# load, and two bleed units of 2 fingers.

[pair]
w_finger_um = 5.0
l_um = 0.13
fingers = 16
units = 4

[dummy]
fingers = 2

[tail]
w_finger_um = 5.0
l_um = 0.13
fingers = 8

[load]
w_um = 2.0
l_um = 3.0

[bleed]
w_finger_um = 5.0
l_um = 0.5
fingers = 4
units = 2
