Device tables
=============

Every later step of the sizing tool (equations, optimiser, LO driver, proof) reads its
device quantities from tables swept from the PDK's own models, never from hand estimates.
The tables hold sg13_lv_nmos and sg13_lv_pmos at every process corner of
``cornerMOSlv.lib`` (tt, ss, ff, sf, fs) and at -40, 27 and 125 C, 30 tables in all.
``make tables`` builds them under ``build/tables/``, and ``make`` and ``make test`` build
them first.

Bench
-----

Each table is one ngspice run of ``ilmos/templates/mos_sweep.sp.j2``. The deck holds one
finger for each L and V_SB on the grid, 50 devices, each W = 5 um with ng = 1, which is
the form that Magic's extracted netlist simulates. The sources sit at ground, the gates
share one swept source and the drains another, and each bulk has its own fixed source. A
.dc sweep of V_GS inside V_DS solves all 50 devices at once. The drain current is read
through a 0 V source in series with each drain, so it is the terminal current that the
circuit sees. Every other quantity is an operating-point vector of the kit's PSP instance
(for example ``@n.x0.nsg13_lv_pmos[cgsol]``).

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

Quantities that scale with width are given per um of drawn width. Junction capacitances
use the kit's pre-layout default diffusion areas for ng = 1 (0.34 um by W on each side).

================================== ===== ===============================================================
column                             unit  meaning
================================== ===== ===============================================================
``id``, ``gm``, ``gds``, ``gmb``   A/um, drain current and small-signal conductances
                                   S/um
``vth``, ``vdsat``                 V     PSP ``vth`` (with body effect and DIBL) and ``vdss``
``cgg_intr`` ... ``css_intr``      F/um  PSP intrinsic capacitances ``cgg``, ``cgs``, ``cgd``, ``cgb``, ``cdb``, ``csb``, ``cdd``, ``css``
``cgs_ovl``, ``cgd_ovl``           F/um  overlaps as the model reports them (``cgsol``, ``cgdol``)
``cgb_ovl``                        F/um  gate-bulk overlap, the instance parameter ``lp_cgbov`` (no bias dependence)
``cdb_junc``, ``csb_junc``         F/um  junctions (``cjd``, ``cjs``)
``cgg_total``                      F/um  cgg + cgsol + cgdol + cgbov, the gate capacitance the circuit sees
``cgs_total``, ``cgd_total``       F/um  cgs + cgsol, cgd + cgdol
``cgb_total``                      F/um  cgb + cgbov
``cdb_total``, ``csb_total``       F/um  cdb + cjd, csb + cjs
``cdd_total``, ``css_total``       F/um  cdd + cgdol + cjd, css + cgsol + cjs (drain and source node to AC ground)
``gm_id``, ``gm_gds``              1/V,  g_m/I_D and intrinsic gain
                                   1
``ft``                             Hz    g_m/(2 pi C_gg,total)
================================== ===== ===============================================================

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
``pytest -s tests/test_tables.py tests/test_tables_second_simulation.py`` and
``make tables-check`` on tables built by ``make tables`` at the commit that added them.
The tables were rebuilt after a later clean-up and came out with the same SHA-256 for all
30 files.

The gate capacitances are checked by an .ac run of a plain deck, with the AC drive on the
gate for C_gg (Im Y_gg / omega at 10 MHz) and on the drain for C_gd. f_T is taken from the
same run as f \|h21\| at 100 MHz.

================================================== ============== ============== =============== ===========
bias (grid point)                                  C_gg,total     C_gd,total     f_T             \|h21\| = 1
================================================== ============== ============== =============== ===========
pMOS 5 um x 0.13 um, V_SG 0.6, V_SD 0.5, tt, 27 C   7.031 fF       2.413 fF       12.84 GHz       14.38 GHz
nMOS 5 um x 0.5 um, V_GS 0.7, V_DS 0.6, V_SB 0.3,  22.773 fF      3.197 fF       5.21 GHz        5.73 GHz
ss, 125 C
================================================== ============== ============== =============== ===========

The .ac figures and the table's totals agree to better than 1e-5 (the test's bound is 2 %
for the capacitances and 10 % for f_T). The pMOS intrinsic ``cgg`` is 1.98 fF of the 7.03
fF, so a table without the overlaps fails. The unity crossing of \|h21\| lies about 10 %
above g_m/(2 pi C_gg), because C_gd feeds the gate drive forward to the drain. The tables
define f_T by g_m/(2 pi C_gg,total).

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
``tests/cases/table_interpolation_points.csv`` (hand-written, each off every grid line,
both devices, all five corners and three temperatures, four of them in weak inversion)
against direct operating points (``make tables-check``, report in
``build/tables/interpolation.txt``). No pass mark is set on this figure.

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
warm-up, pinned to two cores of an 8-core AMD EPYC host, it took a median of 41.2 s of
wall time (40.1 to 43.1 s) and 78.8 s of CPU time, with a peak of 294 MiB. The CI budget
line for the tables is 5 minutes on 2 cores, so it holds. The tables take about 620 MB of
``build/`` (``du`` of ``build/tables``).