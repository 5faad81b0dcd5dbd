Device tables
=============

Every later step of the sizing tool (equations, optimiser, LO driver, proof) reads its
device quantities from tables swept from the PDK's own models, never from closed-form
estimates. The tables hold sg13_lv_nmos and sg13_lv_pmos at every process corner of
``cornerMOSlv.lib`` (tt, ss, ff, sf, fs) and at -40, 27 and 125 C, 30 tables in all.
``make tables`` builds them under ``build/tables/``, and ``make`` and ``make test`` build
them first.

Bench
-----

Each table is one ngspice run of ``ilmos/templates/mos_sweep.sp.j2``. The deck holds one
finger for each L and V_SB on the grid, 50 devices, each W = 5 um with ng = 1, which is
the form that Magic's extracted netlist simulates. Each finger carries the kit's own
diffusions for ng = 1, written out on the instance (AS = W z1 = 1.7 pm2 and PS =
2 (W + z1) = 10.68 um on each side, with z1 read from the kit's ``.subckt`` line). The
sources sit at ground, the gates share one swept source and the drains another, and each
bulk has its own fixed source. A .dc sweep of V_GS inside V_DS solves every device at
once. The drain current is read through a 0 V source in series with each drain, so it is
the terminal current that the circuit sees. Every other quantity is an operating-point
vector of the kit's PSP instance (for example ``@n.x0.nsg13_lv_pmos[cgsol]``).

Two more sets of fingers share the sweep:

- A twin of each finger with ``pre_layout=0``, the form in which Magic's netlist writes
  every device. The kit then shortens its overlap length and its charge length, because
  it expects the extraction to carry the gate fringe. Its DC is unchanged, and only its
  capacitances are kept (the ``*_post`` columns). In the tables of ``make tables`` a
  5 um by 0.13 um pMOS at V_SG 0.6 V and V_SD 0.5 V (tt, 27 C) has less than half of the
  intrinsic ``cgg`` in that form (0.90 against 1.98 fF) and 28 % less source overlap.
- Three junction fingers at each V_SB (at the shortest L): one with the diffusions above,
  one with their area doubled and one with their isolation edge doubled. The PSP junction
  has a bottom-area part, an isolation-edge part on PS - W and a gate-edge part on W, and
  the three differences give each of them per um2 or per um. The junction depends neither
  on L nor on V_GS, so the build refuses a table where any swept finger's ``cjs`` or
  ``cjd`` differs from the junction fingers' by more than 1e-6.

A run therefore holds 115 devices.

The run uses ``reltol=1e-6``. The figures of this paragraph come from one-off runs of the
generated ``sg13_lv_pmos_sf_125C.sp`` deck at three tolerance settings, compared vector by
vector (the comparison is not kept in the repository). At the default of 1e-3 the branch
current of the series source settled up to 0.07 % away from a fresh operating point, while
the model's own vectors agreed to 1e-13. At 1e-6 the sweep takes 20 % longer and the
current agrees to 5e-7. A tighter ``abstol`` (1e-14 A) sent ngspice into gmin stepping and
took 15 times longer, so it is left at its default.

============ ======================================================
axis         grid
============ ======================================================
L            0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0 um
V_SB         0, 0.15, 0.3, 0.45, 0.6 V
V_DS         0.1 to 1.2 V in steps of 0.1 V
V_GS         0 to 1.32 V in steps of 10 mV
============ ======================================================

Each table therefore has 79 800 rows. For the pMOS every voltage and the current are
magnitudes, so V_GS is V_SG, V_DS is V_SD, V_SB is the N-well above the source (V_BS) and
I_D is the current out of the drain.

Columns
-------

Quantities that scale with width are given per um of drawn width. ``csb_junc``,
``cdb_junc`` and the totals that hold them use the lone finger's diffusions above. A
device with shared diffusions has much less (at the tt operating point of ``make tran``
the first-cut pair's source junction is 29.1 fF drawn against 53.8 fF for 32 lone
fingers, from the tables as ``make cg-model`` reads them), so C_P and every other node
capacitance is built from the parts (Equations of the pMOS switched-gm mixer, Inputs).

==================================== ===== =================================================================================================
column                               unit  meaning
==================================== ===== =================================================================================================
``id``, ``gm``, ``gds``, ``gmb``     A/um, drain current and small-signal conductances
                                     S/um
``vth``, ``vdsat``                   V     PSP ``vth`` (with body effect and DIBL) and ``vdss``
``cgg_intr`` ... ``css_intr``        F/um  PSP intrinsic capacitances ``cgg``, ``cgs``, ``cgd``, ``cgb``, ``cdb``, ``csb``, ``cdd``, ``css``
``cdg_intr``                         F/um  PSP transcapacitance ``cdg``, the channel's drain charge against the gate
``cgs_ovl``, ``cgd_ovl``             F/um  overlaps as the model reports them (``cgsol``, ``cgdol``)
``cgb_ovl``                          F/um  gate-bulk overlap, the instance parameter ``lp_cgbov`` (no bias dependence)
``cdb_junc``, ``csb_junc``           F/um  junctions of the lone finger (``cjd``, ``cjs``)
``cgg_total``                        F/um  cgg + cgsol + cgdol + cgbov, the gate capacitance the circuit sees
``cgs_total``, ``cgd_total``         F/um  cgs + cgsol, cgd + cgdol
``cgb_total``                        F/um  cgb + cgbov
``cdb_total``, ``csb_total``         F/um  cdb + cjd, csb + cjs
``cdd_total``, ``css_total``         F/um  cdd + cgdol + cjd, css + cgsol + cjs (drain and source node to AC ground)
``csb_junc_area``, ``cdb_junc_area`` F/um2 junction per um2 of diffusion, at V_SB and at V_SB + V_DS
``csb_junc_sti``, ``cdb_junc_sti``   F/um  junction per um of diffusion edge against the isolation (PS - W)
``csb_junc_gate``, ``cdb_junc_gate`` F/um  junction per um of diffusion edge under the gate (W)
``*_intr_post``, ``*_ovl_post``      F/um  the intrinsic and overlap columns of the post-layout twin
``gm_id``, ``gm_gds``                1/V,  g_m/I_D and intrinsic gain
                                     1
``ft``                               Hz    g_m/(2 pi C_gg,total)
==================================== ===== =================================================================================================

The PSP value ``cgg`` leaves out the overlaps, which are more than half of the gate
capacitance at L = 0.13 um (design review R24). Everything that sizes a driver, a coupling
capacitor or the tail node must use the totals.

Files
-----

Each table is a pandas pickle named ``<device>_<corner>_<temperature>.pkl``
(``sg13_lv_pmos_ss_125C.pkl``, ``sg13_lv_nmos_ff_m40C.pkl``), written through a temporary
file so that it is whole or absent. ``index.json`` names the kit, the model files read
with their SHA-256 (``cornerMOSlv.lib``, ``sg13g2_moslv_mod.lib``,
``sg13g2_moslv_parm.lib``, ``psp103.osdi``), the ngspice version, the finger width, the
grid, the units and the SHA-256 of every table. It is written last, and only when every
run succeeded. The decks and logs stay in ``build/tables/runs/``. The raw files are
deleted once read.

A raw file is refused when spicelib cannot read it, when its data section does not fit its
header, when a vector is missing or not finite, or when the swept gate and drain voltages
are not the grid's. No table is written in any of these cases. ``tests/test_tables.py``
plants each of them on a real raw file.

``build/tables/sg13_lv_pmos_gm_id.png`` plots g_m/I_D against I_D/W and f_T against
g_m/I_D for the pMOS at every L, at tt 27 C, ss 125 C and ff -40 C (V_SD = 0.5 V, V_BS =
0), for the datasheet.

Lookup
------

``ilmos.tables.lookup.Tables`` reads the index and gives every column at one device,
corner, temperature, L, V_DS and V_SB, from either V_GS or g_m/I_D. Along each axis the
value is the cubic through the four nearest grid points
(``scipy.interpolate.barycentric_interpolate``), L on a log scale. I_D and g_ds are
interpolated as logarithms and g_m and g_mb as ratios to I_D, because in weak inversion
they are exponential in V_SB and V_GS. The derived columns are formed from the
interpolated ones. At a grid point the lookup returns the table's row.

From g_m/I_D the gate voltage is found by ``brentq`` on the strong-inversion side of the
g_m/I_D peak. Temperature is never interpolated, and a point outside the grid on any axis,
or a g_m/I_D that the curve does not reach, raises ``OutsideGrid``. ``Tables.extreme``
returns the least or greatest of one quantity over a list of corners, with the corner's
name and temperature.

Below about 0.1 pA/um the pMOS drain current at -40 C is gate-drain tunnelling, so g_m
turns negative and g_m/I_D rises past 1/U_T. These rows stay in the tables as the model
gives them. The g_m/I_D search and the plot ignore rows below 1 pA/um (``ID_FLOOR``).

Checks
------

The figures below come from
``pytest -s tests/test_tables.py tests/test_tables_second_simulation.py
tests/test_tables_interpolation.py`` and ``make tables-check`` on the tables that
``make tables`` built with the junction parts and the post-layout columns.

Every capacitance that C_P and the gate drive read is checked by an .ac run of a plain
deck at 10 MHz, each from its own drive: C_gg on the gate, C_gd and C_dd on the drain,
C_ss on the source (Im Y / omega). Three more fingers carry an inner finger's shared
diffusion (AS 0.95 pm2 and PS 5.38 um, as Magic writes one) with the drive on the
source and on the drain, and in the post-layout form with the drive on the source and on
the gate. Each is compared with the columns or with the library's ``node_capacitance``
(Equations of the pMOS switched-gm mixer, Inputs). f_T is taken from the same run as
f \|h21\| at 100 MHz.

================================================== ========= ========= ========= ========= =========== =========== ========= ===========
bias (grid point)                                  C_gg      C_gd      C_dd      C_ss      C_ss shared C_dd shared C_gg post C_ss shared
                                                                                                                             post
================================================== ========= ========= ========= ========= =========== =========== ========= ===========
pMOS 5 um x 0.13 um, V_SG 0.6, V_SD 0.5, tt, 27 C   7.031 fF  2.413 fF  3.981 fF  5.638 fF  4.800 fF    3.274 fF    4.530 fF  3.404 fF
nMOS 5 um x 0.5 um, V_GS 0.7, V_DS 0.6, V_SB 0.3,  22.773 fF 3.197 fF  4.871 fF  15.159 fF 14.253 fF   4.109 fF    20.762 fF 13.153 fF
ss, 125 C
================================================== ========= ========= ========= ========= =========== =========== ========= ===========

The gate-driven figures agree with the tables to better than 1e-8, and the source- and
drain-driven ones to 5e-4 (pMOS) and 5e-3 (nMOS). The test's bound is 2 % for each
capacitance and 10 % for f_T (12.84 GHz for the pMOS, 5.21 GHz for the nMOS). At these
biases the source junction (at V_SB) and the drain junction (at V_SB + V_DS) differ by
more than 10 %, and ``test_swapped_junctions_are_caught`` builds a pMOS table with the two
swapped (``tests/faults/tables/junctions_swapped.patch`` on a copy of the package) and
sees the check fail on it. The pMOS intrinsic ``cgg`` is 1.98 fF of the 7.03 fF, so a
table without the overlaps fails. The unity crossing of \|h21\| lies about 10 % above
g_m/(2 pi C_gg) (14.38 and 5.73 GHz), because C_gd feeds the gate drive forward to the
drain. The tables define f_T by g_m/(2 pi C_gg,total).

pytest's default absolute tolerance of 1e-12 passes any two figures in farads, so the tests
drop it (``tests/conftest.py``) and every capacitance comparison is relative.

A direct operating point at one grid point of each device gives I_D through a series
source and g_m by a central difference over +-1 mV.

================================================== ============================= ===============================
bias (grid point)                                  I_D, direct and table         g_m, direct and table
================================================== ============================= ===============================
pMOS L 0.25, V_SG 0.7, V_SD 0.3, V_BS 0.3, sf,     67.096 and 67.097 uA          0.3323 and 0.3325 mS
125 C
nMOS L 0.35, V_GS 0.65, V_DS 0.4, V_SB 0.15, ff,   329.748 and 329.750 uA        1.8805 and 1.8818 mS
-40 C
================================================== ============================= ===============================

Interpolation is checked at the 20 points of
``tests/cases/table_interpolation_points.csv`` (each chosen off every grid line,
both devices, all five corners and three temperatures, four of them in weak inversion)
against direct operating points (``make tables-check``, report in
``build/tables/interpolation.txt``). The bounds on \|table / direct - 1\| are 1.5 % for
I_D, 1.7 % for g_m and 0.7 % for C_gg,total, each 1.5 times the worst error at these
points rounded up to the next 0.1 %, which leaves room for small changes of the
simulator, the models or scipy. ``ilmos tables-check`` exits 1 when an error passes its
bound or is not finite, and ``tests/test_tables_interpolation.py`` runs the check on the
committed points and on cases just past and just inside each bound.

=========== ============ =================================================================
quantity    worst error  point
=========== ============ =================================================================
I_D         -0.99 %      nMOS ff 125 C, L 1.75, V_SB 0.25, V_DS 0.15, V_GS 0.085 (weak)
g_m         -1.09 %      same point
C_gg,total  +0.41 %      same point
=========== ============ =================================================================

The worst point is set by V_DS. In weak inversion at V_DS = 0.15 V (a few U_T) the current
still follows 1 - exp(-V_DS/U_T), which a 0.1 V grid step does not resolve. The same point
at V_DS = 0.2 V reads -0.02 % (a one-off run of ``check.simulate`` at nearby points, not
kept). Outside weak inversion the I_D errors stay within 0.75 % and the g_m errors within
0.97 % (pMOS ff 27 C at V_SD 0.15 V). The scheme was chosen between two candidates on
these same 20 points, so they are not an independent measure of it. Interpolating the
plain values instead of the logarithms and ratios gave a worst error of 1.78 % in I_D and
1.70 % in g_m (pMOS ss -40 C, L 0.2, V_SB 0.05, V_DS 0.85, V_GS 0.355, set by the
exponential dependence on V_SB), but within 0.52 % in moderate and strong inversion
(``make tables-check`` before the transform was added).

The same test builds one table (nMOS ff 125 C, the group of the worst point) on a
coarsened grid and runs the check at its point. With 0.2 V steps in V_DS the errors are
-2.10 % in I_D, -2.36 % in g_m and +0.92 % in C_gg, so every bound fails. With 50 mV steps
in V_GS they are -1.01 %, -1.21 % and +0.72 %, so only the C_gg bound fails, and only just.
The I_D and g_m cases of that grid stay in the test as listed misses (strict xfail): the
committed points do not catch a coarse V_GS grid through I_D or g_m.

In weak inversion (V_GS at least 100 mV below V_th and I_D above 1 pA/um) g_m/I_D stays
below 1/U_T in every table. Its largest value is 0.894 of 1/U_T at -40 C, 0.861 at 27 C
and 0.861 at 125 C. Every row has f_T equal to g_m/(2 pi C_gg,total) of the same row.

A rebuild of one table gives the same SHA-256 as the full build's index records for it,
and repeated lookups give identical values.

Build time
----------

The full build is 30 ngspice runs, one per device, corner and temperature, each on one
thread in its own folder, started from a pool of as many workers as the process has cores.
Timed as a whole process, ``ilmos tables --out <folder>`` over three runs after one
warm-up, pinned to two cores of an 8-core AMD EPYC host, it took a median of 78.3 s of
wall time (74.3 to 80.0 s) and 148.8 s of CPU time, with a peak of 375 MiB. Before the
post-layout twins and the junction fingers were added (50 devices a run instead of 115)
the same timing gave 41.2 s. The CI budget line for the tables is 5 minutes on 2 cores,
so it holds. The tables take about 930 MB of ``build/`` (``du`` of ``build/tables``).