swgm_core mixer core
====================

The core is the current-source-switched, switched-gm down-conversion mixer of "Low-Frequency
Noise in CMOS Switched-gm Mixers: A Quasi-Analytical Model" (Section II and Fig. 1), ported
to IHP SG13G2 at 1.2 V with pMOS transconductors. Two pMOS pairs share the IF loads, and
each pair has its own tail. The LO switches the tails, so the pair itself is commutated. An
nMOS bleed at each IF node carries part of the pair current past the load, which lets the
load be longer for the same IF level.

The sizes and bias levels are the output of ``ilmos size`` (``make size``, Sizing the core)
in the sizing file ``design/swgm_core.toml``. The schematic, the layout generator and the
benches all read that file.

The first cut was sized from equation (1) and the tables, with 160 um pairs and 80 um tails
at L 0.13 um and no bleed, and was then replaced by the optimiser. Its tail sat in triode
and its gain at tt was below the 10 dB row, so the sizing holds a saturation margin on the
tail and carries the bleed (Design review, F1). The sizing still reads the first cut's
wiring allowance, and a few layout tests rebuild its cells.

Circuit
-------

The schematic is ``xschem/swgm_core.sch``. Every pMOS bulk is tied to VDD and the body of
each bleed device to VSS. ``ilmos size`` writes the sizes into its instances, and
``ilmos schematic`` (``make schematic``) does the same from an existing sizing file.
``tests/test_schematic.py`` checks that the committed schematic is that output. The sizes
of every device are in swgm_core layout report, as measured from the GDS.

====== ============ ======================= ===================================
device kind         source to drain, gate   role
====== ============ ======================= ===================================
M3     sg13_lv_pmos VDD to XA, gate LOA     tail of pair A, on while LOA is low
M6     sg13_lv_pmos VDD to XB, gate LOB     tail of pair B
M1     sg13_lv_pmos XA to IFP, gate RFP     pair A
M2     sg13_lv_pmos XA to IFN, gate RFN     pair A
M4     sg13_lv_pmos XB to IFP, gate RFN     pair B
M5     sg13_lv_pmos XB to IFN, gate RFP     pair B
M7     sg13_lv_nmos VSS to IFP, gate VBLEED bleed
M8     sg13_lv_nmos VSS to IFN, gate VBLEED bleed
RL1    rppd         IFP to VSS              load
RL2    rppd         IFN to VSS              load
====== ============ ======================= ===================================

Each MOS device is written in the layout's finger form, with the finger width, ng = 1 and
the finger count as m. The kit's model gives a device with ng fingers the overlaps of one
wide finger, while Magic's netlist has a device for every finger, so the ng form would
leave the schematic with less gate capacitance than the layout. Each instance also carries
its finger's share of the diffusions that the layout draws (AS, AD, PS and PD from
``ilmos/diffusion.py``, with strips of 0.34 um at a row end and 0.38 um between two gates).
The shared strips carry the source of a pair unit and the drain of a tail or bleed unit.
The kit's symbol passes only w, l, ng and m, so the instances give their own ``format``
with the four diffusion parameters.

======== ========= ===============================
port     direction description
======== ========= ===============================
VDD      supply    1.2 V at tt
VSS      ground
RFP, RFN input     RF gates, biased at VB
LOA, LOB input     tail gates, VDD (off) to VLOL (on)
IFP, IFN output    IF, DC coupled
VBLEED   input     bleed gate
======== ========= ===============================

The bias, the LO driver and the common-mode loop are not drawn. The benches supply VB,
VLOL and VBLEED from ideal sources at the levels of the sizing file, and the LO is an ideal
trapezoid.

Operating point
---------------

The sizing holds a fixed tail current I_B at every corner (Sizing window of swgm_core, Bias
laws). A replica is to hold the tail at V_SD3 = 0.31 V (``[bias]`` of the sizing file) and
the common-mode loop the IF level at V_IF, the predicted IF level of Proof of the sized
core, Gain and drop. The bench levels VB, VLOL and VBLEED are in ``[bias.<corner>]``, and
Sizing window of swgm_core, Operating points lists them with I_B, R_L, V_XA and the bleed
current at each corner.

