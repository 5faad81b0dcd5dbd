swgm_core mixer core
====================

The core is the current-source-switched, switched-gm down-conversion mixer with pMOS
transconductors, ported to IHP SG13G2 at 1.2 V ("Low-Frequency Noise in CMOS Switched-gm
Mixers: A Quasi-Analytical Model", Section II and Fig. 1). Two pMOS pairs share the IF
loads, and each pair has its own tail. The tail is switched by the LO, so the pair itself
is commutated. An nMOS bleed at each IF node carries part of the pair current past the
load, so the load can be longer for the same IF level.

The core is sized by ``ilmos size`` (``make size``) against the locked limits at every
corner and against the MCMRR row from sampled mismatch, as the sizing note describes. The
sizes and bias levels below are its output in ``design/swgm_core.toml``. The layout
generator and the benches read that file, and the schematic carries the same sizes.

The sizing was redone when the MCMRR row joined the optimiser. The sizing before it had
pairs at L 0.15 um, tails of 26 fingers, loads of 19.89 um and I_B = 1.383 mA, and only
two findings under First cut still quote it. The hand-sized first cut that came before
both is kept under First cut, with the runs that were made on it.

Circuit
-------

The schematic is ``xschem/swgm_core.sch``. Every pMOS bulk is tied to VDD and the body of
each bleed device to VSS. ``ilmos size`` writes the sizes of the sizing file into its
instances, and so does ``ilmos schematic`` (``make schematic``) from a sizing file that
already exists. ``tests/test_schematic.py`` checks that the committed schematic is that
output.

.. list-table::
   :header-rows: 1
   :widths: 8 14 40 38

   * - device
     - kind
     - connection
     - size
   * - M3
     - sg13_lv_pmos
     - VDD to XA, gate LOA (on while LOA is low)
     - 22 fingers of 5 um, L 0.13 um
   * - M6
     - sg13_lv_pmos
     - VDD to XB, gate LOB
     - 22 fingers of 5 um, L 0.13 um
   * - M1
     - sg13_lv_pmos
     - drain IFP, gate RFP, source XA
     - 32 fingers of 5 um, L 0.18 um, in 4 units
   * - M2
     - sg13_lv_pmos
     - drain IFN, gate RFN, source XA
     - 32 fingers of 5 um, L 0.18 um, in 4 units
   * - M4
     - sg13_lv_pmos
     - drain IFP, gate RFN, source XB
     - 32 fingers of 5 um, L 0.18 um, in 4 units
   * - M5
     - sg13_lv_pmos
     - drain IFN, gate RFP, source XB
     - 32 fingers of 5 um, L 0.18 um, in 4 units
   * - M7
     - sg13_lv_nmos
     - drain IFP, gate VBLEED, source and body VSS
     - 12 fingers of 5 um, L 0.5 um, in 2 units
   * - M8
     - sg13_lv_nmos
     - drain IFN, gate VBLEED, source and body VSS
     - 12 fingers of 5 um, L 0.5 um, in 2 units
   * - RL1
     - rppd
     - IFP to VSS
     - w 2 um, l 19.66 um
   * - RL2
     - rppd
     - IFN to VSS
     - w 2 um, l 19.66 um

Each MOS device is written in the layout's finger form: the finger width, ng = 1 and the
finger count as m on the kit's device. The kit's model gives a device with ng fingers the
overlaps of one wide finger, while Magic's netlist has a device for every finger, so the
ng form would leave the schematic with less gate capacitance than the layout. Each
instance also carries each finger's share of the diffusions that the layout draws (AS,
AD, PS and PD from ``ilmos/diffusion.py``), so that the schematic has the layout's
junctions. The kit's symbol passes only w, l, ng and m, so the instances give their own
``format`` with the four diffusion parameters.

The shares below were recomputed from the strip rule of ``ilmos/diffusion.py`` with the
kit's strip widths (0.34 um at a row end, 0.38 um between two gates), and they equal the
values on the instances of ``xschem/swgm_core.sch``. The shared odd strips carry the
source of a pair unit and the drain of a tail or a bleed unit.

====== ========================= ===================== ======================================
device source, AS and PS         drain, AD and PD      strips
====== ========================= ===================== ======================================
pair   0.95 pm2, 5.38 um         1.1375 pm2, 6.705 um  source 16 shared, drain 12 shared and
                                                       8 row ends, over 32 fingers
tail   1.01818 pm2, 5.86182 um   0.95 pm2, 5.38 um     drain 11 shared, source 10 shared and
                                                       2 row ends, over 22 fingers
bleed  1.2 pm2, 7.14667 um       0.95 pm2, 5.38 um     drain 6 shared, source 4 shared and
                                                       4 row ends, over 12 fingers
====== ========================= ===================== ======================================

======== ========= =========================================================
port     direction description
======== ========= =========================================================
VDD      supply    1.2 V at tt
VSS      ground
RFP, RFN input     RF gates, biased at VB by the bench
LOA, LOB input     tail gates, VDD (off) to VLOL (on)
IFP, IFN output    IF, DC coupled
VBLEED   input     bleed gate, driven by the bench until the common-mode loop
                   is drawn
