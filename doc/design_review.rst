Design review
=============

The mixer core is a current-source-switched, switched-gm down-converter with pMOS
transconductors at 1.2 V (ILMOS architecture, The mixer). Its architecture went through
two reviews by reading and hand calculation, which gave R1 to R17 (ILMOS design review). A
second review found five more cases by reading the architecture (R18 to R22). We ran the
shortest simulation that could show each of the three that can be simulated today, and
wrote the bench rule of the other two into its item.

Every item below names its failing case, its severity, the fix and its state. A test or
run that exists and has passed is listed under Covered by. One that is not built yet is
listed under Planned cover, and its item stays open in ``signoff/pending`` under
``ilmos:review:<item>``. Today the project has the sized core (``ilmos size``, the
sizing note) with its IF bleed, schematic and layout, their DRC, LVS and extraction in
signoff, the guard-ring rule check, the core transients and two-tone runs at every
corner on the schematic and the extracted core, the core's MCMRR bench, a 200-seed Monte
Carlo of the schematic and of Magic's netlist, the review studies under
``benches/review/``, the device tables and the equation library with its Kf fit and its
Pelgrom fit. The tables' .ac test closes R24.
The sizing now also holds the MCMRR row from sampled mismatch and predicts the two
sizing faults, which closes R2. The equation tests cover the library's part of R1, R3,
R12 and R15, but each of those items also needs a bench or a fault entry, so they stay
open with the rest.
A later review read the architecture again once the IF bleed had become the lever for the
gain row and sign-off had moved to a merged extracted netlist, and it added R23 to R27
(ILMOS design review).

The failing cases of R1 to R17, R23 and R25 to R27 and the threshold that R18 assumed
are the review's own figures. They come from hand calculation or from probe runs that
are not part of this project, so no run of ours can be named for them. Every other
figure below names the run that made it.

The review studies are rerun one at a time with ``benches/review/run.sh <study>``
(``reset_drive``, ``pair_iip3``, ``lo_feedthrough`` or ``all``). Each writes its own
folder ``build/review/<study>/`` and its figures to ``figures.txt`` there. The figures
below come from ``benches/review/run.sh all`` on the first-cut schematic sizes (pairs
160 um / 0.13 um with 32 fingers, tails 80 um / 0.13 um with 16 fingers, rppd
2 um x 3.97 um). The whole set (``make review``) took 49 s of wall time on one core,
42 s of it in the four core transients of R22.

.. list-table:: Review items
   :header-rows: 1

   * - item
     - severity
     - state
   * - R1 to R10
     - R1 to R8 serious, R9 and R10 minor
     - R2 closed by the sizing, the rest open
   * - R11 to R17
     - R11 to R14 serious, R15 to R17 minor
     - R16 closed by the sizing, the rest open
   * - R18 to R22
     - R18 to R21 serious, R22 minor
     - R20 closed by the sizing, the rest open
   * - R23
     - serious
     - open
   * - R24
     - serious
     - closed by the tables' .ac test
   * - R25 to R27
     - serious
     - open
   * - F1
     - serious
     - closed by the sizing
   * - F2
     - serious
     - open
   * - F3
     - serious
     - closed at this sizing
   * - F4
     - serious
     - closed for the benches
   * - F5
     - serious
     - closed by the sampled model
   * - F6
     - minor
     - recorded, on the safe side


First review
------------

R1. Tail edges swapped for pMOS, turn-off tail missing from the gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: In the pMOS port only the pair's own current discharges C_P when M3
   turns off, so the slow edge (20) belongs to turn-off. The decaying g_m of the
   turning-off pair overlaps the other pair and costs 1.2 to 2 dB at 1 GHz and 0.5 to
   0.9 dB of the drop row.
:Severity: serious
:Fix: The equation library maps each edge to its own equation and a test fails on a
   swap. The gain model carries the turn-off tail and r_o, tau = C_P/g_m0 is an
   optimiser constraint, and the proof measures both edges of XA.
:Covered by: ``tests/test_equations.py`` (the pMOS edges against (20) and (22), the
   turn-off tail against a sampled waveform and the closed forms) and
   ``tests/test_equation_faults.py`` (a swapped-edge patch must fail). ``make cg-model``
   compares the gain model with ``make tran`` (Equations of the pMOS switched-gm mixer and
   the swgm_core note).
:Planned cover: the losweep row, the t_0 proof, tau as an optimiser constraint
:State: open, ``ilmos:review:R1``

R2. MCMRR statistic harsher than (23)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: Each sample's MCMRR in dB is a constant minus 20 log of a half-normal
   variable, so mean minus 3 sigma over 40 samples sits about 23 dB below the figure of
   (23) at one sigma of mismatch.
:Severity: serious
:Fix: The optimiser draws mismatch samples for both pairs and takes mean minus 3 sigma
   of the dB figure, as signoff does. Its seed margin is checked with several seeds
   outside CI.
:Covered by: ``tests/test_mismatch.py``, whose fixed sample sets in ``tests/cases/``
   read 30.05 and 29.95 dB as the row's statistic, worked out in the test, in any order,
   and are taken and refused by the row. The sizing (``make size``) draws 100 sets of
   40 samples from the Pelgrom fit of the kit's mismatch models (``make mismatch-fit``),
   takes each set's statistic and holds the row on the 5th lowest set, so the seed
   spread is inside the constraint. On the sized core the sets spread with a sigma of
   3.6 dB, and the 5th lowest reads 31.33 dB against a median of 38.25 dB (window report,
   merged grouping, extracted form). ``tests/test_mismatch_netlists.py`` runs 200
   samples of each netlist (``make mismatch-compare``) and holds the model's mean
   sample figure within 3 dB of them.
:State: closed by the sizing's MCMRR constraint. The mcmrr row itself is
   ``swgm_mixer:spec:mcmrr_db``.

R3. Narrow-transconductor fault unlikely to be caught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: A mismatch in one pair reads 6 dB above (23) at mixer level, so M1 made
   30 % narrower still gives 32 to 36 dB against the 30 dB limit.
:Severity: serious
:Fix: The MCMRR model carries the mixer-level factor (2 for one pair, the square root
   of 2 for both). The faulted figure is predicted for the sized C_P before the entry is
   written, and a miss is listed. C_P is never raised to make the catch work.
:Covered by: the mixer-level factors in ``tests/test_equations.py``
   (``test_mixer_level_factors``, ``test_independent_mismatch_in_both_pairs_gives_root_two``)
   and the dropped-factor patch of ``tests/test_equation_faults.py``
:Predicted margin: ``make size`` on the sized core (window report, Predicted faults)
   puts M1 made 30 % narrower at 34.63 dB without mismatch, in the merged grouping and
   the worse device form. With mismatch the statistic has a median of 33.34 dB over the
   100 sample sets, 33.04 dB at the 5th lowest and 33.62 dB at the 5th highest, so the
   row is predicted to miss the fault by 3.3 dB. The MCMRR bench
   (``make mcmrr``, ``benches/core_mcmrr.sp``) on the faulted schematic at tt, without
   mismatch, gives 38.30 dB against 36.90 dB predicted for that form
   (``tests/test_fault_predictions.py``), so the miss is if anything wider.
:Planned cover: the narrow-transconductor ``[[fault]]`` entry, listed as a miss
:State: open, ``ilmos:review:R3``. The fault entry is not written.

R4. Doubled switch length unlikely to be caught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: C_P follows the switch width, not its length. Doubling L only slows the
   LO slope at the gate and moves the drop by 0.1 to 0.35 dB, so a design with margin
   passes.
