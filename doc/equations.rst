Equations of the pMOS switched-gm mixer
=======================================

``ilmos/equations.py`` holds the equations of "Low-Frequency Noise in CMOS Switched-gm
Mixers: A Quasi-Analytical Model" in the form that the pMOS core uses. The paper derives
them for an nMOS mixer, so this note gives the mapping once. Every voltage below is a
magnitude, as in the device tables (V_SG, V_SD, V_SB and \|V_th\|).

Sign conventions
----------------

Tail drive in (3)
   M3 conducts while LOA is low. The LO reaches the tail as V_SG3 = VDD - V_LOA, which
   swings from 0 (LOA at VDD) to V_swing = VDD - VLOL. V_swing takes the place of the
   paper's V_DDLO, and \|V_th3\| of the tail at its own bias takes the place of V_th.
   With S the slew of V_SG3 (V_swing over the 0 to 100 % edge of a trapezoid),

      t_1 = (\|V_th3\| - V_swing/2) / S,

   counted from the LO midpoint. The tail must turn on (V_swing > \|V_th3\|) and the mixer
   must stay in OFF overlap (V_swing <= 2 \|V_th3\|, so t_1 >= 0). The second instant of
   (3), t_2 = T_LO/2 - t_1, is where the tail crosses its threshold again as LOA rises.
   Pair A conducts from t_1 to t_2, which needs t_1 below a quarter period, and
   c = cos(2 pi f_LO t_1).

Edges of the tail node in (20) and (22)
   In both polarities the fast edge is the turn-on edge (22) and the slow edge is the
   turn-off edge (20). At turn-on the tail's saturated current I_B moves XA to its on
   level, t_on = V_OV C_P / I_B. At turn-off only the pair's own current moves C_P. Only
   the words charge and discharge swap. The paper's nMOS analysis (Section II.D)
   discharges C_P at turn-on, while the pMOS port charges it, and Section IV observes
   the fast charging and slow discharging on the pMOS prototype. The library names the
   functions by edge, ``turn_on_time`` for (22) and ``turn_off_time`` for (20).

Orientation in (23)
   g_m1 is the device that drains to IFP and g_m2 the one that drains to IFN. Pair A is
   (M1, M2) and pair B is (M4, M5), each ordered by its drain. (23) is kept signed and
   complex, with Z_s = R_s / (1 + j 2 pi f R_s C_s), and its real part is positive when
   g_m1 > g_m2. dB is taken by the caller.

K of (20)
---------

The paper leaves K undefined. We take the square-law constant of one pair device,
K = I_D / V_OV^2 with I_D = I_B/2. The pair then discharges C_P with 2 K V^2, and its
overdrive falls as V(t) = V_OV / (1 + t/tau) with tau = C_P / (2 K V_OV). Reaching
(1 - alpha) V_OV takes

   t_off = alpha/(1 - alpha) x C_P / (2 K V_OV),

which is (20). With this K, C_P / (2 K V_OV) = V_OV C_P / I_B, so (20) is exactly
alpha/(1 - alpha) times (22). At the paper's alpha of 0.9 the turn-off edge is nine times
the turn-on edge.

Loss terms of the gain
----------------------

Output resistance
   The on device loads its IF node with r_o, so R_L in (1) becomes R_L in parallel with
   r_o and any other conductance on the node, such as a bleed.

Turn-off tail (design review R1)
   Since g_m = 2 K V, the turning-off pair keeps g_m0 / (1 + t/tau) with
   tau = C_P / g_m0, while the other pair is already on. The gain model adds this tail to
   pair A's switched g_m until A turns on again, and takes the LO fundamental over one
   period. Pair B is the same waveform half a period later with its gates swapped, so the
   fundamental of the difference is 4/T times the transform of pair A alone. The
   hyperbolic part has a closed form in the sine and cosine integrals.

Dead time with a reset (R12)
   A reset pulls the off tail down to VRST. The turning-on tail must lift C_P back to
   the on level before the pair conducts, t_d = C_P (V_XA,on - V_RST) / I_B. This lift
   includes the last V_OV that (22) covers, so t_d replaces (22) rather than adding to it.
   The pulse then runs from t_1 + t_d to T/2 - t_1, and its fundamental is
   cos(2 pi f_LO t_1 + pi f_LO t_d) of the square wave. With t_1 = 0 this is the
   cos(pi t_d f_LO) of the architecture.

Turn-off with a reset (R12)
   The reset sinks I_RST beside the pair's own 2 K V^2. With v_r = V_OV sqrt(I_RST/I_B)
   and tau_r = C_P V_OV / sqrt(I_B I_RST), the overdrive is V(t) = v_r tan(atan(V_OV/v_r)
   - t/tau_r), which reaches zero after tau_r atan(V_OV/v_r). The time to
   (1 - alpha) V_OV becomes (20) as I_RST goes to zero, and alpha V_OV C_P / I_RST when the
   reset dominates. The gain model takes the same decay, cut at zero, as the tail.