======== ========= =========================================================

The core has no bias, LO driver or common-mode loop yet. The bench supplies VB, VLOL and
VBLEED from ideal sources at the levels of the sizing file, and the LO is an ideal
trapezoid.

Operating point
---------------

Of the three bias laws the sizing chose a fixed tail current. A replica is to hold the
tail at V_SD3 = 0.31 V and the common-mode loop the IF level at V_IF = 0.37 V at every
corner (``[bias]`` of the sizing file). The levels below are those of
``[bias.<corner>]``, and R_L is the load that ``ilmos size`` measured at each corner
(``doc/swgm_core_window.rst``).

======= =========== ===== ===== ============= ======== ========== ========== ===== ======
corner  VDD, T      VB    VLOL  VBLEED at 1   I_B (mA) I at 1 GHz I_bleed    V_XA  R_L
                    (V)   (V)   and 0.5 GHz            (mA)       (mA)       (V)   (ohm)
                                (V)
======= =========== ===== ===== ============= ======== ========== ========== ===== ======
tt      1.2 V, 27 C 0.314 0.582 0.417, 0.427  1.399    1.195      0.454      0.890 2576
ss_hot  1.08 V,     0.186 0.438 0.432, 0.445  1.399    1.204      0.445      0.770 2365
        125 C
ff_cold 1.32 V,     0.465 0.742 0.393, 0.401  1.399    1.191      0.464      1.010 2805
        -40 C
======= =========== ===== ===== ============= ======== ========== ========== ===== ======

While the LO runs, the two tails share each LO edge, so the mean tail current (I at
1 GHz) is below I_B. The common-mode loop will set the bleed for that mean current, and
it is lower at 1 GHz than at 0.5 GHz, so VBLEED has a level for each LO frequency
(design review F4). The ``op`` step of ``make tran`` (pair A on, LO stopped) gives I_B of
1.392, 1.390 and 1.393 mA and V_XA of 0.895, 0.777 and 1.015 V at tt, ss_hot and
ff_cold. Its IF level is 0.520 to 0.535 V, above V_IF, because at DC the full I_B flows
while the bleed is set for the mean current. At that point V_SD3 is 0.305 V against a
V_DSsat3 of 0.218 V at tt and 0.303 V against 0.251 V at ss_hot, so the tail is
saturated at both. Its g_ds3 is 1.27 mS at tt.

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
     - every corner of ``signoff/swgm_mixer.limits.toml`` (tt, ss_hot and ff_cold), with
       its MOS and rppd sections, supply and temperature
   * - bias
     - VB, VLOL and VBLEED of ``[bias.<corner>]``, with ``vbleed`` at 1 GHz and
       ``vbleed_low`` at 0.5 GHz
   * - LOA, LOB
     - antiphase trapezoids from VLOL to VDD, 100 ps edges (0 to 100 %), 50 % duty at the
       midpoint
   * - RF
     - f_LO + 5 MHz at -30 dBm in 100 ohm, 14.1 mV peak differential (7.07 mV per side)
       on VB
   * - IF load
     - 0.5 pF to ground on IFP and IFN
   * - time
     - 2 ps maximum step (``-D max_step`` changes it), 10 ns lead-in, 200 ns window
       (10 ns to 210 ns)
   * - cases
     - f_LO = 1 GHz and f_LO = 0.5 GHz at every corner

``make tran`` runs ``benches/run_core_tran.py``. It checks the ``.subckt swgm_core`` line
of the netlist with its nine ports, writes each corner's include from the limits file and
the sizing file, and runs both cases of every corner through ``ilmos.spice.run``, each in
its own folder under ``build/tran/<corner>/`` with one thread and seed 1. The figures of
each corner go to ``build/tran/<corner>/figures.txt``. ``--corner`` picks corners, and
``--jobs`` limits the runs at a time, which default to the number of cores. A run fails
when a corner is not in the limits file, the limits file names another kit, the sizing
file has no ``[bias.<corner>]`` or a level lies outside 0 to VDD, ngspice exits with an
error or logs one, or a case prints no operating point or writes no samples. NETLIST and
RUN_DIR select another netlist and folder, as ``make tran-extracted`` does for the
extracted core. ``VARIANT`` (``--variant``) runs a faulted copy of the netlist that
``benches/variants.py`` writes (``narrow_transconductor`` or ``long_switch``) into a
folder of its own, for example ``build/tran/long_switch/<corner>/``. The device probes of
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
in dBc, and never as a number.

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
   * - if_level_v
     - IF common mode, (IFP + IFN)/2 averaged over the samples of the window

The on level of XA is its value where LOA starts to rise (10 % of the LO swing above
VLOL). Each edge figure is the median over the edges in the window. The 0.5 GHz case is
printed with ``_low`` in each name (cg_low_db, if_level_low_v and so on).

Two-tone bench
--------------