:Severity: serious
:Fix: The tool predicts the faulted drop at each corner with the replica wired as built,
   before the entry is written. A miss is listed, and a second entry may name the row
   that does catch it.
:Predicted margin: with the replicas unfaulted, VB and VLOL stay put, so the longer
   tail carries less current until the pair leaves it its V_SD. ``make size`` (window
   report, Predicted faults) puts I_B at 0.879, 0.923 and 0.866 mA at tt, ss_hot and
   ff_cold, and, with the common-mode loop holding the IF level, the drop at 0.79, 0.96
   and 0.67 dB against 0.58, 0.70 and 0.49 dB sized. The drop row misses the fault at
   every corner. The gain reads 11.89, 9.91 and 13.44 dB, so the gain row would catch it
   at ss_hot by 0.09 dB, which is inside the model's own error. The transient bench on
   the faulted schematic at tt with the loop's bleed level
   (``tests/test_fault_predictions.py``) gives 0.877 mA against 0.879 mA, 13.11 dB of
   gain against 11.95 dB and a drop of 0.38 dB against 0.77 dB, so both rows miss it
   there by more than the model says. The drop model reads twice the transient's drop
   on this fault (``ilmos:proof:long_switch_drop``). With the bleed held at the sized
   level instead, as the benches have it until the loop is drawn, the IF level falls to
   0.09 to 0.14 V and the gain row catches the fault at every corner: 5.16, 4.92 and
   5.88 dB on the schematic at tt, ss_hot and ff_cold (``make tran VARIANT=long_switch``),
   with I_B at 0.880, 0.924 and 0.868 mA.
:Planned cover: the long-switch ``[[fault]]`` entries, listed as misses, and a second
   entry on the row that catches the fault once the loop is drawn
:State: open, ``ilmos:review:R4``. The fault entries are not written.

R5. CI time did not close
~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The Monte Carlo and the fault that reruns it had no budget line, and at
   the architecture's own cost they alone filled about 60 minutes on 2 cores.
:Severity: serious
:Fix: The MCMRR tones moved to 1.020 and 1.030 GHz for a 100 ns window. The cost of one
   simulated nanosecond is measured at the first extracted run and every item has its
   own budget line. Windows and steps are cut first, rows, corners and samples never.
:Planned cover: the CI wall time recorded at each landing
:State: open, ``ilmos:review:R5``. The first extracted run (``make tran-extracted``, the
   first-cut core at tt, 2 ps maximum step) took about 1.1 s of wall time per simulated
   nanosecond on one core. At that cost the 3 us of corner benches and the two sets of
   40 x 100 ns in the budget table (11 us in all) need about 3.4 hours of core time, so
   the budget does not close on 2 cores in 60 minutes without a coarser step or a
   lighter netlist. The budget lines are not drawn up yet.

R6. No common window for gain and IIP3 under a fixed current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: At a fixed current g_m/I_D spreads by 1.3 to 1.6 times from ss_hot to
   ff_cold, so a pair sized for gain at ss_hot was expected to lose IIP3 at ff_cold.
:Severity: serious
:Fix: A constant-gm reference on rppd holds g_m R_L nearly flat, with its own start-up
   circuit and start-up bench. Each row is held at its own worst corner, and the
   optimiser's first output is the window check. Degeneration is the second lever.
:Covered by: the window report (``make size``, ``doc/swgm_core_window.rst``), which
   holds every row at its own worst corner and compares the three bias laws, and the
   proof runs at every corner (``make tran``, ``make tran-extracted`` and
   ``make iip3 CORNER=tt``, ``ss_hot`` and ``ff_cold``, ``doc/swgm_core_proof.rst``). At
   a fixed 1.40 mA the extracted gain is 12.00 dB at ss_hot and the schematic IIP3
   -2.92 dBm there, +1.82 dBm at ff_cold, so the two rows share a window at every
   corner without a constant-gm reference.
:Planned cover: the startup bench, the cg, iip3 and core_current rows
:State: open, ``ilmos:review:R6``. R20 shows that the IIP3 half of the failing case
   does not hold for the first-cut pair, and the sized core confirms it.

R7. LO driver pull-down without gate drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: An nMOS pull-down whose source sits at VLOL sees at most V_swing (about
   0.6 V) of V_GS against a body-affected threshold, and at the slow and cold crossing
   the falling LO edge takes nanoseconds.
:Severity: serious
:Fix: Full-swing inverters drive the tail gates through MIM coupling capacitors, and the
   on-level is restored to VLOL by a clamp or a high-value resistor. The driver is sized
   at the slow and cold crossing and at ff_cold, and the benches print the LOA edge
   times.
:Planned cover: the crossing study, the losweep row
:State: open, ``ilmos:review:R7``

R8. Gate charge dumped into VLOL
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: Each LO cycle moves 2 C_G3 V_swing into VLOL, 50 to 100 uA at 1 GHz for a
   100 um switch. That halves at 0.5 GHz, so a soft VLOL takes part of the drop row.
:Severity: serious
:Fix: The AC-coupled drive of R7 keeps the charge off VLOL. VLOL must move by less than
   2 mV between the two LO-sweep points, and losweep prints the shift.
:Planned cover: the losweep VLOL-shift figure
:State: open, ``ilmos:review:R8``. The gate capacitance behind the 50 to 100 uA left out
   the overlaps (R24), so the charge is about three times larger.

R9. First IIP3 tones put second-order products on the IM3 bins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: IF tones at 4 and 6 MHz put f2 - f1 and 2 f1 on the 2 and 8 MHz IM3
   bins.
:Severity: minor
:Fix: Tones at 1.006 and 1.008 GHz put IM3 at 4 and 10 MHz, clear of every second-order
   product, in the same 500 ns window.
:Planned cover: the iip3 bench and its two-level slope check
:State: open, ``ilmos:review:R9``. The core's two-tone bench (``make iip3``) uses these
   tones and prints the slope of IM3 between -35 and -25 dBm, 3.01 to 3.12 on the sized
   schematic at the three corners, but nothing judges it yet.

R10. Short noise-figure window wanders
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: trnoise does not repeat under signoff, and seven 1 MHz bins of a 1 us
   window scatter by about 1.4 dB.
:Severity: minor
:Fix: The window is set for about 1 dB (about 2 us), at tt only, with its own budget
   line.
:Planned cover: the nf bench
:State: open, ``ilmos:review:R10``


Review of the tail reset and IF bleed
-------------------------------------

R11. Reset gate drive lost at the slow and cold crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: Gated from the coupled LOA node, the reset has 0.14 V of overdrive at tt
   and none at ss, -40 C, 1.08 V, so the slow turn-off edge returns at the gain row's
   own worst corner.
:Severity: serious
:Fix: The reset gate takes the full-swing inverter output ahead of the coupling
   capacitor. R18 changes the device to a pMOS on the opposite phase.
:Planned cover: the crossing study, the losweep row
:State: open, ``ilmos:review:R11``

R12. Reset replaces both tail edges and adds a dead time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The turning-on tail must lift C_P from VRST before the pair conducts,
   t_d = C_P (V_XA,on - V_RST)/I_B, 88 to 150 ps for a 0.5 V lift. At 150 ps that costs
   1 dB at 1 GHz.
:Severity: serious
:Fix: Reset-aware edges in the equation library, t_d in the gain model, reset width and
   VRST as optimiser variables, and (20) and (22) proved on one off-optimum sizing
   without the reset.
