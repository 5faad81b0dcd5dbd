swgm_core first-cut sizing
==========================

The core is the current-source-switched, switched-gm down-conversion mixer with pMOS
transconductors, ported to IHP SG13G2 at 1.2 V ("Low-Frequency Noise in CMOS Switched-gm
Mixers: A Quasi-Analytical Model", Section II and Fig. 1). Two pMOS pairs share the IF
loads, and each pair has its own tail. The tail is switched by the LO, so the pair itself
is commutated. The sizes below are placeholders until the optimiser exists, and they will
be replaced by its sizing file.

Circuit
-------

The schematic is ``xschem/swgm_core.sch``. Every pMOS bulk is tied to VDD.

====== ============ ========================================== ==========================
device kind         connection                                 size
====== ============ ========================================== ==========================
M3     sg13_lv_pmos VDD to XA, gate LOA (on while LOA is low)  W 80 um, L 0.13 um, ng 16
M6     sg13_lv_pmos VDD to XB, gate LOB                        W 80 um, L 0.13 um, ng 16
M1     sg13_lv_pmos drain IFP, gate RFP, source XA             W 160 um, L 0.13 um, ng 32
M2     sg13_lv_pmos drain IFN, gate RFN, source XA             W 160 um, L 0.13 um, ng 32
M4     sg13_lv_pmos drain IFP, gate RFN, source XB             W 160 um, L 0.13 um, ng 32
M5     sg13_lv_pmos drain IFN, gate RFP, source XB             W 160 um, L 0.13 um, ng 32
RL1    rppd         IFP to VSS                                 w 2 um, l 3.97 um
RL2    rppd         IFN to VSS                                 w 2 um, l 3.97 um
====== ============ ========================================== ==========================

======== ========= ===============================================
port     direction description
======== ========= ===============================================
VDD      supply    1.2 V
VSS      ground
RFP, RFN input     RF gates, biased at VB by the bench
LOA, LOB input     tail gates, VDD (off) to VLOL (on)
IFP, IFN output    IF, DC coupled
======== ========= ===============================================

The core has no bias or LO driver yet. The bench supplies VB and the LO levels from ideal
sources.

First-cut sizing
----------------

We start from equation (1) of the switched-gm paper (Section II.A), CG = (2/pi) c g_m0
R_L. At 1.2 V it is more useful written as

   CG = (2/pi) c (g_m/I_D) V_RL, with V_RL = R_L I_B / 2,

because V_RL is fixed by the headroom VDD = V_SD3 + V_SD1 + V_RL (ILMOS architecture,
Operating point at 1.2 V). We chose:

- I_B of about 2 mA, which leaves room for the bias branches inside the 2.5 mA
  core-current row.
- Pairs of 160 um by 0.13 um, which give g_m/I_D of about 12 S/A at 1 mA per device.
- Tails of 80 um by 0.13 um.
- R_L of 550 ohm from an rppd of w 2 um and l 3.97 um. At res_typ, R = 70e-6/w + 260 l/(w
  + 6 nm) ohm gives 549.6 ohm.

The bench operating point (pair A on, pair B off) was found by operating-point runs of the
core. We set VLOL so that the on tail carries about 2 mA, and VB so that XA sits near 1.0
V. ``make tail-sweep`` (``benches/tail_op_sweep.sp``) sweeps both, and its point at VB =
0.43 V and VLOL = 0.46 V gives 2.02 mA with XA at 0.999 V. Those two values are fixed in
``benches/core_tran.sp``, and the other figures in the table below are printed by the
``op`` step of ``make tran`` (tt, 27 C, unextracted).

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

The headroom at tt is 0.20 + 0.45 + 0.55 V.

Gain model
----------

``make cg-model`` (``benches/cg_model.py``) evaluates equation (1) with the loss terms of
the equation library (Equations of the pMOS switched-gm mixer) at the operating point that
``make tran`` prints, and sets the result beside the transient figures. It takes g_m0,
g_ds and the capacitances from the tables at the bench's voltages (tt, 27 C), and fails
when the tables' g_m1 differs from the bench's own by more than 2 %. R_L is V_IFP / I_D1
from the operating point. It must follow ``make tran`` and ``make tran-extracted``.

Output resistance
   The on pair loads each IF node with its own r_o, so R_L is replaced by R_L || r_o1 =
   548 || 1218 = 378 ohm. This costs 3.2 dB, more than the 2 dB of the architecture
   table, because r_o1 is 1.22 kohm at V_SD1 = 0.45 V rather than 2 kohm.

Switching instant
   Equation (3) in its pMOS form gives t_1 = (\|V_th3\| - V_swing/2)/S = (0.427 -
   0.37)/7.4e9 = 7.7 ps for the 100 ps LO edges, so c = cos(2 pi f_LO t_1) costs only
   0.01 dB at 1 GHz.

Tail turn-off (design review R1)
   From the tables' totals, C_P = 2 C_ss1 + C_dd3 = 417 fF on the schematic, of which
   165 fF are the pair's gate-source overlaps. An operating-point sum without the overlaps
   gives only 152 fF, the figure of the earlier hand estimate of this note.
   tau = C_P / g_m0 = 34.9 ps, and the tail costs 1.30 dB at 1 GHz and 0.72 dB at 0.5 GHz.
   On the extracted core the wiring allowance adds 94 fF, tau becomes 42.7 ps and the tail
   costs 1.55 and 0.86 dB.

Transient bench
---------------

``benches/core_tran.sp`` instantiates the netlist built by xschem and drives it from ideal
sources only.

.. list-table::
   :header-rows: 1
   :widths: 12 78

   * - input
     - setting
   * - corner
     - mos_tt, res_typ, VDD 1.2 V, 27 C
   * - LOA, LOB
     - antiphase trapezoids from VLOL = 0.46 V to VDD, 100 ps edges (0 to 100 %), 50 %
       duty at the midpoint
   * - RF
     - 1.005 GHz at -30 dBm in 100 ohm, 14.1 mV peak differential (7.07 mV per side)
       on VB
   * - IF load
     - 0.5 pF to ground on IFP and IFN
   * - time
     - 2 ps maximum step (``-D max_step`` changes it), 10 ns lead-in, 200 ns window
       (10 ns to 210 ns)
   * - second run
     - f_LO = 0.5 GHz with RF at 0.505 GHz

``make tran`` runs ``benches/run_core_tran.py``. It checks the ``.subckt swgm_core`` line
of the netlist and runs both cases through ``ilmos.spice.run``, each in its own folder
under ``build/tran`` with one thread and seed 1. A case fails when ngspice exits with an
error or logs one, prints no operating point or writes no samples. NETLIST and RUN_DIR
select another netlist and folder, as ``make tran-extracted`` does. The device probes of
the operating point are printed for the schematic netlist only, because an extracted
netlist does not keep the device names.

The window holds a whole number of periods of every tone (200 LO periods, 201 RF periods
and one IF period at 1 GHz). ``benches/core_tran_post.py`` reads the ``wrdata`` samples,
resamples the window on a uniform 2 ps grid and takes each tone at its own bin with a
rectangular window. It fails on a missing or unparsed file, a window that is not coherent
or not covered, a sample gap above the step, and an XA edge that never reaches its
threshold. ``tests/test_core_tran_post.py`` checks it on synthetic samples with
hand-calculated tones, currents and edges.

A tone is only resolved above the floor that rounding puts on the transform. ngspice
writes every sample to 9 significant digits, so each IF node carries rounding noise of
ulp/sqrt(12), where ulp is one unit in the last written digit of the largest IF sample.
One bin of the differential IF over N samples holds 2 ulp sqrt(2/(12 N)) rms of it, and we
set the floor at three times that, which rounding noise alone passes with a probability of
about 1e-4. An LO tone at or below the floor is printed as ``below N``, with N the floor
in dBc, and never as a number. With IF nodes below 1 V (ulp 1 nV) and 100000 samples, the
floor of the 1 GHz run of ``make tran`` is -194.2 dBc.

.. list-table::
   :header-rows: 1
   :widths: 25 65

   * - figure
     - definition
   * - cg_db
     - differential IF at 5 MHz over differential RF at the pins, in dB (magnitudes
       only, so the IF sense does not enter)
   * - core_current_ma
     - mean current drawn from VDD over the window
   * - cg_drop_db
     - cg_db at f_LO = 0.5 GHz minus cg_db at 1 GHz
   * - lo_if_feedthrough_dbc
     - differential IF at f_LO over the IF tone, or ``below N`` when it is under the FFT
       floor of N dBc
   * - xa_turn_off_ps
     - from LOA rising through its midpoint to XA falling 0.1 V below its on level
   * - xa_turn_on_ps
     - from LOA falling through its midpoint to XA rising back through the same level

The on level of XA is its value where LOA starts to rise (10 % of the LO swing above
VLOL). Each edge figure is the median over the edges in the window. A 0.3 V threshold is
never reached, because XA swings only from about 1.0 V to 0.8 V.

Results
-------

All figures in the table come from one run of ``make tran`` on the netlist of
``make netlist`` (tt, unextracted schematic, ideal LO and bias). The 0.5 GHz column is
printed as cg_low_db, core_current_low_ma, xa_turn_off_low_ps and xa_turn_on_low_ps. The
model column is printed by ``make cg-model`` from the same run.

===================== ============ ======= ==============================================
figure                1 GHz        0.5 GHz model
===================== ============ ======= ==============================================
cg_db                 8.97         9.10    7.95 at 1 GHz, 8.50 at 0.5 GHz
cg_drop_db            0.13                 0.54
core_current_ma       1.790        1.906   2.017 from the operating point
lo_if_feedthrough_dbc below -194.2         no differential LO term in a symmetric netlist
xa_turn_off_ps        50.3         50.0
xa_turn_on_ps         54.5         56.6
===================== ============ ======= ==============================================

In the run quoted here ngspice took 10.7 s of wall time at 1 GHz and 9.4 s at 0.5 GHz on
one core, and the whole of ``make tran`` took 21 s.

``make tran-step`` (``benches/tran_step.py``) checks the maximum step. It runs the 1 GHz
case at 2 ps and at 1 ps (``tran 1p 210n 9.9n 1p``, resampled on a 1 ps grid) and fails
when cg_db moves by more than 0.01 dB, core_current_ma by more than 0.001 mA or an edge by
more than 0.1 ps. In its run the 1 ps case gave the same cg_db (8.97 dB) and
core_current_ma (1.790 mA), and both edges moved by less than 0.02 ps. The 1 ps case took
19.6 s of wall time against 10.5 s at 2 ps.

The model sits 1.02 dB below the transient at 1 GHz and predicts a drop of 0.54 dB
against 0.13 dB, so it errs on the safe side. With the wiring allowance it gives 7.72 and
8.36 dB against the 8.80 and 9.01 dB of ``make tran-extracted`` run beside it, a gap of
1.08 dB, with a drop of 0.64 dB against 0.20 dB. Both gaps lie inside the 1.5 dB that the proof allows, but the drop is
overstated about three times. Two effects in the 1 GHz samples of ``make tran``
(``build/tran/lo_1g/core_tran.txt``) account for it, read from XA around one turn-off
edge:

- The tail current ramps down over the first half of the 100 ps LO edge, so XA has
  already fallen from 0.997 V to 0.931 V when LOA crosses its midpoint. The pair starts
  its tail with less than half of its 0.12 V overdrive, while the model starts it from the
  full V_OV at t_1 before the midpoint.
- Later in the off half period the pair is below threshold (VB + V_th1 = 0.88 V), and XA
  falls by 0.015 V per 100 ps between 200 and 300 ps after the midpoint. That is the
  weak-inversion discharge, whose g_m tail approaches C_P/(2t), half of the square-law
  C_P/t that the model carries.

A tail built from the tables' I_D(V_GS) would follow both effects. It is not part of the
library yet, so the optimiser will hold the gain row on the pessimistic model.

The core current falls below I_B because both tails are nearly off around each LO
crossing. In the 1 GHz samples of ``make tran`` (``build/tran/lo_1g/core_tran.txt``) the
supply current dips to about 0.3 mA there, and the dip costs more at 1 GHz than at 0.5
GHz. The same dip gives a common-mode ripple at 2 f_LO on the IF nodes (the IF common mode
moves between 0.45 V and 0.52 V in those samples), which eats into V_SD1.

The bench times both XA edges from the LOA midpoint to a 0.1 V move of XA. Equations
(22) and (20) time the edges between other levels (the on level and (1 - alpha) V_OV), so
the two are not compared here. The t_0 proof needs its own definition of the levels and is
not part of this bench.

The LO tone of the matched schematic stays under the FFT floor, as an exactly symmetric
netlist requires. The feedthrough figure means nothing until mismatch and extraction are
in.

Layout
------

``make layout`` builds ``build/gds/swgm_core.gds``. Magic's generators give the device
cells in batch (``ilmos/layout/devices.tcl``), and ``ilmos/layout/swgm_core.py`` places
and wires them with klayout.db. ``doc/swgm_core_layout.md`` is the generated layout
report. It is measured from the built GDS (``ilmos/layout/measure.py`` extracts every
finger with KLayout and names it by its nets in the schematic netlist), so a change in
the layout changes the report and signoff's ``[[rebuilt]]`` entry catches it.

- The quad holds two rows of eight units, each a generated sg13_lv_pmos of 8 fingers of
  5 um. The rows read M1 M2 M4 M5 M5 M4 M2 M1 and M2 M1 M5 M4 M4 M5 M1 M2. All four
  transistors share one centroid, and each pair (M1 and M2, M4 and M5) has equal first
  and second moments of position, so neither a linear nor a quadratic gradient leaves
  a pair offset. A two-finger dummy closes each row end, with every terminal on VDD.
- XA and XB take the four inner strips of each unit, which are shared by two fingers.
  The strips stay in Metal1 and are tapped only under their own Metal3 strap. Four
  straps cross each row, IFP, XA, XB and IFN from the top in the upper row and IFP, XB,
  XA and IFN in the lower one. Each tail strap lies beside IFP in one row and beside IFN
  in the other, so it couples equally to both and its LO-rate swing cancels in the
  differential output. The IF straps keep their order, so each IF net has one outer and
  one inner strap. Metal4 columns join the two rows.
- The tails M3 and M6 (16 fingers each) sit beside the quad in the same N-well, and the
  drain strap of each runs straight into the row that it feeds. Their sources take VDD
  from a Metal3 bar (the VDD pin) over an N-well tie strip beside them.
- An N-well tie strip runs between the quad rows. A Metal1 spine joins it to the tail tie
  and to the dummies, so the quad's well and the dummies reach VDD without the ring.
- A closed N-well tie ring 1 um outside the quad's Activ guards the quad alone and meets
  VDD only where the spine crosses it. A substrate tie ring on VSS surrounds the well
  0.6 um outside it. The loads RL1 and RL2 sit outside the rings on the IF side.
- Every port and the tail nets XA and XB are labelled on metal in the top cell.

The moments are read back from the built GDS by
``test_built_quad_cancels_first_and_second_moments`` and printed in the layout report,
all zero. The first-cut rows (M1 M2 M4 M5 M5 M4 M2 M1 over M5 M4 M2 M1 M1 M2 M4 M5)
cancelled the first moment only. Their x2 moments of M1 and M2 differed by 8 unit
pitches squared a finger (25 against 17), which is 1474.56 um2 over 32 fingers, and
those of M4 and M5 by the same in the other sense. The test of the built GDS fails on
that layout, and ``test_first_cut_row_order_leaves_a_second_moment`` rebuilds it and
checks the figure.

``make`` (``signoff run signoff/swgm_mixer.toml``) passes DRC, LVS and extraction of the
core. In that run the bounding box is 76.6 um by 22.5 um (1724 um2, against the
20000 um2 row). ``signoff extract`` gives 286 fF of wiring capacitance. XA carries 94 fF
of it (28.5 fF to each IF net, 14 fF to VDD, 12 fF to XB and 8 fF to the RF gates).
That is 60 % on top of the 152 fF of device capacitance above, so tau and the drop will
grow after extraction. Most of it is the lateral coupling of the Metal1 source and drain
strips inside the units.

Guard ring
~~~~~~~~~~

The ring check (``make ringcheck``, ``ilmos/rules/guard_ring.py``) finds a closed N-well
tie ring around the quad and a closed substrate tie ring around that. Each ring must be
closed in Activ and Metal1 and carry contacts, and the bounds below hold.

.. list-table::
   :header-rows: 1
   :widths: 30 12 48

   * - bound
     - value
     - source
   * - N-well ring in the N-well that holds the quad
     -
     - project
   * - quad Activ to the N-well ring's inner edge, each side
     - 5.0 um max
     - project
   * - the quad's N-well to the substrate ring's inner edge, each side
     - 5.0 um max
     - project
   * - N-well ring Activ beyond a contact (LU.d)
     - 6.0 um max
     - SG13G2 Layout Rules, section 7.2.2
   * - substrate ring Activ beyond a contact (LU.d1)
     - 6.0 um max
     - SG13G2 Layout Rules, section 7.2.2

The built core gives 1.0 um on the N-well ring and 0.6 um on the substrate ring. The
kit's LU.a (P+ Activ in an N-well within 20 um of an N-well tie) is met by the tie
strips alone and is left to the kit's DRC.

The fault ``guard_ring_removed`` (``tests/faults/guard_ring_removed.patch``) leaves the
ring out and keeps the well. On a copy of the tree with the patch applied, ``make
layout`` followed by ``signoff run signoff/swgm_mixer.toml --only drc,lvs`` passed both
checks (the kit's maximal deck logs ``Rule LU.a: 0 error(s)``), and ``make ringcheck``
failed with "no closed N-well tie ring around swgm_core_quad". Only our rule check sees
the missing ring, and the fault entry is the rule check's.

Balance
~~~~~~~

``make balance`` extracts the core and compares the capacitance of IFP and IFN to each
supply and tail node (``ilmos/layout/balance.py``). An IF pair loaded more to a supply on
one side turns IF common mode into a differential output, and a tail node coupled more
to one side passes the LO swing into it. The bounds are 0.5 fF to VDD and VSS (0.1 % of
an IF node with the bench's 0.5 pF) and 0.1 fF to XA and XB (0.13 uA at 0.2 V and 1 GHz,
near -60 dBc of the IF tone).

========== ========================== ======================
to         first cut, IFP / IFN (fF)  now, IFP / IFN (fF)
========== ========================== ======================
VDD        2.742 / 2.459              2.671 / 2.606
VSS        3.023 / 1.163              2.048 / 2.383
XA         28.464 / 28.415            28.502 / 28.500
XB         28.409 / 28.470            28.508 / 28.507
========== ========================== ======================

In the first cut the IF straps swapped between the rows, so IFP had both outer straps
and IFN both inner ones, and IFP carried 1.86 fF more to VSS. Keeping the IF order and
swapping the tail straps instead gives each IF net one outer and one inner strap. The
remaining 0.33 fF to VSS did not move with the load positions that we tried.

Extracted transient
~~~~~~~~~~~~~~~~~~~

``make tran-extracted`` runs the same two transients on the netlist that ``signoff
extract`` writes from this layout (``build/extracted/swgm_core.spice``, with capacitance
only). The first column is the schematic run quoted above. The second is the layout of
commit c501139, whose IF straps lay in the same order in both rows and whose tail straps
did not swap. The third is the first cut with the IF straps swapped (commit 41128c3), and
the fourth the layout described here.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - straps aligned
     - IF straps swapped
     - tail straps swapped
   * - cg_db
     - 8.97
     - 8.81
     - 8.80
     - 8.80
   * - cg_low_db
     - 9.10
     - 9.01
     - 9.01
     - 9.01
   * - cg_drop_db
     - 0.13
     - 0.20
     - 0.20
     - 0.20
   * - core_current_ma
     - 1.790
     - 1.791
     - 1.791
     - 1.791
   * - lo_if_feedthrough_dbc
     - below -194.2
     - -25.9
     - -69.5
     - -106.1
   * - xa_turn_off_ps
     - 50.3
     - 52.2
     - 52.2
     - 52.3
   * - xa_turn_on_ps
     - 54.5
     - 56.1
     - 56.1
     - 56.1

With the straps aligned, XA coupled 33 fF into IFP and 24 fF into IFN, and XB the mirror
image. The two tails swing in antiphase, so the LO reached the IF outputs differentially
at -25.9 dBc. Either swap balances that coupling. With the IF straps swapped it was
balanced within 0.1 fF and the matched feedthrough fell to -69.5 dBc. With the tail
straps swapped it is balanced within 0.003 fF and the feedthrough reads -106.1 dBc.
Mismatch still dominates (R22 of the design review gives -28.8 dBc for 1 mV between the
pairs). Extraction costs 0.17 dB of gain and 0.07 dB of drop at tt.

In this run each extracted transient of 210 ns took 223 s (1 GHz) and 187 s (0.5 GHz) of
wall time on one core at the 2 ps maximum step, 0.9 to 1.1 s per simulated nanosecond,
against about 0.05 s for the schematic. The extracted netlist carries every finger as its
own device (168 sg13_lv_pmos against 6), which accounts for most of the difference.

Findings
--------

- M3 is not a saturated current source at this operating point. V_SD3 is 0.20 V against a
  V_DSsat3 of 0.29 V, and g_ds3 is 4.6 mS (about 220 ohm). The tail high impedance that
  the MCMRR argument needs (ILMOS architecture, The mixer) is therefore missing. More
  V_SD3 alone does not mend it. In the operating-point sweep of ``make tail-sweep``
  (``benches/tail_op_sweep.sp``), VB = 0.30 V puts XA at 0.90 V and V_SD3 at 0.30 V, and
  g_ds3 is still 2.2 mS at 2.11 mA. The tail needs its own width and length from the
  optimiser.
- V_swing = VDD - VLOL is 0.74 V, not the 0.6 V of the operating-point table, because the
  80 um tail needs V_SG3 = 0.74 V at 2 mA. The tails still never conduct together
  (V_swing/2 = 0.37 V is below V_th3 = 0.43 V).
- The loss to r_o is 3.2 dB, not about 2 dB.
- The first-cut gain at tt is below the 10 dB row before extraction. The cg row stays
  pending until the optimiser sizes the core.
- The tail finding is kept as item F1 of the design review, with its pending row.

Not run
-------

- The ss_hot and ff_cold corners and the crossings.
- Extraction at the corners. The extracted core is run at tt only (see Layout).
- Mismatch and Monte Carlo, so there is no feedthrough or MCMRR figure.
- The bias (constant-gm reference, VB replica, VLOL restore) and the LO driver, which do
  not exist yet. VB and VLOL are ideal sources, and the LO is an ideal trapezoid.
- The tail reset and the IF bleed.
- IIP3, noise and the start-up bench.