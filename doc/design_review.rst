Design review
=============

The mixer core is a current-source-switched, switched-gm down-converter with pMOS
transconductors at 1.2 V. The table below lists every failing case found in the reviews
and runs of the design, with its fix and the test or run that covers it. R1 to R32 were
found by reading the design, F1 to F8 by its runs, and P1 to P29 are faults of the
code, layout, tests and notes, each repaired with the test named beside it. An
item whose cover is not built stays in ``signoff/pending`` under ``ilmos:review:<item>``,
and its cover cell gives that key and what is missing.

A figure that a generated report holds is cited by the report's title and section, and
the study figures are in Review studies. Any other figure names the run that made it,
and a figure in a failing case without a run is a closed-form estimate. Severity is
serious where a row, a figure or the layout would be wrong, and minor where only a test,
a name or a note would be.

.. csv-table::
   :header: Item, Failing case, Severity, "Fix, or the reason for none", Cover
   :widths: 5, 32, 7, 30, 26

   "Item", "Failing case", "Severity", "Fix, or the reason for none", "Cover"
   "R1", "In the pMOS port the slow edge (20) belongs to turn-off, and the decaying g_m of the turning-off pair overlaps the other pair, which costs 1.2 to 2 dB of gain at 1 GHz and 0.5 to 0.9 dB of the drop.", "serious", "The equation library maps each edge to its own equation, the gain model carries the turn-off tail and r_o, tau = C_P/g_m0 is a sizing constraint, and the proof measures both edges of XA.", "``test_turn_off_is_the_slow_edge`` and ``test_turn_off_tail_against_a_sampled_waveform`` in ``tests/test_equations.py``, the swapped-edge patch of ``tests/test_equation_faults.py``, ``make cg-model``. Open under ``ilmos:review:R1``. The t_0 proof, the losweep row and tau as a constraint are not built."
   "R2", "Each sample's MCMRR in dB is a constant minus 20 log of a half-normal variable, so the row's mean minus 3 sigma over 40 samples sits about 23 dB below (23) at one sigma of mismatch.", "serious", "The sizing draws 100 sets of 40 samples from the Pelgrom fit of the kit's mismatch models and holds the row on the 5th lowest set, so the seed spread lies inside the constraint. The leak is drawn with both of its phases (F6).", "``tests/test_mismatch.py``, ``make size`` (Sizing window of swgm_core, Mismatch), ``tests/test_mismatch_netlists.py`` against the 200 seeds of ``make mismatch-compare``. Closed. The row itself is ``swgm_mixer:spec:mcmrr_db``, and the search holds it on the one-phase leak until the bias step (``ilmos:review:F6``)."
   "R3", "A mismatch in one pair reads 6 dB above (23) at mixer level, so M1 made 30 % narrower still meets the 30 dB row.", "serious", "The MCMRR model carries the mixer-level factor (2 for one pair, the square root of 2 for both) and predicts the faulted figure before the entry is written (Sizing window of swgm_core, Predicted faults). The fault is a predicted miss, and C_P is never raised to catch it.", "``test_mixer_level_factors`` and ``test_independent_mismatch_in_both_pairs_gives_root_two`` in ``tests/test_equations.py``, the dropped-factor patches of ``tests/test_equation_faults.py``, the bench check of F5. Open under ``ilmos:review:R3``. The ``[[fault]]`` entry, listed as a miss, is not written."
   "R4", "C_P follows the switch width, not its length, so doubling L only slows the LO slope at the gate and moves the drop by 0.1 to 0.35 dB, which a design with margin passes.", "serious", "The sizing predicts the faulted gain and drop at each corner with the replicas wired as built (Sizing window of swgm_core, Predicted faults), and the drop row misses the fault. With the bleed held at its sized level, as the benches hold it until the loop is drawn, the gain row catches it at every corner (``make tran VARIANT=long_switch``).", "``tests/test_fault_predictions.py`` at tt reads a drop of 0.38 dB against 0.77 dB predicted, a listed miss of the model (``ilmos:proof:long_switch_drop``). Open under ``ilmos:review:R4``. The ``[[fault]]`` entries are not written."
   "R5", "The Monte Carlo and the fault that reruns it have no budget line, and at the planned cost they alone fill most of the 60 minutes on 2 cores.", "serious", "MCMRR tones at 1.020 and 1.030 GHz for a 100 ns window, the cost per simulated ns measured at the first extracted run, and a budget line for every item. Windows and steps are cut first, rows, corners and samples never.", "Open under ``ilmos:review:R5``. The extracted core costs about 1.1 s of wall time per simulated ns on one core (``make tran-extracted``, 2 ps step), at which the budget does not close, and the budget lines are not drawn up."
   "R6", "At a fixed current g_m/I_D spreads by 1.3 to 1.6 times from ss_hot to ff_cold, so the gain and IIP3 rows may share no window.", "serious", "Each row is held at its own worst corner, the window check is the sizing's first output, and the bias law is a sizing output (R20, R28). The reference has its own start-up circuit and start-up bench.", "``make size`` (Sizing window of swgm_core, Rows) and the proof runs (Proof of the sized core) share a window under the fixed law. Open under ``ilmos:review:R6``. The startup bench and the cg, iip3 and core_current rows are not built."
   "R7", "An nMOS pull-down whose source sits at VLOL has at most V_swing (about 0.6 V) of V_GS against a body-affected threshold, so at the slow and cold crossing the falling LO edge takes nanoseconds.", "serious", "Full-swing inverters drive the tail gates through MIM coupling capacitors, and a clamp restores the on-level to VLOL (R29). The driver is sized at the slow and cold crossing and at ff_cold, and the benches print the LOA edge times.", "Open under ``ilmos:review:R7``. The LO driver, its crossing study and the losweep row are not built."
   "R8", "Each LO cycle moves 2 C_G3 V_swing into VLOL, of the order of the bias current at 1 GHz and half of it at 0.5 GHz, so a soft VLOL takes part of the drop row. C_G3 includes the overlaps (R24).", "serious", "The AC-coupled drive of R7 keeps the gate charge off VLOL. VLOL must move by less than 2 mV between the two LO-sweep points, and losweep prints the shift.", "Open under ``ilmos:review:R8``. losweep and its VLOL-shift figure are not built."
   "R9", "IF tones at 4 and 6 MHz put f2 - f1 and 2 f1 on the 2 and 8 MHz IM3 bins.", "minor", "Tones at 1.006 and 1.008 GHz put IM3 at 4 and 10 MHz, clear of every second-order product, in the same 500 ns window.", "``make iip3`` uses these tones and prints the IM3 slope (Proof of the sized core, IIP3). Open under ``ilmos:review:R9``. The mixer's iip3 bench and a check of its two-level slope are not written."
   "R10", "trnoise does not repeat under signoff, and the seven 1 MHz bins of a 1 us window scatter by about 1.4 dB.", "minor", "A window of about 2 us for about 1 dB, at tt only, with its own budget line.", "Open under ``ilmos:review:R10``. The nf bench is not written."
   "R11", "A tail reset gated from the coupled LOA node has 0.14 V of overdrive at tt and none at ss, -40 C, 1.08 V, so the slow turn-off edge returns at the gain row's worst corner.", "serious", "A reset takes its gate from the full-swing inverter output ahead of the coupling capacitor (R18).", "Closed, because the sized core has no reset. It meets the drop row without one (Proof of the sized core, Gain and drop). Reopened if a later step draws a reset."
   "R12", "A reset replaces both tail edges. The turning-on tail must lift C_P from VRST before the pair conducts, a dead time t_d = C_P (V_XA,on - V_RST)/I_B of 88 to 150 ps that costs up to 1 dB at 1 GHz.", "serious", "Reset-aware edges and t_d in the equation library and the gain model, and the reset width and VRST as sizing variables once a reset is drawn.", "The library's part is in ``tests/test_equations.py`` (``test_dead_time_closed_form``, ``test_reset_turn_off_becomes_equation_twenty_without_reset``, ``test_dead_time_and_instant_shorten_one_pulse``, ``test_weak_reset_tail_is_the_hyperbolic_tail``). Closed, because the sized core has no reset (Proof of the sized core, Gain and drop). Reopened if a later step draws a reset."
   "R13", "Each off phase moves about C_P x 0.4 V into the reset's return node, tenths of a mA at 1 GHz, which lifts a follower-fed VB until M3 leaves saturation.", "serious", "A reset returns to its own rail VRST with a sinking stage and decoupling, and losweep prints the VRST shift.", "Closed, because the sized core has no reset (Proof of the sized core, Gain and drop). Reopened if a later step draws a reset."
   "R14", "The IF level moves with f_LO because the mean tail current does, and a bleed doubles the move, so the iip3 swing can push the bleed out of saturation (F4).", "serious", "A common-mode loop sets the bleed while the LO runs, and the bleed's V_DS is checked at 1 GHz under the iip3 swing at ss_hot and ff_cold. Until the loop is drawn the benches apply the sizing's bleed level for each LO frequency.", "IF levels of the proof runs (Proof of the sized core, Gain and drop). Open under ``ilmos:review:R14``. The common-mode loop and the bleed V_DS figure are not built."
   "R15", "The bleed's 1/f noise reaches the IF directly and is not in (16).", "minor", "Its 1/f term joins (16) with the nMOS Kf of ``make kf-fit``, and its gate area is sized for a stated share of the flicker-corner row.", "``test_bleed_adds_its_own_flicker`` and ``test_corner_without_bleed_is_equation_nineteen`` in ``tests/test_equations.py``. Open under ``ilmos:review:R15``. The bleed's gate area is not sized for its share of the row. The pair's own 1/f noise, not the bleed, sets the static corner."
   "R16", "Once r_o carries more of the IF conductance, g_m R_L no longer sets the gain alone, and a constant-gm bias holds the gain less flat.", "minor", "The window check takes the pair's and the bleed's g_ds across R_L at each corner.", "``make size`` (Sizing window of swgm_core, Operating points) and the proof runs (Proof of the sized core, Gain and drop). Closed."
   "R17", "The charge that M3 supplies during a reset's dead time raises the core current at 1 GHz by up to 0.15 mA.", "minor", "The core-current row is budgeted at 1 GHz and ss_hot, and the sizing holds it on the DC tail current with 0.35 mA left for the bias branches (Sizing window of swgm_core, Rows).", "Mean core current at 1 GHz of the proof runs (Proof of the sized core, Gain and drop). Open under ``ilmos:review:R17``. The core_current_ma row is not in signoff."
   "R18", "An nMOS reset toward a VRST near the pair's cut-off (about 0.8 V) has too little V_GS to conduct at tt and at ss, -40 C, 1.08 V (Review studies, Reset drive).", "serious", "A reset is an sg13_lv_pmos from XA to VRST, gated by the opposite phase's full-swing inverter output, and it must bring XA within 50 mV of VRST within a quarter of the LO period at the slow and cold crossing.", "Review studies, Reset drive. Closed, because the sized core has no reset (Proof of the sized core, Gain and drop). Reopened if a later step draws a reset."
   "R19", "A 1 us supply ramp passes enough current through a decoupling capacitor to kick a constant-gm reference out of its zero state, so a missing or weak start-up circuit passes.", "serious", "The startup bench ramps the supplies in 10 ms and also releases the reference from a forced zero state with the supplies steady, at every corner and the slow and cold crossing. Both runs must end with the core current, VB and VLOL within 1 % of a run started from the operating point.", "Open under ``ilmos:review:R19``. No reference exists, and the startup bench is not written."
   "R20", "A constant-gm reference cuts the pair current at ff_cold, which raises g_m/I_D there and lowers IIP3 against a fixed current (Review studies, Pair IIP3).", "serious", "The bias law is a sizing output. The window check compares a fixed, a 1/R-tracking and a constant-gm current at every corner, and the iip3 row is held at every corner with the chosen law's current.", "``make size`` (Sizing window of swgm_core, Bias laws) and the two-tone runs at every corner (Proof of the sized core, IIP3). Closed. The row itself is ``swgm_mixer:spec:iip3_dbm``."
   "R21", "Benches start from a preset operating point and read short windows, so a slow loop (IF common mode, VRST, VLOL) that settles elsewhere passes.", "serious", "Every bench prints each slow node averaged over one LO period at the start and end of its window, and fails on a drift above 2 mV. The presets are proved at each corner and LO frequency by one long run or by two starts from either side that end within 2 mV.", "Open under ``ilmos:review:R21``. No common-mode loop exists, and the preset proof and the drift checks are not written."
   "R22", "The LO leak at IF follows the difference of the two pairs' offsets, so the matched core reads far below the -40 dBc row whatever the design (Review studies, LO feedthrough).", "minor", "``lo_if_feedthrough_dbc`` is held over the 40-run Monte Carlo by a row of the project's configuration.", "The sizing predicts the row to fail on most samples (Sizing window of swgm_core, Mismatch), and ``tests/test_mismatch_netlists.py`` checks the imbalance against ``make mismatch-compare``. Open under ``ilmos:review:R22``. The cg bench and its Monte Carlo are not built."
   "R23", "With a bleed, the pair's output side and the bleed add IM3 that the pair's transfer curve does not see, so a transfer-curve model reads IIP3 about 2 dB high at ss_hot.", "serious", "The sizing computes IIP3 for the whole IF node at each corner from the tables (pair and bleed I_D(V_GS, V_DS), the load and the two-tone swing). The headroom sum carries every V_DSsat and the swing, and the sized core is simulated with a saturated tail.", "``tests/test_sizing_second_simulation.py``, and the model lands within 3 dB of every two-tone run (Proof of the sized core, IIP3). Open under ``ilmos:review:R23``. The iip3 row is not in signoff."
   "R24", "The PSP operating-point ``cgg`` leaves out the overlaps (``cgsol``, ``cgdol``), so a driver, coupling capacitor or VLOL charge sized on it is about three times too small.", "serious", "The device tables store the overlap terms beside the intrinsic ones and the ``*_total`` columns, and the driver, coupling capacitor and VLOL charge are sized on the totals.", "``test_capacitance_and_ft_by_ac`` in ``tests/test_tables_second_simulation.py``, whose .ac run puts the pMOS total at 7.03 fF, more than twice ``cgg``. Closed."
   "R25", "The kit draws w and l once per instance, so a merged device of m fingers takes one current-factor draw where Magic's fingers average theirs, and the merged netlist's MCMRR statistic is several dB lower.", "serious", "We sign off on the merged netlist, the conservative side, and the sizing draws mismatch per instance as that netlist groups the devices. If the merge alone fails the row, devices are merged into the fewest groups that bring the statistic within 1 dB of Magic's netlist, or we sign off on Magic's netlist at a re-proved coarser step.", "``make mismatch-fit``, the grouping gap (Sizing window of swgm_core, Mismatch), ``tests/test_mismatch_second_simulation.py``, ``tests/test_mismatch_netlists.py`` (``make mismatch-compare``). Open under ``ilmos:review:R25``. The merged extracted netlist and its test against Magic's are not built."
   "R26", "A slow bleed loop leaves Monte Carlo samples, fault copies and LO steps drifting by more than the 2 mV rule of R21 within the 100 ns window.", "serious", "The loop acts on the common mode only and settles within a bench's 20 ns lead-in. Its phase margin is checked at every corner against the IF common-mode pole, its current counts in the core current, and the startup bench starts the LO once the bias has settled.", "Open under ``ilmos:review:R26``. No common-mode loop exists, so its settling, phase margin and drift figures are not measured."
   "R27", "The benches instantiate the whole mixer (driver, bleeds, loop, reference and replicas), which costs several times the core per simulated ns, and the 5 and 10 ps steps are proved with ideal LO edges only.", "serious", "The cost per ns is measured on the merged extracted ``swgm_mixer``, the step is proved again on the real driver edges, and the startup and noise benches get budget lines.", "Open under ``ilmos:review:R27``. The merged extracted ``swgm_mixer`` does not exist, so its cost, its step and the startup and noise lines are not measured."
   "R28", "The fixed-current law is an ideal element. Any reference built from the kit's devices carries their corners, and the 1/R and constant-gm laws each miss a row (Sizing window of swgm_core, Bias laws).", "serious", "The drawn reference is run at every corner and crossing, its measured current becomes the sizing's law, and the core is re-sized on it. The fixed law stays only as a comparison in the window report.", "The law table of the bias step and the re-sized proof. Open under ``ilmos:review:R28``. Neither is built."
   "R29", "A pMOS on-level clamp from the tail gate to VLOL has V_SG = VLOL, so it is off at ss, -40 C, 1.08 V and leaves the on-level to the MIM divider, where the tail carries a small part of I_B. At ss_hot the edge ends short of VLOL and costs drop.", "serious", "A transmission-gate clamp whose nMOS is gated by the opposite full-swing phase (V_GS = V_SG3), sized at every corner and crossing.", "The driver's level and edge benches at the crossings and the losweep row. Open under ``ilmos:review:R29``. None of them is built."
   "R30", "Each on-edge moves Cc VLOL - Q_G into VLOL. Q_G is nearly flat over the corners while VLOL is not, so no fixed Cc nulls it, and a diode VLOL replica shifts by more than the 2 mV rule between the LO-sweep points.", "serious", "VLOL is a regulated rail that sources and sinks at least 0.1 mA with at most 50 ohm of output resistance. Its current and the VDD clamp's count in the core current, and losweep prints the VLOL shift at ss_hot, ff_cold and the slow and cold crossing.", "The losweep row and its VLOL-shift figures. Open under ``ilmos:review:R30``. Neither is built."
   "R31", "While a tail is on, its gate sees the clamp's on-resistance instead of an AC ground, so XA's common-mode swing returns through C_gd3 as g_m3 current and lowers MCMRR. A clamp sized only for the LO edge costs several dB of the held statistic.", "serious", "The sizing's Z_s carries the tail's gate impedance, and the clamp is sized to about 30 ohm at tt, with its capacitance in Cc, the residual charge of R30 and the driver's load.", "The mcmrr bench with the drawn driver and its Monte Carlo. Open under ``ilmos:review:R31``. Neither is built."
   "R32", "A diode-connected VLOL replica runs at V_SD = V_SG, not at the tail's V_SD3, so it carries more than the tail at the same V_SG, and a law read as reference current times mirror ratio overstates the tail current.", "minor", "VLOL comes from a replica tail whose V_SD is held at V_SD3, and the sizing's law is the tail current measured in the mixer run.", "The law table of the bias step. Open under ``ilmos:review:R32``. It is not built."
   "F1", "The first-cut tail is in triode at tt, so the high tail impedance that the MCMRR argument rests on is missing, and a lower XA alone does not mend it.", "serious", "The sizing holds V_SD3 above V_DSsat3 with a margin at every corner.", "``make size`` (Sizing window of swgm_core, Constraints). Closed."
   "F2", "Magic's netlist writes ``pre_layout=0`` on every finger, so the kit leaves out the gate fringe that it expects the extraction to carry, and Magic's wiring carries little of it. The extracted netlist may therefore understate C_P and every gate load (``make core-ac``, ``make tran-post-layout``).", "serious", "Not settled. The sizing holds the gain and drop rows on the worse of the two device forms (Sizing window of swgm_core, Operating points).", "``tests/test_core_ac.py``. Open under ``ilmos:review:F2``. The comparison of Magic's gate coupling with the kit's pre-layout overlap is not made."
   "F3", "The sizing's static IIP3 model leaves out the turn-off tail, the RF swing on C_P and the LO-rate ripple on the IF node, so it reads high at ss_hot, the row's worst corner, and low at tt and ff_cold (Proof of the sized core, IIP3).", "serious", "The model integrates the tables' own g_ds column, because the slope of I_D on the 0.1 V V_DS grid gives the curvature the wrong sign. The sizing's 3 dB IIP3 margin covers the gap. No model of the switched pair is built.", "``make sizing-proof``, ``tests/test_iip3_proof.py``, ``tests/test_sizing_second_simulation.py``. Closed at this sizing."
   "F4", "Both tails are off around each LO crossing, so the mean tail current falls as f_LO rises, and with one bleed level for both LO frequencies the IF level follows until the bleed leaves saturation.", "serious", "The sizing takes the mean tail current along the LO edge and gives VBLEED for 1 and 0.5 GHz, and the transient bench applies each at its own frequency, as the common-mode loop will (R14).", "``make tran`` and ``make tran-extracted`` (Proof of the sized core, Gain and drop). Closed for the benches."
   "F5", "The common-mode input drives the pair's gates, so the current through each pair device's C_gs is not lost to ground, and (23) with all of C_P in Z_s reads the MCMRR several dB too harsh.", "serious", "Each device enters (23) as g_m + j omega C_gs, and Z_s keeps the tail's output conductance and the rest of C_P.", "``tests/test_fault_predictions.py`` holds the narrow-transconductor prediction within 3 dB of ``make mcmrr`` on the faulted schematic at tt without mismatch. Closed."
   "F6", "The half-normal argument of R2 takes the leak as one Gaussian of fixed phase, with a sample sigma of 9.3 to 9.6 dB (Sizing window of swgm_core, Mismatch, one phase), while the 200 seeds of ``make mismatch-compare`` give 7.7 to 7.9 dB. Each pair device's drain also answers the tail node's swing through g_mb + g_ds and its channel charge (C_dg, C_dd - C_db), which the l draw moves at another phase than g_m, so a one-phase model puts the row's statistic 7 to 10 dB low.", "minor", "The mismatch fit reads each instance's drawn w and l and regresses its shifts on them, the tables carry C_dg, and the two-phase leak takes each device's g_m, g_o, C_dg and C_dd - C_db with their slopes against V_SG and log L (Sizing window of swgm_core, Mismatch). Its sample mean reads 1.2 to 1.8 dB and its set statistic 0.3 to 0.7 dB above the runs (``tests/test_mismatch_netlists.py``), which the row's 1 dB model margin covers.", "``tests/test_mismatch_netlists.py`` (sample sigma within 0.8 dB and the statistic of the sets within 3 dB of the 200 seeds, and the one-phase sigma refused), ``tests/test_mcmrr_leak_second_simulation.py`` (one device's drain by .ac, and the turn of an l draw's leak in the core's ac bench). Open under ``ilmos:review:F6`` until the bias step's re-size holds the row on the two-phase leak."
   "F7", "The mixer-level (23) puts each device's C_gs into the leak's numerator as g_m + j omega C_gs, so a device of another width reads a leak from its C_gs alone. A C_gs mismatch only moves the tail node and leaks nothing, which the core's ac bench shows exactly.", "minor", "The two-phase leak takes the difference of the g_m and of the drain figures only, and C_gs enters the tail node's admittance. The narrow-transconductor prediction moves closer to ``make mcmrr``.", "``test_a_gate_capacitance_mismatch_alone_leaks_nothing`` in ``tests/test_mismatch.py``, ``tests/test_fault_predictions.py``. Closed."
   "F8", "The proof covers only the three corners, and the crossings of process, temperature, supply and rppd reach lower IIP3 and gain than their corners. The core schematic's worst IIP3 is at ss_hot_res_wcs, below ss_hot's, and with the sizing's margins the model falls short of IIP3 and bleed headroom at ff_hot and ss_hot_res_wcs.", "serious", "The window report checks every row at six crossings beside the corners (Sizing window of swgm_core, Crossings), and ``make crossings`` runs the core schematic at each (swgm_core mixer core, Crossings). No crossing fails a limit. The bias step's re-size holds the crossings with their margins.", "``tests/test_crossing_study.py``, ``make crossings``. Open under ``ilmos:review:F8`` and, for the blocks not drawn, ``ilmos:study:crossings``."
   "P1", "The quad rows cancel only the first moment of each pair, and M1 and M2, like M4 and M5, differ in their second moment.", "serious", "Rows M1 M2 M4 M5 M5 M4 M2 M1 over M2 M1 M5 M4 M4 M5 M1 M2, whose pairs have equal first and second moments and share one centroid.", "``test_built_quad_cancels_first_and_second_moments`` and ``test_first_cut_row_order_leaves_a_second_moment`` in ``tests/test_layout.py``."
   "P2", "The N-well ring is the only tie of the well and carries the tails' VDD.", "serious", "The tails take VDD from their own Metal3 bar over an N-well tie strip, a strip between the quad's rows ties its well, and the ring meets VDD at one point.", "``test_faulted_layout_still_builds`` in ``tests/test_fault_patches.py``."
   "P3", "Removing the ring also removes the supply path, so checks other than the rule script catch the guard-ring fault.", "minor", "As P2.", "``signoff run signoff/swgm_mixer.toml --only drc,lvs`` passes on the faulted copy, and ``make ringcheck`` fails on it."
   "P4", "IFP and IFN see capacitances to VSS that differ by more than 0.5 fF.", "serious", "The IF straps keep their order in both rows, and the tail straps swap.", "``tests/test_balance.py`` and ``make balance``, with a 0.5 fF bound."
   "P5", "The ring check passes a ring in another well, a ring 40 um away and a ring with one contact.", "serious", "A same-well rule, the project's 5.0 um spacing bounds, and LU.d and LU.d1 (6.0 um).", "``tests/test_guard_ring.py``, with cases just past and just inside each bound."
   "P6", "The layout report writes W, L, the unit count and the dummy nets from constants.", "minor", "``ilmos/layout/measure.py`` reads the fingers from the built GDS, and the report prints what it finds, with the moment table.", "``test_report_sizes_agree_with_the_sizing_file`` and ``test_a_changed_layout_changes_the_report`` in ``tests/test_layout.py``, and the ``[[rebuilt]]`` entries of ``signoff/swgm_mixer.toml``."
   "P7", "The transient post script prints an LO tone under the FFT floor as a figure.", "minor", "A tone under the floor prints as ``below N``.", "``test_no_lo_tone_is_below_the_floor`` and the floor tests beside it in ``tests/test_core_tran_post.py``."
   "P8", "The turn-off tail loss and the 1 ps step comparison come from no script.", "minor", "``make tran-step``, and the tail loss in ``make cg-model``.", "``tests/test_cg_model.py``, ``tests/test_equations.py`` and the step tests in ``tests/test_run_core_tran.py``."
   "P9", "An item without a row here, or an open item without a pending key, goes unchecked.", "minor", "Every item has a row, and every open item a key in ``signoff/pending``.", "``signoff/pending``, read against this table."
   "P10", "A cover names a test that does not exist.", "minor", "A cover is named only once its test has run, and until then the item keeps its pending key.", "Every cover is read against ``tests/`` and the Makefile."
   "P11", "Two tests catch any exception, and one asserts only a sign.", "minor", "The exact class, message and value.", "``tests/test_design.py``, ``tests/test_review_sim.py``, ``tests/test_core_tran_post.py``."
   "P12", "Dependencies are declared before their first import.", "minor", "Every declared dependency is imported.", "``tests/test_dependencies.py``."
   "P13", "The studies under ``benches/review/`` have their own ngspice runner.", "minor", "``ilmos.spice.run`` runs the tables, the benches and the studies, one thread and its own folder a run, with seed 1.", "``tests/test_spice_run.py``."
   "P14", "The tables take the junctions of one lone 5 um finger, and C_P reads them for devices whose sources share their diffusions, so C_P reads high.", "serious", "The tables keep the junction in its bottom-area, isolation-edge and gate-edge parts. ``ilmos/diffusion.py`` gives each node's diffusion from the finger count and the layout's strip rule, and ``tail_capacitance`` adds that junction.", "``tests/test_diffusion.py`` against Magic's netlist (``make extract``), ``test_lone_finger_geometry_gives_the_totals`` and ``test_shared_diffusions_lower_the_first_cut_c_p`` in ``tests/test_equations.py``."
   "P15", "No test simulates the source and drain columns, so swapping ``cjs`` and ``cjd`` in the sweep passes.", "serious", "The .ac test drives the source and the drain as well as the gate, at a lone and a shared diffusion and in both device forms.", "``test_capacitance_and_ft_by_ac`` and ``test_swapped_junctions_are_caught`` (``tests/faults/tables/junctions_swapped.patch``) in ``tests/test_tables_second_simulation.py``."
   "P16", "Every capacitance assertion passes under pytest's default absolute tolerance of 1e-12.", "serious", "``tests/conftest.py`` drops the absolute default, so each comparison is relative.", "The whole test suite."
   "P17", "Nothing simulates C_P itself.", "serious", "``make core-ac`` measures the capacitance of XA at the operating point, with XB at AC ground and in antiphase, on the schematic and on Magic's netlist.", "``tests/test_core_ac.py``, within 5 % of the library's C_P on both netlists."
   "P18", "Nothing asserts the gap between the gain model and its transient.", "serious", "A test runs the schematic transient and the model at its operating point.", "``tests/test_gain_proof.py``, within the proof's 1.5 dB."
   "P19", "The interpolation test checks only that its errors are finite, so a coarsened grid passes.", "minor", "Bounds of 1.5 % on I_D, 1.7 % on g_m and 0.7 % on C_gg in ``ilmos tables-check``.", "``tests/test_tables_interpolation.py``, with cases either side of each bound and tables on coarsened grids."
   "P20", "The schematic writes each device as one device with ng fingers, whose overlaps the kit's model gives as one wide finger.", "serious", "``ilmos schematic`` writes the layout's finger form (finger width, ng = 1, the finger count as m) with each finger's share of the drawn diffusions.", "``tests/test_schematic.py``, ``test_schematic_carries_the_sizing_file`` in ``tests/test_design.py``, and the DRC, LVS and PEX of ``signoff run``."
   "P21", "The wiring allowance is read without its netlist hash.", "minor", "``wiring.load`` takes the current extraction and refuses a record of another.", "``test_record_of_another_extraction_is_refused`` in ``tests/test_wiring.py``, ``test_extracted_form_needs_a_current_allowance`` in ``tests/test_core_ac.py``."
   "P22", "The guard-ring space bound is tested on one side only.", "minor", "Cases at 4.9 and 5.1 um on every side of both rings.", "The space cases of ``tests/test_guard_ring.py`` and ``test_space_is_measured_on_the_moved_side``."
   "P23", "The common centroid of all four quad devices is not tested.", "minor", "``measure.device_moments`` gives each device's first moment, and the layout report prints it.", "``test_built_quad_devices_share_one_centroid`` and ``test_a_pair_shifted_as_a_whole_passes_the_differences_but_not_the_centroid`` in ``tests/test_layout.py``."
   "P24", "The noise functions take kelvin under the name ``temperature``, so 27 passes.", "minor", "``temperature_k``, refused outside 200 to 450 K.", "``test_celsius_temperature_fails`` and the range tests in ``tests/test_equations.py``."
   "P25", "The edge functions carry the nMOS words, and the equations note has the paper's edges the wrong way round.", "minor", "``turn_on_time`` (22) and ``turn_off_time`` (20). The fast edge is the turn-on edge in both polarities, and only the words charge and discharge swap.", "``test_edge_functions_named_by_edge`` and the swapped-edge patch of ``tests/test_equation_faults.py``."
   "P26", "The library has no t_2 of (3).", "minor", "``second_switching_instant``.", "``test_second_switching_instant_closed_form`` and its range tests in ``tests/test_equations.py``."
   "P27", "A note says that extraction adds 60 % to C_P.", "minor", "The notes take the wiring from ``make wiring-allowance`` and the device form from F2.", "``make core-ac`` and ``make wiring-allowance``."
   "P28", "The MCMRR bench prints a figure near 145 dB for the matched core, where the common-mode IF bin holds the simulator's residue, far above the written digits.", "minor", "A tone must stand three times the median of the other IF bins below 2 GHz clear of the residue, or its MCMRR is printed as a bound.", "``test_common_mode_output_at_the_residue_edge`` in ``tests/test_core_mcmrr.py``, and the matched schematic reads a bound in ``test_narrow_transconductor_lowers_the_mcmrr_of_the_schematic``."
   "P29", "The LO feedthrough study's closed-form check keeps the first cut's 550 ohm load, so on the sized core it misses its run by 8 dB and ``make review`` stops.", "minor", "The check takes the sized core's IF node resistance and capacitance.", "``tests/test_review_lo_feedthrough.py``, ``make review`` (Review studies, LO feedthrough)."
