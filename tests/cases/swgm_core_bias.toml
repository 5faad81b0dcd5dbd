# First-cut sizes with the placeholder bleed and a bias point at every corner of the
# limits file. Each point was found by .op runs of the schematic core with M7 and M8 added,
# for I_B = 2 mA, V_SD3 = 0.3 V and 0.5 mA in each bleed, with pair A on.

[pair]
w_finger_um = 5.0
l_um = 0.13
fingers = 32
units = 4

[dummy]
fingers = 2

[tail]
w_finger_um = 5.0
l_um = 0.13
fingers = 16

[load]
w_um = 2.0
l_um = 3.97

[bleed]
w_finger_um = 5.0
l_um = 1.0
fingers = 12
units = 2

[bias]
law = "fixed"

[bias.tt]
vb = 0.3303
vlol = 0.4882
vbleed = 0.4658
i_b_ma = 2.0
i_bleed_ma = 0.5
v_xa = 0.9
v_if = 0.2739

[bias.ss_hot]               # M7 and M3 sit at the edge of saturation here
vb = 0.1897
vlol = 0.3281
vbleed = 0.5149
i_b_ma = 2.0
i_bleed_ma = 0.5
v_xa = 0.78
v_if = 0.2514

[bias.ff_cold]
vb = 0.4878
vlol = 0.6593
vbleed = 0.4242
i_b_ma = 2.0
i_bleed_ma = 0.5
v_xa = 1.02
v_if = 0.2982