:Covered by: the dead time, its gain term and the reset-driven turn-off in
   ``tests/test_equations.py`` (``test_dead_time_hand_value``,
   ``test_reset_turn_off_becomes_equation_twenty_without_reset``,
   ``test_dead_time_and_instant_shorten_one_pulse``, ``test_weak_reset_tail_is_the_hyperbolic_tail``)
:Planned cover: reset width and VRST as optimiser variables, the t_0 proof, the losweep row
:State: open, ``ilmos:review:R12``

R13. Reset current loaded VB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: Each off phase moves about C_P x 0.4 V into the reset's return node,
   tenths of a mA at 1 GHz, which lifts a follower-fed VB until M3 leaves saturation.
:Severity: serious
:Fix: The reset returns to its own rail VRST with a sinking stage and decoupling, and
   losweep prints the VRST shift.
:Planned cover: the losweep VRST-shift figure
:State: open, ``ilmos:review:R13``

R14. IF level moves with f_LO, and a bleed doubles the move
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: With the reset each load carries (I_B - I_RST)/2, so the IF level moves
   by 38 to 66 mV between 0.5 and 1 GHz at 550 ohm and twice that with a bleed, where
   the iip3 swing pushes the bleed out of saturation.
:Severity: serious
:Fix: A slow common-mode loop sets the bleed while the LO runs, and the bleed's V_DS is
   checked at 1 GHz under the iip3 swing at ss_hot and ff_cold.
:Planned cover: the iip3 and losweep rows, a bench figure for the bleed's V_DS margin
:State: open, ``ilmos:review:R14``. The bleed is drawn (M7, M8) and the loop is not.
   The move holds without a reset too (F4). The sizing sets the bleed for the mean tail
   current at each LO frequency, the benches apply that level, and ``make tran`` reads
   the IF level at 0.390 and 0.381 V for 1 and 0.5 GHz at ss_hot against 0.370 V.

R15. Bleed flicker noise outside the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The bleed's 1/f noise reaches the IF directly and is not in (16).
:Severity: minor
:Fix: Its 1/f term joins (16) with the nMOS Kf, and its gate area is sized for a stated
   share of the flicker-corner row.
:Covered by: ``test_bleed_adds_its_own_flicker`` and
   ``test_corner_without_bleed_is_equation_nineteen`` in ``tests/test_equations.py``, with
   the nMOS Kf of ``make kf-fit``
:Planned cover: the bleed's gate area sized for a stated share of the flicker-corner row,
   the flicker_corner_khz row
:State: open, ``ilmos:review:R15``

R16. Constant gm holds gain less flat once r_o matters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: With r_o carrying more of the IF conductance, g_m R_L no longer sets the
   gain alone, so the corner spread grows.
:Severity: minor
:Fix: The window check models both r_o terms at each corner.
:Covered by: the window report (``make size``), whose gain at each corner takes the
   pair's and the bleed's g_ds across R_L from the tables at that corner, and the proof
   runs (``make tran``, ``make tran-extracted``), which land 0.64 to 0.74 dB above it at
   every corner. The R_out column of the report shows the two terms: 944 to 956 ohm
   against R_L of 2392 to 2837 ohm.
:State: closed

R17. Dead-time charge raises core current at 1 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: M3 supplies the charge of the dead time, up to 0.15 mA more core current
   at 1 GHz.
:Severity: minor
:Fix: The core-current row is budgeted at 1 GHz and ss_hot.
:Covered by: the sizing holds the row on the DC tail current with 0.35 mA left for the
   bias branches. The mean core current while the LO runs is below the DC current
   because the tails share the LO edges: at ss_hot ``make tran-extracted`` reads
   1.226 mA at 1 GHz against 1.399 mA DC.
:Planned cover: the core_current_ma row, with the reset's dead-time charge once a reset
   is drawn
:State: open, ``ilmos:review:R17``. The core has no reset yet.


Second review
-------------

R18. nMOS tail reset has no gate drive at the VRST level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: An nMOS reset with its source at VRST and its gate at VDD sees only
   VDD - VRST of V_GS against a body-affected threshold. With VRST near the pair's
   cut-off (0.8 V), where R12 wants it, the reset does not conduct.
:Severity: serious
:Fix: The reset is an sg13_lv_pmos (bulk VDD) from XA to VRST. Its gate is driven by the
   opposite phase's full-swing inverter output, which is low while this tail is off and
   at VDD while it is on.
:Rule: The crossing study must show XA within 50 mV of VRST within a quarter of the LO
   period (250 ps at 1 GHz) at ss, -40 C, 1.08 V, for the sized reset and C_P.
:Planned cover: the crossing study, the losweep row
:State: open, ``ilmos:review:R18``. The case holds. No reset is drawn yet.

The study (``benches/review/run.sh reset_drive``) discharges 0.4 pF from 1.0 V toward
VRST through one reset device. The nMOS has its gate at VDD and bulk at VSS, the pMOS its
gate at 0 V and bulk at VDD, both at L = 0.13 um with 5 um fingers. The start current
is the operating-point drain current with XA held at 1.0 V. Wherever it is above 1 nA
it agrees with C_P dV/dt of the transient within 7 % (the device's own capacitance
makes up the difference). V_th is the kit's model threshold at that start bias. For the
5 um devices at VRST = 0.6 V it lies within 50 mV of a constant-current threshold
(100 nA x W/L) taken from a gate sweep of a probe device at the same bias.

.. list-table:: Reset discharge of 0.4 pF from 1.0 V
   :header-rows: 1

   * - corner
     - device
     - VRST (V)
     - V_th (V)
     - overdrive at start (V)
     - start current (uA)
     - time to within 50 mV (ps)
   * - tt
     - nMOS 5 um
     - 0.6
     - 0.490
     - +0.110
     - 58.0
     - 3218
   * - tt
     - nMOS 20 um
     - 0.6
     - 0.490
     - +0.110
     - 232
     - 822
   * - tt
     - nMOS 20 um
     - 0.8
     - 0.507
     - -0.107
     - 1.71
     - not reached in 20 ns
   * - tt
     - pMOS 5 um
     - 0.8
     - 0.458
     - +0.542
     - 278
     - 461
   * - tt
     - pMOS 20 um
     - 0.6
     - 0.451
     - +0.549
     - 1636
     - 431
   * - tt
     - pMOS 20 um
     - 0.8
     - 0.458
     - +0.542
     - 1113
     - 119
   * - ss, -40 C, 1.08 V
     - nMOS 20 um
     - 0.6
     - 0.556
     - -0.076
     - 1.53
     - not reached in 20 ns
   * - ss, -40 C, 1.08 V
     - nMOS 20 um
     - 0.8
     - 0.572
     - -0.292
     - 0.0002
     - not reached in 20 ns
   * - ss, -40 C, 1.08 V
     - pMOS 5 um
     - 0.8
     - 0.545
     - +0.455
     - 244
     - 553
   * - ss, -40 C, 1.08 V
     - pMOS 20 um
     - 0.6
     - 0.538
     - +0.462
     - 1372
     - 845
   * - ss, -40 C, 1.08 V
     - pMOS 20 um
     - 0.8
     - 0.545
     - +0.455
     - 975
     - 143