MCMRR at mixer level
--------------------

Each pair leaks a common-mode input to the differential IF only while it conducts, half
the period. The wanted signal is commutated by the square wave (fundamental 4/pi), the
leak of pair A by a 0/1 wave (fundamental 2/pi), and pair B's leak has the opposite LO
phase. With leak ratios 1/M_A and 1/M_B from (23),

   MCMRR = 2 / (1/M_A - 1/M_B).

A mismatch in one pair gives twice (23). Equal and opposite mismatches give (23) itself,
and independent mismatches of equal sigma give the square root of two times (23) at one
sigma.

The common-mode input drives the pair's gates, so each device's gate-to-source
capacitance carries its own part of the common-mode current. In the sampled form each
device therefore enters (23) as the admittance y = g_m + j omega C_gs, and Z_s holds only
the tail's output conductance and the part of C_P that ties XA to ground. With all of C_P
in Z_s the model read the narrow-transconductor fault 8 dB below its transient (design
review F5).

The gate-to-source capacitance moves only the tail node, so a C_gs mismatch alone leaks
nothing, and the drain of each device answers more than its V_SG. With the gates at v, the
tail node of a pair moves to v_s = v Y / (1/Z_s + Y + G_o), where Y sums the two devices'
g_m + j omega C_gs and G_o their g_mb + g_ds, and device k sends into the IF node

   i_k = (g_m,k - j omega C_dg,k) (v - v_s) - (g_o,k + j omega (C_dd,k - C_db,k)) v_s,

in the magnitudes of the pMOS, with the channel's C_dg, C_dd and C_db. The pair's leak is
the difference of the two currents over the mean g_m. A g_o in step with g_m cancels the
G_o of the tail node, but the channel charges, which follow L rather than g_m, leak through
the tail node's whole swing, so a draw of l leaks at another phase than a draw of the
threshold (``mixer_mcmrr_drains``; design review F6 and F7). An .ac run of one sized pair
device gives its g_o, C_dg and C_dd - C_db within 0.3 % of the tables, and a longer M1 in
the core's ac bench turns the leak by 13.0 degrees against 10.8 degrees from the model
(``tests/test_mcmrr_leak_second_simulation.py``).

Sampled MCMRR
-------------

The MCMRR row takes mean minus 3 sigma of the per-sample dB figure over 40 samples. Each
sample draws a threshold shift and a current-factor shift for M1, M2, M4, M5 and the two
tails from the Pelgrom fit of the kit's mismatch models, in the grouping of the netlist
(one draw of w and l per instance). At the pair's bias a device's current moves by
d_beta - (g_m/I_D) d_vth and its g_m by d_beta - (dg_m/dV_GS / g_m) d_vth, and the common
source of each pair moves so that the pair's two currents add up to its tail's. The
sample's MCMRR is the mixer-level form above, in dB. With two phases each device also
draws its w and l, which set its instance part through the fit's sensitivity of d_vth and
d_beta to them and move its g_o, C_dg and C_dd - C_db through their slopes against V_SG and
log L. The sample's LO-to-IF feedthrough is
the difference of the two pairs' current imbalances over g_m times the RF amplitude,
through the IF node's impedance at f_LO over its resistance at the IF.

Noise
-----

Flicker noise of one device is (2), v_n^2 = Kf / (C_ox W L f). The transconductor term of
(16) carries the duty factor of (5) and (10), 1/2 - 2 t_1 / T_LO with V_os3 taken off
\|V_th3\|. The switch terms (8), (14) and (15) add as amplitudes. Each IF bleed conducts
all the time, so its drain noise g_m,bl^2 Kf_n / (C_ox W L f) joins (16) twice and
unswitched (R15). The thermal output of (18) gains the bleed's channel noise gamma g_m,bl
beside the load's 1/R_L. The flicker corner is the 1/f output of (16) at 1 Hz over
4 k T times the thermal output. Without the bleed and the switch terms this is (19).

The noise factor and the flicker corner take the temperature in kelvin
(``temperature_k``). Values outside 200 K to 450 K are refused, so a Celsius value such
as 27 cannot pass for a very cold kelvin one.

Inputs
------

