swgm_core mismatch sample, LO states held and IF clamped, op and 1.030 GHz ac
.include corner.spice
.include core_netlist.spice

* LEVELS
* corner.spice sets vdd, vb, vlol, vbleed and v_if and selects the kit's mismatch section.
* alter takes numbers only, so the LO and RF levels reach the control block through .csparam.
.csparam lo_on={vlol}
.csparam lo_off={vdd}
.csparam rf_level={vb}

* SOURCES
* The differential drive is 1 V across the pins (0.5 V on each) and the common-mode drive is 1 V on both.
VDD vdd 0 {vdd}
VSS vss 0 0
VBLEED vbleed 0 {vbleed}
VLOA loa 0 DC {vlol}
VLOB lob 0 DC {vdd}
VRFP rfp 0 DC {vb} AC 0.5 0
VRFN rfn 0 DC {vb} AC 0.5 180

* IF CLAMPS
* i(vifp) and i(vifn) are the currents that the core drives into the clamps.
VIFP ifp 0 DC {v_if}
VIFN ifn 0 DC {v_if}

X1 vdd vss rfp rfn loa lob ifp ifn vbleed swgm_core

.control
set num_threads=1
set numdgt=12

* The kit draws the mismatch once, when the netlist is read. The block below alters sources
* only (no reset, no alterparam), so that every analysis sees the same draw.

* STATE A, PAIR A ON
op
let mc_a_ifp = i(vifp)
let mc_a_ifn = i(vifn)
print mc_a_ifp mc_a_ifn

ac lin 1 1.030e9 1.030e9
let mc_a_dm_ifp_re = real(i(vifp))
let mc_a_dm_ifp_im = imag(i(vifp))
let mc_a_dm_ifn_re = real(i(vifn))
let mc_a_dm_ifn_im = imag(i(vifn))
print mc_a_dm_ifp_re mc_a_dm_ifp_im mc_a_dm_ifn_re mc_a_dm_ifn_im

alter vrfp acmag = 1
alter vrfn acmag = 1
alter vrfn acphase = 0
ac lin 1 1.030e9 1.030e9
let mc_a_cm_ifp_re = real(i(vifp))
let mc_a_cm_ifp_im = imag(i(vifp))
let mc_a_cm_ifn_re = real(i(vifn))
let mc_a_cm_ifn_im = imag(i(vifn))
print mc_a_cm_ifp_re mc_a_cm_ifp_im mc_a_cm_ifn_re mc_a_cm_ifn_im

* STATE B, PAIR B ON
alter vloa dc = lo_off
alter vlob dc = lo_on
op
let mc_b_ifp = i(vifp)
let mc_b_ifn = i(vifn)
print mc_b_ifp mc_b_ifn

ac lin 1 1.030e9 1.030e9
let mc_b_cm_ifp_re = real(i(vifp))
let mc_b_cm_ifp_im = imag(i(vifp))
let mc_b_cm_ifn_re = real(i(vifn))
let mc_b_cm_ifn_im = imag(i(vifn))
print mc_b_cm_ifp_re mc_b_cm_ifp_im mc_b_cm_ifn_re mc_b_cm_ifn_im

alter vrfp acmag = 0.5
alter vrfn acmag = 0.5
alter vrfn acphase = 180
ac lin 1 1.030e9 1.030e9
let mc_b_dm_ifp_re = real(i(vifp))
let mc_b_dm_ifp_im = imag(i(vifp))
let mc_b_dm_ifn_re = real(i(vifn))
let mc_b_dm_ifn_im = imag(i(vifn))
print mc_b_dm_ifp_re mc_b_dm_ifp_im mc_b_dm_ifn_re mc_b_dm_ifn_im

* STATE A AGAIN
* A redraw between analyses would show here as clamp currents that differ from the first op.
alter vloa dc = lo_on
alter vlob dc = lo_off
op
let mc_a_repeat_ifp = i(vifp)
let mc_a_repeat_ifn = i(vifn)
print mc_a_repeat_ifp mc_a_repeat_ifn

* DIFFERENTIAL STEP
* A 1 mV step either way around vb gives the low-frequency G_dm of state A, against which
* the scale of the ac drive can be checked.
alter vrfp dc = rf_level + 0.5e-3
alter vrfn dc = rf_level - 0.5e-3
op
let mc_a_step_up_ifp = i(vifp)
let mc_a_step_up_ifn = i(vifn)
print mc_a_step_up_ifp mc_a_step_up_ifn

alter vrfp dc = rf_level - 0.5e-3
alter vrfn dc = rf_level + 0.5e-3
op
let mc_a_step_down_ifp = i(vifp)
let mc_a_step_down_ifn = i(vifn)
print mc_a_step_down_ifp mc_a_step_down_ifn
.endc
.end