The threshold the case assumed (0.58 V at tt) is high. The model gives 0.49 V at tt, so
the nMOS does conduct toward 0.6 V there, but even at 20 um it needs 0.82 ns, longer
than the 0.5 ns off phase at 1 GHz. At 0.8 V, or at the slow and cold crossing at
either level, it stays below threshold. A 20 um pMOS reaches 0.8 V in 119 ps at tt and
143 ps at the crossing. Toward 0.6 V it slows down (0.43 and 0.85 ns) because its V_SG
falls toward VRST, so the pMOS reset also favours VRST near the cut-off.

R19. A fast supply ramp can start a constant-gm reference by itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The startup bench ramps the supplies in 1 us. Capacitive coupling during
   so fast a ramp can kick the reference out of its zero-current state, so a missing or
   weak start-up circuit passes.
:Severity: serious
:Fix: The startup bench uses a slow supply ramp and a release from the zero state.
:Rule: The startup bench runs twice at every corner and at the slow and cold crossing.
   The first run ramps both supplies from zero in about 10 ms. The second holds the
   reference in its zero-current state with the supplies steady and then releases it.
   Both runs must end with the core current, VB and VLOL within 1 % of the values of a
   run started from the operating point.
:Planned cover: the startup bench
:State: open, ``ilmos:review:R19``. Not built yet, no reference exists.

R20. Constant-gm bias worsens IIP3 at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: A constant-gm reference cuts the pair current at ff_cold, which raises
   g_m/I_D there and lowers the pair's IIP3 against a fixed current.
:Severity: serious
:Fix: The bias law is an output of the optimiser. Its window check compares a fixed
   current, a 1/R-tracking current and constant g_m at every corner, with a flat or
   cold-rising current as the first candidate, and IIP3 comes from the pair's transfer
   curve at the current of each law. The 4.8/(g_m/I_D) rule is not used to rank corners.
:Rule: The iip3 row is held at every corner with the current of the chosen law, and the
   window report prints the pair current and IIP3 of each law at ss_hot and ff_cold.
:Covered by: the window report (``make size``), which searches each law on its own and
   gives each law's current, gain, IIP3 and drop at every corner for the chosen sizing.
   The fixed current scores best (0.32 against 0.14 for 1/R and -0.16 for constant g_m,
   which meets no sizing). On the chosen sizing constant g_m cuts the current at
   ff_cold to 0.97 mA and reads 1.35 dB less IIP3 there. The two-tone runs at every
   corner (``make iip3 CORNER=...``) put the worst IIP3 at ss_hot, the worst gain corner.
:State: closed. The iip3 row itself stays open under ``swgm_mixer:spec:iip3_dbm``.

The study (``benches/review/run.sh pair_iip3``) takes one first-cut pair with rppd loads
and an ideal tail current. The gate common mode is set so that the source sits 0.2 V
below VDD, leaving room for the tail. The differential gate voltage is swept by
+-0.3 V in 1 mV steps, and a fifth-order polynomial fitted over +-50 mV gives a1 and a3
of the differential output. ``A_IIP3 = sqrt(4/3 |a1/a3|)`` is the differential peak
amplitude, converted to dBm into 100 ohm differential (P = A^2 / 200 ohm). The fit over
+-30 mV gives the same figure within 0.01 dB. At ff_cold with constant gm, a two-tone
transient (10 and 11 MHz, -25 dBm each) gives 0.69 dBm against 0.77 dBm from the fit.
The fitted small-signal gain agrees with g_m (R_L || r_o) from the operating point
within 0.1 %.

.. list-table:: Pair IIP3 from the DC transfer curve
   :header-rows: 1

   * - corner and bias
     - tail current (mA)
     - g_m (mS)
     - g_m/I_D (S/A)
     - IIP3, fit (dBm)
     - IIP3, 4.8/(g_m/I_D) rule (dBm)
   * - tt, fixed
     - 2.00
     - 11.9
     - 11.9
     - +2.1
     - -0.9
   * - ss_hot, fixed
     - 2.00
     - 10.2
     - 10.2
     - +0.7
     - +0.4
   * - ff_cold, fixed
     - 2.00
     - 13.5
     - 13.5
     - +2.5
     - -2.0
   * - ff_cold, g_m equal to ss_hot
     - 1.24
     - 10.2
     - 16.5
     - +0.8
     - -3.8
   * - ff_cold, g_m R_L equal to ss_hot
     - 0.94
     - 8.6
     - 18.4
     - -0.9
     - -4.7

Holding g_m costs 1.8 dB of pair IIP3 at ff_cold against the fixed current, and holding
g_m R_L, as the rppd reference does (load 503 ohm at ss_hot, 596 ohm at ff_cold), costs
3.5 dB. With a fixed current the pair's worst IIP3 corner is ss_hot, not ff_cold, and
constant g_m R_L moves it to ff_cold. The rule of thumb is close at ss_hot but 3 to
4.5 dB pessimistic at tt and ff_cold, and it ranks the fixed-current corners the wrong
way round.

Note that this is the IIP3 of one pair at DC, not the mixer's IIP3. It is referred to
the differential gate voltage, which is the mixer's RF pin voltage, with the same
100 ohm definition as the iip3 row. Ideal commutation multiplies the wanted tone and the
IM3 products by the same 2/pi, so no 2/pi is applied to an input-referred figure. The
tail edges, during which each pair passes through low current twice per LO period, the
turn-off tail of R1, the reset and the IF level moves of R14 are all left out. The
figures compare bias schemes and do not predict ``iip3_dbm``.

R21. Presets and short windows let a wrongly settling bias loop pass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: Every bench starts from a static operating point with the decoupling
   nodes preset, and its window is short. A static point carries no reset current, so
   a slow loop (the IF common-mode loop, VRST, VLOL) can sit on a wrong or drifting
   value that no window is long enough to show.
:Severity: serious
:Fix: The presets are proved with the LO running, and every bench checks the drift of
   its slow nodes.
:Rule: The presets are proved at each corner and LO frequency, either by one long run
   with the LO running or by two starts, one above and one below the preset, that end
   within 2 mV of each other. Every bench prints each slow node (VB, VLOL, VRST, the
   bleed gate and the IF common mode) averaged over one LO period at the start and at
   the end of its window, and fails when one moves by more than 2 mV (ILMOS
   architecture, Tail switching).
:Planned cover: the preset proof runs, the drift check of each bench
:State: open, ``ilmos:review:R21``. Not built yet, no common-mode loop exists.

R22. LO-to-IF feedthrough judged on a matched circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: In a double-balanced core the differential LO at IF cancels exactly when
   the pairs match, so the nominal cg bench reads far below -40 dBc whatever the design.
   The leak follows the difference of the two pairs' own offsets.
:Severity: minor (stretch row)
:Fix: The feedthrough row is judged on mismatched samples.
:Rule: ``lo_if_feedthrough_dbc`` must hold over the 40-run Monte Carlo, not on the
   matched circuit.
:Predicted figure: the sizing's samples give each sample's feedthrough from the
   two pairs' current imbalances (window report, Mismatch). In the merged grouping the
   median is -37.2 dBc, the 95th percentile -28.0 dBc, and 2497 of 4000 samples lie
   above -40 dBc. Magic's per-finger grouping reads -42.6 and -33.3 dBc. The sigma of
   the imbalance agrees with 200 samples of each netlist (``make mismatch-compare``):
   12.89 against 12.71 uA merged and 6.94 against 7.39 uA per finger
   (``tests/test_mismatch_netlists.py``). The stretch row is therefore predicted to fail
   on most samples.
:Planned cover: the 40-run Monte Carlo of the cg bench
:State: open, ``ilmos:review:R22``. The case holds. The cg bench and its Monte Carlo
   are not built.