C_P
   Two pair sources and one tail drain (``tail_capacitance``). Each node takes the
   device's intrinsic and overlap capacitance per um of width from the tables (design
   review R24) and the junction of the diffusion that the layout draws for that node.
   ``ilmos/diffusion.py`` gives the diffusion from the finger count and the layout's
   strip rule (pair sources and tail drains on the shared inner strips), with the kit's
   strip widths z1 = 0.34 um at a row end and z2 = 0.38 um between two gates. The
   junction is then area x ``*_junc_area`` + (PS - W) x ``*_junc_sti`` + W x
   ``*_junc_gate``, each part at the node's own voltage. For the first cut the pair's
   source junction is 29.1 fF and the tail's drain junction 14.5 fF, against 53.8 and
   26.9 fF for lone fingers, and C_P at the tt operating point of ``make tran`` is
   355.6 fF rather than 417.4 fF (``make cg-model``).

   The library has two forms. The schematic form uses the kit's pre-layout model. The
   extracted form uses its post-layout model (``pre_layout=0``, the ``*_post`` columns),
   because Magic's netlist sets that on every finger, and adds the wiring allowance. The
   post-layout devices carry 255.6 fF of the first cut's C_P, 100 fF less, since the kit
   leaves the gate fringe to the extraction.

   The allowance is the larger tail node's wiring capacitance in an extracted core, per um
   of device width on the node. XA and XB swing in antiphase, so the capacitor between
   them counts twice on each. ``make wiring-allowance`` measures it on the current
   extraction and writes ``design/wiring_allowance.toml``. The record holds the SHA-256 of
   the netlist that it was measured on, and ``wiring.load`` refuses it for any other
   extraction, so ``make cg-model`` and ``make core-ac`` never take the wiring of another
   layout. On the sized core XB carries 105.94 fF over 2 x 160 + 110 um
   (XA 105.10 fF, 12.88 fF between them), or 0.2464 fF/um.

   The sizing cannot measure a layout that does not exist yet, so ``ilmos size`` reads the
   first cut's record, ``design/wiring_allowance_first_cut.toml``, through ``wiring.read``,
   which does not compare the hash. There XB carries 106.34 fF over 2 x 160 + 80 um
   (XA 105.73 fF, 12.15 fF between them), or 0.2658 fF/um, which puts 8 % more wiring on
   the sized tail node than its own extraction gives.

   ``make core-ac`` (``benches/core_ac.sp``) checks C_P by a second simulation. It drives
   XA and XB of the core at its operating point with AC currents at 100 MHz, with the IF
   nodes held at AC ground, and inverts the impedance matrix. On the first cut's
   schematic XA shows 355.5 fF against 355.6 fF from the library. On its extracted
   netlist XA shows 349.1 fF with XB at AC ground and 361.3 fF with XB in antiphase,
   12.15 fF more, which is the XA to XB capacitor once more. The extracted form with the
   allowance gives 361.9 fF. The schematic form with the allowance would give 461.9 fF,
   22 % high, so only the extracted form predicts the extracted core.
   ``tests/test_core_ac.py`` holds both comparisons within 5 %.

Kf
   Fitted by ``make kf-fit`` (``ilmos/kf.py``) from the kit's own .noise results at tt
   and 27 C, with C_ox = epsroxo eps_0 / toxo read from the model cards. The fit points
   are single fingers with source and bulk at ground, so the pair's body bias is not
   covered.

   .. list-table::
      :header-rows: 1

      * - device
        - C_ox
        - Kf
        - residual, rms and max
        - second simulation, fit over .noise
      * - sg13_lv_pmos
        - 17.525 fF/um2
        - 1.174e-23 V2 F
        - factor 1.20 and 1.54
        - 1.18 (W 4 um, L 0.25 um, overdrive 97 mV, 100 Hz)
      * - sg13_lv_nmos
        - 15.413 fF/um2
        - 3.134e-24 V2 F
        - factor 1.10 and 1.20
        - 0.95 (W 8 um, L 1.25 um, overdrive 72 mV, 100 Hz)

   The first four columns come from one run of ``make kf-fit`` and the last from
   ``tests/test_kf_second_simulation.py`` on that fit (``pytest -s`` prints it). The
   pMOS spread comes from the two tail points (1.42 and 1.54 times Kf). The pair points
   lie between 0.79 and 1.13 times.

Tests
-----

``tests/test_equations.py`` checks (22) at 35.5 ps and (20) at nine times that
(Section III), (23) at the Fig. 7 point with the arithmetic written out, both signs and
orders of (23), the mixer-level factors, the tail and dead-time terms against closed forms
and a sampled waveform, and each function's range. ``tests/test_equation_faults.py``
applies the patches in ``tests/faults/equations/`` (swapped edges, a swapped sign, an
absolute value, a max-minus-min form and a dropped mixer factor) to a copy of the module,
and each must fail its check. ``tests/test_kf.py`` and ``tests/test_kf_second_simulation.py``
cover the fit.
