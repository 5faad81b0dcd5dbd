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

The schematic is ``xschem/swgm_core.sch``. Every pMOS bulk is tied to VDD. ``ilmos
schematic`` (``make schematic``) writes the sizes of ``design/swgm_core.toml`` into its
instances, and ``tests/test_schematic.py`` checks that the committed schematic is that
output.

====== ============ ========================================== ==============================
device kind         connection                                 size
====== ============ ========================================== ==============================
M3     sg13_lv_pmos VDD to XA, gate LOA (on while LOA is low)  16 fingers of 5 um, L 0.13 um
M6     sg13_lv_pmos VDD to XB, gate LOB                        16 fingers of 5 um, L 0.13 um
M1     sg13_lv_pmos drain IFP, gate RFP, source XA             32 fingers of 5 um, L 0.13 um
M2     sg13_lv_pmos drain IFN, gate RFN, source XA             32 fingers of 5 um, L 0.13 um
M4     sg13_lv_pmos drain IFP, gate RFN, source XB             32 fingers of 5 um, L 0.13 um
M5     sg13_lv_pmos drain IFN, gate RFP, source XB             32 fingers of 5 um, L 0.13 um
RL1    rppd         IFP to VSS                                 w 2 um, l 3.97 um
RL2    rppd         IFN to VSS                                 w 2 um, l 3.97 um
====== ============ ========================================== ==============================

Each MOS device is written in the layout's finger form: the finger width, ng = 1 and the
finger count as m on the kit's device. The kit's model gives a device with ng fingers the
overlaps of one wide finger, while Magic's netlist has a device for every finger, so the
ng form would leave the schematic with less gate capacitance than the layout. Each
instance also carries each finger's share of the diffusions that the layout draws (AS,
AD, PS and PD from ``ilmos/diffusion.py``), so that the schematic has the layout's
junctions. The kit's symbol passes only w, l, ng and m, so the instances give their own
``format`` with the four diffusion parameters. For the pair that is AS 0.95 pm2 and PS
5.38 um on the source (16 shared strips over 32 fingers) and AD 1.1375 pm2 and PD 6.705 um
on the drain (12 shared strips and 8 row ends).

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
``op`` step of ``make tran`` (tt, 27 C, unextracted, the schematic in its finger form).
The finger form moved only the junctions of this table (C_js1 was 30.6 fF in the ng form).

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
C_ss1, C_js1    35.1 fF, 29.1 fF    PSP ``css`` and ``cjs``
C_dd3, C_jd3    6.0 fF, 14.5 fF     PSP ``cdd`` and ``cjd``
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
   C_P = 2 C_ss1 + C_dd3 from the tables, with the overlaps and with the junctions of the
   drawn diffusions (Equations of the pMOS switched-gm mixer, Inputs), is 355.6 fF on the
   schematic. Of that, 2 x 117.8 fF are the pair's sources (35.1 fF intrinsic, 82.7 fF
   overlap) and 2 x 29.1 fF their junctions, and 47.2 fF and 14.5 fF the tail's drain and
   its junction. tau = C_P / g_m0 = 29.7 ps, and the tail costs 1.14 dB at 1 GHz and
   0.62 dB at 0.5 GHz.

   The earlier figure of 417 fF took the junctions of 32 lone fingers (53.8 fF a pair
   device and 26.9 fF for the tail), 59 fF more than the drawn ones. The operating-point
   sum of this note's first version, 152 fF, left out the 207 fF of overlaps
   (2 x 82.7 + 41.3 fF) and held the ng form's junctions, so the step from 152 to 417 fF
   was 207 fF of overlaps and 59 fF of lone-finger junctions.

   Magic's netlist puts every finger in the kit's post-layout form, which carries 255.6 fF
   of C_P, and adds its wiring. The wiring allowance (``make wiring-allowance``) is
   106.3 fF on the larger tail node with the XA to XB capacitor counted twice, since the
   two swing in antiphase, so the extracted C_P is 361.9 fF and tau 30.2 ps. The wiring
   alone is 26 % of the drawn C_P, and the post-layout form takes back nearly all of it
   (design review F2).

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
``make netlist`` (tt, unextracted schematic in its finger form, ideal LO and bias). The
0.5 GHz column is printed as cg_low_db, core_current_low_ma, xa_turn_off_low_ps and
xa_turn_on_low_ps. The model column is printed by ``make cg-model`` from the same run. The
last column is the same run on the earlier schematic, whose devices had ng fingers.