The study (``benches/review/run.sh lo_feedthrough``) runs the first-cut transient bench
(``benches/core_tran.sp`` at f_LO = 1 GHz, read by ``benches/core_tran_post.py``) on
copies of the schematic netlist that carry the offsets. The bias is the bench's own
(VLOL = 0.46 V, VB = 0.43 V, 2.02 mA, XA = 1.0 V), with 0.5 pF on each IF, and the RF is
1.005 GHz at -30 dBm (14.1 mV peak differential). Offsets are ideal DC sources in
series with one gate. M1 and M4 both drive IFP, so +3 mV on M1 and +2 mV on M4 leave
the pairs' own offsets 1 mV apart.

.. list-table:: Differential IF at 1 GHz against the 5 MHz tone, tt
   :header-rows: 1

   * - offsets
     - lo_if_feedthrough_dbc
     - conversion gain (dB)
   * - none (matched)
     - below the FFT floor of -194.2
     - 8.97
   * - +1 mV on M1
     - -28.8
     - 8.97
   * - +3 mV on M1, +2 mV on M4
     - -28.8
     - 8.97
   * - +3 mV on M1, +2 mV on M5
     - -14.8
     - 8.97

The hand estimate of the case is 1 mV over 14.1 mV (-23.0 dB) through the 550 ohm,
0.5 pF pole at 1 GHz (-6.0 dB), which gives -29.0 dBc against -28.8 dBc simulated. The
conversion gain agrees with (2/pi) g_m (R_L || r_o) = 9.2 dB from the operating point
within 0.3 dB. The last row places the same offsets so that the pairs' own offsets are
5 mV apart, and it reads 14.0 dB higher, as 20 log 5 predicts. The leak is therefore
linear in the offset difference, and at tt the -40 dBc row needs that difference below
about 0.28 mV.

Later review
------------

The architecture now makes an nMOS bleed at each IF node the main lever for the gain row
(ILMOS architecture, Operating point at 1.2 V). It also signs off on our own extracted
netlist, with identical parallel fingers merged into one device with m (ILMOS
architecture, Budgets). The later review read the whole architecture against these two
changes. The bleed is now drawn in the sized core. The merged netlist does not exist yet.

R23. IIP3 depends on the whole IF node once a bleed is added
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: With a bleed the output side of the pair adds to the IM3, and the pair's
   transfer curve does not see it. At ss_hot, with a load three times as long and the
   tail in saturation (V_SD3 about 0.35 V), the pair sits near V_SD1 = 0.35 V, and the
   two-tone peak moves V_SD1 between 0.23 and 0.47 V. The pair's g_ds about doubles
   over that range and makes up about 60 % of the IF conductance with the long load.
   The output side then gives an IM3 of about -47 dBc at -25 dBm per tone, in phase
   with the input side, so a sizing that the transfer-curve model puts at -4 dBm ends
   near -6 dBm. The ideal-bleed probe (ILMOS architecture, Operating point
   at 1.2 V) ran on the triode headroom of the first-cut tail, so its gain is also 0.5
   to 1 dB high. In the review's two-tone runs on the first-cut schematic at ss_hot,
   IIP3 was +3.2 dBm without a bleed, +3.5 dBm with an ideal sink and the long load,
   and -1.7 dBm with an nMOS mirror bleed of 60 um by 1 um devices. The largest
   output-side term therefore comes from the bleed itself.
:Severity: serious
:Fix: The optimiser computes IIP3 for the whole IF node at each corner. It takes
   I_D(V_GS, V_DS) of the pair and of the bleed from the tables, the load, and the
   two-tone swing at the gain that the sizing reaches. The headroom sum carries the
   tail's saturation margin, every V_DSsat and the peak swing, and the sized design is
   simulated with its tail in saturation.
:Covered by: the sizing's IIP3 model (``ilmos/sizing.py``), which takes the pair's
   transfer and the g_ds of the pair and the bleed along the two-tone swing at each
   corner, and the two-tone runs of the sized core with its bleed and a saturated tail
   (``make iip3 CORNER=tt``, ``ss_hot`` and ``ff_cold``, and the same with
   ``make iip3-extracted``). At ss_hot the model reads -1.89 dBm and the runs -2.92 dBm
   (schematic) and -2.70 dBm (extracted). ``tests/test_sizing_second_simulation.py`` checks
   both halves of the model against ngspice sweeps.
:Planned cover: the iip3 row
:State: open, ``ilmos:review:R23``. The iip3 row is not in signoff yet. The model lands
   within the proof's 3 dB of every two-tone run (F3).

R24. Gate capacitance for the LO drive left out the overlaps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The PSP operating-point value ``cgg`` is the intrinsic part only. For a
   5 um by 0.13 um pMOS at V_SG 0.6 V and V_SD 0.5 V (tt, 27 C), the tables built by
   ``make tables`` hold cgg 1.98 fF, cgsol 2.59 fF and cgdol 2.46 fF. The .ac run of
   the test below gives 7.03 fF, their sum. A driver, coupling capacitor or VLOL charge
   sized on ``cgg`` is about three times too small.
:Severity: serious
:Fix: The device tables store the overlaps beside the intrinsic terms and the totals
   that the circuit sees (``cgg_total`` and the other ``*_total`` columns), and every
   later step reads the totals.
:Covered by: ``test_capacitance_and_ft_by_ac`` in
   ``tests/test_tables_second_simulation.py``. An .ac run of a plain deck gives
   C_gg,total and C_gd,total of one pMOS (the bias above, tt, 27 C) and one nMOS (ss,
   125 C) within 2 % of the tables, and f_T within 10 %. It asserts that the pMOS total
   is near 7.0 fF and more than twice ``cgg``, so a table without the overlaps fails.
:State: closed. ``pytest -s tests/test_tables_second_simulation.py`` gave 7.031 fF
   against 7.031 fF in the table (the device tables note, Checks). Until the repairs
   before the optimiser, the assertion ran under pytest's default absolute tolerance of
   1e-12, which passes any two figures in farads, so only the printed figures showed the
   agreement. The comparison is now relative only, and the same run passes it.

R25. Merged fingers are exact at nominal but not under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The kit's mismatch model draws w and l once per instance. Their absolute
   sigmas (4 nm and 2 nm) stay the same whatever m is, while the threshold and mobility
   terms fall with 1/sqrt(m w l). A merged pair device (m = 32 of 5 um by 0.13 um)
   therefore takes a single current-factor draw of about 1.5 %, where the 32 fingers
   of Magic's netlist average out to about 0.27 %. The pair offset sigma comes to about
   1.7 mV merged against about 0.7 mV unmerged, and the MCMRR statistic to about 7 dB
   less. The ng form of the schematic also takes one draw per device.
:Severity: serious
:Fix: We sign off on the merged netlist, which errs on the safe side. The optimiser
   draws mismatch per instance with the grouping of that netlist. A DC comparison of
   pair offset and g_m ratio over 200 samples on both netlists records the difference.
   A test expands m in the merged netlist and compares it with Magic's netlist device
   by device and capacitor by capacitor.
:Rule: If the merge alone makes the MCMRR row fail, each device is merged into the
   fewest groups that bring the statistic within 1 dB of Magic's netlist. If that is
   not enough, we sign off on Magic's netlist at a coarser step that is proved again.
   The row is not eased (ILMOS architecture, Budgets).
