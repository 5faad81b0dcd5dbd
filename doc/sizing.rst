Sizing the core
===============

``ilmos size`` (``make size``) sizes the mixer core against the locked limits
(``signoff/swgm_mixer.limits.toml``) and writes the sizing file ``design/swgm_core.toml``,
the window report (Sizing window of swgm_core) and the sized instances of
``xschem/swgm_core.sch``. The layout generator and the benches read the
sizing file, so the schematic, the layout and the benches always carry the same sizes.
``make size-check`` builds the same sizing under ``build/size/``, and signoff compares it
with the committed files (``[[rebuilt]]``), so CI proves that the committed sizing is what
the tool gives.

The core carries an nMOS bleed at each IF node (M7 on IFP, M8 on IFN). The bleed
carries part of the pair current past the load, so the load can be longer for the same
IF level. Its gate is the port VBLEED, which the bench drives until the common-mode loop
is drawn.

Variables
---------

Every finger is 5 um wide. Lengths are taken on the tables' L grid, and the two bias
levels that shape the operating point are held in 10 mV steps, so that the search reuses
the interpolated device curves.

==================== =================================== ===============================
variable             range                               note
==================== =================================== ===============================
pair fingers         16 to 64, in 4 units of even count  M1, M2, M4, M5
pair L               0.13, 0.15, 0.18, 0.25 um
tail fingers         8 to 32, even                       M3, M6
tail L               0.13, 0.15 um
I_B at tt            1.0 to 2.3 mA                       other corners follow the law
load length          3 to 20 um, 2 um wide               rppd, RL1 and RL2
V_SD3                0.15 to 0.45 V                      tail V_SD, held by the replica
V_IF                 0.15 to 0.60 V                      IF level, held by the loop
bleed fingers        4 to 24, in 2 units                 M7, M8
bleed L              0.5, 0.7, 1.0, 1.5, 2.0 um
==================== =================================== ===============================

Model at each corner
--------------------

The corner's process, supply and temperature come from the limits file, and the device
figures from the tables at that process and temperature. The rppd load is measured once
per corner by an operating point of the kit's own model at two lengths (``ilmos/rppd.py``),
which gives R_L as a line in the length. At tt a 2 um by 3.97 um load reads 548.0 ohm
against a closed-form value of 549.6 ohm from the kit's sheet and head resistance
(``test_rppd_at_tt_matches_its_closed_form``).

* The bias law sets I_B at the corner from its tt value. A replica holds XA at VDD - V_SD3,
  so V_SD1 = VDD - V_SD3 - V_IF and V_SB1 = V_SD3. VB, VLOL and VBLEED follow from the
  tables as the gate voltages that carry I_B/2 in a pair device, I_B in a tail and the
  bleed current in a bleed.