While the LO runs, the two tails share each LO edge, so the mean tail current at 1 GHz is
below I_B. The loop will set the bleed for that mean current, which is lower at 1 GHz than
at 0.5 GHz, so VBLEED has a level for each LO frequency (Design review, F4). In the ``op``
step of ``make tran`` (pair A on, LO stopped) the full I_B flows while the bleed is set for
the mean current, so the IF level sits above V_IF. The tail is saturated at that point
(Results).

Benches
-------

Every core bench instantiates the netlist that xschem builds, drives it from ideal sources
at the bias of the sizing file, loads each IF node with 0.5 pF to ground and runs each case
through ``ilmos.spice.run`` in a folder of its own under ``build/``, with one thread and
seed 1. NETLIST and RUN_DIR select another netlist and folder. A run fails when ngspice
exits with an error or logs one, or when a figure is missing or not finite.

========================= ========================================================================
bench                     drives and reads
========================= ========================================================================
``make tran``             RF at f_LO + 5 MHz, -30 dBm in 100 ohm, with f_LO = 1 GHz and 0.5 GHz at
                          every corner. LOA and LOB are antiphase trapezoids from VLOL to VDD
                          with 100 ps edges. The window is 200 ns after a 10 ns lead-in.
``make iip3``             two tones at 1.006 and 1.008 GHz, -25 dBm each, and again at -35 dBm
                          for the IM3 slope, with the LO at 1 GHz. IM3 is read at 4 and 10 MHz
                          over a 500 ns window. One corner a run, ``CORNER=ss_hot`` unless given.
``make mcmrr``            a differential tone at 1.020 GHz and a common-mode tone at 1.030 GHz,
                          -30 dBm each, LO at 1 GHz, 100 ns window. The netlist as drawn and the
                          ``narrow_transconductor`` variant (M1 30 % narrower), at tt.
``make mismatch-compare`` seeds 1 to 200 of the kit's mismatch section on the schematic (devices
                          merged) and on Magic's netlist (a device a finger). Each sample clamps
                          IFP and IFN at V_IF and takes the DC and 1.03 GHz AC response in both
                          LO states. MCMRR is the change of the differential gain between the
                          states over that of the common-mode gain.
``make core-ac``          a 1 A AC current at 100 MHz into XA and then XB, with the IF nodes at
                          AC ground through 1 F. The post script inverts the 2 x 2 impedance
                          matrix and compares the capacitance of XA with the library's C_P.
``make tran-step``        the 1 GHz case at tt at 2 ps and at 1 ps maximum step.
========================= ========================================================================

``make tran-extracted`` and ``make iip3-extracted`` run the same decks on Magic's netlist,
and ``make tran-post-layout`` on the schematic with every finger in the kit's post-layout
form (``pre_layout=0``, as Magic writes it). ``VARIANT`` runs a faulted copy of the netlist
from ``benches/variants.py`` (``narrow_transconductor`` or ``long_switch``).

Every window holds a whole number of periods of each tone, and the post scripts take each
tone at its own bin after resampling on a uniform 2 ps grid. A tone under three times the
rounding noise of the written digits prints as ``below N`` (N in dBc), and the MCMRR bench
also bounds a common-mode tone under three times the median of the other IF bins, the
simulator's residue. ``tests/test_core_tran_post.py``, ``tests/test_core_iip3.py`` and
``tests/test_core_mcmrr.py`` check the post scripts on synthetic samples.

===================== =======================================================================
figure                definition
===================== =======================================================================
cg_db                 differential IF at 5 MHz over differential RF at the pins, in magnitude
core_current_ma       mean current drawn from VDD over the window
cg_drop_db            cg_db at 0.5 GHz minus cg_db at 1 GHz
lo_if_feedthrough_dbc differential IF at f_LO over the IF tone
xa_turn_off_ps        LOA rising through its midpoint to XA falling 0.1 V below its on level
xa_turn_on_ps         LOA falling through its midpoint to XA rising back through that level
if_level_v            (IFP + IFN)/2 averaged over the window
iip3_dbm              from the worse of the two IM3 products
===================== =======================================================================