:Covered by: the Pelgrom fit (``make mismatch-fit``, ``ilmos/mismatch.py``) splits
   each device's variance into an area part (A_vth 2.159 mV um and A_beta 0.345 % um
   for sg13_lv_pmos) and a per-instance part, which at L 0.18 um is 1.12 % of current
   factor. The model takes the grouping as an input, and the window report gives the
   MCMRR statistic for both groupings: a median of 38.25 dB merged against 47.47 dB per
   finger (extracted form), so the merge costs 9.2 dB of the statistic on the sized
   core. ``tests/test_mismatch_second_simulation.py`` holds the fit's pair current
   mismatch within a factor of 1.5 of a 40-sample Monte Carlo for one-finger instances
   (0.740 % predicted, 0.615 % simulated) and for an m = 32 instance (1.723 % against
   2.040 %), and a model that ignored the per-instance draw would read 0.740 % for the
   latter. ``make mismatch-compare`` runs 200 seeds of each netlist at tt: the mean
   sample MCMRR is 70.56 dB on the schematic (merged) and 76.98 dB on Magic's netlist,
   against 68.58 and 75.60 dB from the model. The optimiser holds the row on the merged
   grouping.
:Planned cover: the merged extracted netlist and the test that expands its m against
   Magic's netlist
:State: open, ``ilmos:review:R25``. The project does not merge fingers yet.

R26. A slow bleed loop breaks the drift rule in samples, fault copies and LO steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: Each Monte Carlo sample moves I_B by 2 to 3 %, and with the long load
   that moves the IF common mode by about 35 mV per sigma. A common-mode loop with a
   2 us time constant drifts by about 1.7 mV per sigma over the 100 ns window, so about
   a quarter of the 40 samples drift by more than 2 mV and fail the drift rule of R21.
   A slower loop leaves them about 100 mV from their settled level. The fault copies
   fail in the same way, and an LO step from 0.5 to 1 GHz moves the IF level by 100 to
   170 mV.
:Severity: serious
:Fix: The loop acts on the common mode only, with a unity-gain frequency of some tens
   of MHz, and its current is counted in the core current. The startup bench starts the
   LO once the bias has settled and checks the IF level and the bleed gate with the LO
   running.
:Rule: The loop must settle within the 20 ns lead-in of each bench, and its phase margin
   is checked at every corner against the IF common-mode pole.
:Planned cover: the drift figures of the Monte Carlo and fault runs, the startup bench
:State: open, ``ilmos:review:R26``. The bleed is drawn, and its common-mode loop does
   not exist yet.

R27. Simulation budget measured on the core alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The benches instantiate the whole mixer, with the LO driver, resets,
   bleeds, loop amplifier, reference and replicas, some 40 to 55 instances after
   merging. At about 8 ms per simulated ns and instance that is about 0.4 s per ns,
   and the runs of the budget (ILMOS architecture, Budgets) take about an hour on two
   cores. The 5 ps and 10 ps steps were proved with ideal LO edges only, and the
   startup and noise benches had no budget lines.
:Severity: serious
:Fix: The cost per ns is measured again on the merged extracted ``swgm_mixer`` once it
   exists, and the step is proved again on the edges of the real LO driver. At 5 ps the
   runs are expected to take about 26 minutes on two cores. The startup and noise
   benches get budget lines of their own.
:Planned cover: the CI wall time, the budget table of the design notes
:State: open, ``ilmos:review:R27``. The ``swgm_mixer`` cell is not drawn yet. The only
   cost measured in this project is that of the unmerged extracted core in R5
   (``make tran-extracted``, 1.1 s per ns for 168 transistors, about 6.5 ms per ns and
   transistor).

Findings of the first-cut runs
------------------------------

F1. The first-cut tail is not a saturated current source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: At the tt operating point of the first-cut transient (80 um by 0.13 um
   tails at 2.02 mA), V_SD3 is 0.20 V against a V_DSsat3 of 0.29 V, and g_ds3 is
   4.6 mS (about 220 ohm). The high tail impedance that the MCMRR argument rests on
   (ILMOS architecture, The mixer) is missing. The operating-point sweep of VB and VLOL
   on the same schematic (``make tail-sweep``) shows that a lower XA alone does not
   mend it. With XA at 0.90 V (V_SD3 0.30 V, 2.11 mA) g_ds3 is still 2.2 mS.
:Severity: serious
:Fix: The optimiser sizes the tail (width and length) with a saturation margin of the
   tail as a constraint at each corner, against its added C_P and gate charge.
:Covered by: the sizing holds V_SD3 50 mV above V_DSsat3 at every corner (window
   report, ``make size``), and the operating points of ``make tran`` read V_SD3 of 0.293,
   0.292 and 0.294 V against V_DSsat3 of 0.207, 0.240 and 0.184 V at tt, ss_hot and
   ff_cold, with g_ds3 of 1.27 to 1.36 mS. The tail's share of the MCMRR row is for the
   mismatch step.
:State: closed. Found by the operating point printed by ``make tran`` (see the
   swgm_core first-cut sizing note).

F2. The extracted devices leave the gate fringe to an extraction that does not carry it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: Magic's netlist writes ``pre_layout=0`` on every finger. The kit then
   shortens its overlap and charge lengths, because it expects the extraction to carry
   the gate fringe. In the tables of ``make tables`` a 5 um by 0.13 um pMOS at V_SG 0.6 V
   and V_SD 0.5 V (tt, 27 C) loses more than half of its intrinsic ``cgg`` (1.98 to
   0.90 fF) and 28 % of its source overlap. On the first-cut tail node the devices carry
   100 fF less (355.6 against 255.6 fF, ``make cg-model`` and ``make core-ac``), while
   Magic's netlist (``make extract``) adds 93.6 fF of wiring, of which only 8.2 fF run to
   the RF gates. The extracted XA (349.1 fF with XB
   at AC ground, ``make core-ac``) is therefore below the schematic's own devices
   (355.5 fF). In the transients the post-layout form alone raises the gain from 8.89 to
   9.03 dB (``make tran-post-layout``) and the wiring brings it to 8.80 dB
   (``make tran-extracted``). How much of the gate fringe that the post-layout form leaves
   out the extraction should give back is not known, so the signed-off extracted netlist
   may understate C_P and every gate load.
:Severity: serious, because signoff judges the rows on the extracted netlist
:Fix: Not settled. The library predicts the extracted netlist as it is (post-layout
   form plus wiring allowance) and the schematic as it is (pre-layout form). Until the
   extraction's gate fringe is compared with what the kit's post-layout form leaves out,
   the sizing holds the gain and drop rows on the worse of the two forms. On the sized
   core the extracted form is the worse one (C_P 428.3 against 407.0 fF at ss_hot).
:Planned cover: a comparison of Magic's gate-to-diffusion coupling with the kit's
   pre-layout overlap
:State: open, ``ilmos:review:F2``. Found by ``make core-ac`` (``tests/test_core_ac.py``).

Findings of the sizing
----------------------

