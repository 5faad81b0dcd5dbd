swgm_core first-cut sizing
==========================

The core is the current-source-switched, switched-gm down-conversion mixer with pMOS transconductors, ported to IHP SG13G2 at 1.2 V ("Low-Frequency Noise in CMOS Switched-gm Mixers: A Quasi-Analytical Model", Section II and Fig. 1). Two pMOS pairs share the IF loads, and each pair has its own tail. The tail is switched by the LO, so the pair itself is commutated. The sizes below are placeholders until the optimiser exists, and they will be replaced by its sizing file.

Circuit
-------

The schematic is ``xschem/swgm_core.sch``. Every pMOS bulk is tied to VDD.

====== ============ ============================================== ==========================
device kind         connection                                     size
====== ============ ============================================== ==========================
M3     sg13_lv_pmos VDD to XA, gate LOA (on while LOA is low)      W 80 um, L 0.13 um, ng 16
M6     sg13_lv_pmos VDD to XB, gate LOB                            W 80 um, L 0.13 um, ng 16
M1     sg13_lv_pmos drain IFP, gate RFP, source XA                 W 160 um, L 0.13 um, ng 32
M2     sg13_lv_pmos drain IFN, gate RFN, source XA                 W 160 um, L 0.13 um, ng 32
M4     sg13_lv_pmos drain IFP, gate RFN, source XB                 W 160 um, L 0.13 um, ng 32
M5     sg13_lv_pmos drain IFN, gate RFP, source XB                 W 160 um, L 0.13 um, ng 32
RL1    rppd         IFP to VSS                                     w 2 um, l 3.97 um
RL2    rppd         IFN to VSS                                     w 2 um, l 3.97 um
====== ============ ============================================== ==========================

======== ========= ===============================================
port     direction description
======== ========= ===============================================
VDD      supply    1.2 V
VSS      ground
RFP, RFN input     RF gates, biased at VB by the bench
LOA, LOB input     tail gates, VDD (off) to VLOL (on)
IFP, IFN output    IF, DC coupled
======== ========= ===============================================

The core has no bias or LO driver yet. The bench supplies VB and the LO levels from ideal sources.

First-cut sizing
----------------

We start from equation (1) of the switched-gm paper (Section II.A), CG = (2/pi) c g_m0 R_L. At 1.2 V it is more useful written as

   CG = (2/pi) c (g_m/I_D) V_RL, with V_RL = R_L I_B / 2,

because V_RL is fixed by the headroom VDD = V_SD3 + V_SD1 + V_RL (ILMOS architecture, Operating point at 1.2 V). We chose:

- I_B of about 2 mA, which leaves room for the bias branches inside the 2.5 mA core-current row.
- Pairs of 160 um by 0.13 um, which give g_m/I_D of about 12 S/A at 1 mA per device.
- Tails of 80 um by 0.13 um.
- R_L of 550 ohm from an rppd of w 2 um and l 3.97 um. At res_typ, R = 70e-6/w + 260 l/(w + 6 nm) ohm gives 549.6 ohm.

The bench operating point (pair A on, pair B off) was found by operating-point runs of the core. We set VLOL so that the on tail carries about 2 mA, and VB so that XA sits near 1.0 V. ``make tail-sweep`` (``benches/tail_op_sweep.sp``) sweeps both, and its point at VB = 0.43 V and VLOL = 0.46 V gives 2.02 mA with XA at 0.999 V. Those two values are fixed in ``benches/core_tran.sp``, and the other figures in the table below are printed by the ``op`` step of ``make tran`` (tt, 27 C, unextracted).

=============== =================== ==================================
quantity        value               note
=============== =================== ==================================
VLOL            0.46 V              V_SG3 = 0.74 V
VB              0.43 V
I_B             2.017 mA
V_XA            0.999 V
V_IF            0.553 V             V_RL, so R_L = 548 ohm at 1.009 mA
V_SD3, V_DSsat3 0.201 V, 0.290 V
V_SD1, V_DSsat1 0.446 V, 0.179 V
g_m1, g_m/I_D   11.97 mS, 11.87 S/A
g_ds1           0.822 mS            r_o1 = 1.22 kohm
V_th1, V_SG1    0.447 V, 0.569 V    V_OV1 = 0.122 V
V_th3, g_ds3    0.427 V, 4.64 mS
C_ss1, C_js1    35.1 fF, 30.6 fF
C_dd3, C_jd3    6.0 fF, 14.5 fF
=============== =================== ==================================