===================== ============ ======= ============================== ================
figure                1 GHz        0.5 GHz model                          ng form, 1 GHz
===================== ============ ======= ============================== ================
cg_db                 8.89         9.06    8.11 at 1 GHz, 8.59 at 0.5 GHz 8.97
cg_drop_db            0.17                 0.48                           0.13
core_current_ma       1.794        1.908   2.017 from the operating point 1.790
lo_if_feedthrough_dbc below -194.1                                        below -194.2
xa_turn_off_ps        56.3         56.0                                   50.3
xa_turn_on_ps         57.7         60.1                                   54.5
===================== ============ ======= ============================== ================

In the run quoted here ngspice took 11.8 s of wall time at 1 GHz and 9.8 s at 0.5 GHz on
one core. The finger form gives each pair device the overlaps of 32 fingers where the ng
form gave those of one wide finger, which in these two runs costs 0.08 dB and slows the
turn-off edge of XA by 6 ps.

``make tran-step`` (``benches/tran_step.py``) checks the maximum step. It runs the 1 GHz
case at 2 ps and at 1 ps (``tran 1p 210n 9.9n 1p``, resampled on a 1 ps grid) and fails
when cg_db moves by more than 0.01 dB, core_current_ma by more than 0.001 mA or an edge by
more than 0.1 ps. In its run on the finger form the 1 ps case moved cg_db by 0.0002 dB,
core_current_ma by 0.0005 mA and the edges by 0.03 ps at most. The 1 ps case took 21.2 s of
wall time against 11.4 s at 2 ps.

The model sits 0.78 dB below the transient at 1 GHz and predicts a drop of 0.48 dB
against 0.17 dB, so it errs on the safe side. ``tests/test_gain_proof.py`` runs the same
transient and the model, fails when the gap passes the 1.5 dB of the proof, and pins
C_P, tau, the model gain and the model drop, so that a change of the tables or of a
formula shows. On the extracted core the model takes the post-layout form with the wiring
allowance and gives 8.09 and 8.58 dB against the 8.80 and 9.01 dB of
``make tran-extracted``, a gap of 0.71 dB, with a drop of 0.49 dB against 0.20 dB. The
drop is overstated about 2.5 times. Two effects in the 1 GHz samples of ``make tran``
(``build/tran/lo_1g/core_tran.txt``) account for it, read from XA around one turn-off
edge. The figures of the two items below were read on the ng-form schematic and have not
been read again on the finger form.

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

The pair differences show only that M1 matches M2 and M4 matches M5, and a pair shifted
as a whole would keep them. The report therefore also lists each quad device's own first
moment about the centre of all 128 pair fingers, which is zero in x and y for M1, M2, M4
and M5 on the built core, so the four share one centroid
(``test_built_quad_devices_share_one_centroid``).
``test_a_pair_shifted_as_a_whole_passes_the_differences_but_not_the_centroid`` shows that
a shifted pair keeps every pair difference at zero and is caught by the first moments.

``make`` (``signoff run signoff/swgm_mixer.toml``) passes DRC, LVS and extraction of the
core, with the schematic in its finger form. In that run the bounding box is 76.6 um by
22.5 um (1724 um2, against the 20000 um2 row). ``signoff extract`` gives 286 fF of wiring
capacitance. XA carries 93.6 fF of it (28.5 fF to each IF net, 14.0 fF to VDD, 12.2 fF to
XB, 8.2 fF to the RF gates and 2.2 fF to the LO and VSS), and with the XA to XB capacitor
counted twice for the antiphase swing that is 105.7 fF, 30 % of the drawn C_P of the
schematic (355.6 fF). Most of it is the lateral coupling of the Metal1 source and drain
strips inside the units. The extracted devices themselves carry 100 fF less than the
schematic's, because Magic writes them in the kit's post-layout form (design review F2).

Tail-node capacitance
~~~~~~~~~~~~~~~~~~~~~