The on level of XA is its value where LOA starts to rise. Each edge figure is the median
over the edges in the window, and the 0.5 GHz case carries ``_low`` in each name.

Results
-------

The schematic and extracted runs of ``make tran`` and ``make iip3`` at every corner are set
beside the sizing's predictions in Proof of the sized core, Gain and drop (gain, drop, core
current and IF level) and Proof of the sized core, IIP3. The table holds the rest.
``make mcmrr``, ``make mismatch-compare``, ``make core-ac`` and ``make tran-step`` run at tt
only, and the figures of the layout and its extraction hold at every corner, so these take
the first column. A blank cell was not read in that run.

=================================================== ============== ============== ============== =========================
figure                                              tt             ss_hot         ff_cold        run
=================================================== ============== ============== ============== =========================
I_B (mA)                                            1.392          1.390          1.393          ``make tran``, op step
V_XA (V)                                            0.895          0.777          1.015          ``make tran``, op step
IF level (V)                                        0.530          0.520          0.535          ``make tran``, op step
V_SD3 and V_DSsat3 (V)                              0.305, 0.218   0.303, 0.251                  ``make tran``, op step
g_ds3 (mS)                                          1.27                                         ``make tran``, op step
lo_if_feedthrough_dbc, schematic                    -148.2         -139.0         -153.7         ``make tran``
xa_turn_off_ps and xa_turn_on_ps, schematic         86.0, 75.8     71.2, 82.4     106.0, 70.2    ``make tran``
lo_if_feedthrough_dbc, extracted                    -112.0         -108.9         -114.2         ``make tran-extracted``
xa_turn_off_ps and xa_turn_on_ps, extracted         84.9, 71.8     68.3, 78.7     108.0, 66.0    ``make tran-extracted``
cg_db and cg_drop_db, post-layout form              14.19, 0.23    12.36, 0.32    15.45, 0.17    ``make tran-post-layout``
core_current_ma, post-layout form                   1.213          1.223          1.207          ``make tran-post-layout``
lo_if_feedthrough_dbc, post-layout form             -153.1         -143.6         -159.4         ``make tran-post-layout``
xa_turn_off_ps and xa_turn_on_ps, post-layout form  69.7, 66.1     56.5, 71.4     87.2, 61.7     ``make tran-post-layout``
cg_db, 1 ps less 2 ps (dB)                          -0.0001                                      ``make tran-step``
core_current_ma, 1 ps less 2 ps (mA)                -0.0005                                      ``make tran-step``
xa_turn_off_ps, xa_turn_on_ps, 1 ps less 2 ps (ps)  -0.037, +0.005                               ``make tran-step``
wall time at 2 ps and 1 ps (s)                      16.0, 26.0                                   ``make tran-step``
C of XA and library C_P, schematic (fF)             449.6, 449.6                                 ``make core-ac``
C of XA and library C_P, extracted (fF)             450.9, 451.8                                 ``make core-ac``
C of XA, extracted, XB at AC ground (fF)            438.0                                        ``make core-ac``
mcmrr_db, as drawn                                  above 142.2                                  ``make mcmrr``
cg_cm_db, as drawn (a residue)                      below -128.3                                 ``make mcmrr``
mcmrr_db, narrow_transconductor                     38.30                                        ``make mcmrr``
cg_dm_db and cg_cm_db, narrow_transconductor        13.60, -24.69                                ``make mcmrr``
MCMRR sample mean and sigma, schematic (dB)         70.56, 7.88                                  ``make mismatch-compare``
MCMRR, mean minus 3 sigma of 5 sets, schematic (dB) 43.82 to 50.84                               ``make mismatch-compare``
MCMRR sample mean and sigma, extracted (dB)         76.98, 7.67                                  ``make mismatch-compare``
MCMRR, mean minus 3 sigma of 5 sets, extracted (dB) 50.96 to 57.75                               ``make mismatch-compare``
IFP and IFN to VDD (fF)                             2.725, 2.658                                 ``make balance``
IFP and IFN to VSS (fF)                             10.413, 10.509                               ``make balance``
IFP and IFN to XA (fF)                              24.346, 24.343                               ``make balance``
IFP and IFN to XB (fF)                              24.351, 24.350                               ``make balance``
largest gap, N-well and substrate ring (um)         1.0, 0.6                                     ``make ringcheck``
wall time of a case, schematic and extracted (s)    12.5 to 18.6 and 266 to 314 over the corners ``make tran`` and ``make tran-extracted``
--------------------------------------------------- -------------------------------------------- -------------------------
wall time of a two-tone case, same (s)              40 to 57 and 748 to 819 over the corners     ``make iip3`` and ``make iip3-extracted``
--------------------------------------------------- -------------------------------------------- -------------------------
wall time, schematic and extracted, 4 jobs (s)      10.7, 48.3                                   ``make mismatch-compare``
=================================================== ============== ============== ============== =========================