The headroom at tt is 0.20 + 0.45 + 0.55 V. The gain estimate carries three terms beyond the ideal g_m R_L.

Output resistance
   The on pair loads each IF node with its own r_o, so R_L is replaced by R_L || r_o1 = 549.6 || 1217 = 379 ohm. This costs 3.2 dB, more than the 2 dB of the architecture table, because r_o1 is 1.22 kohm at V_SD1 = 0.45 V rather than 2 kohm.

Switching instant
   Equation (3) written for the pMOS tail gives t_1 = (V_th3 - V_swing/2)/S = (0.427 - 0.37)/7.4e9 = 7.7 ps for the 100 ps LO edges, so c = cos(2 pi f_LO t_1) costs only 0.01 dB at 1 GHz.

Tail turn-off (design review R1)
   When M3 turns off, only the pair's own current discharges C_P, and the pair keeps g_m0/(1 + t/tau) while the other pair is already on. From the operating-point capacitances, C_P = 2 (C_ss1 + C_js1) + C_dd3 + C_jd3 = 152 fF. With square-law devices tau = C_P/g_m0 = 12.7 ps. In weak inversion the same hyperbolic decay has tau = C_P/(2 g_m0) = 6.3 ps, so we take the two as bounds. Adding this tail to the commutating square wave and taking the fundamental numerically over one LO period gives a loss of 0.29 to 0.54 dB at 1 GHz and 0.15 to 0.29 dB at 0.5 GHz.

With ideal commutation and r_o, CG = (2/pi) (11.97 mS) (379 ohm) = 2.89, or 9.20 dB. After the two switching terms the hand estimate is 8.65 to 8.90 dB at 1 GHz and 8.91 to 9.05 dB at 0.5 GHz, so the predicted drop is 0.14 to 0.25 dB.

Transient bench
---------------

``benches/core_tran.sp`` instantiates the netlist built by xschem and drives it from ideal sources only.

========== ==================================================================================
input      setting
========== ==================================================================================
corner     mos_tt, res_typ, VDD 1.2 V, 27 C
LOA, LOB   antiphase trapezoids from VLOL = 0.46 V to VDD, 100 ps edges (0 to 100 %), 50 % duty at the midpoint
RF         1.005 GHz at -30 dBm in 100 ohm, 14.1 mV peak differential (7.07 mV per side) on VB
IF load    0.5 pF to ground on IFP and IFN
time       2 ps maximum step, 10 ns lead-in, 200 ns window (10 ns to 210 ns)
second run f_LO = 0.5 GHz with RF at 0.505 GHz
========== ==================================================================================

The window holds a whole number of periods of every tone (200 LO periods, 201 RF periods and one IF period at 1 GHz). ``benches/core_tran_post.py`` reads the ``wrdata`` samples, resamples the window on a uniform 2 ps grid and takes each tone at its own bin with a rectangular window. It fails on a missing or unparsed file, a window that is not coherent or not covered, a sample gap above the step, and an XA edge that never reaches its threshold. ``tests/test_core_tran_post.py`` checks it on synthetic samples with hand-calculated tones, currents and edges.

============================ ===============================================================================
figure                       definition
============================ ===============================================================================
cg_db                        differential IF at 5 MHz over differential RF at the pins, in dB (magnitudes only, so the IF sense does not enter)
core_current_ma              mean current drawn from VDD over the window
cg_drop_db                   cg_db at f_LO = 0.5 GHz minus cg_db at 1 GHz
lo_if_feedthrough_dbc        differential IF at f_LO over the IF tone
xa_turn_off_ps               from LOA rising through its midpoint to XA falling 0.1 V below its on level
xa_turn_on_ps                from LOA falling through its midpoint to XA rising back through the same level
============================ ===============================================================================

The on level of XA is its value where LOA starts to rise (10 % of the LO swing above VLOL). Each edge figure is the median over the edges in the window. A 0.3 V threshold is never reached, because XA swings only from about 1.0 V to 0.8 V.

Results
-------

All figures come from one run of ``make tran``, which runs ``benches/run_core_tran.sh`` on the netlist of ``make netlist`` (tt, unextracted schematic, ideal LO and bias). The 0.5 GHz column is printed as cg_low_db, core_current_low_ma, xa_turn_off_low_ps and xa_turn_on_low_ps.