``benches/core_iip3.sp`` drives the core with two RF tones at 1.006 and 1.008 GHz, each
at -25 dBm into 100 ohm differential and split equally between the pins, with the LO at
1 GHz and the bench's other sources, load and corner as in the transient. The IF tones lie
at 6 and 8 MHz and the IM3 products at 4 and 10 MHz, clear of every second-order product.
The window is 500 ns (20 ns to 520 ns) at a 2 ps step. A second run at -35 dBm a tone
gives the slope of IM3 against the fundamental. ``benches/core_iip3_post.py`` takes the
IIP3 from the worse of the two IM3 products, and ``tests/test_core_iip3.py`` checks it on
synthetic samples.

``make iip3`` (``benches/run_core_iip3.py``) runs one corner, ``CORNER=ss_hot`` unless
another is given, into ``build/iip3/<corner>/``. ``make iip3-extracted`` runs the same on
the extracted core into ``build/iip3_extracted/<corner>/``.

Results
-------

The table gives the runs of ``make tran`` and ``make tran-extracted`` and those of
``make iip3`` and ``make iip3-extracted`` with ``CORNER=tt``, ``ss_hot`` and ``ff_cold``
on the sized core. ``make sizing-proof`` (``benches/sizing_proof.py``) sets the same runs
beside the predictions of ``ilmos size`` in ``doc/swgm_core_proof.rst``.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic, tt
     - schematic, ss_hot
     - schematic, ff_cold
     - extracted, tt
     - extracted, ss_hot
     - extracted, ff_cold
   * - cg_db
     - 13.97
     - 12.11
     - 15.25
     - 13.87
     - 12.00
     - 15.16
   * - cg_low_db
     - 14.31
     - 12.55
     - 15.51
     - 14.25
     - 12.49
     - 15.47
   * - cg_drop_db
     - 0.34
     - 0.44
     - 0.27
     - 0.38
     - 0.49
     - 0.30
   * - core_current_ma
     - 1.218
     - 1.228
     - 1.211
     - 1.215
     - 1.226
     - 1.209
   * - if_level_v
     - 0.3875
     - 0.3895
     - 0.3856
     - 0.3856
     - 0.3878
     - 0.3836
   * - if_level_low_v
     - 0.3797
     - 0.3805
     - 0.3788
     - 0.3787
     - 0.3797
     - 0.3778
   * - lo_if_feedthrough_dbc
     - -148.2
     - -139.0
     - -153.7
     - -112.0
     - -108.9
     - -114.2
   * - xa_turn_off_ps
     - 86.0
     - 71.2
     - 106.0
     - 84.9
     - 68.3
     - 108.0
   * - xa_turn_on_ps
     - 75.8
     - 82.4
     - 70.2
     - 71.8
     - 78.7
     - 66.0
   * - iip3_dbm
     - 1.00
     - -2.92
     - 1.82
     - 1.24
     - -2.70
     - 2.16
   * - im3_slope
     - 3.10
     - 3.13
     - 3.05
     - 3.11
     - 3.12
     - 3.05

The worst corner of every row is ss_hot. There the extracted core gives 12.00 dB of
gain against the 10 dB row, 0.49 dB of drop, 1.226 mA and -2.70 dBm of IIP3 (-2.92 dBm on
the schematic). These are core benches with ideal bias and LO, so the rows of the
limits file stay on the pending list until the mixer's own benches exist. The IF level
sits 8 to 20 mV above V_IF at both LO frequencies and every corner, and it moves by 6 to
9 mV between them.

The proof compares these runs with the sizing's predictions. The gain model reads 0.69 to
0.80 dB low at every corner and in both netlists, and the drop model 0.19 to 0.23 dB
high, so both err on the safe side and lie inside the 1.5 dB of the proof. The predicted
IIP3 reads 1.03 dB high at ss_hot and 1.47 and 2.11 dB low at tt and ff_cold on the
schematic, and 0.81 dB high and 1.71 and 2.45 dB low on the extracted core. Every IIP3
gap is inside the proof's 3 dB bound. The model errs on the unsafe side at ss_hot, where
the sizing held the row with a 3 dB margin, so the simulated IIP3 there lies 2.08 dB
(schematic) and 2.30 dB (extracted) inside the -5 dBm row. ``tests/test_gain_proof.py``
reruns the tt schematic transient, checks its gap against the proof's bound and pins C_P
(447.4 fF), tau (56.3 ps), the model gain (13.17 dB) and the model drop (0.56 dB) at the
committed sizing.

The matched schematic reads -139.0 to -153.7 dBc of LO at the IF, above the rounding
floor, and the extracted core -108.9 to -114.2 dBc. The cause of the schematic residue is
not studied. Both lie far below the feedthrough that the sizing predicts under mismatch
(Mismatch).

In the runs quoted here each case of ``make tran`` took 12.5 to 18.6 s of wall time and
each case of ``make tran-extracted`` 266 to 314 s, which is 1.3 to 1.5 s per simulated
nanosecond. Each 520 ns two-tone case of ``make iip3`` took 40 to 57 s, and of
``make iip3-extracted`` 748 to 819 s.