* While the LO runs, the two tails share the LO edges, so the mean tail current is below
  I_B (85 to 86 % at 1 GHz with the benches' 100 ps edges). The mean is taken along the
  tables' tail current over the trapezoid edge. The common-mode loop holds V_IF, so each
  bleed sinks half the mean current less V_IF/R_L, and VBLEED differs between 0.5 and
  1 GHz. With one VBLEED for both, the first cut with a 12-finger bleed added to its
  netlist (``benches/run_core_tran.py --corner ss_hot`` at the bias of
  ``tests/cases/swgm_core_bias.toml``) lost 42 mV of IF level to the LO, its bleed left
  saturation at ss_hot, and the drop reached 0.86 dB.
* The gain is equation (1) with the pair's and the bleed's g_ds across R_L, the turn-off
  tail with tau = C_P/g_m0 and t_1 from the bench's LO edge. C_P is built from the drawn
  diffusions in both device forms, with the first cut's wiring allowance
  (``design/wiring_allowance_first_cut.toml``, 0.266 fF per um of device width on the
  node) added to the extracted form. The gain and drop rows are held on the worse of the
  two forms (Design review, F2).
* IIP3 is that of the pair's differential transfer and of the IF node together. The
  input side comes from the pair's I_D(V_GS) with the tail current fixed and the common
  source free. The output side comes from the g_ds of the pair and of the bleed along the
  two-tone swing, with the load, and with the common mode set by the tail, which holds
  the sum of the two load currents. The two third-order terms add with their signs.
* The headroom constraints hold the tail's V_SD3, the pair's V_SD1 less the peak two-tone
  swing, and the bleed's V_DS less the same swing, each 50 mV above its V_DSsat at every
  corner. The bleed must sink at least 0.1 mA at every corner, so that the loop keeps
  control, and VB must stay above 0.1 V.
* The core area is the bounding box of the tails, quad and bleed row side by side under
  the taller of the quad and the loads. Its pitches were fitted to three layouts that the
  generator built with ``make layout`` and signoff passed in drc, lvs and pex (1640, 2709
  and 8967 um2: a small trial sizing, the first cut with a 12-finger bleed and a large
  trial sizing), with a factor of 1.1 so that the model stays above each of them. Sizing
  window of swgm_core, Rows gives the model's figure and swgm_core layout report the built
  one.
* The MCMRR row is judged at tt as the mean minus 3 sigma of the per-sample dB figure
  over 40 samples. The sizing draws 100 independent sets of 40 samples from seed 1 out
  of the Pelgrom fit of the kit's own mismatch models (``make mismatch-fit``, below),
  takes each sample's mixer-level MCMRR from (23) with each pair device as
  g_m + j omega C_gs, and each set's statistic. The row is held on the 5th lowest set,
  so that a seed that signoff draws lands above it 19 times in 20. It is held in the
  merged grouping, one draw of w and l for each device, which the signed-off netlist
  will have once its fingers are merged, and on the worse device form.

Margins
-------

Each binding row is held at its own worst corner with the margin below. A sizing is taken
only if every row meets its limit with its margin and every constraint holds.

==================== ======== ==============================================================
row                  margin   reason
==================== ======== ==============================================================
conversion gain      1 dB     extraction and the real bleed bias must not take the row
core current         0.35 mA  the reference, replicas, bleed bias branch and VLOL restore
IIP3                 3 dB     1.5 dB of model error plus 1.6 dB by which the model read
                              high at ss_hot against the two-tone run of a first sizing
                              (see Findings)
gain drop            0.3 dB   the real LO driver's edges
MCMRR                1 dB     model error, on top of the 5th lowest of 100 sample sets
core area            15000    the bias, the LO driver and the MIM capacitors
                     um2
==================== ======== ==============================================================

Search
------

scipy's differential evolution searches the variables above, with the integer ones marked
as such, from seed 1. The window report gives the generations and the evaluation count.
The cost is the smallest slack of every row and constraint, each divided by a scale (1 dB,
0.1 mA, 1000 um2, 20 mV, 0.05 mA), so the search raises the tightest margin first. Each
bias law is searched on its own, and the sizing takes the law with the best score (Sizing
window of swgm_core, Bias laws).

The fixed current wins (Design review, R20), and it is the only law that meets every row
with its margin while the MCMRR row is held. The MCMRR row sets the pair length, because a
longer pair draws less current-factor mismatch for each instance (Mismatch). The longer
pair has a larger C_P and a longer tau, so the drop at ss_hot is the binding row (Sizing
window of swgm_core, Rows). Constant g_m raises the current at ss_hot and cuts it at
ff_cold, which costs IIP3 there.

Mismatch
--------

``ilmos mismatch-fit`` (``make mismatch-fit``, ``ilmos/mismatch.py``) runs the kit's
``mos_tt_mismatch`` section on 200 instances of each of 29 geometries of sg13_lv_pmos and
sg13_lv_nmos, with one finger and with 16 fingers an instance, at tt and 27 C. Every
instance draws its own w, l, delvto and factuo. Each instance's threshold and
current-factor shifts are read from its current against the nominal device's along V_GS,
where ln(I/I_0) = d_beta - (g_m/I_D) d_vth. The covariance of an instance of m fingers is
fitted as P/(m W L) + Q(L). P holds the delvto and factuo draws, which shrink with area,
and Q the w and l draws, which the kit takes once an instance with absolute sigmas. A
device of several instances averages Q over them.

============== ============= ============= =========================
device         A_vth         A_beta        residual, largest factor
============== ============= ============= =========================
sg13_lv_pmos   2.159 mV um   0.345 % um    1.126
sg13_lv_nmos   3.985 mV um   0.458 % um    1.144
============== ============= ============= =========================

The kit's own constants are 2.2 mV um and 0.33 % um for the pMOS. The per-instance
current-factor sigma of the pMOS is 2.53 % at L 0.13 um, 1.56 % at 0.15 um and 1.12 % at
0.18 um (``build/mismatch/mismatch_fit.txt``), so a merged pair device of 32 fingers at
L 0.18 um draws about 1.1 % where Magic's 32 fingers average it to 0.2 %. The whole fit
takes about 15 s on four cores.

Sizing window of swgm_core, Mismatch gives the statistic in both groupings and the
LO-to-IF feedthrough of the same samples, and Sizing window of swgm_core, Predicted faults
gives the two sizing faults of the specification (Design review, R3 and R4).
``make mcmrr`` runs the core's MCMRR bench (``benches/core_mcmrr.sp``) on the schematic,
with a faulted netlist if asked, and ``make mismatch-compare`` runs 200 seeds of the
schematic and of Magic's netlist with the quasi-static gains of both pairs
(``benches/core_mismatch_ac.sp``).

Benchmark
---------

A whole ``ilmos size`` (three laws, with the MCMRR sample sets) was timed as a process over
three runs on one AMD EPYC core of this 8-core machine, with the process pinned to that
core and other jobs on the other cores. The median wall time was 454 s (437.5 to 479.5 s),
nearly all of it the search, about 61 ms per evaluation, and the peak memory 538 MiB. The
4000 mismatch samples of an evaluation take about 4 ms of it. Each run wrote the committed
sizing file byte for byte. The search runs in one process, so a second core does not
shorten it.

Proof
-----

``make tran`` and ``make tran-extracted`` run the sized core at every corner with the
bias of the sizing file, and ``make sizing-proof`` compares them with the sizing's own
predictions (Proof of the sized core, Gain and drop). The gain model reads low and the
drop model high at every corner and in both netlists, so both are on the safe side. The
two-tone runs (``make iip3`` and ``make iip3-extracted`` at each corner) put the worst IIP3
at ss_hot, where the model reads high by less than the sizing's 3 dB IIP3 margin, and the
model reads low at tt and ff_cold (Proof of the sized core, IIP3).

The mismatch model is checked four ways. ``tests/test_mismatch_second_simulation.py``
runs 40 pMOS pairs of the kit's Monte Carlo at one bias and holds the fit's current
mismatch within a factor of 1.5, once with one-finger instances and once with m = 32.
``tests/test_mismatch_netlists.py`` runs 200 seeds of the schematic and of Magic's
netlist (``make mismatch-compare``) and holds the two-phase model's mean sample MCMRR
within 3 dB, its sample sigma within 0.8 dB, the statistic of the runs' sets of 40 within
3 dB and its imbalance sigma within a factor of 1.5 of each, and it refuses the one-phase
sigma. ``tests/test_mcmrr_leak_second_simulation.py`` checks one pair device's drain
figures against an .ac run of the device, and the turn that a longer M1 gives the leak
against the core's own ac bench. ``tests/test_fault_predictions.py`` runs the MCMRR bench
with M1 30 % narrower against the schematic form's prediction (the run is in swgm_core
mixer core, Results). It also runs the transient with the
switch length doubled at tt (0.877 against 0.879 mA, 13.11 against 11.95 dB of gain, and a
drop of 0.38 against 0.77 dB). The drop model reads that fault's
drop twice as high as the transient, which is listed in ``signoff/pending``.