The worst corner of every row is ss_hot. These are core benches with ideal bias and LO, so
the rows of the limits file stay on the pending list until the mixer's own benches exist.
The gain model reads low and the drop model high at every corner and in both netlists, and
the IIP3 model reads high at ss_hot only, where the sizing holds its 3 dB margin.
``tests/test_gain_proof.py`` reruns the tt schematic transient, checks its gap against the
proof's bound and pins C_P, tau and the model's gain and drop at the committed sizing.

The drawn core fails the stretch row of the static flicker corner, which is set by the
pair's own 1/f noise reaching the IF unswitched while one tail is held on, not by the bleed.

The post-layout form takes the gate fringe off C_P, because the kit expects the extraction
to carry it, and the wiring of the extracted core puts back about as much (Design review,
F2). The matched schematic reads an LO tone above the rounding floor whose cause is not
studied. Both netlists lie far below the feedthrough that the sizing predicts under
mismatch (Sizing window of swgm_core, Mismatch).

On the matched schematic the common-mode bin of ``make mcmrr`` holds only the simulator's
residue, so the bench prints its MCMRR as a bound. The sizing's prediction for the
narrow-transconductor fault is in Sizing window of swgm_core, Predicted faults. ``make mismatch-compare`` takes the statistic
of the MCMRR row over simulated seeds in both groupings, and the model's figures for the
same groupings are in Sizing window of swgm_core, Mismatch.

Crossings
~~~~~~~~~

``make crossings`` runs the transient and the two-tone bench of the schematic at the six
crossings of ``design/crossings.toml``, each at the bias that the sizing file gives for it,
and sets each figure beside the sizing's prediction for the schematic form. The run below
took 190 s at four jobs.

===============  =========  =====  =========  =====  ============  =====  ==========  =====  =========  ==========
crossing         gain (dB)  model  drop (dB)  model  current (mA)  model  IIP3 (dBm)  model  IM3 slope  past limit
===============  =========  =====  =========  =====  ============  =====  ==========  =====  =========  ==========
limit            min 10            max 1             max 2.5              min -5
ss_cold          13.73      13.03  0.31       0.50   1.201         1.178  -1.16       -1.32  3.17       none
ff_hot           12.71      11.85  0.42       0.71   1.250         1.228  -3.62       -2.52  3.14       none
ss_hot_res_wcs   12.73      11.94  0.43       0.66   1.228         1.204  -3.91       -2.64  3.15       none
ff_cold_res_bcs  14.63      13.89  0.29       0.49   1.211         1.191  2.01        -0.29  3.03       none
sf               14.03      13.22  0.34       0.57   1.221         1.199  0.92        -0.56  3.10       none
fs               13.94      13.16  0.34       0.55   1.213         1.191  1.08        -0.41  3.10       none
===============  =========  =====  =========  =====  ============  =====  ==========  =====  =========  ==========

No crossing fails a limit. The IIP3 at ss_hot_res_wcs lies about 1 dB below ss_hot's
(Proof of the sized core, IIP3), and the models err as at the corners, except that the IIP3
model reads 1.1 to 1.3 dB high at the two hot crossings at 1.08 V.