===================== ========= ========= ==================================================
figure                1 GHz     0.5 GHz   hand estimate
===================== ========= ========= ==================================================
cg_db                 8.97      9.10      8.65 to 8.90 at 1 GHz, 8.91 to 9.05 at 0.5 GHz
cg_drop_db            0.13                0.14 to 0.25
core_current_ma       1.790     1.906     2.017 from the operating point
lo_if_feedthrough_dbc -243.3              no differential LO term in a symmetric netlist
xa_turn_off_ps        50.3      50.0      about 49 (square law)
xa_turn_on_ps         54.5      56.6      about 43
===================== ========= ========= ==================================================

In the run quoted here ngspice took 11.4 s of wall time at 1 GHz and 9.5 s at 0.5 GHz on one core, and the whole script took 21 s. Earlier runs of the same script took 9 to 11 s per transient. A scratch copy of the deck at 1 GHz with a 1 ps maximum step (``tran 1p 210n 9.9n 1p``, post script with ``--step 1e-12``) gave the same cg_db (8.97 dB) and core_current_ma (1.790 mA), and edge times within 0.1 ps.

The measured gain sits 0.07 to 0.32 dB above the hand estimate at 1 GHz, closer to the weak-inversion bound of the turn-off tail. The first 0.1 V of the XA fall follows the square law (see the edge times below), but XA spends most of the off half period below the pair's threshold (VB + V_th1 = 0.88 V). There the g_m tail holds half the area of the square-law one. The r_o term is also taken at the DC operating point only. The drop of 0.13 dB is at the weak-inversion bound as well. It is far below the 0.87 to 1.05 dB of the earlier probes (ILMOS architecture, Tail switching), because the unextracted C_P of 152 fF gives tau of 6 to 13 ps instead of 35 to 60 ps. Extraction will raise C_P, so this drop is not a margin.

The core current falls below I_B because both tails are nearly off around each LO crossing. There the supply current dips to about 0.3 mA, and the dip costs more at 1 GHz than at 0.5 GHz. The same dip gives a common-mode ripple at 2 f_LO on the IF nodes (the IF common mode moves between 0.45 V and 0.52 V at 1 GHz), which eats into V_SD1.

The edge estimates assume the tail current stops about 8 ps before the LOA midpoint. Turn-off then follows the square-law discharge to 0.1 V below the on level, 4.5 tau after the tail stops. Turn-on charges C_P by about 0.19 V (the gate coupling of M3 pulls XA down by 0.05 V first) from a tail current that ramps from zero at t_1 to I_B at the end of the LO edge, taken as linear. The real ramp is closer to square law and starts later, which is why the measured turn-on is 11 ps longer. The slow part of the turn-off lies below the 0.1 V threshold, where XA keeps falling to about 0.8 V by the end of the off half period. The t_0 proof against equations (20) and (22) needs its own definition of the levels and is not part of this bench.

The feedthrough figure is the numerical zero of an exactly symmetric netlist. It means nothing until mismatch and extraction are in.

Layout
------

``make layout`` builds ``build/gds/swgm_core.gds``. Magic's generators give the device
cells in batch (``ilmos/layout/devices.tcl``), and ``ilmos/layout/swgm_core.py`` places
and wires them with klayout.db. ``doc/swgm_core_layout.md`` is the generated layout
report, with the source and size of every device.

- The quad holds two rows of eight units, each a generated sg13_lv_pmos of 8 fingers of
  5 um. The rows read M1 M2 M4 M5 M5 M4 M2 M1 and M5 M4 M2 M1 M1 M2 M4 M5, so the four
  transistors share one centroid. A two-finger dummy closes each row end, with every
  terminal on VDD.
- XA and XB take the four inner strips of each unit, which are shared by two fingers.
  The strips stay in Metal1 and are tapped only under their own Metal3 strap. Four
  straps cross each row, IFP, XA, XB and IFN from the top in the upper row and IFN,
  XA, XB and IFP in the lower one. The swap makes each tail strap couple equally to
  both IF nets, so that its LO-rate swing cancels in the differential output. Metal4
  columns join the two rows.