F3. The static IIP3 model does not see the switching
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The sizing predicts IIP3 from the pair's DC transfer and the IF node's
   g_ds along the swing. Against the two-tone runs of the sized core (``make iip3
   CORNER=...`` and ``make iip3-extracted CORNER=...``, ``doc/swgm_core_proof.rst``) it
   read the previous sizing (pair L 0.15 um) 0.42 dB high at ss_hot, and 2.63 and
   3.59 dB low at tt and ff_cold, on the schematic, and -0.17, +2.93 and +3.95 dB off
   on the extracted core. On the sized core (pair L 0.18 um) the gaps are -1.03, +1.47
   and +2.11 dB on the schematic and -0.81, +1.71 and +2.45 dB extracted. The two
   halves of the model agree with ngspice DC sweeps
   (``tests/test_sizing_second_simulation.py``: a3/a1 within 5 % and the g_ds curvature
   within 30 %), so the gap lies in what the DC model leaves out: the turn-off
   tail, the RF swing on C_P and the LO-rate ripple on the IF node. A first model that
   took g_ds as the slope of the tables' I_D gave the curvature the wrong sign, because
   the tables' V_DS grid is 0.1 V, and predicted +5.44 dBm at ss_hot for a first sizing
   that its two-tone run (``make iip3 CORNER=ss_hot``) put at -4.08 dBm (the sizing
   note, Findings).
:Severity: serious, because the model reads high at the row's worst corner, where the
   iip3 row is 2.1 dB from its limit (-2.92 dBm on the schematic, -2.70 dBm extracted)
:Fix: The model integrates the tables' own g_ds column. The IIP3 margin of the sizing is
   3 dB, which covers the 1.6 dB by which the first sizing's model read high at ss_hot.
   A model of the switched pair is not built.
:Covered by: ``make sizing-proof``, in which every gap of the sized core lies within
   3 dB, and ``tests/test_iip3_proof.py``, which reruns ss_hot
:State: closed at this sizing. The cause of the gaps is not settled, and the 1 dB by which
   the model reads high at ss_hot is covered by the sizing's 3 dB IIP3 margin.