``make core-ac`` (``benches/core_ac.sp`` and ``benches/core_ac.py``) measures the
capacitance of XA at the operating point of the transient, as a second simulation of the
library's C_P. The runner adds XA and XB to the ports of a copy of the netlist. The deck
holds the IF nodes at AC ground through 1 F capacitors (open at DC), drives XA and then XB
with a 1 A AC current at 100 MHz, and the post script inverts the 2 x 2 impedance matrix.
A voltage drive through a large capacitor was tried first and left the small imaginary
part of the admittance to rounding, about 1 fF of scatter from run to run.

=============================== ============ ============ ===============================
netlist                         XB at ground XB antiphase library
=============================== ============ ============ ===============================
schematic                       355.5 fF     355.5 fF     355.6 fF (schematic form)
schematic in post-layout form   255.5 fF     255.5 fF     255.6 fF (post-layout devices)
Magic's netlist                 349.1 fF     361.3 fF     361.9 fF (extracted form)
=============================== ============ ============ ===============================

The antiphase drive adds 12.15 fF on Magic's netlist, the XA to XB capacitor once more.
``tests/test_core_ac.py`` holds the antiphase figure within 5 % of the library on both
netlists. The second row is a one-off run of the same deck on the netlist that
``make tran-post-layout`` writes (``build/xschem/swgm_core_post_layout.spice``).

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
only). The first three columns are schematic runs: the ng form of the first version of
this note, the finger form of ``make tran``, and the finger form with every device in
the kit's post-layout form (``make tran-post-layout``, ``pre_layout=0`` as Magic writes
it, without wiring). The last three are extracted runs: the layout of commit c501139,
whose IF straps lay in the same order in both rows and whose tail straps did not swap,
the first cut with the IF straps swapped (commit 41128c3), and the layout described here,
run again with the finger-form schematic beside it.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic, ng form
     - schematic, finger form
     - finger form, post-layout
     - straps aligned
     - IF straps swapped
     - tail straps swapped
   * - cg_db
     - 8.97
     - 8.89
     - 9.03
     - 8.81
     - 8.80
     - 8.80
   * - cg_low_db
     - 9.10
     - 9.06
     - 9.13
     - 9.01
     - 9.01
     - 9.01
   * - cg_drop_db
     - 0.13
     - 0.17
     - 0.10
     - 0.20
     - 0.20
     - 0.20
   * - core_current_ma
     - 1.790
     - 1.794
     - 1.786
     - 1.791
     - 1.791
     - 1.791
   * - lo_if_feedthrough_dbc
     - below -194.2
     - below -194.1
     - below -194.3
     - -25.9
     - -69.5
     - -106.1
   * - xa_turn_off_ps
     - 50.3
     - 56.3
     - 40.5
     - 52.2
     - 52.2
     - 52.3
   * - xa_turn_on_ps
     - 54.5
     - 57.7
     - 51.5
     - 56.1
     - 56.1
     - 56.1

With the straps aligned, XA coupled 33 fF into IFP and 24 fF into IFN, and XB the mirror
image. The two tails swing in antiphase, so the LO reached the IF outputs differentially
at -25.9 dBc. Either swap balances that coupling. With the IF straps swapped it was
balanced within 0.1 fF and the matched feedthrough fell to -69.5 dBc. With the tail
straps swapped it is balanced within 0.003 fF and the feedthrough reads -106.1 dBc.
Mismatch still dominates (R22 of the design review gives -28.8 dBc for 1 mV between the
pairs).

Of the 0.17 dB between the ng-form schematic and the extracted core, the finger form
takes 0.08 dB, so 0.09 dB of gain and 0.03 dB of drop are left between the finger-form
schematic and the extracted core. That remainder is two larger effects of opposite sign.
The post-layout form alone raises the gain by 0.14 dB and cuts the drop to 0.10 dB,
because it takes 100 fF off C_P, and the wiring (106 fF with the antiphase XA to XB
capacitor) takes 0.23 dB back. Whether the extraction should carry more of the gate
fringe that the post-layout form leaves out is open (design review F2).

In this run each extracted transient of 210 ns took 246 s (1 GHz) and 228 s (0.5 GHz) of
wall time on one core at the 2 ps maximum step, 1.1 to 1.2 s per simulated nanosecond,
against about 0.05 s for the schematic. The extracted netlist carries every finger as its
own device (168 sg13_lv_pmos against 6 instances with m), which accounts for most of the
difference.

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