Layout
------

``make layout`` builds ``build/gds/swgm_core.gds`` from device cells that Magic's generators
give in batch, placed and wired with klayout.db by ``ilmos/layout/swgm_core.py``. The
swgm_core layout report is measured from the built GDS, so a change in the layout changes
the report, and signoff's ``[[rebuilt]]`` entry catches it. From left to right the
core holds the tails, the XA, XB and RF columns, the quad in its rings, the IF columns, and
the loads and the bleed row in a ring of their own.

- The quad holds two rows of eight pair units. The rows read M1 M2 M4 M5 M5 M4 M2 M1 and
  M2 M1 M5 M4 M4 M5 M1 M2, so all four devices share one centroid and each pair has equal
  first and second moments. A two-finger dummy on VDD closes each row end.
- XA and XB take the inner strips of each unit, which stay in Metal1 and are tapped only
  under their own Metal3 strap. Four straps cross each row, IFP, XA, XB and IFN in the upper
  row and IFP, XB, XA and IFN in the lower one. Each tail strap lies beside IFP in one row
  and beside IFN in the other, so its LO-rate swing cancels in the differential output, and
  each IF net has one outer and one inner strap. Metal4 columns join the rows.
- The tails sit beside the quad in the same N-well, and each drain strap runs straight into
  the row that it feeds. A tie strip between the quad rows and a Metal1 spine bring VDD to
  the quad's well and the dummies without the ring.
- The bleed row reads M7 M8 M8 M7 with a one-finger dummy on VSS at each end. Its drains
  take the shared inner strips, and the gate bus runs out past the ring as the VBLEED pin.
- Every port and the tail nets XA and XB are labelled on metal in the top cell.

The device table, the moments of the quad and of the bleed row, and the bounding box are
in swgm_core layout report. The bleed row leaves a second moment between M7 and M8, so a
quadratic gradient along it leaves an offset between the two bleed devices.

``make extract`` (``signoff extract``) writes Magic's netlist of the core, and
``make wiring-allowance`` measures the tail nodes' wiring on it. The sizing takes the first
cut's allowance, about 8 % above the sized core's per um of device width, so its extracted
form errs on the safe side. ``signoff run signoff/swgm_mixer.toml --only drc,lvs,pex``
passes DRC, LVS and extraction of the core.

Guard ring
~~~~~~~~~~

``make ringcheck`` (``ilmos/rules/guard_ring.py``) looks for a closed N-well tie ring
around the quad and a closed substrate tie ring around that, each closed in Activ and
Metal1 and carrying contacts. The spaces from the quad to each ring are project bounds, and
the tie extensions are LU.d and LU.d1 of the SG13G2 Layout Rules, section 7.2.2. The
substrate ring around the loads and the bleed row is not part of this check. The kit's LU.a
is met by the tie strips alone, so the kit's DRC does not see a missing ring, and the fault
``guard_ring_removed`` is judged by ``make ringcheck``.

Balance
~~~~~~~

``make balance`` (``ilmos/layout/balance.py``) compares the capacitance of IFP and IFN to
each supply and tail node on the extracted core. A pair loaded more to a supply on one side
turns IF common mode into a differential output, and a tail node coupled more to one side
passes the LO swing into it. The bounds on each difference are set, with their reasons,
in ``BOUNDS_FF``, and every difference lies inside its bound.

Not run
-------

- Monte Carlo of the transient and MCMRR benches. Under mismatch the MCMRR comes from the
  sizing's samples and from ``make mismatch-compare``, and the feedthrough from the sizing's
  samples alone.
- A netlist with both the merged grouping and the extracted form, so the MCMRR set that the
  sizing holds rests on the model alone.
- The bias (reference, VB replica, VLOL restore), the LO driver, the common-mode loop and
  the tail reset, none of which is drawn.
- The noise benches and the start-up bench.
- The t_0 proof. The benches time the XA edges between other levels than equations (20)
  and (22), so the two are not compared.
- ``make tran-step``, ``make mcmrr`` and ``make core-ac`` at ss_hot and ff_cold.