``tests/test_gain_proof.py`` reruns the tt schematic transient and checks the gap, and
``tests/test_sizing_second_simulation.py`` checks the two halves of the IIP3 model
against ngspice DC sweeps: the pair's a3/a1 at every corner and the pair's g_ds and its
first two derivatives at ss_hot.

Findings
--------

* The tables' V_DS grid is 0.1 V. The cubic interpolant of I_D along it gives the right
  g_ds but gives the curvature of g_ds near V_DSsat with the wrong sign. A first sizing
  (``ilmos size`` with a 1.5 dB IIP3 margin: pairs of 48 fingers at L 0.15 um, tails of
  24, loads of 12.29 um) showed it. At ss_hot the third-order coefficient of its pair's
  drain current read -1.35e-3 A/V3 from the tables against +1.57e-3 A/V3 from an ngspice
  drain sweep of the same device in 5 mV steps, and the model predicted +5.44 dBm where
  ``make iip3 CORNER=ss_hot`` on that sizing gave -4.08 dBm. The IF-node model therefore
  takes the tables' own g_ds column and integrates it, which agrees with ngspice within
  10 to 20 % in the curvature (``tests/test_sizing_second_simulation.py``). With it the
  same sizing read -2.47 dBm, still 1.6 dB above its two-tone run.
* The static model of the IIP3 does not see the switching: the turn-off tail, the RF
  swing on C_P and the LO-rate ripple on the IF node. That is the likely cause of its
  reading low at tt and ff_cold (Proof of the sized core, IIP3), and it is not settled.
* The MCMRR bench drives the pair's gates with the common-mode tone, so the gate-to-source
  capacitance of each pair device is not part of the tail's impedance to ground. With all
  of C_P in Z_s, (23) read the narrow-transconductor fault 8 dB below the bench
  (Design review, F5), so each device enters (23) as g_m + j omega C_gs.
* A leak of one phase spreads each sample's dB figure more widely than the 200-seed runs
  do (Design review, F6). Each pair device's drain also answers the tail node's swing
  through g_mb + g_ds and through its channel charge, C_dg on the small V_SG and
  C_dd - C_db on the source's swing, and the l draw moves these at another phase than the
  g_m. The fit now reads each instance's drawn w and l and regresses its shifts on them,
  and the two-phase model draws w and l for each device, takes the drain figures and their
  slopes against V_SG and log L from the tables, and gives the leak of each pair from the
  tail node's voltage divider (``mixer_mcmrr_drains`` in the equations). The search still
  holds the row on the one-phase leak, which lies below it, until the bias step sizes the
  core again (``ilmos:review:F6``).