Mismatch
~~~~~~~~

The MCMRR row (min 30 dB, with a 1 dB margin) is judged at tt on the mean minus 3 sigma of
the dB figure over 40 samples. ``ilmos size`` draws 100 sets of 40 from seed 1 out of the
Pelgrom fit of the kit's mismatch models and holds the row on the 5th lowest set, in the
merged grouping and on the worse device form (``doc/swgm_core_window.rst``, Mismatch).
The merged grouping draws w and l once for each device, as the signed-off netlist with
its fingers merged will, while Magic's netlist draws them once for each finger. For the
present sizing the held set reads 31.33 dB in the extracted form, which is the worse one.
The median set reads 38.25 dB merged and 47.47 dB per finger, both in the extracted form,
so the merged grouping costs about 9 dB. No netlist has both the merged grouping and the
extracted form yet, so the held figure rests on the model alone. The same samples predict
a median LO-to-IF feedthrough of -37.2 dBc and a 95th percentile of -28.0 dBc in the
merged grouping, against the stretch row of at most -40 dBc.

``make mcmrr`` (``benches/core_mcmrr.sp``, run by ``benches/run_core_mcmrr.py``) measures
MCMRR in a transient, with a differential tone at 1.020 GHz and a common-mode tone at
1.030 GHz of -30 dBm each and the LO at 1 GHz. It runs the netlist as drawn and the
``narrow_transconductor`` variant (M1 30 % narrower) at tt, each into
``build/mcmrr/<variant>/<corner>/``. On the matched schematic the common-mode gain is a
residue of -131.86 dB, so the 145.79 dB that it prints carries no information. The
variant reads 38.30 dB (13.60 dB of differential and -24.69 dB of common-mode gain),
where the sizing's model gives 36.90 dB for the same fault without mismatch in the
schematic's device form (``tests/test_fault_predictions.py``) and 34.63 dB in the worse
form (Predicted faults of the window). The bench therefore puts this fault further from
the row than the model does. Each case took 8 to 11 s of wall time.

``make mismatch-compare`` (``benches/core_mismatch_ac.sp``, run by
``benches/run_mismatch_compare.py``) runs seeds 1 to 200 of the kit's mismatch section on
the schematic, whose devices are merged, and on Magic's netlist, which has a device for
every finger. Each sample clamps IFP and IFN at V_IF and takes the DC and 1.03 GHz AC
response in both LO states in one ngspice run. Its MCMRR is the change of the
differential gain between the two states over that of the common-mode gain. The run in
``build/mismatch_compare/figures.txt`` on the present netlists is set beside the model
below.

===================== ========================= =========== ============ ===========================
netlist, grouping     source                    sample mean sample sigma mean minus 3 sigma, sets
                                                (dB)        (dB)         of 40 (dB)
===================== ========================= =========== ============ ===========================
schematic, merged     ``ilmos size``            68.58       9.31         median 40.61 and 5th lowest
                                                                         33.69 of 100 sets
schematic, merged     ``make mismatch-compare`` 70.56       7.88         43.82 to 50.84 over 5 sets
extracted, per finger ``ilmos size``            75.60       9.63         median 47.47 and 5th lowest
                                                                         39.04 of 100 sets
extracted, per finger ``make mismatch-compare`` 76.98       7.67         50.96 to 57.75 over 5 sets
===================== ========================= =========== ============ ===========================

The simulated samples sit 1.4 to 2.0 dB higher on average and spread 1.4 to 2.0 dB less
than the model's, and in this run every simulated set lies above the model's median set,
so the model's statistic errs on the safe side. The run took 15.0 s on the schematic and
74.1 s on Magic's netlist, with two ngspice runs at a time.

Layout
------

``make layout`` builds ``build/gds/swgm_core.gds``. Magic's generators give the device
cells in batch (``ilmos/layout/devices.tcl``), and ``ilmos/layout/swgm_core.py`` places
and wires them with klayout.db. ``doc/swgm_core_layout.md`` is the generated layout
report. It is measured from the built GDS (``ilmos/layout/measure.py`` extracts every
finger with KLayout and names it by its nets in the schematic netlist), so a change in
the layout changes the report and signoff's ``[[rebuilt]]`` entry catches it. From left
to right the core holds the tails, the XA, XB and RF columns, the quad in its rings, the
IF columns, and the loads and bleed row in their own ring.

- The quad holds two rows of eight units, each a generated sg13_lv_pmos of 8 fingers of
  5 um at L 0.18 um. The rows read M1 M2 M4 M5 M5 M4 M2 M1 and M2 M1 M5 M4 M4 M5 M1 M2.
  All four transistors share one centroid, and each pair (M1 and M2, M4 and M5) has
  equal first and second moments of position, so neither a linear nor a quadratic
  gradient leaves a pair offset. A two-finger dummy closes each row end, with every
  terminal on VDD.