- The tails M3 and M6 (16 fingers each) sit beside the quad inside the same N-well, and
  the drain strap of each runs straight into the row that it feeds.
- An N-well tie ring on VDD surrounds the quad and the tails, and a substrate tie ring
  on VSS surrounds the well. The loads RL1 and RL2 sit outside the rings on the IF side.
- Every port and the tail nets XA and XB are labelled on metal in the top cell.

``make`` (``signoff run signoff/swgm_mixer.toml``) passes DRC, LVS and extraction of the
core. In that run the bounding box is 76.5 um by 22.5 um (1721 um2, against the
20000 um2 row) and the extracted wiring capacitance is 279 fF. XA carries 93 fF of it
(28 fF to each IF net, 14 fF to VDD, 12 fF to XB and 8 fF to the RF gates), read from
``build/signoff/swgm_mixer/netlists/swgm_core.spice``. That is 60 % on top of the
152 fF of device capacitance above, so tau and the drop will grow after extraction.
Most of it is the lateral coupling of the Metal1 source and drain strips inside the
units.

``make tran-extracted`` runs the same two transients on the netlist that
``signoff extract`` writes from this layout (``build/extracted/swgm_core.spice``, with
capacitance only). The first column is the schematic run quoted above. The second is the
layout of commit c501139, whose IF straps lay in the same order in both rows, and the
third is the layout with the swapped straps (commit 41128c3).

===================== ========= ========================= =======================
figure                schematic extracted, straps aligned extracted, straps swapped
===================== ========= ========================= =======================
cg_db                 8.97      8.81                      8.80
cg_low_db             9.10      9.01                      9.01
cg_drop_db            0.13      0.20                      0.20
core_current_ma       1.790     1.791                     1.791
lo_if_feedthrough_dbc -243.3    -25.9                     -69.5
xa_turn_off_ps        50.3      52.2                      52.2
xa_turn_on_ps         54.5      56.1                      56.1
===================== ========= ========================= =======================

With the straps aligned, XA coupled 33 fF into IFP and 24 fF into IFN, and XB the
mirror image. The two tails swing in antiphase, so the LO reached the IF outputs
differentially at -25.9 dBc. The swap balances the coupling within 0.1 fF and the
matched feedthrough falls to -69.5 dBc. Mismatch still dominates (R22 of the design
review gives -28.8 dBc for 1 mV between the pairs). Extraction costs 0.17 dB of gain
and 0.07 dB of drop at tt.

Each extracted transient of 210 ns took 218 to 225 s of wall time on one core at the
2 ps maximum step, about 1.1 s per simulated nanosecond, against about 0.05 s for the
schematic. The extracted netlist carries every finger as its own device (168 sg13_lv_pmos
against 6), which accounts for most of the difference.

Findings
--------

- M3 is not a saturated current source at this operating point. V_SD3 is 0.20 V against a V_DSsat3 of 0.29 V, and g_ds3 is 4.6 mS (about 220 ohm). The tail high impedance that the MCMRR argument needs (ILMOS architecture, The mixer) is therefore missing. More V_SD3 alone does not mend it. In the operating-point sweep of ``make tail-sweep`` (``benches/tail_op_sweep.sp``), VB = 0.30 V puts XA at 0.90 V and V_SD3 at 0.30 V, and g_ds3 is still 2.2 mS at 2.11 mA. The tail needs its own width and length from the optimiser.
- V_swing = VDD - VLOL is 0.74 V, not the 0.6 V of the operating-point table, because the 80 um tail needs V_SG3 = 0.74 V at 2 mA. The tails still never conduct together (V_swing/2 = 0.37 V is below V_th3 = 0.43 V).
- The loss to r_o is 3.2 dB, not about 2 dB.
- The first-cut gain at tt is below the 10 dB row before extraction. The cg row stays pending until the optimiser sizes the core.
- The tail finding is kept as item F1 of the design review, with its pending row.

Not run
-------

- The ss_hot and ff_cold corners and the crossings.
- Extraction at the corners. The extracted core is run at tt only (see Layout).
- Mismatch and Monte Carlo, so there is no feedthrough or MCMRR figure.
- The bias (constant-gm reference, VB replica, VLOL restore) and the LO driver, which do not exist yet. VB and VLOL are ideal sources, and the LO is an ideal trapezoid.
- The tail reset and the IF bleed.
- IIP3, noise and the start-up bench.