F4. The IF level falls with the LO even without a reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: Both tails are off around each LO crossing, so the mean tail current is
   below I_B and falls as f_LO rises (85 to 86 % at 1 GHz with the benches' 100 ps edges).
   With one bleed level for both LO frequencies the IF level follows. On the first cut
   with a 12-finger bleed added to its netlist at ss_hot (``benches/run_core_tran.py
   --corner ss_hot`` and ``benches/run_core_iip3.py --corner ss_hot``, bias of
   ``tests/cases/swgm_core_bias.toml``) the IF level sat 42 mV below its DC value while
   the LO ran, the bleed left saturation and the drop was 0.86 dB.
:Severity: serious
:Fix: The sizing takes the mean tail current from the tables along the LO edge and sets
   the bleed so that the IF level is V_IF at each LO frequency, as the common-mode loop
   will. The sizing file gives VBLEED for 1 and 0.5 GHz, and the transient bench applies
   each at its own frequency.
:Covered by: ``make tran`` and ``make tran-extracted`` on the sized core, whose IF level
   lies 8 to 20 mV above V_IF at both frequencies and every corner, with a drop of 0.27
   to 0.49 dB.
:State: closed for the benches. The loop itself is R14.

F5. The tail node to ground is not all of C_P
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The common-mode input drives the pair's gates, so the current through
   each pair device's gate-to-source capacitance is driven by the input rather than
   lost to ground. With all of C_P in Z_s, (23) read the previous sizing with M1 30 %
   narrower at 30.3 dB, where the MCMRR bench (``make mcmrr``, tt, schematic) gave
   38.67 dB.
:Severity: serious, because the MCMRR constraint would have sized the core against a
   figure 8 dB too harsh
:Fix: Each device enters (23) as g_m + j omega C_gs, and Z_s keeps the tail's output
   conductance and the rest of C_P (the equations note, MCMRR at mixer level). The same
   case then reads 36.8 dB, and on the sized core 36.90 dB against 38.30 dB simulated.
:Covered by: ``tests/test_fault_predictions.py``, which holds the prediction within
   3 dB of the bench
:State: closed by the sampled model

F6. The w and l draw adds a second phase to the common-mode leak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Failing case: The review's half-normal argument takes the leak as one Gaussian of
   fixed phase, so each sample's dB figure has a sigma of 9.6 dB. The 200-sample runs
   of ``make mismatch-compare`` give 7.9 dB on the schematic and 7.7 dB on Magic's
   netlist, because the per-instance w and l draw moves the leak at another phase than
   the threshold and current-factor draws. With the w and l draws set to zero in a
   scratch copy of the runs the sigma came back to 9.6 and 9.0 dB.
:Severity: minor. The model keeps the single-phase leak, so its sample sigma is 9.3 to
   9.6 dB and its statistic sits on the safe side: its median set reads 40.61 dB merged
   (schematic form), where the five sets of 40 of the 200-sample run read 43.8 to
   50.8 dB.
:Fix: not made. The model's leak would need the capacitance and output-conductance
   shifts that a w or l draw brings along with its current factor.
:State: recorded. The model is not changed, and nothing is unmet, because the error
   lies on the safe side.

Repairs of the first-cut core
-----------------------------

A review of the first-cut layout, rule script, reports and tests found the faults
below. Each is repaired with the test or run named beside it, which fails on the first
cut. The layout figures come from ``make layout``, ``make balance`` and
``make ringcheck`` and are written out in the swgm_core note (Layout).

.. list-table:: Repairs
   :header-rows: 1

   * - fault
     - repair
     - test or run
   * - The quad rows cancelled the first moment of each pair only. The x2 moments of
       M1 and M2 differed by 1474.56 um2 over their 32 fingers, and those of M4 and M5
       by the same amount in the other sense.
     - Rows M1 M2 M4 M5 M5 M4 M2 M1 over M2 M1 M5 M4 M4 M5 M1 M2, whose pairs have
       equal first and second moments and share one centroid.
     - ``test_built_quad_cancels_first_and_second_moments`` and
       ``test_first_cut_row_order_leaves_a_second_moment`` in ``tests/test_layout.py``
       read the fingers back from the built GDS. The first fails on the first-cut GDS.
   * - The N-well ring was the only tie of the well and carried the tails' VDD.
     - The tails take VDD from their own Metal3 bar over an N-well tie strip, the quad's
       well is tied by a strip between its rows, and the ring meets VDD at one point.
     - ``test_faulted_layout_still_builds`` in ``tests/test_fault_patches.py``: without
       the ring every finger keeps its schematic nets.
   * - Removing the ring also removed the supply path, so more than the rule script
       could see it.
     - As above.
     - ``signoff run signoff/swgm_mixer.toml --only drc,lvs`` on the faulted copy passes
       DRC (LU.a clean) and LVS, and ``make ringcheck`` fails on it.
   * - IFP-to-VSS 3.02 fF against 1.16 fF on IFN.
     - The IF straps keep their order in both rows and the tail straps swap.
     - ``tests/test_balance.py`` and ``make balance``. The first-cut figures fail the
       0.5 fF bound.
   * - The ring check passed a ring in another well, a ring 40 um away and a ring with
       one contact.
     - Same-well rule, 5.0 um spacing bounds of the project, LU.d and LU.d1 (6.0 um).
     - ``tests/test_guard_ring.py``, with cases just past and just inside each bound.
   * - The layout report wrote W, L, the unit count and the dummy nets from constants.
     - ``ilmos/layout/measure.py`` extracts the fingers from the built GDS, and the
       report prints what it finds, with the moment table.
     - ``test_report_sizes_agree_with_the_sizing_file`` and
       ``test_a_changed_layout_changes_the_report``, and the ``[[rebuilt]]`` entry.
   * - The transient post script printed a floored LO tone as -243.3 dBc.
     - A tone under the FFT floor prints as ``below N``.
     - ``test_no_lo_tone_is_below_the_floor`` and the floor tests beside it in
       ``tests/test_core_tran_post.py``.
   * - The turn-off tail loss and the 1 ps step comparison came from no script.
     - ``make tran-step``, and the tail loss in ``make cg-model``, which replaced
       ``make tail-loss`` once the equation library existed.
     - ``tests/test_cg_model.py``, ``tests/test_equations.py`` and the step tests in
       ``tests/test_run_core_tran.py``.
   * - R23, R25, R26 and R27 were not written out.
     - Written out above with their planned cover.
     - Their rows in ``signoff/pending``.
   * - Covered by was written for tests that did not exist.
     - Planned cover until the test has run.
     - Read item by item against ``tests/`` and the Makefile.
   * - Two tests caught any exception and one asserted only a sign.
     - The exact class, message and value.
     - ``tests/test_design.py``, ``tests/test_review_sim.py``,
       ``tests/test_core_tran_post.py``.
   * - Dependencies declared before their first import.
     - Every declared dependency is imported since the device tables landed.
     - ``tests/test_dependencies.py``.
   * - The review studies had their own ngspice runner.
     - ``ilmos.spice.run`` runs the tables, the benches and the studies, one thread
       and its own folder a run, with seed 1.
     - ``tests/test_spice_run.py``.

Repairs before the optimiser
----------------------------

A read of the tables, the equation library and their tests after both had landed found
the faults below, which the optimiser would have inherited. Each is repaired with the
test or run named beside it. The runs are ``make tables``, ``make core-ac``,
``make tran``, ``make tran-post-layout``, ``make tran-extracted`` and ``make cg-model``
on the first-cut core at tt, and their figures are written out in the swgm_core note,
the device tables note and the equations note.

.. list-table:: Repairs before the optimiser
   :header-rows: 1

   * - fault
     - repair
     - test or run
   * - The tables took the junctions of one lone 5 um finger (AS 1.7 pm2, PS 10.68 um),
       and C_P read them for a device whose sources share their diffusions. The first
       cut's pair source junction was 53.8 fF against 29.1 fF drawn, and C_P 417.4 fF
       against 355.6 fF.
     - The tables keep the junction in its bottom-area, isolation-edge and gate-edge
       parts, from three junction fingers in each sweep. ``ilmos/diffusion.py`` gives
       each node's diffusion from the finger count and the layout's strip rule, which the
       layout generator calls too, and ``tail_capacitance`` adds the junction of that
       diffusion.
     - ``tests/test_diffusion.py`` compares the diffusions with the sums over the fingers
       of Magic's netlist (``make extract``) and with hand values.
       ``test_lone_finger_geometry_gives_the_totals`` and
       ``test_shared_diffusions_lower_the_first_cut_c_p`` in ``tests/test_equations.py``.
   * - No test simulated the source and drain columns, so swapping ``cjs`` and ``cjd``
       in the sweep passed every test.
     - The .ac test drives the source and the drain as well as the gate, at the lone
       finger's and at a shared diffusion, and in both device forms.
     - ``test_capacitance_and_ft_by_ac`` and ``test_swapped_junctions_are_caught`` in
       ``tests/test_tables_second_simulation.py``. The second applies
       ``tests/faults/tables/junctions_swapped.patch`` to a copy and fails the first.
   * - Every capacitance assertion of the tests passed under pytest's default absolute
       tolerance of 1e-12.
     - ``tests/conftest.py`` drops the absolute default, so each comparison is relative.
     - The whole test suite, which passed again without a change of figure.
   * - Nothing simulated C_P itself.
     - ``make core-ac`` measures the capacitance of XA at the operating point with XB at
       AC ground and in antiphase, on the schematic and on Magic's netlist. The wiring
       allowance counts the XA to XB capacitor twice, since the two nodes swing in
       antiphase.
     - ``tests/test_core_ac.py``: within 5 % of the library's C_P on both netlists
       (measured 355.5 against 355.6 fF, and 361.3 against 361.9 fF), and the antiphase
       drive adds the XA to XB capacitor once more. It found F2.
   * - Nothing asserted the gap between the gain model and its transient.
     - A test runs the schematic transient of the first cut and the model at its
       operating point.
     - ``tests/test_gain_proof.py``: the gap (0.78 dB) must stay within the 1.5 dB of
       the proof, and C_P (355.60 fF), tau (29.70 ps), the model gain (8.11 dB) and the
       model drop (0.48 dB) are pinned.
   * - The interpolation test checked only that its errors were finite, so a coarsened
       grid passed.
     - Bounds of 1.5 % on I_D, 1.7 % on g_m and 0.7 % on C_gg, 1.5 times the worst
       measured errors, in ``ilmos tables-check``.
     - ``tests/test_tables_interpolation.py``, with cases just past and just inside each
       bound and tables built on coarsened grids. A 50 mV V_GS grid fails only the C_gg
       bound, so its I_D and g_m cases stay in as listed misses.
   * - The schematic wrote each device as one device with ng fingers, whose overlaps the
       kit's model gives as one wide finger.
     - ``ilmos schematic`` writes the sizes into ``xschem/swgm_core.sch`` in the layout's
       finger form (finger width, ng = 1, the finger count as m) with each finger's
       share of the drawn diffusions.
     - ``tests/test_schematic.py`` and ``test_schematic_carries_the_sizing_file``;
       ``signoff run signoff/swgm_mixer.toml --only drc,lvs,pex`` passed. ``make tran``
       gives 8.89 dB against 8.97 dB in the ng form, so 0.09 dB of the 0.17 dB gap to the
       extracted core is left.
   * - The wiring allowance was read without its netlist hash.
     - ``wiring.load`` takes the current extraction and refuses a record of another.
     - ``test_record_of_another_extraction_is_refused`` in ``tests/test_wiring.py`` and
       ``test_extracted_form_needs_a_current_allowance`` in ``tests/test_core_ac.py``.
   * - The guard-ring space bound was tested on the right side only.
     - Cases at 4.9 and 5.1 um on every other side of both rings.
     - The ``space`` cases of ``tests/test_guard_ring.py`` and
       ``test_space_is_measured_on_the_moved_side``.
   * - The common centroid of all four quad devices was not tested.
     - ``measure.device_moments`` gives each device's own first moment, and the layout
       report prints it.
     - ``test_built_quad_devices_share_one_centroid`` and
       ``test_a_pair_shifted_as_a_whole_passes_the_differences_but_not_the_centroid`` in
       ``tests/test_layout.py``.
   * - The noise functions took kelvin under the name ``temperature``, so 27 passed.
     - ``temperature_k``, refused outside 200 to 450 K.
     - ``test_celsius_temperature_fails`` and the range tests in
       ``tests/test_equations.py``.
   * - The edge functions were named with the nMOS words, and the equations note said
       the paper had the edges the other way round.
     - ``turn_on_time`` (22) and ``turn_off_time`` (20). The note says that the fast
       edge is the turn-on edge in both polarities, and only the words charge and
       discharge swap.
     - ``test_edge_functions_named_by_edge`` and the swapped-edge patch of
       ``tests/test_equation_faults.py``.
   * - The library had no t_2 of (3).
     - ``second_switching_instant``.
     - ``test_second_switching_instant_hand_value`` and its range tests.
   * - The swgm_core note said that extraction adds 60 % to C_P.
     - The note gives the measured wiring (93.6 fF on XA, 26 % of the drawn C_P) and the
       post-layout form that takes 100 fF back (F2).
     - ``make core-ac`` and ``make wiring-allowance``.