- XA and XB take the four inner strips of each unit, which are shared by two fingers.
  The strips stay in Metal1 and are tapped only under their own Metal3 strap. Four
  straps cross each row, IFP, XA, XB and IFN from the top in the upper row and IFP, XB,
  XA and IFN in the lower one. Each tail strap lies beside IFP in one row and beside IFN
  in the other, so it couples equally to both and its LO-rate swing cancels in the
  differential output. The IF straps keep their order, so each IF net has one outer and
  one inner strap. Metal4 columns join the two rows.
- The tails M3 and M6 (22 fingers each) sit beside the quad in the same N-well, and the
  drain strap of each runs straight into the row that it feeds. Their sources take VDD
  from a Metal3 bar (the VDD pin) over an N-well tie strip beside them.
- An N-well tie strip runs between the quad rows. A Metal1 spine joins it to the tail tie
  and to the dummies, so the quad's well and the dummies reach VDD without the ring.
- A closed N-well tie ring 1 um outside the quad's Activ guards the quad alone and meets
  VDD only where the spine crosses it. A substrate tie ring on VSS surrounds the well
  0.6 um outside it.
- The loads and the bleed row sit beyond the IF columns inside a substrate tie ring of
  their own. RL1 and RL2 stand side by side with their heads level with the middle of
  the quad and hang below it, and the bleed row sits beside them at that level. A Metal2
  bar joins the two substrate rings along their bottom sides.
- The bleed row reads M7 M8 M8 M7, each unit a generated sg13_lv_nmos of 6 fingers of
  5 um at L 0.5 um, with a one-finger dummy at each end whose terminals are all on VSS.
  The drains (IFP or IFN) take the shared inner strips, so the row ends are sources.
  Three Metal3 straps cross the row, IFP, VSS and IFN from the top. The IF straps run on
  over the load heads to the IF columns, the VSS strap lands on the ring's right side,
  and each load drops to the ring's bottom side. The Metal2 gate bus above the row runs
  out past the ring as the VBLEED pin.
- Every port and the tail nets XA and XB are labelled on metal in the top cell.

``make layout`` prints the bounding box of the sized core as 113.84 um by 35.31 um
(4020 um2 in the layout report), against the 20000 um2 row and the 4646.94 um2 of the
sizing's area model (``doc/swgm_core_window.rst``). The LO stubs of the tails set the top
and the ring under the loads the bottom.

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

The report gives the bleed fingers' moments about their own centre as well. M7 and M8
share one centroid (``test_built_bleed_pair_shares_one_centroid``), but the row
M7 M8 M8 M7 leaves their x2 moments 864 um2 apart, so a quadratic gradient along the row
leaves an offset between the two bleed devices.

``make extract`` (``signoff extract``) writes Magic's netlist of the sized core to
``build/extracted/swgm_core.spice``. ``ilmos/wiring.py``, which ``make wiring-allowance``
runs, measures on it 105.94 fF of wiring on XB and 105.10 fF on XA, with the 12.88 fF
between them counted twice for the antiphase swing. Over the 2 x 160 + 110 um of device
width on the node that is 0.2464 fF/um, against 0.2658 fF/um on the first cut. The
sizing takes the first cut's allowance (``design/wiring_allowance_first_cut.toml``), which
puts 114.3 fF on the sized node, 8.4 fF more than the layout carries.

``signoff run signoff/swgm_mixer.toml --only drc,lvs,pex`` passes DRC, LVS and extraction
of the sized core and reports an area of 4019.7 um2.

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

``make ringcheck`` passes on the sized core, with a largest gap of 1.0 um to the N-well
ring and 0.6 um to the substrate ring. The substrate ring around the loads and the bleed
row is not part of this check. The kit's LU.a (P+ Activ in an N-well within 20 um of an
N-well tie) is met by the tie strips alone and is left to the kit's DRC.

The fault ``guard_ring_removed`` (``tests/faults/guard_ring_removed.patch``) leaves the
ring out and keeps the well. On a copy of the first-cut tree with the patch applied,
``make layout`` followed by ``signoff run signoff/swgm_mixer.toml --only drc,lvs`` passed
both checks (the kit's maximal deck logs ``Rule LU.a: 0 error(s)``), and ``make
ringcheck`` failed with "no closed N-well tie ring around swgm_core_quad". Only our rule
check sees the missing ring, and the fault entry is the rule check's.

Balance
~~~~~~~

``make balance`` extracts the core and compares the capacitance of IFP and IFN to each
supply and tail node (``ilmos/layout/balance.py``). An IF pair loaded more to a supply on
one side turns IF common mode into a differential output, and a tail node coupled more
to one side passes the LO swing into it. The bounds are 0.5 fF to VDD and VSS (0.1 % of
an IF node with the bench's 0.5 pF) and 0.1 fF to XA and XB (0.13 uA at 0.2 V and 1 GHz,
near -60 dBc of the IF tone).

====== ========================= ========================= =========================
to     first cut, IF straps      first cut, tail straps    sized core, IFP / IFN (fF)
       swapped, IFP / IFN (fF)   swapped, IFP / IFN (fF)
====== ========================= ========================= =========================
VDD    2.742 / 2.459             2.671 / 2.606             2.725 / 2.658
VSS    3.023 / 1.163             2.048 / 2.383             10.413 / 10.509
XA     28.464 / 28.415           28.502 / 28.500           24.346 / 24.343
XB     28.409 / 28.470           28.508 / 28.507           24.351 / 24.350
====== ========================= ========================= =========================

When the IF straps swapped between the rows, IFP had both outer straps and IFN both inner
ones, and IFP carried 1.86 fF more to VSS. Keeping the IF order and swapping the tail
straps instead gives each IF net one outer and one inner strap. The remaining 0.33 fF to
VSS did not move with the first-cut load positions that we tried. The last column is
``make balance`` on the sized core, the same extraction that the wiring above was
measured on. Each IF net carries about 8 fF more to VSS than on the first cut, and the
largest difference between IFP and IFN is 0.096 fF to VSS, so every difference lies
inside its bound.

First cut
---------

The first cut was sized from equation (1) and the tables before the optimiser existed. It had pairs of 32 fingers
of 5 um at L 0.13 um, tails of 16 fingers of 5 um at L 0.13 um and rppd loads of 2 um by
3.97 um, and no bleed. It ran at tt only, with VB and VLOL fixed in the bench. Every
figure in this section is of the first cut and names the run that made it on the tree of
that time. The same targets now build and run the sized core.

Sizing
~~~~~~

We started from equation (1) of the switched-gm paper (Section II.A), CG = (2/pi) c g_m0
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
V. ``make tail-sweep`` (``benches/tail_op_sweep.sp``) swept both, and its point at VB =
0.43 V and VLOL = 0.46 V gave 2.02 mA with XA at 0.999 V. Those two values were fixed in
the first-cut ``benches/core_tran.sp``, and the other figures in the table below were
printed by the ``op`` step of ``make tran`` (tt, 27 C, unextracted, the schematic in its
finger form). The finger form moved only the junctions of this table (C_js1 was 30.6 fF
in the ng form).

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

The headroom at tt was 0.20 + 0.45 + 0.55 V.

Gain model
~~~~~~~~~~

``make cg-model`` (``benches/cg_model.py``) evaluated equation (1) with the loss terms of
the equation library (Equations of the pMOS switched-gm mixer) at the operating point that
``make tran`` printed, and set the result beside the transient figures. It took g_m0,
g_ds and the capacitances from the tables at the bench's voltages (tt, 27 C), and failed
when the tables' g_m1 differed from the bench's own by more than 2 %. R_L was V_IFP / I_D1
from the operating point.

Output resistance
   The on pair loads each IF node with its own r_o, so R_L is replaced by R_L || r_o1 =
   548 || 1218 = 378 ohm. This cost 3.2 dB, more than the 2 dB of the architecture
   table, because r_o1 was 1.22 kohm at V_SD1 = 0.45 V rather than 2 kohm.

Switching instant
   Equation (3) in its pMOS form gives t_1 = (\|V_th3\| - V_swing/2)/S = (0.427 -
   0.37)/7.4e9 = 7.7 ps for the 100 ps LO edges, so c = cos(2 pi f_LO t_1) cost only
   0.01 dB at 1 GHz.

Tail turn-off (design review R1)
   C_P = 2 C_ss1 + C_dd3 from the tables, with the overlaps and with the junctions of the
   drawn diffusions (Equations of the pMOS switched-gm mixer, Inputs), was 355.6 fF on the
   schematic. Of that, 2 x 117.8 fF were the pair's sources (35.1 fF intrinsic, 82.7 fF
   overlap) and 2 x 29.1 fF their junctions, and 47.2 fF and 14.5 fF the tail's drain and
   its junction. tau = C_P / g_m0 = 29.7 ps, and the tail cost 1.14 dB at 1 GHz and
   0.62 dB at 0.5 GHz.

   The earlier figure of 417 fF took the junctions of 32 lone fingers (53.8 fF a pair
   device and 26.9 fF for the tail), 59 fF more than the drawn ones. The operating-point
   sum of this note's first version, 152 fF, left out the 207 fF of overlaps
   (2 x 82.7 + 41.3 fF) and held the ng form's junctions, so the step from 152 to 417 fF
   was 207 fF of overlaps and 59 fF of lone-finger junctions.

   Magic's netlist puts every finger in the kit's post-layout form, which carried 255.6 fF
   of C_P, and adds its wiring. The wiring allowance (``make wiring-allowance``, now kept
   as ``design/wiring_allowance_first_cut.toml``) was 106.3 fF on the larger tail node
   with the XA to XB capacitor counted twice, since the two swing in antiphase, so the
   extracted C_P was 361.9 fF and tau 30.2 ps. The wiring alone was 26 % of the drawn C_P,
   and the post-layout form took back nearly all of it (design review F2).

Transient results
~~~~~~~~~~~~~~~~~

All figures in the table come from one run of ``make tran`` on the netlist of
``make netlist`` (tt, unextracted schematic in its finger form, ideal LO and bias). The
0.5 GHz column was printed as cg_low_db, core_current_low_ma, xa_turn_off_low_ps and
xa_turn_on_low_ps. The model column was printed by ``make cg-model`` from the same run.
The last column is the same run on the earlier schematic, whose devices had ng fingers.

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
one core. With IF nodes below 1 V (ulp 1 nV) and 100000 samples, the FFT floor of the
1 GHz run was -194.2 dBc. The finger form gives each pair device the overlaps of 32
fingers where the ng form gave those of one wide finger, which in these two runs cost
0.08 dB and slowed the turn-off edge of XA by 6 ps.

``make tran-step`` (``benches/tran_step.py``) checks the maximum step. It ran the 1 GHz
case at 2 ps and at 1 ps (``tran 1p 210n 9.9n 1p``, resampled on a 1 ps grid) and fails
when cg_db moves by more than 0.01 dB, core_current_ma by more than 0.001 mA or an edge by
more than 0.1 ps. In its run on the finger form the 1 ps case moved cg_db by 0.0002 dB,
core_current_ma by 0.0005 mA and the edges by 0.03 ps at most. The 1 ps case took 21.2 s of
wall time against 11.4 s at 2 ps.

The model sat 0.78 dB below the transient at 1 GHz and predicted a drop of 0.48 dB
against 0.17 dB, so it erred on the safe side. ``tests/test_gain_proof.py`` then held
that gap within the 1.5 dB of the proof and pinned the first cut's C_P, tau, model gain
and model drop. It now does the same for the sized core (Results). On the extracted first
cut the model took the post-layout form with the wiring allowance and gave 8.09 and
8.58 dB against the 8.80 and 9.01 dB of ``make tran-extracted``, a gap of 0.71 dB, with a
drop of 0.49 dB against 0.20 dB. The drop was overstated about 2.5 times. Two effects in
the 1 GHz samples of ``make tran`` (``build/tran/lo_1g/core_tran.txt`` at the time)
account for it, read from XA around one turn-off edge. The figures of the two items below
were read on the ng-form schematic and were not read again on the finger form.

- The tail current ramps down over the first half of the 100 ps LO edge, so XA had
  already fallen from 0.997 V to 0.931 V when LOA crossed its midpoint. The pair starts
  its tail with less than half of its 0.12 V overdrive, while the model starts it from the
  full V_OV at t_1 before the midpoint.
- Later in the off half period the pair is below threshold (VB + V_th1 = 0.88 V), and XA
  fell by 0.015 V per 100 ps between 200 and 300 ps after the midpoint. That is the
  weak-inversion discharge, whose g_m tail approaches C_P/(2t), half of the square-law
  C_P/t that the model carries.

A tail built from the tables' I_D(V_GS) would follow both effects. It is not part of the
library yet, so the optimiser holds the gain and drop rows on the pessimistic model.

The core current fell below I_B because both tails are nearly off around each LO
crossing. In the same 1 GHz samples the supply current dipped to about 0.3 mA there, and
the dip cost more at 1 GHz than at 0.5 GHz. The same dip gave a common-mode ripple at
2 f_LO on the IF nodes (the IF common mode moved between 0.45 V and 0.52 V in those
samples), which eats into V_SD1. The sizing now sets the bleed for this lower mean
current (design review F4).

The bench times both XA edges from the LOA midpoint to a 0.1 V move of XA. Equations
(22) and (20) time the edges between other levels (the on level and (1 - alpha) V_OV), so
the two are not compared here. The t_0 proof needs its own definition of the levels and is
not part of this bench.

The LO tone of the matched first-cut schematic stayed under the FFT floor, as an exactly
symmetric netlist requires.

Layout and extraction
~~~~~~~~~~~~~~~~~~~~~

``make`` (``signoff run signoff/swgm_mixer.toml``) passed DRC, LVS and extraction of the
first-cut core, with the schematic in its finger form. In that run the bounding box was
76.6 um by 22.5 um (1724 um2, against the 20000 um2 row). ``signoff extract`` gave 286 fF
of wiring capacitance. XA carried 93.6 fF of it (28.5 fF to each IF net, 14.0 fF to VDD,
12.2 fF to XB, 8.2 fF to the RF gates and 2.2 fF to the LO and VSS), and with the XA to XB
capacitor counted twice for the antiphase swing that is 105.7 fF, 30 % of the drawn C_P
of the schematic (355.6 fF). Most of it is the lateral coupling of the Metal1 source and
drain strips inside the units. The extracted devices themselves carried 100 fF less than
the schematic's, because Magic writes them in the kit's post-layout form (design review
F2).

Tail-node capacitance
~~~~~~~~~~~~~~~~~~~~~

``make core-ac`` (``benches/core_ac.sp`` and ``benches/core_ac.py``) measures the
capacitance of XA at the operating point of the transient, as a second simulation of the
library's C_P. The runner adds XA and XB to the ports of a copy of the netlist. The deck
holds the IF nodes at AC ground through 1 F capacitors (open at DC), drives XA and then XB
with a 1 A AC current at 100 MHz, and the post script inverts the 2 x 2 impedance matrix.
A voltage drive through a large capacitor was tried first and left the small imaginary
part of the admittance to rounding, about 1 fF of scatter from run to run. On the first
cut it gave the figures below.

=============================== ============ ============ ===============================
netlist                         XB at ground XB antiphase library
=============================== ============ ============ ===============================
schematic                       355.5 fF     355.5 fF     355.6 fF (schematic form)
schematic in post-layout form   255.5 fF     255.5 fF     255.6 fF (post-layout devices)
Magic's netlist                 349.1 fF     361.3 fF     361.9 fF (extracted form)
=============================== ============ ============ ===============================

The antiphase drive added 12.15 fF on Magic's netlist, the XA to XB capacitor once more.
``tests/test_core_ac.py`` holds the antiphase figure within 5 % of the library on both
netlists. The second row is a one-off run of the same deck on the netlist that
``make tran-post-layout`` writes (``build/xschem/swgm_core_post_layout.spice``).

Extracted transient
~~~~~~~~~~~~~~~~~~~

``make tran-extracted`` ran the same two transients on the netlist that ``signoff
extract`` wrote from the first-cut layout (``build/extracted/swgm_core.spice``, with
capacitance only). The first three columns are schematic runs: the ng form of the first
version of this note, the finger form of ``make tran``, and the finger form with every
device in the kit's post-layout form (``make tran-post-layout``, ``pre_layout=0`` as Magic
writes it, without wiring). The last three are extracted runs: the layout of commit
c501139, whose IF straps lay in the same order in both rows and whose tail straps did not
swap, the first cut with the IF straps swapped (commit 41128c3), and the first cut with
the tail straps swapped, run again with the finger-form schematic beside it.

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
straps swapped it was balanced within 0.003 fF and the feedthrough read -106.1 dBc.
Mismatch still dominates (R22 of the design review gives -28.8 dBc for 1 mV between the
pairs).

Of the 0.17 dB between the ng-form schematic and the extracted core, the finger form
took 0.08 dB, so 0.09 dB of gain and 0.03 dB of drop were left between the finger-form
schematic and the extracted core. That remainder is two larger effects of opposite sign.
The post-layout form alone raised the gain by 0.14 dB and cut the drop to 0.10 dB,
because it takes 100 fF off C_P, and the wiring (106 fF with the antiphase XA to XB
capacitor) took 0.23 dB back. Whether the extraction should carry more of the gate
fringe that the post-layout form leaves out is open (design review F2).

In this run each extracted transient of 210 ns took 246 s (1 GHz) and 228 s (0.5 GHz) of
wall time on one core at the 2 ps maximum step, 1.1 to 1.2 s per simulated nanosecond,
against about 0.05 s for the schematic. The extracted netlist carried every finger as its
own device (168 sg13_lv_pmos against 6 instances with m), which accounts for most of the
difference.

Findings
~~~~~~~~

- M3 was not a saturated current source at the first-cut operating point. V_SD3 was
  0.20 V against a V_DSsat3 of 0.29 V, and g_ds3 was 4.6 mS (about 220 ohm). The tail
  high impedance that the MCMRR argument needs (ILMOS architecture, The mixer) was
  therefore missing. More V_SD3 alone did not mend it. In the operating-point sweep of
  ``make tail-sweep`` (``benches/tail_op_sweep.sp``), VB = 0.30 V put XA at 0.90 V and
  V_SD3 at 0.30 V, and g_ds3 was still 2.2 mS at 2.11 mA. This is item F1 of the design
  review, closed by the sizing. In the sizing before the MCMRR row the tail had 26
  fingers and ran at 1.38 mA, and the ``op`` step of ``make tran`` at tt gave
  V_SD3 = 0.293 V against a V_DSsat3 of 0.207 V with g_ds3 = 1.30 mS. Operating point
  gives the same figures for the present sizing.
- V_swing = VDD - VLOL was 0.74 V, not the 0.6 V of the operating-point table, because the
  80 um tail needed V_SG3 = 0.74 V at 2 mA. The tails still never conducted together
  (V_swing/2 = 0.37 V is below V_th3 = 0.43 V). The sizing before the MCMRR row had
  VLOL = 0.601 V at tt, a swing of 0.60 V.
- The loss to r_o was 3.2 dB, not about 2 dB.
- The first-cut gain at tt was below the 10 dB row before extraction.

Not run
-------

- The corner crossings.
- Monte Carlo of the transient and MCMRR benches. Under mismatch the MCMRR comes from the
  sizing's samples and the quasi-static runs of ``make mismatch-compare``, and the
  feedthrough from the sizing's samples alone (Mismatch).
- The bias (constant-gm reference, VB replica, VLOL restore), the LO driver and the IF
  common-mode loop, which do not exist yet. VB, VLOL and VBLEED are ideal sources, and the
  LO is an ideal trapezoid.
- The tail reset.
- Noise and the start-up bench.
