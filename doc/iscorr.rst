######
iscorr
######

iscorr extracts IBIS models of the IHP sg13g2_io pads from transistor-level ngspice runs and checks any IBIS file of
those pads against the same transistor netlist on the same network.

Design
======

Extraction and checking share one path through the code. The kit's IO netlist is read from ``$PDK_ROOT``, a working
copy is written under ``build/netlist/``, and each pad and corner gets one worker process with one libngspice session
and its own run folder ``build/runs/PAD/CORNER/``. The session loads each deck once and alters source values between
points. Every run is single-threaded.

Each point is stored in the result cache under ``build/cache/``, keyed by the deck with every file it includes, the
alter and analysis lines, the wanted vectors, the corner, the library and the OSDI files. An entry that cannot be
read, lacks a wanted vector or holds wanted vectors of different lengths is simulated again, and one line on stderr
names its path.

Bounded analyses
----------------

Every analysis that a session runs (``tran``, ``dc``, ``ac``, ``op``) runs in ngspice's background thread, and the
session counts the points that the library reports: each accepted time point of a transient and each point of a
sweep. When the count passes the analysis's ceiling, the session halts the thread, removes the partial plot and the
circuit, and the run fails with a message such as ``halted after 2040003 accepted time points at t = 3.04e-08 s, past
the ceiling of 2040000 (50 x stop / step, with stop / step = 40800)``. Only the count decides, never a time. A halted
or failed run is never stored in the result cache. The session removes its circuit, and the next run loads its deck
afresh, because a halted sweep leaves its source at the last swept value and a deck with a line must not run on the
circuit that another transient has left (see Decks that stop). Each analysis writes one line to the session log
``build/runs/PAD/CORNER[/JOB]/ngspice.log`` with its points, their ratio to the points asked for, its ceiling and its
calls of the step callback (below). Other analyses (``noise``, ``tf`` and the like) are refused.

======================================  ==========================================================================
analysis                                points asked for
======================================  ==========================================================================
``tran tstep tstop [tstart [tmax]]``    tstop / tmax, or tstop / min(tstep, (tstop - tstart) / 50) without tmax
``dc``, one or two sweeps               the product of the sweep points
``ac lin``, ``dec``, ``oct``            the sweep points
``op``                                  1
======================================  ==========================================================================

The ceiling is 50 times the points asked for. The factor comes from the ratio of accepted to asked-for points over
935 analyses of ``iscorr extract`` of both built pads and ``iscorr check`` of both files, at commit 84e8ce8 with the
factor raised to 100 so that nothing was halted. The greatest ratio, 14.16, is a coarse first step of
sg13g2_IOPadOut4mA at fast on thevenin_midrail, so 50 leaves a margin of 3.5.

================================  ======  ======  ===============  ========
deck                              runs    median  95th percentile  greatest
================================  ======  ======  ===============  ========
transistor, gate networks         354     1.27    4.54             5.47
transistor, termination study     201     1.42    8.69             14.16
model, gate networks              90      1.49    2.57             12.30
model, termination study          60      1.25    4.02             5.40
V-t                               74      1.00    1.00             1.005
C_comp ramp                       6       1.02    1.02             1.017
I-V sweeps and points, C_comp AC  150     1       1                1
================================  ======  ======  ===============  ========

The CI run at commit 4f6e11e simulated 927 analyses cold, halted none, and reached the same greatest ratios of
14.16 and 12.30. The cold run at commit 839624a that measured the step calls below halted 13 transistor search runs of
the termination study at their ceiling, all on series_parallel and thevenin_midrail, 9 of them of sg13g2_IOPadOut4mA
at fast. A check of the study of sg13g2_IOPadOut4mA at fast at commit 1329c8c, before any counting of step calls,
halted the same 9 runs, so the margin of 3.5 no longer holds for the study. A sweep always gives exactly its points, so
for a sweep the ceiling is a guard. A transient that stops advancing keeps accepting points at steps of about 1e-22 s,
so the count ends it.

Points alone do not bound an operating point. ngspice bounds Newton iteration, gmin stepping and source stepping by
its own iteration counts, and where all three fail it falls back on a transient operating point, a transient of its
own that reports no point and that ``bg_halt`` cannot stop (the library logs ``Couldn't stop ngspice`` and runs on).
On the deck of ``test_operating_point_without_end_is_halted_by_its_step_calls``, whose DC point has no solution, it
ran on until its process was ended, calling the step callback (the synchronisation callback, see Step profile) all the
while with no point counted. Every analysis reaches it: ``tran``, ``op`` and ``ac`` before their first point, and
``dc`` at any point of its sweep, so the same bound applies to all four.

The session therefore also counts the calls of the step callback since the analysis's last point, or since its start.
The bound is 1000 calls. Past it, the callback makes every further step zero, which ends a transient operating point,
like any transient, with ``Timestep too small``. The run then fails with a message such as ``halted after 1001 calls of
the step callback before the first point, past the bound of 1000 calls without a point`` and is treated like a run
halted at its ceiling. If the thread still runs after twice the bound, the session halts it with ``bg_halt``. Each
analysis records its calls before the first point and the most calls between two points in ``analyses.json`` of its
run folder and in its log line.

The bound comes from these counts over the 1086 analyses of a cold ``iscorr extract`` of both built pads and
``iscorr check`` of both files, at commit 839624a, which counted without a bound. No analysis called back before its
first point, and no log holds ``Transient op started``. The greatest count between two points, 6, came from the
two transistor runs that stopped with ``Timestep too small``, sg13g2_IOPadOut16mA at slow on load_150r and at fast on
pullup_iovdd, so 1000 leaves a margin of 166. A sweep calls back only through the transient operating point. ngspice
starts that only after gmin and source stepping have failed, and their messages fail the analysis anyway, so the bound
ends no operating point that could have passed.

================================  ======  ==================  ======  ===============  ========
deck                              runs    before first point  median  95th percentile  greatest
================================  ======  ==================  ======  ===============  ========
transistor, gate networks         421     0                   4       4                5
transistor, termination study     285     0                   3       4                6
model, gate networks              90      0                   3       3                3
model, termination study          60      0                   2       3                3
V-t                               74      0                   2       2                2
C_comp ramp                       6       0                   2       2                2
I-V sweeps and points, C_comp AC  150     0                   0       0                0
================================  ======  ==================  ======  ===============  ========

The second column is the greatest count before the first point, and the last three are the median, 95th percentile
and greatest of each analysis's most calls between two points.

A thread that ``bg_halt`` cannot stop leaves the session stuck. That analysis and every later one of the session fail
with ``StuckSessionError``, which is the session's failure and never the deck's or the model's. It is no
``SimulationError``, and ``stop_reason`` never takes it for a stop, whatever its message says.

============================  ==============================================================================
module                        contents
============================  ==============================================================================
``iscorr/cli.py``             argument parsing, the worker pool and the commands
``iscorr/kit.py``             kit paths, the corner table, the pad catalogue, missed corners
``iscorr/netlist.py``         the working netlist, its stamp and the driver-off variants
``iscorr/spice.py``           the libngspice session through ctypes
``iscorr/cache.py``           the result cache
``iscorr/testbench.py``       the decks and the I-V, V-t and C_comp runs of one pad at one corner in one session
``iscorr/extract.py``         the extraction job and the assembly of the model from its measurements
``iscorr/tables.py``          point placement and checked interpolation
``iscorr/ibis/``              data model, strict parser and writer
``iscorr/playback.py``        the behavioural subcircuit and its switching coefficients
``iscorr/networks.py``        the network files of the gate and the study, and the specification's form
``iscorr/checkpoint.py``      the runs of one check point, from the settling search to the model deck
``iscorr/check.py``           the check job, I-V midpoints, C_comp, the figures, the verdicts and the report
``iscorr/results.py``         the stored results under ``build/results/`` and their digests
``iscorr/metrics.py``         the five waveform metrics and the well-posed rule
``iscorr/pending.py``         the reading of ``signoff/pending`` for CI
``iscorr/hazard.py``          the measurement of the antenna diode workaround
``decks/``                    SPICE deck templates with ``string.Template`` placeholders
============================  ==============================================================================

Workers
-------

Each job of ``extract``, ``check`` and ``python3 -m iscorr.hazard`` runs in a fresh process of its own, at most
``-j`` at a time. The processes fork from a server that has imported iscorr and numpy once and holds no ngspice
session, so that no worker imports them again for its job. A worker that dies takes no other job with it. Its job runs once more in a fresh process, and one
line on stderr names the job by pad and corner, and for ``check`` by part and network as well. A job whose worker
dies again fails with its name and the exit code or signal of that worker. In ``check`` this fails its pad and
corner like any other failed job, and the other corners are still reported. ``extract`` and ``python3 -m
iscorr.hazard`` stop with one line and exit code 2. A shared worker pool is not used, because one death breaks the
whole pool, and the pool of this Python watches only the workers that it knew when it last woke up.

Commands
--------

=====================================================  ===================================================
command                                                result
=====================================================  ===================================================
``iscorr extract --pad PAD -o build/ibis/``            one IBIS 7.0 file for the pad at typ, slow and fast,
                                                       package left out
``iscorr check FILE.ibs``                              findings, I-V and C_comp comparisons, the five
                                                       metrics on every network of the gate, and the
                                                       termination study
``iscorr check FILE.ibs --net NET.cir --corner slow``  the same on one network at one corner
``iscorr check FILE.ibs --part tables,playback``       the named parts of the check only
=====================================================  ===================================================

A pad is named as in the kit. The file name is the pad name in lower case, as the IBIS specification requires, and
``check`` accepts the kit's spelling of an existing file and says which file it read. ``check --pkg``, ``export`` and
``report`` are not built yet and say so.

Every command checks its arguments, files and folders before any simulation. On bad input it exits with code 2 and
one line on stderr that names the input. A file that cannot be read or written later in a run ends the command with
one line that gives its path and the reason.

=================================  ==========================================================================
command                            refused input
=================================  ==========================================================================
``extract``                        ``PDK_ROOT`` without ihp-sg13g2; an unknown pad (the line lists the kit's
                                   pads) or a kit pad not modelled yet; an unknown corner, or a ``--corner``
                                   list without each of typ, slow and fast; a fixture resistance that is not
                                   positive and finite; ``-j`` below 1; an output folder or its ``full/``
                                   that is a file, lies below a file or cannot be written; an IBIS file name
                                   there that is a folder or cannot be written; a working or results folder
                                   under ``build/`` that cannot be made or written
``check``                          ``PDK_ROOT`` without ihp-sg13g2; ``-j`` below 1; an IBIS file that is
                                   missing, a folder or unreadable; a network file that is missing, a folder,
                                   unreadable or without ``.subckt network pad probe``; a file in the gate's
                                   folder outside the specification's network form; a working netlist that is
                                   stale or unreadable; a working or results folder under ``build/`` that
                                   cannot be made or written; ``SIGNOFF_HEADER`` or ``SIGNOFF_NETLIST``
                                   naming a missing, unreadable file or a folder; ``SIGNOFF_VDD``,
                                   ``SIGNOFF_IOVDD`` or ``SIGNOFF_TEMP`` that is not a number or differs from
                                   the corner table
``python3 -m iscorr.hazard``       any argument; ``PDK_ROOT`` without ihp-sg13g2; a working folder under
                                   ``build/`` that cannot be made or written
``python3 -m iscorr.pending``      a pending list that is missing, a folder, unreadable or not UTF-8 text; a
                                   row without a key and a reason of three words or more
=================================  ==========================================================================

``check`` ends the report of each pad and corner with one verdict, which is the same on its own and under signoff.

===========  ====================================================================================================
verdict      meaning
===========  ====================================================================================================
pass         every figure is within the bound of its spec row, and each metric has enough well-posed points
miss         a figure is outside its bound, or the model could not be measured on a well-posed point
undecided    no figure misses, but a metric has fewer well-posed points than needed
===========  ====================================================================================================

The bounds are read from the spec rows of ``signoff/iscorr.limits.toml``, which give the same bounds to every pad.
On the gate's networks each metric needs as many well-posed points as the row of ``well_posed_points`` asks. With ``--net`` it needs that many or one per network given, whichever is fewer, so a
single network needs one.

==========  ======================================================================================================
exit code   ``check`` on its own
==========  ======================================================================================================
0           every verdict is pass
1           a verdict is miss or undecided
2           bad input, a failed set-up, a transistor deck that stops at every nudged step, a transistor
            waveform that cannot be measured (see Well-posed rule), or a job whose worker died twice; the other
            corners are still reported
==========  ======================================================================================================

Under signoff, ``check`` prints its verdict and then its figures, and exits 0 once they are printed, so that the spec
rows judge them. It still exits 2 when the transistor side fails.

Corners
=======

The corner table is kept once, in ``signoff/iscorr.limits.toml``, and iscorr reads it from there. The IBIS column
follows from the process: tt is typ, ss is min and ff is max. The model sections are those that signoff writes into
its header, so a check under signoff and a check on its own load the same models.

=======  ======  =======  ========  ========  ==========  =========  ================
corner   column  process  diode     resistor  vdd (V)     iovdd (V)  temperature (C)
=======  ======  =======  ========  ========  ==========  =========  ================
typ      typ     tt       dio_tt    res_typ   1.20        3.30       25
slow     min     ss       dio_ss    res_wcs   1.08        3.00       125
fast     max     ff       dio_ff    res_bcs   1.32        3.60       -40
=======  ======  =======  ========  ========  ==========  =========  ================

C_comp under ``[Model]`` is ordered by value. ``[C Comp Corner]`` pairs the values with the corners, and the check
reads it. A file without ``[C Comp Corner]`` is paired by rank with the driver-off charge of the transistor pad at
the three corners, and the check says so.

Pads
====

The built pads are sg13g2_IOPadOut4mA and sg13g2_IOPadOut16mA. sg13g2_IOPadOut16mA misses the gate at every corner
(see Results), so only its full file under ``build/ibis/full/`` is written and it stands on ``signoff/pending``.
The ports of both (vss vdd iovss iovdd c2p pad) are read from the kit netlist at run time. An output-only pad has no enable, so the working netlist holds a driver-off variant
``PAD_off`` that instantiates the pad's own output clamps and diodes with the N gate tied to iovss and the P gate to
iovdd. The clamp tables and C_comp come from that variant. The other pads of the plan stand on ``signoff/pending``.

Working netlist
===============

``extract`` writes ``build/netlist/sg13g2_io.spi`` and a stamp beside it. The stamp is the SHA-256 of the kit's IO
netlist, the kit's ``diodes.lib`` and the generator. ``extract`` writes the netlist again when the stamp differs.

The working netlist is derived from the kit alone, so ``check`` writes it and its stamp when the netlist is missing,
after every other input has passed. A vendor's file of a kit pad can thus be checked in a folder where ``extract``
has not run. ``check`` never writes an existing netlist again. It stops when the stamp is missing or differs, so a
model is never checked against a pad that the kit no longer holds. The stamp does not cover the working netlist
itself, so a planted netlist fault survives into the check.

Antenna diodes
--------------

The kit's antenna diode models (dantenna, dpantenna) combine a transit time of 0.7 us with a soft breakdown (nbv).
ngspice-45 stops every pad transient with ``Timestep too small`` once a driver gate nears 0 V. The working netlist
therefore renames both subcircuits and their models with the prefix ``iscorr_`` and drops nbv. The test
``tests/test_spice.py::test_kit_antenna_diodes_still_stop_a_pad_transient`` shows that the kit's own models still fail, so that the
workaround can go once they converge.

Both figures below come from ``python3 -m iscorr.hazard`` at commit e665c42. The DC clamp current with the driver off
agrees between the kit's models and the working models over -3.6 V to 7.2 V at every corner.

======================  ======  ==================  =================================
pad                     corner  largest current     worst difference (where larger
                                (mA)                than 1 uA, relative)
======================  ======  ==================  =================================
sg13g2_IOPadOut4mA      typ     27.5                1.2 nA (0.12 %) at 3.67 V
sg13g2_IOPadOut4mA      slow    28.9                5.1 nA (0.56 %) at 3.29 V
sg13g2_IOPadOut4mA      fast    26.2                0.27 nA (0.03 %) at 4.00 V
sg13g2_IOPadOut16mA     typ     105.7               1.2 nA (0.13 %) at 3.63 V
sg13g2_IOPadOut16mA     slow    110.8               4.9 nA (0.55 %) at 3.24 V
sg13g2_IOPadOut16mA     fast    101.1               0.26 nA (0.03 %) at 3.97 V
======================  ======  ==================  =================================

The 20 % to 80 % edge times into 50 ohm with nbv dropped agree with those with the transit time dropped instead to
within 0.004 % at every corner of both pads. For sg13g2_IOPadOut16mA at typ they are 446.15 ps rising in both
versions, and 529.42 ps falling with nbv dropped against 529.41 ps with the transit time dropped.

Measurements
============

=========================  ==================================================================================
quantity                   fixture and method
=========================  ==================================================================================
[Pulldown]                 driver low, pad swept by DC; pad current less the driver-off current at the same
                           voltage
[Pullup]                   driver high, same sweep; tabulated against iovdd minus the pad voltage
[GND Clamp]                driver off; the current returned by iovss
[POWER Clamp]              driver off; the current returned by iovdd, tabulated against iovdd minus the pad
                           voltage
[Rising Waveform],         R_fixture to 0 V and to iovdd, package left out; transient from the c2p edge at
[Falling Waveform]         t = 0 (a 100 ps ramp), run until the last quarter moves less than 0.1 % of the swing,
                           at a step that halves until the waveform stops moving (see V-t tables)
[Ramp]                     20 % to 80 % of the swing; rising into R_fixture to 0 V, falling into R_fixture to
                           iovdd
C_comp                     driver off; small-signal AC at 10 MHz at 17 bias points from 10 % to 90 % of iovdd,
                           averaged, with any point more than 20 % off its neighbours reported and left out
=========================  ==================================================================================

I-V tables
----------

All corners are swept over one table range, -3.6 V to 7.2 V, so the pad is swept from the lower of -3.6 V and
iovdd - 7.2 V to the higher of 7.2 V and iovdd + 3.6 V. The DC sweeps step 5 mV with ``reltol=1e-6``. The default
reltol of 1e-3 left the same point 0.2 % of full scale apart between two sweeps that reached it from different
voltages. Where the second difference of a table over three grid points exceeds 0.1 % of its full scale, the sweep
adds points every 1 mV. The output stage of both pads has such a bend near 5.92 V at the fast corner, where a table
on the 5 mV grid missed a fresh sweep at a midpoint by 0.22 % of full scale.

The table points are placed on the shared grid of the three corners, greedily at the worst point, until linear
interpolation between them is within 0.1 % of each column's full scale everywhere, and never beyond 100 points.
``extract`` prints the count and the error of each table.

V-t tables
----------

The transient uses Gear integration (see Special cases). Each run first finds its stop time at a maximum step of
10 ps. The stop time starts at 20 ns and doubles, at most three times, until the last quarter of the run moves less
than 0.1 % of the swing. The maximum step then halves at that stop time, at most four times, until the waveform moves
by less than 0.1 % of its swing between two successive runs, which is the tolerance of the written table. The
movement is the largest difference between the two runs, each read as linear between its points, at every time
point of either run. The finest run is kept. A waveform that still moves by 0.1 % or more after the fourth halving
fails the extraction with the pad, corner, edge, fixture, step and movement named, and so does a run whose vectors
are empty, differ in length or do not span the stop time. ``extract`` prints the finest step of the three corners and
the largest movement for each table, and ``build/results/PAD/extract.json`` keeps both for each corner.

In the extraction of CI at commit d98b7c5 every waveform of both pads converged at 5, 2.5 or 1.25 ps, and the kept
runs moved by 0.004 % to 0.099 % of the swing from the run before.

The three corners share one time column, made from the union of their time points, and a corner that settled earlier
holds its final value. Up to 1000 points are placed until linear interpolation is within 0.1 % of each column's
swing; the written tables hold 72 to 110 points.

Fixture resistance
------------------

R_fixture is 50 ohm for every pad, and no other rule is in use. The fixture is never chosen by the results of the
check, because the gate's networks must stay unused by the extraction. ``extract --fixture`` takes another value for
a trial and says so in its log. A trial is judged on networks outside the gate and outside the termination study,
and none is adopted.

Check
=====

``check`` parses the file strictly, prints its findings section, compares the I-V tables and C_comp with fresh
simulations, and plays the model back on each network.

The check has three parts, and ``--part`` runs some of them. Without it all three run, and with ``--net`` the first
two. Each part of each corner is split into jobs: the tables are one job, and every network is a job of its own. Each
job runs in its own process and run folder, ``build/runs/PAD/CORNER/PART-NETWORK/``, so ``-j`` spreads the networks of
one corner over several cores. The results of each part are stored in ``build/results/PAD/CORNER/PART.json`` with two
digests, both taken before the jobs start. The file digest is the SHA-256 of the bytes that the parser read. The method
digest covers the package source, the decks, the networks, the working netlist, the corner headers, the ngspice
library, the OSDI files and the bounds of the spec rows, since the stored verdicts and study misses were judged under
them. A file or project that is rewritten while the check runs therefore never lends its digests to the figures of
the one before.

==========  ============================================================  ================================================
part        content                                                       figures
==========  ============================================================  ================================================
tables      findings, I-V tables at the midpoints, C_comp                 ``ccomp_error_score``, ``iv_midpoint_error_pct``
playback    the five metrics on every network of the gate                 the five error figures, ``well_posed_points``
study       the five metrics on the termination study's networks          none, and no verdict
==========  ============================================================  ================================================

A table keyword such as [Pulldown] or [Rising Waveform] takes nothing but a comment on its own line. A row written
there is refused with its line number rather than dropped.

Playback
--------

The behavioural subcircuit implements the IBIS equation. The pad current is Ku(t) times the pull-up table plus Kd(t)
times the pull-down table, plus both clamp tables and C_comp times dV/dt. The tables become B-sources with
``pwl()``, which ngspice extrapolates linearly beyond the table ends. Ku(t) and Kd(t) are solved at every time point
of each edge from the two waveforms into the 0 V and iovdd fixtures, with the C_comp current included, and enter the
deck as PWL sources timed from the stimulus edges. A file with one waveform per edge is solved with Ku + Kd = 1, and
a file with [Ramp] alone gets Ku and Kd that move linearly over the 0 to 100 % time of the ramp. The check prints which
method it used.

The transistor pad and the behavioural pad run in two decks of the same template family, driven by the same c2p
stimulus on the same network, and the level windows of both come from the transistor deck.

Networks
--------

The gate is the specification's network form: a series resistor from the pad (left out at 0 ohm), one lossless line
with stated Zo and Td to the probe, and one capacitance from the probe to ground, with no DC path at the far end.
Every file in ``tests/cases/*.cir`` is a check point of the gate at every corner of every pad. ``check`` refuses a
file of any other form from that folder, names the element that breaks the form, and names the folder of the
termination study, where a network with a DC path at the far end belongs. A network given with ``--net`` may have any
form and is checked alone.

The gate holds fifteen networks. Six were written with the first landing. The other nine were fixed before any of
them was run, by an L9 orthogonal array over series R of 0, 30 and 60 ohm, Zo of 30, 60 and 90 ohm, Td of 0.05, 0.39
and 3 ns and probe capacitance of 0.5, 3.2 and 20 pF. The generator ``tests/cases/gate_networks.py`` and the table of
all fifteen networks sit beside the files, and a test compares the files with the generator. None of them is used by
the extraction, and a network that misses stays in the list.

The stimulus rises at 2 ns, falls after one half period and rises again after another. The half period and the
maximum time step are set as the well-posed rule describes. A network that refers to ``{iovdd}`` takes the corner's
iovdd in both decks. ngspice sets no breakpoint where a delayed edge reaches the far end of a line, so a step that
suits the line can still leave a fast far-end edge with a handful of points.

The lossless lines keep ngspice's own breakpoint control. A line sets a breakpoint one delay after each reversal of
the slope of its incident wave whose smaller slope exceeds its ``ABS`` in V/s, 1 by default, and the solver's own
noise in a settled level reverses that slope at almost every time point, so a settled stretch is stepped finely
whatever the maximum step. ``python3 bench/line_breakpoints.py`` runs the transistor deck of sg13g2_IOPadOut4mA at
slow on r60_z30_td3n_c3p2 with a half period of 1280 ns at a uniform maximum step of 3 ns. As written, the run takes
27,676 time points and 16.1 s, and with ``ABS=1e5`` it takes 3,025 and 2.1 s (run at commit 668399e). The check does
not raise ``ABS``, because the breakpoints that it drops also serve real edges. The check of CI at commit 3cbc6a7,
which set ``ABS=1e5`` on every line, read the fall time of the transistor reference of sg13g2_IOPadOut4mA at typ on
terminated_line 0.88 % longer at 93 ps than the check of CI at commit 4f6e11e at the same step
(``python3 bench/check_cost.py compare``), while its halving rule saw it move by 0.27 % only.

Well-posed rule
---------------

Each point is first made measurable on the transistor waveform, in three stages.

1. The settling search finds the half period. It runs the transistor deck at a uniform maximum step of 0.93 ns, or
   0.93 times the line delay where that is shorter, up to the second rising edge. Its half period starts at 20 ns
   and quadruples until both level windows are settled, up to 1280 ns, six doublings from the start. A level window
   is settled when the probe stays within 5 mV of its final value, taken at the end of the window, from the start of
   the window to its end. Where a run of half period H settles after a quadrupling, the same run also shows whether
   H / 2 would settle. Its high window of H / 2 lies before the falling edge, where both runs are the same, and its
   low window is read the same time after the run's own falling edge. If both settle, the half period is H / 2. The
   lines' breakpoints can hold a coarse run to steps so short that it passes its ceiling at every nudge
   (sg13g2_IOPadOut4mA at fast on thevenin_midrail at 930 ps). The fine stage then doubles the half period itself
   from 20 ns, with spans that cover the whole of it.
2. The fine stage runs with a step profile: a fine maximum step from each stimulus edge to where the edge has settled,
   and a coarse one elsewhere (see Step profile). The fine step starts at 0.93 times the smaller of 0.2 ns and a
   fifth of the line delay and halves, at most six times, until each 20 % to 80 % edge holds 20 time points. A fine
   run whose level windows are not settled doubles the half period, and one whose delay exceeds the search's by more
   than 10 % runs again with spans that reach its own.
3. The reference is then converged. Its partner is the run at twice its step: the run before the last halving for
   edge points, or else a run of its own. The reference stands when the partner moved no well-posed metric by a
   quarter of the tolerance or more. The tolerance is 0.5 % for the edge times and the duty cycle and 1 mV for the
   levels. Otherwise the step halves, at most four more times, until no well-posed metric moves by the whole
   tolerance between two successive runs, and the finer run is kept. The partner needs the smaller share because
   convergence need not be monotonic. On tline_probe at slow, sg13g2_IOPadOut4mA moved its fall time by 0.17 % from
   372 ps to 186 ps and by more than 0.5 % from 186 ps to 93 ps.

The model deck runs at the step of the kept run, with spans that reach past the start of each level window. A transistor waveform that still cannot be
measured fails the check of its pad and corner with the network named. That is a waveform without a crossing, one
that has not settled after the last doubling, one with an edge of too few points after the last halving, one that
still moves after the last halving for convergence, or one whose deck stops at every nudged step (see Decks that
stop).

Step profile
------------

ngspice keeps one maximum step for a whole transient and does not read it again when a halted run resumes, so the
session caps each step itself through the synchronisation callback of the shared library. Inside a span the step is
at most the fine step, and a step that would pass the start of a span ends there. A span runs from a stimulus edge
to one third of the half period plus 1.1 times the search's delay plus one coarse step past it, which covers the
span in which the well-posed rule counts crossings, or to the settle time where that comes first. Elsewhere the
step is at most 16 times the fine step and never
more than 0.93 times the line delay, since a longer step stops the lossless line with ``Timestep too small``
(sg13g2_IOPadOut4mA at slow on heavy_load, a 0.2 ns line, at 0.25 ns). Halving the fine step halves the coarse step
below that cap. The profile is part of the cache key of the run.

The settle time is read from the search run. It is the later of the rising and the falling edge's time from the
stimulus edge to the first point after which the probe stays within 5 % of the swing of the level it goes to, plus
two search steps. The metrics read no threshold within 19 % of the swing of a level, so a coarse step past the
settle time can neither hide nor move a crossing while the waveform stays within 10 % of the swing. The kept
reference is checked against that band from the end of each span to the start of its level window, the second
rising edge included. Where it strays, the fine stage runs again from the kept step with spans that reach the level
windows, under the reason "spans widened". A transistor run at a nudged step after a model deck stopped takes the
spans to the level windows as well, since no check of the band follows it.

Once the callback is installed, the library shortens a step that would pass its stop time so that it ends 1.1 delmin
short of it, and the short step left then stops the run with ``Timestep too small``. The library's stop time can lie
an ulp or two from the one that the session reads from the analysis line, so the callback ends every step of every
transient at least four ulps before the stop, which the library takes as the end. The callback cannot be removed
again, since a null callback leaves the library calling a null pointer, so it stays installed for every transient of
the session, including those of ``extract``.

Decks that stop
---------------

ngspice stops a transient with ``Timestep too small``, or never returns, where a time point falls a rounding error
away from a breakpoint of a lossless line, and another step moves them apart. A run that stops and a run that is
halted at its ceiling or at its bound of step calls (see Bounded analyses) are treated alike. The error of a stuck
session is neither a stop nor a failure of the deck.

* Where a transistor deck stops, it runs again at 0.9 times the step, at most three times. A transistor deck that
  stops at all four steps fails the pad and corner.
* Where the model deck stops, both decks run again at 0.9, 0.81 and 0.729 times the converged step. A nudged step is
  finer than the converged one, so the reference stays converged, and the transistor deck runs again so that both
  decks share the step. The model's figures come from the first step at which both decks ran.
* The model is unmeasurable, with nan figures, only when its deck stops at every step at which the transistor deck
  ran. Its report line names each step and what happened there.
* Where the transistor deck runs at none of the nudged steps, the pad and corner fail as the transistor's, because a
  model deck that stops at the converged step alone does not tell a faulty model from a step that neither deck takes.

A second transient on a loaded circuit with a lossless line has corrupted the heap of the worker. Workers of the
check on series_parallel died with SIGSEGV, or with SIGABRT after glibc reported a corrupted heap, and a worker of the
study of sg13g2_IOPadOut4mA died with a general protection fault in a CI run at commit 4233be9. The session therefore
builds the circuit afresh after each transient on a deck that holds a line, with ngspice's ``reset``. It builds the
circuit again from the deck that ngspice has already read, without reading the model libraries and the netlist
again, and the run after it gives the same waveform, bit for bit, as a fresh session. ``python3 bench/circuit_reuse.py`` runs one point in fresh processes with the circuit kept, reset, or
removed and loaded again. At commit d7fc29e, which raised ``ABS`` on the lines, 5 of 20 runs of sg13g2_IOPadOut4mA at
slow on series_parallel died with the circuit kept. At commit 65646b7, with ``ABS`` raised in the same way, no run
died, but the 10 runs with the circuit kept gave two different sets of figures, while the 10 runs with the circuit
reset and the 10 with it removed all gave one and the same set. A worker that dies still runs its job once more (see Workers).
After a run that stops, is halted or fails in any other way, the session removes the circuit with ``remcirc`` instead,
so the retry at the nudged step loads the deck again and never runs on the circuit that has just stopped. A retry that completes is
stored in the result cache under the deck's key like any other run.

Every transistor run of a point shares one deck text, whose stimulus is that of the 20 ns half period. Each run
alters the stimulus to its own half period with ``alter @vc2p[pwl]`` before its transient, so ngspice reads the pad's
deck once a point, and the reset after a transient brings back the stimulus as written. An altered stimulus gives
the same waveform, bit for bit, as a deck that holds it.

Each point stores its tries, with the deck, half period, step, the reason the step was tried and the outcome, in
``playback.json`` and ``study.json``. A hang can come from the step alone. The model deck of sg13g2_IOPadOut16mA at
fast on r60_z60_td50p_c20 with a half period of 40 ns ran in 0.6 s at 2.4 ps and at 2.6 ps and never returned at
2.5 ps, where the transistor deck ran. Built through the product's bench at commit f0cc5ea, it was halted at 2.5 ps
after 2,040,003 accepted time points at 30.4 ns, 74.5 s after its start, and both decks ran at the first nudge,
2.25 ps.

A measurable point may still be ill-posed for some of its metrics. The rule is judged for each edge on the transistor
waveform alone, and an edge is ill-conditioned in two cases.

* One of its thresholds is crossed more than once between its stimulus edge and the start of the level window that
  follows. The second rising edge ends at the end of the run if that comes first.
* Moving one of its thresholds by 1 % of the swing moves the crossing by 5 % of the edge time or more.

The thresholds are 20 %, 50 % and 80 % on the rising and the falling edge, and 50 % on the second rising edge. Each
metric is ill-posed when an edge that it uses is ill-conditioned.

===========  ======================================
metric       edges it uses
===========  ======================================
rise time    rising
fall time    falling
duty cycle   rising, falling and second rising
high level   none
low level    none
===========  ======================================

A staircase near the 80 % threshold of the rising edge therefore makes the rise time and duty cycle of its point
ill-posed, while the fall time and the levels are still gated. An ill-posed metric is reported with its reason and its
error, never as a pass. Every pad and corner needs at least three well-posed points for each metric, and the
figure ``well_posed_points`` is the least of the five counts.

Model that cannot be measured
-----------------------------

A model whose deck stops, whose waveform lacks a crossing, or whose switching coefficients cannot be solved is the
model's miss and not a failed run. Its figures on that point are nan, the reason is printed, and the check goes on
with the other points. A nan on a well-posed point makes the pad and corner a miss, and under signoff it fails the
row, so a planted fault that breaks the model counts as caught.

Metrics
-------

All five are computed from the probe node, following IBIS-to-Spice Correlation: a story of 5 metrics, section
Example Spice Deck Excerpts.

===========  ================================================================  ==============
metric       definition                                                        error
===========  ================================================================  ==============
high level   mean over the middle third of the high half period                absolute, mV
low level    mean over the middle third of the low half period                 absolute, mV
rise time    20 % to 80 % of the measured swing, first crossings after the     relative, %
             rising stimulus edge
fall time    80 % to 20 % of the measured swing, after the falling edge        relative, %
duty cycle   high time over period, at the 50 % crossings                      relative, %
===========  ================================================================  ==============

The windows start one third of a half period after the stimulus edge plus the transistor's delay to the bootstrap
threshold, midway between the lowest and the highest value of the first period, and both decks use the transistor's
windows. A load that holds the low level far above ground still crosses that threshold. A missing crossing, a window outside the
run or a swing that is not positive is an error, never a zero.

I-V and C_comp comparisons
--------------------------

Each I-V table is compared with fresh DC sweeps of the transistor pad at the midpoints between its rows; the error is
given in percent of the column's full scale. C_comp is compared with the charge that the transistor pad takes with the
driver off over a slow ramp from 10 % to 90 % of iovdd and back, which cancels the leakage. The C_comp figure is the
error in percent of the larger of 5 % of the measured value and 10 fF.

Sign-off
========

Each written pad has two benches, both ``iscorr check`` on its file under ``build/ibis/``, and spec rows for every
corner that its file holds. The bench ``PAD_tables`` runs the tables part and ``PAD_playback`` the playback part with
two workers. A planted fault aimed at a table row then runs no playback. Under signoff the check reads
``$SIGNOFF_CORNER``, ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and ends with ``name = number`` lines, each a
magnitude. The termination study prints no figures for signoff and runs in ``python3 -m iscorr.pending``.

=======================  ============================================================  =========
figure                   meaning                                                       bound
=======================  ============================================================  =========
rise_error_pct           worst rise-time error over the well-posed points              5 %
fall_error_pct           worst fall-time error over the well-posed points              5 %
duty_error_pct           worst duty-cycle error over the well-posed points             5 %
high_error_mv            worst high-level error                                        20 mV
low_error_mv             worst low-level error                                         20 mV
ccomp_error_score        C_comp error in percent of the larger of 5 % and 10 fF        100
iv_midpoint_error_pct    worst I-V error at the midpoints, in percent of full scale    0.2 %
well_posed_points        least count of well-posed points over the five metrics        at least 3
=======================  ============================================================  =========

The level figures of a good model are a few tenths of a millivolt, which signoff's unit guard reads as a missing
prefix, so the playback benches list them in ``as_printed``.

A corner whose model misses a bound on the gate has a row ``iscorr-plan:corners:PAD/CORNER`` on ``signoff/pending``
with its measured error. ``extract`` reads these rows. It writes a missed min or max corner as NA in every table and
in [C Comp Corner], orders [Model] C_comp from the corners that remain, and states in [Notes] the NA column, its error
and that readers fall back to typ there; the pad's spec rows then carry ``corners`` with the pending row as the reason.
A miss at typ leaves the whole pad out of the written files, of the benches and of the spec rows. ``extract`` keeps
the whole model in ``build/ibis/full/`` in both cases. The [Notes] of that file state that the model misses the
specification's accuracy bound and is not signed off, with each missed corner's error and network from its pending
row.

``python3 -m iscorr.pending`` prints every row of the pending list, with the current error beneath each corner and
termination row, and audits every row that states an error. It needs the termination study of each built pad and
corner, and the whole check where the corner is left out of the written file. It reads those parts from
``build/results/`` when both digests match, the file's (the written one, or the full one for a corner that is left
out) and the method's under the bounds in force, and otherwise runs ``iscorr check FILE --part ...`` on that file without gating, all its missing corners
in one run and the runs of both files at once.

``python3 -m iscorr.pending --gather`` makes and stores those runs and audits nothing. CI starts it at the lowest
priority when the sign-off starts, so that it takes the cores that the sign-off leaves idle, and the audit after the
sign-off reads what it stored. A file that changed in between, or a part that it failed to store, runs again in the
audit.

A corner row ``iscorr-plan:corners:PAD/CORNER`` begins with the worst error of one gate metric and its network, as in
``fall error -7.53 % on r0_z30_td50p_c0p5``. A termination row ``iscorr-plan:terminations:PAD/CORNER/NETWORK/METRIC``
begins with the error of its own metric, as in ``fall error +9.11 %``. Each of them then states its cause in one of
two forms. The form ``; cause measured at this point`` names the run that measured it and its commit. The form
``; cause not studied at this point`` names a studied point of the same class that the row resembles, or says that
none does.

The audit fails the list in these cases.

* A left-out corner passes. Its tables and its playback are judged together, so a tables miss keeps the row.
* A corner row's stated error is more than 0.05 off the signed worst error over the well-posed points of that metric,
  the worst stands on another network than the row names, or the error has no value.
* A study miss has no row, a termination row's point no longer misses, or its stated error is more than 0.05 off the
  current one or has no value.
* A corner or termination row states no cause in either form.
* A row under any other key states an error in % or mV, which no rule of the audit can check.
* A check cannot run, or a ``NAME:spec`` row stands on the list, since every spec row bounds an accuracy figure.

The difference of 0.05 is counted in the row's own unit. ``python3 -m iscorr.pending --rows`` prints the corner and
termination rows that the current figures call for, each with the cause ``cause not studied at this point``.

Rows of the pending list that belong to the plan carry the name ``iscorr-plan``, not ``iscorr``: signoff takes every
row under the configuration's own name as an item of one of its checks and refuses any other.

Planted faults
--------------

Each planted fault is a ``[[fault]]`` entry of ``signoff/iscorr.toml`` with its patch in ``tests/faults/``, whose
first lines say that it is a deliberate test bug. signoff applies the patch to a copy of the project, runs the entry's
build there and then the one spec row that the entry names. The fault is caught when that row turns from pass to
fail, so a fault that must fail two rows has two entries. The writer faults write the IBIS file of sg13g2_IOPadOut4mA
again with the patched writer, from the cached runs of the extraction. The netlist fault patches the working netlist
after the file was extracted from the sound one, so the check sets the sound model beside the faulty pad. Cache
entries and the netlist stamp are keyed on content, not on the project's folder, so a copy reuses the runs that its
patch leaves alone. sg13g2_IOPadOut16mA has no spec row, so no fault is planted on it.

The figures below are those of ``signoff run signoff/iscorr.toml`` at commit 1b4868d. A row's figure is its worst
over the three corners.

======================  ============================  ==================  ==============================================
entry                   patch                         row                 figure reached
======================  ============================  ==================  ==============================================
swapped_waveforms_high  ``swapped_waveforms.patch``   Out4mA_high         3600 mV at fast, iovdd at every corner
swapped_waveforms_low   ``swapped_waveforms.patch``   Out4mA_low          3600 mV at fast, iovdd at every corner
ccomp_units             ``ccomp_units.patch``         Out4mA_ccomp        1136200 % of the allowance at slow
nmos_length_fall        ``nmos_length.patch``         Out4mA_fall         25.44 % at slow, 21.94 % at the least
nmos_length_iv          ``nmos_length.patch``         Out4mA_iv_midpoint  28.27 % of full scale at slow, 19.85 % at the
                                                                          least
one_pulldown_point      ``one_pulldown_point.patch``  Out4mA_iv_midpoint  1.313 % of full scale at slow only
======================  ============================  ==================  ==============================================

With the waveform tables swapped, the playback is the transistor waveform inverted. Its edges alone could still
agree, but the level windows come from the stimulus edges, so each level misses by the whole swing. The check then
finds the model's high level below its low level and prints its rise, fall and duty-cycle figures as nan, which fail
those rows too. With C_comp a thousand times too large, the C_comp figure is read from the file and needs no
playback. The playback of that file is slow but measurable, and fails every playback row with finite figures: rise
errors of 276 % to 332 % and high-level errors of about 2.7 V. ``python3 bench/fault_spec.py NAME`` runs every spec
row at every corner on a copy with the fault NAME, and gave these figures at commit 2eeb349. A row without a value
at a corner fails there.

The netlist fault doubles the length of finger Xclamp_g1 of sg13g2_Clamp_N2N2D, one of the two NMOS fingers of the
final stage of sg13g2_IOPadOut4mA (instance Xnclamp), from 0.6 um to 1.2 um. On a copy with it, ``python3
bench/fault_spec.py nmos_length_iv`` at commit 2eeb349 failed the fall and I-V midpoint rows at each corner and
nothing else. ``python3 bench/nmos_length.py`` at commit 1b4868d gives the pad with and without it at typ, in one
run.

=====================================  ==========  ==========  ========
quantity                               sound       faulty      change
=====================================  ==========  ==========  ========
pull-down current at 0.4 V             1.6748 mA   1.2715 mA   -24.1 %
pull-down current at 1.65 V            3.6574 mA   2.9236 mA   -20.1 %
pull-down current at 3.3 V             4.0022 mA   3.2017 mA   -20.0 %
fall time on r0_z30_td50p_c0p5         1307.9 ps   1650.2 ps   +26.2 %
fall time on r60_z90_td390p_c0p5       3272.2 ps   3582.8 ps   +9.5 %
=====================================  ==========  ==========  ========

The sound column agrees with two other runs of the same pad. The typ column of the written [Pulldown] table holds
4.00218 mA at 3.3 V, and the check's transistor fall times at typ are 1307.9 ps and 3272.2 ps on the same networks.

The single-item case of the spec check is ``one_pulldown_point``. Its patch moves one point of the min column of the
[Pulldown] table of sg13g2_IOPadOut4mA, the row at -2.025 V, by -0.15 mA, which is 2.8 % of that column's full scale.
With ``python3 bench/fault_spec.py one_pulldown_point`` at commit 2eeb349 one item of 24 failed, Out4mA_iv_midpoint
at slow with 1.313 %, and every other row at every corner kept the figure of the sound file. No playback figure at
slow moved, so no network of the gate reached that point. A check that failed everything, or judged only the first
corner, would not give that result. The project's own checks over several corners or rows have single-item cases
among the tests: ``tests/test_cli.py::test_each_corner_is_judged_on_its_own`` and
``tests/test_pending.py::test_audit_names_only_the_one_stale_row_of_many``.

Results
=======

The figures below come from ``bash .ci/run`` on a clean clone at commit 4f6e11e. The rows of sg13g2_IOPadOut4mA come
from the sign-off's benches, and those of sg13g2_IOPadOut16mA from the checks of its full file that ``python3 -m
iscorr.pending`` makes in the same run. Errors are model minus transistor, each the worst over the points of the gate
where its metric is well posed. The level errors are in mV, the others in percent. The last column counts the
well-posed points of the rise time, the fall time and the duty cycle. Both levels are well posed on all fifteen points
of every pad and corner.

=======================  ======  =====  ======  ======  ======  =====  ==========  ==========  ===========  =======
pad                      corner  rise   fall    duty    high    low    C_comp      I-V         well-posed   verdict
                                                                       (% of       midpoints   points
                                                                       allowance)  (% FS)
=======================  ======  =====  ======  ======  ======  =====  ==========  ==========  ===========  =======
sg13g2_IOPadOut4mA       typ     -1.26  0.75    0.03    -0.06   0.01   3.5         0.092       12, 13, 11   pass
sg13g2_IOPadOut4mA       slow    -1.10  -0.59   0.04    -0.06   0.02   4.4         0.096       9, 13, 9     pass
sg13g2_IOPadOut4mA       fast    -1.46  -0.77   0.09    -0.05   -0.01  3.1         0.095       9, 9, 7      pass
sg13g2_IOPadOut16mA      typ     -2.94  -7.53   -0.26   -0.03   0.01   4.5         0.092       13, 15, 13   miss
sg13g2_IOPadOut16mA      slow    -2.87  -8.24   -0.37   -0.40   0.08   5.7         0.096       13, 13, 12   miss
sg13g2_IOPadOut16mA      fast    -2.93  -6.52   -0.08   -0.04   0.01   4.0         0.095       14, 14, 13   miss
=======================  ======  =====  ======  ======  ======  =====  ==========  ==========  ===========  =======

sg13g2_IOPadOut16mA misses the fall bound at every corner on r0_z30_td50p_c0p5, a 30 ohm line of 50 ps with a
0.5 pF probe driven straight from the pad, where the model falls faster than the transistor. At fast it also misses
by -5.12 % on r60_z90_td390p_c0p5. A miss at typ leaves the whole pad out, so no file of sg13g2_IOPadOut16mA is
written under ``build/ibis/`` and its three corners stand on ``signoff/pending``. Its rise times read 2.9 % short at
every corner (see Rise times of sg13g2_IOPadOut16mA).

The rise and fall times of these networks are ill-posed in the same run, each for a crossing that a 1 % threshold
shift moves by 5 % of the edge time or more, or for a threshold crossed more than once. They are reported with their
errors and not gated.

=======================  ======  ======  ======================================================================
pad                      corner  metric  networks
=======================  ======  ======  ======================================================================
sg13g2_IOPadOut4mA       typ     rise    r0_z60_td390p_c3p2, r0_z90_td3n_c20, tline_probe
sg13g2_IOPadOut4mA       typ     fall    r0_z90_td3n_c20, r60_z30_td3n_c3p2
sg13g2_IOPadOut4mA       slow    rise    r0_z60_td390p_c3p2, r0_z90_td3n_c20, r30_z60_td3n_c0p5, r60_z30_td3n_c3p2,
                                         r60_z90_td390p_c0p5, tline_probe
sg13g2_IOPadOut4mA       slow    fall    r0_z90_td3n_c20, r60_z30_td3n_c3p2
sg13g2_IOPadOut4mA       fast    rise    r0_z60_td390p_c3p2, r30_z30_td390p_c20, r30_z60_td3n_c0p5, r60_z30_td3n_c3p2,
                                         short_stub, tline_probe
sg13g2_IOPadOut4mA       fast    fall    r0_z60_td390p_c3p2, r0_z90_td3n_c20, r30_z60_td3n_c0p5, r60_z30_td3n_c3p2,
                                         r60_z90_td390p_c0p5, tline_probe
sg13g2_IOPadOut16mA      typ     rise    r60_z30_td3n_c3p2, tline_probe
sg13g2_IOPadOut16mA      slow    rise    r0_z90_td3n_c20, r60_z30_td3n_c3p2
sg13g2_IOPadOut16mA      slow    fall    r0_z90_td3n_c20, tline_probe
sg13g2_IOPadOut16mA      fast    rise    r60_z90_td390p_c0p5
sg13g2_IOPadOut16mA      fast    fall    r60_z30_td3n_c3p2
=======================  ======  ======  ======================================================================

The duty cycle of each of these points is ill-posed with it. ``build/results/PAD/CORNER/playback.json`` holds every
point with its reasons.

Termination study
=================

Networks with a DC path at the far end are no check points of the gate. They form the termination study in
``tests/cases/terminations/``: terminated_line, series_parallel, thevenin_midrail, pullup_iovdd and six lumped loads
behind a 20 ps line, listed with their values beside the files. ``check`` runs them at every corner as its study
part, with the same rules for the half period, the step and the well-posed metrics, and reports them in a section of
their own with the same five metrics and bounds. The study never gates: the verdict, the exit status and the figures
for signoff come from the tables and the gate alone. In CI the study runs in ``python3 -m iscorr.pending``.

Each well-posed study metric beyond its bound is a study miss, and each has its own row
``iscorr-plan:terminations:PAD/CORNER/NETWORK/METRIC`` on ``signoff/pending`` with its error and cause. Each written
file states in [Notes] that it was correlated on the specification's network form and gives the worst error of the
termination study from these rows. The CI run at commit 4f6e11e gave these worst errors over the well-posed study
metrics, in percent.

=======================  ======  ===========================  ===========================  ======
pad                      corner  worst rise error             worst fall error             misses
=======================  ======  ===========================  ===========================  ======
sg13g2_IOPadOut4mA       typ     5.28 on thevenin_midrail     12.29 on thevenin_midrail    2
sg13g2_IOPadOut4mA       slow    6.62 on thevenin_midrail     10.86 on thevenin_midrail    2
sg13g2_IOPadOut4mA       fast    4.06 on thevenin_midrail     5.71 on load_150r            1
sg13g2_IOPadOut16mA      typ     12.30 on pullup_iovdd        13.69 on thevenin_midrail    5
sg13g2_IOPadOut16mA      slow    9.79 on thevenin_midrail     14.70 on thevenin_midrail    3
sg13g2_IOPadOut16mA      fast    13.98 on pullup_iovdd        10.48 on thevenin_midrail    7
=======================  ======  ===========================  ===========================  ======

No study level error reaches 2 mV. The model is slower than the transistor on every study miss but one
(sg13g2_IOPadOut16mA at fast on load_150r, fall -6.08 %).

Cause at each point
-------------------

``bench/miss_cause.py`` measures the cause of each miss on the pending list at the point of its row, and the row
states it. It first plays back the checked file on the pad as the check does, which gives the row's error. It then
records the pad's N and P output gates on the same network over the point's half period, at the smaller of the
point's step and 5 ps, and drives the output stage alone with them. The stage must give the pad's rise or fall time
within 0.5 %, the convergence rule of the transistor reference, or the point gets no split. A model of the stage is
then made from its own 50 ohm fixtures to 0 V and iovdd, driven by the same gates, with the I-V tables and C_comp of
the checked file, and played back against the stage on the network. Its error is the part of the two-table form with
the gate timing of this load. The row's error less that part is the gate timing that the load imposes, with whatever
else differs between the fixtures and the network. The stage alone stops with ``Timestep too small`` in quiet
stretches far more often than the pad, so its runs may nudge the step 15 times where the check nudges 3 times.

The figures below come from ``python3 bench/miss_cause.py --ibis build/ibis -j 3`` at commit 1e4f759, run cold in
717 s on three workers. Errors are in percent and the gate part in points. The stage column is the stage alone
against the pad.

====================  ======  ==================  ======  ======  ======  =========  =========
pad                   corner  network             metric  row     stage   two-table  gate part
====================  ======  ==================  ======  ======  ======  =========  =========
sg13g2_IOPadOut16mA   typ     r0_z30_td50p_c0p5   fall    -7.53   +0.00   +5.48      -13.01
sg13g2_IOPadOut16mA   slow    r0_z30_td50p_c0p5   fall    -8.24   -0.00   +6.16      -14.40
sg13g2_IOPadOut16mA   fast    r0_z30_td50p_c0p5   fall    -6.52   stops   not run    not run
sg13g2_IOPadOut16mA   typ     load_100r_5p        fall    +7.67   -0.01   +6.63      +1.03
sg13g2_IOPadOut16mA   typ     load_47r_10p        fall    +6.09   -0.02   +3.84      +2.25
sg13g2_IOPadOut16mA   typ     pullup_iovdd        rise    +12.30  -0.02   +21.42     -9.12
sg13g2_IOPadOut16mA   typ     thevenin_midrail    rise    +10.34  -0.17   +14.33     -3.98
sg13g2_IOPadOut16mA   typ     thevenin_midrail    fall    +13.69  +0.06   +17.61     -3.93
sg13g2_IOPadOut16mA   slow    pullup_iovdd        rise    +7.10   -0.04   +12.57     -5.47
sg13g2_IOPadOut16mA   slow    thevenin_midrail    rise    +9.79   +0.03   +11.92     -2.13
sg13g2_IOPadOut16mA   slow    thevenin_midrail    fall    +14.70  +0.02   +17.72     -3.02
sg13g2_IOPadOut16mA   fast    load_100r_5p        fall    +9.11   -0.01   +5.96      +3.16
sg13g2_IOPadOut16mA   fast    load_150r           fall    -6.08   -0.01   +14.16     -20.24
sg13g2_IOPadOut16mA   fast    load_47r_10p        fall    +8.51   -0.01   +3.99      +4.51
sg13g2_IOPadOut16mA   fast    pullup_iovdd        rise    +13.98  +0.01   +21.77     -7.79
sg13g2_IOPadOut16mA   fast    terminated_line     fall    +9.70   -0.00   +13.28     -3.58
sg13g2_IOPadOut16mA   fast    thevenin_midrail    rise    +12.00  +0.13   +18.10     -6.09
sg13g2_IOPadOut16mA   fast    thevenin_midrail    fall    +10.48  -0.02   +16.16     -5.68
sg13g2_IOPadOut4mA    typ     thevenin_midrail    rise    +5.28   +0.02   +4.91      +0.37
sg13g2_IOPadOut4mA    typ     thevenin_midrail    fall    +12.29  +0.04   +9.61      +2.69
sg13g2_IOPadOut4mA    slow    thevenin_midrail    rise    +6.62   +0.37   +5.39      +1.23
sg13g2_IOPadOut4mA    slow    thevenin_midrail    fall    +10.86  +0.07   +9.78      +1.08
sg13g2_IOPadOut4mA    fast    load_150r           fall    +5.71   -0.05   +6.52      -0.81
====================  ======  ==================  ======  ======  ======  =========  =========

The stage alone stays within 0.37 % of the pad at every measured point. On 18 of the 20 termination rows the
two-table form is the larger part, and the model is slower than the pad because of it. The gate timing is the larger
part on the two measured corner rows, where the model falls too fast, and on two termination rows of
sg13g2_IOPadOut16mA at fast: load_150r, the one study miss where the model is faster (-20.24 points against
+14.16 %), and load_47r_10p, narrowly (+4.51 points against +3.99 %). On load_47r_10p at typ and fast and on thevenin_midrail rising for sg13g2_IOPadOut4mA at typ
the two-table part alone stays within the 5 % bound, and the row misses only because the gate part adds to it. Where
the gate part is negative, the two-table form alone misses by more than the row states, up to +21.77 % on
pullup_iovdd. The two-table part is not confined to loads with a DC path, since it reaches +5.48 % and +6.16 % on
r0_z30_td50p_c0p5, which has none. At fast on r0_z30_td50p_c0p5 the stage alone stops at every one of its 16 steps
from 3.767 ps to 0.7755 ps in the quiet high state, so that row states that no cause was studied there and names typ
on the same network as the point it resembles.

Studies of the two-table form
-----------------------------

Two studies show the mechanism of the two-table part on pads and corners as a whole. ``bench/termination_study.py``
studies the worst study points on the extracted files, the full file for sg13g2_IOPadOut16mA. Its default points
are sg13g2_IOPadOut16mA at slow on thevenin_midrail (fall +14.70 %, the worst of the study) and at fast on
pullup_iovdd (rise +13.98 %), and sg13g2_IOPadOut4mA at typ on thevenin_midrail (fall +12.29 %) and at fast on
load_150r (fall +5.71 %). Each point runs in its own worker with its own ngspice session. The figures below come from
one cold run at commit 13da302, ``python3 bench/termination_study.py -o build/study/final``, which took 814 s on two
workers.

(a) The transistor reference is converged. On the worst point, a quarter of the step with reltol 1e-4 moves the fall
time by -0.012 % and the rise time by -0.014 %, and an eighth of the step by -0.013 % and -0.015 %. On load_150r a
quarter of the step moves the fall time by -0.026 %. reltol 1e-4 alone moves no point by more than 0.005 %. Seven of
the sixteen reruns stopped with ``Timestep too small`` (a quarter and an eighth of the step on pullup_iovdd and on
the 4 mA thevenin_midrail point, an eighth on load_150r); the run prints them and they gave no figure.

(b) Ku and Kd solved with the model's own tables and C_comp from other fixture pairs differ from those of the 50 ohm
pair to 0 V and iovdd. The pairs are 150 ohm and 25 ohm to 0 V and iovdd, 50 ohm to 0 V and iovdd/2, and 50 ohm to
iovdd/2 and iovdd, each with a DC load. The largest difference over an edge is 0.197 in Kd of sg13g2_IOPadOut16mA at
fast on the falling edge, 0.47 ns after the c2p edge, from the pair to 0 V and iovdd/2. It is 0.116 at slow for the
same pad, 0.115 for sg13g2_IOPadOut4mA at typ and 0.130 at fast. A written file holds one pair of coefficients per
edge, so into a load with a DC path the output stage still switches as it did into the two 50 ohm fixtures.

(c) The DC fit below shows why the coefficients depend on the load.

(d) Finer V-t tables leave every miss in place, so the miss has no V-t interpolation cause and earns no wider bound.
Tables rebuilt at a tenth of the table tolerance from the extraction's own runs give a fall error of +14.53 % on the
worst point against +14.70 % with the written tables, and tables of up to 1000 points from runs at a quarter of the
step give +14.53 % as well. For sg13g2_IOPadOut4mA the same tables give +11.68 % and +12.13 % at typ on
thevenin_midrail, against +12.29 %, and +5.36 % and +5.49 % at fast on load_150r, against +5.71 %. The largest
reduction is 0.61 points.

``bench/output_stage_fit.py`` holds the output stage of each pad at the gate voltages of mid-edge and fits its DC
current. It records the N and P gates of the output stage when the pad crosses 50 % of its swing in each 50 ohm
fixture of the extraction, holds them there, sweeps the pad from 0 V to iovdd, and fits the swept current by least
squares as Ku times the pull-up table plus Kd times the pull-down table of the pad's own model, with the clamp tables
added unscaled. With both gates at a rail the fit gives the tables back, with Ku and Kd within 0.0012 of their
full-drive values and a worst miss of 0.12 % of the largest swept current. At the gate voltages of mid-edge no pair
of Ku and Kd fits: the worst miss is 9.7 % to 21.4 % of the largest swept current for both pads at every corner and
on both edges, always at 0 V or at iovdd. For sg13g2_IOPadOut16mA at typ, falling into 50 ohm to 0 V, the N gate
stands at 1.77 V and the P gate at 0.67 V, and the best fit, Ku of 0.55 and Kd of 0.20, misses by 1.35 mA at 3.3 V.
A partly-on output transistor is saturated over most of the sweep, so its current is not a scaled copy of the
full-drive table, and a load whose operating point lies away from the two fixtures' sees the difference. The run that
made these figures is ``python3 bench/output_stage_fit.py`` at commit 216d01e on the files extracted there, 5 s on a
warm cache.

The two-table form is what every IBIS simulator plays back, so the written files keep it, and no bound is widened
for the study. A form that holds on loads with a DC path needs the dynamics of the output gates, for example an
IBIS-ISS output stage under [External Model], which is later work.

Rise times of sg13g2_IOPadOut16mA
---------------------------------

The rise times of sg13g2_IOPadOut16mA read 2.9 % short at every corner, on short_trace at typ and fast and on
r30_z90_td50p_c3p2 at slow. ``bench/rise_bias.py`` records both gates of the output stage at typ in the four fixtures
of the extraction and on tline_probe, short_trace, long_line and heavy_load, and plays back variants of the model on
those networks. The figures below come from one run of it at commit 216d01e on the files extracted there (307 s).

On the rising edge the P gate crosses 50 % of its swing 1090 ps after the c2p edge into 50 ohm to 0 V and 1166 ps
after it into 50 ohm to iovdd, and between 1090 ps and 1093 ps on the four networks. The end of its swing follows the
load more strongly: it reaches 95 % at 1724 ps into 50 ohm to 0 V, 1924 ps into 50 ohm to iovdd, 1739 ps on
tline_probe and 1799 ps on short_trace. The predriver drives the output gates through a finite resistance, and the
load acts back on them through the gate-drain capacitance of the output transistors. The output stage alone, driven
by the gate waveform recorded on a network, gives the pad's rise time on that network within 0.1 %. A model made
from the stage's own two fixtures with the gates recorded on tline_probe plays back the rise time within 0.24 % on all
four networks, and with the gates of the pad's own fixtures it reads 0.39 % short on short_trace and 1.08 % short on
heavy_load. The model as written reads 2.94 % short on short_trace, 1.39 % on heavy_load and 0.52 % on long_line,
and its rise time on tline_probe is ill-posed. Most of the bias on short_trace therefore comes from the gate timing
that the load imposes on the network itself, which no pair of fixtures carries, and the later P gate of the iovdd
fixture adds to it.

The bias is not in the tables or the step. On short_trace, halving the check's step moves the rise error by
0.01 points, Ku and Kd solved at a 1 ps step by 0.005 points, fresh V-t tables played at full resolution by 0.04
points, fresh I-V tables at full resolution by 0.08 points and both together by 0.12 points. C_comp 10 % higher or
lower moves it by 0.21 points. The same stage driven by one load-independent gate waveform still misses its fall time
by 1.54 % on short_trace, which this study does not explain. The fall-time miss of sg13g2_IOPadOut16mA on
r0_z30_td50p_c0p5 is split in Cause at each point. On the falling edge the P gate crosses 50 % at 1142 ps into 50 ohm to 0 V
and at 1333 ps into 50 ohm to iovdd, against 1300 ps to 1359 ps on the four networks.

Budgets
=======

``bash .ci/run`` on a clean clone at commit 2e7e562 with an empty HOME, pinned to two cores (``taskset -c 0,1``) on
an otherwise idle machine, took 23 min 14 s (1,394 s), within the 30 minutes that the cost issue sets for the two
pads built now. The speed of the machine depends on what else runs on it. The run at commit 65646b7, with cold checks
of ``bench/check_cost.py`` and runs of ``bench/circuit_reuse.py`` on the other six cores in its first 19 minutes,
took 34 min 47 s, and its spec check spent 1,234 s of ngspice time on the same 272 analyses that took 799 s in the
run at commit 3ffac05. The runs at commits
4f6e11e and e77b01c each had another CI run beside them.

==================================================  ==============  ==============  ====================
step                                                commit 4f6e11e  commit e77b01c  commit 2e7e562
==================================================  ==============  ==============  ====================
tests                                               110 s           132 s           126 s
cold extraction of both pads                        227 s in turn   180 s at once   102 s after the tests
spec check of the sign-off                          623 s           400 s           298 s
planted faults of the sign-off, six entries         815 s           495 s           322 s
``python3 -m iscorr.pending``                       about 25 min    1,056 s         534 s after sign-off
whole run                                           54 min 45 s     38 min          23 min 14 s
==================================================  ==============  ==============  ====================

At commit 2e7e562 both extractions run beside the tests at the lowest priority and go on after them, and the pending
list's checks run beside the sign-off in the same way, so the table gives the time that each stage added. The checks
beside the sign-off finished 10 of their 108 jobs before it ended.

The largest resident set of any process at commit 4f6e11e was 108 MB. The pending list's run holds the termination
study of sg13g2_IOPadOut4mA and the tables, playback and study of sg13g2_IOPadOut16mA, all with a cold cache. Of the
fault run, nearly all the time goes to nmos_length_fall, whose copy runs every transistor deck of the gate again at
three corners. The writer faults and the single-item case reuse the copied cache and run only their model decks,
and nmos_length_iv runs only the tables. The comparison of ``extract`` with the same decks run as separate
``ngspice -b`` processes is not made yet and stands on ``signoff/pending``.

Cost of a check
---------------

A check point runs the transistor deck several times before its model deck runs once, and nearly all of its cost
lies in those transistor runs. ``python3 bench/check_cost.py run`` runs one pad and corner of ``check`` in a fresh
working folder with an empty cache, and prints the check's wall time, the floor (the sum of ngspice's own analysis
times over every analysis of the same check) and their ratio. ``python3 bench/check_cost.py table`` prints the runs of
each point from the tries that the check stores. Both runs below are sg13g2_IOPadOut4mA at slow, all three parts,
with ``-j 2`` on two cores (``taskset -c 2,3``) and the same IBIS file and working netlist. The machine ran other
work on its other cores during both.

========================  ================  ================
figure                    commit 347abbf    commit 4b8190d
========================  ================  ================
wall time                 440.4 s           332.3 s
floor                     785.8 s           503.9 s
wall over floor / 2       1.121             1.319
transistor time points    1,353,633         653,444
model time points         750,871           329,679
========================  ================  ================

The check therefore costs 1.33 times less wall time on two cores, with 1.56 times less ngspice time and 2.07 times
fewer transistor time points, well short of the factor of 3 that six pads need (see Projection). The time points
that remain are mostly those of the edges, which take more Newton iterations each than the settled points that were
removed. The lossless lines still step their settled stretches finely (see Networks), which is why the settling
search at a coarse step takes a quarter of the ngspice time. The wall time over half the floor rose from 1.12 to
1.32. The set-up of each job and each deck did not shrink with the analyses, and each transient on a deck with a
line now loads its circuit afresh (see Decks that stop).

In the tables each cell gives runs, time points and ngspice seconds, and the last column the share of transistor
time points that lie outside every span from a stimulus edge to the start of its level window, where the old check
stepped finely although nothing moved. Before, at commit 347abbf, the doublings of the half period and the
convergence run at half the step took 85 % of the ngspice time, and 44 % of the transistor time points lay in the
settled stretches.

===================  =======  =======  ==================  ===================  ================  ===================  ==================  =========
network              half ns  step ps  first               double               edge              conv                 model               settled %
===================  =======  =======  ==================  ===================  ================  ===================  ==================  =========
heavy_load           160      18.6     1 / 2128 / 2.6      3 / 21860 / 16.6                       1 / 22597 / 13.2     1 / 25674 / 0.8     40
long_line            160      46.5     1 / 966 / 0.9       3 / 9405 / 7.4                         1 / 9321 / 6.8       1 / 12170 / 0.4     40
lumped_load          160      9.3      1 / 3321 / 2.4      3 / 41399 / 31.0                       1 / 44296 / 26.0     1 / 46354 / 0.7     48
r0_z30_td50p_c0p5    20       4.7      1 / 6648 / 3.9                                             1 / 11933 / 14.1     1 / 14347 / 0.2     36
r0_z60_td390p_c3p2   80       36.3     1 / 1205 / 0.8      2 / 5454 / 3.9                         1 / 6243 / 3.8       1 / 9349 / 0.2      36
r0_z90_td3n_c20      640      93.0     1 / 546 / 0.5       5 / 22861 / 12.9                       1 / 18962 / 11.6     1 / 21863 / 0.3     40
r30_z30_td390p_c20   320      36.3     1 / 1272 / 0.8      4 / 25519 / 15.7                       1 / 23510 / 12.2     1 / 26512 / 0.4     41
r30_z60_td3n_c0p5    640      93.0     1 / 1090 / 0.8      5 / 48926 / 27.0                       1 / 23981 / 11.6     1 / 29249 / 0.4     32
r30_z90_td50p_c3p2   40       4.7      1 / 6290 / 4.1      1 / 11631 / 7.1                        1 / 22535 / 13.1     1 / 24491 / 0.4     43
r60_z30_td3n_c3p2    1280     93.0     1 / 1144 / 0.8      6 / 95639 / 50.9                       1 / 56295 / 24.8     1 / 63173 / 0.6     33
r60_z60_td50p_c20    320      4.7      1 / 5954 / 3.8      4 / 164803 / 89.1                      1 / 173087 / 86.9    1 / 174833 / 3.2    50
r60_z90_td390p_c0p5  80       36.3     1 / 1028 / 0.5      2 / 4807 / 2.2                         1 / 5881 / 3.9       1 / 9630 / 0.2      45
short_stub           80       27.9     1 / 1414 / 1.2      2 / 6688 / 2.6                         1 / 7845 / 2.9       1 / 10761 / 0.1     38
short_trace          80       14.0     1 / 2162 / 1.0      2 / 11575 / 7.6                        1 / 15009 / 9.1      1 / 17439 / 0.3     46
tline_probe          320      46.5     1 / 972 / 0.8       4 / 14669 / 8.9                        2 / 31382 / 18.8     1 / 23757 / 0.2     41
load_100r_5p         20       1.9      1 / 14635 / 6.4                                            1 / 28640 / 14.4     1 / 33905 / 0.6     45
load_150r            20       1.9      1 / 14591 / 7.7                                            1 / 28470 / 14.6     1 / 30036 / 0.3     47
load_220r_2p         20       1.9      1 / 14679 / 6.1                                            1 / 28609 / 16.8     1 / 34320 / 0.7     45
load_33r             20       1.9      1 / 14342 / 9.6                                            1 / 28260 / 19.2     1 / 30029 / 0.5     48
load_47r_10p         20       1.9      1 / 14735 / 7.8                                            1 / 28687 / 16.7     1 / 33995 / 0.7     45
load_83r             20       1.9      1 / 14437 / 10.1                                           1 / 28374 / 17.5     1 / 29978 / 0.5     47
pullup_iovdd         20       11.6     1 / 1603 / 1.1                           1 / 2604 / 1.5    2 / 11023 / 5.8      1 / 9665 / 0.1      54
series_parallel      20       5.8      1 / 2559 / 1.4                           4 / 17862 / 8.3   1 / 11400 / 8.2      1 / 13229 / 0.2     44
terminated_line      80       93.0     1 / 1596 / 0.9      2 / 13292 / 8.3                        1 / 9687 / 6.4       1 / 11737 / 0.2     62
thevenin_midrail     20       5.8      1 / 2264 / 1.7                           4 / 15965 / 10.4  1 / 11066 / 4.7      1 / 14375 / 0.3     48
all                                    25 / 131581 / 77.6  48 / 498528 / 291.3  9 / 36431 / 20.1  27 / 687093 / 383.3  25 / 750871 / 12.6  44
===================  =======  =======  ==================  ===================  ================  ===================  ==================  =========

After, at commit 4b8190d, the settling search replaces the doublings at the fine step, the step profile leaves
26 % of the transistor time points in the settled stretches, and the convergence partner at twice the step stands
for the run at half the step on 14 of the 25 points.

===================  =======  =======  ===================  ===================  ================  ===================  =================  ==============  =================  =========
network              half ns  step ps  search               first                edge              partner              conv               nudge           model              settled %
===================  =======  =======  ===================  ===================  ================  ===================  =================  ==============  =================  =========
heavy_load           160      37.2     3 / 6233 / 7.1       1 / 7431 / 7.0                         1 / 4583 / 3.2                                          1 / 10650 / 0.4    26
long_line            160      46.5     3 / 3100 / 3.0       1 / 3110 / 2.3                         1 / 2079 / 2.4       1 / 5301 / 6.1                     1 / 8196 / 0.3     19
lumped_load          160      18.6     3 / 10379 / 9.2      1 / 13049 / 10.9                       1 / 7912 / 5.9                                          1 / 15716 / 0.4    33
r0_z30_td50p_c0p5    20       9.3      1 / 1542 / 1.2       1 / 4862 / 3.7                         1 / 3239 / 3.3                                          1 / 7084 / 0.3     15
r0_z60_td390p_c3p2   80       36.3     2 / 1375 / 1.3       1 / 2217 / 2.1                         1 / 1544 / 1.2       1 / 3674 / 3.1                     1 / 6791 / 0.2     14
r0_z90_td3n_c20      640      186.0    4 / 6520 / 5.4       1 / 5838 / 6.1                         1 / 3648 / 3.1                                          1 / 8759 / 0.2     19
r30_z30_td390p_c20   320      72.5     3 / 4373 / 3.2       1 / 7617 / 5.6                         1 / 4846 / 3.2                                          1 / 10633 / 0.2    22
r30_z60_td3n_c0p5    640      93.0     4 / 22534 / 17.0     1 / 15544 / 13.4                       1 / 14669 / 12.1     1 / 16924 / 9.5                    1 / 18892 / 0.4    15
r30_z90_td50p_c3p2   40       9.3      2 / 5020 / 5.8       1 / 7395 / 6.8                         1 / 4359 / 3.0                                          1 / 9611 / 0.2     28
r60_z30_td3n_c3p2    1280     186.0    4 / 35284 / 29.1     1 / 31218 / 19.9                       1 / 29088 / 21.4                                        1 / 33877 / 0.7    16
r60_z60_td50p_c20    320      9.3      3 / 19181 / 14.9     1 / 49845 / 34.6                       1 / 29723 / 20.7                                        1 / 51797 / 1.2    30
r60_z90_td390p_c0p5  80       36.3     2 / 1109 / 1.6       1 / 1874 / 1.5                         1 / 1276 / 1.2       1 / 3203 / 1.6                     1 / 6666 / 0.1     17
short_stub           80       27.9     2 / 1561 / 1.0       1 / 2786 / 1.5                         1 / 1869 / 1.1       1 / 4660 / 3.6                     1 / 7553 / 0.2     15
short_trace          80       14.0     2 / 1959 / 1.4       1 / 4550 / 3.9                         1 / 2848 / 2.1       1 / 7992 / 5.2                     1 / 10690 / 0.3    19
tline_probe          320      93.0     3 / 5171 / 3.2       1 / 4568 / 4.7                         1 / 3881 / 2.7       1 / 6394 / 4.4                     1 / 10274 / 0.2    13
load_100r_5p         20       3.7      1 / 2847 / 2.4       1 / 9097 / 8.6                         1 / 5615 / 5.3                                          1 / 13982 / 0.3    23
load_150r            20       3.7      1 / 2695 / 2.7       1 / 8823 / 8.2                         1 / 5497 / 3.2                                          1 / 10315 / 0.3    24
load_220r_2p         20       3.7      1 / 2815 / 2.5       1 / 9113 / 7.0                         1 / 5649 / 4.2                                          1 / 14522 / 0.5    23
load_33r             20       3.7      1 / 2594 / 2.0       1 / 8586 / 7.8                         1 / 5315 / 3.7                                          1 / 10233 / 0.2    25
load_47r_10p         20       3.7      1 / 2767 / 2.3       1 / 9013 / 5.2                         1 / 5619 / 3.7                                          1 / 14201 / 0.2    23
load_83r             20       3.7      1 / 2671 / 1.0       1 / 8703 / 6.0                         1 / 5380 / 4.0                                          1 / 10179 / 0.3    25
pullup_iovdd         20       11.6     1 / 751 / 0.6        1 / 1449 / 0.8       1 / 2134 / 1.4                         2 / 7448 / 5.1                     1 / 7601 / 0.2     44
series_parallel      20       5.8      1 / 2310 / 1.4       1 / 2632 / 2.4       4 / 14411 / 11.2                       1 / 7935 / 5.9     1 / 2364 / 2.1  1 / 9507 / 0.2     37
terminated_line      80       93.0     2 / 8917 / 6.5       1 / 9278 / 5.3                         1 / 9087 / 8.7       1 / 7963 / 4.8                     1 / 11440 / 0.4    67
thevenin_midrail     20       5.8      1 / 1664 / 1.2       1 / 2244 / 1.3       4 / 12267 / 4.8                        1 / 6834 / 3.0                     1 / 10510 / 0.2    37
all                                    52 / 155372 / 127.2  25 / 230842 / 176.5  9 / 28812 / 17.3  22 / 157726 / 119.3  12 / 78328 / 52.4  1 / 2364 / 2.1  25 / 329679 / 8.2  26
===================  =======  =======  ===================  ===================  ================  ===================  =================  ==============  =================  =========

Spans that end where the edge settles
-------------------------------------

At commit 3ffac05 each fine span ends where its edge has settled rather than at the level window (see Step profile).
The table compares cold checks of all three parts at commit e9e40c3 and at commit 3ffac05, each run by
``python3 bench/check_cost.py run`` with ``-j 2`` on two cores of its own, the four checks of one commit at once on
eight cores, with the IBIS files and working netlist of the CI run at commit e9e40c3.

=======================  ======  ================  ================  =====================
pad                      corner  wall time (s)     floor (s)         transistor points
=======================  ======  ================  ================  =====================
sg13g2_IOPadOut16mA      typ     211.2, 191.9      303.5, 255.8      306,260, 240,523
sg13g2_IOPadOut16mA      slow    192.6, 176.4      280.9, 242.0      278,904, 221,474
sg13g2_IOPadOut16mA      fast    240.6, 203.3      355.4, 302.1      364,899, 308,039
sg13g2_IOPadOut4mA       slow    239.1, 202.9      354.9, 295.4      651,134, 548,696
=======================  ======  ================  ================  =====================

The cut is 8 % to 16 % of the wall time and 14 % to 17 % of the floor, less than the spans alone suggest. On a
network with a line the coarse step stays below 0.93 times the line delay. The 20 ps line of six of the ten study
networks holds the whole run to steps of 18.6 ps, five times the fine step, so a shorter span saves little there.
No point ran its spans to the level windows again. ``python3 bench/check_cost.py compare`` on the stored
results of both commits found every figure of a well-posed metric within its tolerance. The largest changes were
0.090 % on a fall time (sg13g2_IOPadOut4mA at slow) and 0.034 mV on a high level (sg13g2_IOPadOut16mA at slow), both
on the transistor side, and 0.021 % on a model edge. The rise time of sg13g2_IOPadOut4mA at slow on tline_probe,
ill-posed on both sides, moved by more.

Set-up of each run
------------------

At commit 3ffac05 the wall time of a check still stood 1.3 to 1.5 times above half its floor. Each transient on a
deck with a line loaded the pad's deck afresh, each half period of the search had a deck of its own, and each job
spawned a Python process that imported iscorr and numpy again. Commit 65646b7 resets the circuit instead of loading
it, alters the stimulus of one deck (see Decks that stop) and forks the workers from a server (see Workers). Both
commits ran side by side with ``python3 bench/check_cost.py run``, two cores each and the same inputs as above,
one pad and corner at a time.

=======================  ======  ================  ================  =======================
pad                      corner  wall time (s)     floor (s)         wall over floor / 2
=======================  ======  ================  ================  =======================
sg13g2_IOPadOut16mA      typ     222.9, 193.6      304.8, 310.0      1.463, 1.249
sg13g2_IOPadOut4mA       slow    259.6, 219.0      377.2, 379.7      1.376, 1.153
=======================  ======  ================  ================  =======================

The analyses are the same, and so is the floor within the noise of the machine. The wall time fell by 13 % and 16 %.
Every stored figure of the checks at commit 65646b7, transistor and model, is the same, bit for bit, as that of the
check at commit 3ffac05 beside it.

Figures before and after
------------------------

The change leaves every figure of a well-posed metric within the convergence tolerances of the reference, 0.5 % on
the edge times and the duty cycle and 1 mV on the levels. The comparison covers every point of both pads at every
corner, gate and study, from the check of CI at commit 4f6e11e and the check of the same IBIS files with the method
of commit 4b8190d (at fast for sg13g2_IOPadOut4mA, commit 37ed969, which adds the fall-back of a search that cannot
run). Every half period is the same but one, pullup_iovdd of sg13g2_IOPadOut4mA at fast, where the search found
20 ns settled and the old doublings had gone on to 40 ns. The steps differ where the convergence partner stood, and
the reference then sits at twice the old step.

=====================  ======  ===========================  ===============  ==================================
pad                    points  largest change of an edge    largest level    largest change of an error figure
                               or the duty cycle (%)        change (mV)
=====================  ======  ===========================  ===============  ==================================
sg13g2_IOPadOut16mA    75      0.32, transistor fall time   0.019            0.21 points, fall time
sg13g2_IOPadOut4mA     75      0.30, transistor rise time   0.70, model low  0.32 points, rise time
=====================  ======  ===========================  ===============  ==================================

``python3 bench/check_cost.py compare`` makes this comparison and ends with 1 where a figure of a well-posed metric
moved by its tolerance or more. Each point's changes stand in the report Figures of the check before and after the
cost cut. Ill-posed metrics moved by more on two points of sg13g2_IOPadOut4mA, tline_probe at slow and
r60_z30_td3n_c3p2 at fast, as a staircase near a threshold does.

The Results table of the check at the CI runs of commits 4f6e11e, e77b01c and 2e7e562 follows. Each cell gives
the three figures in that order.

=======================  ======  ================  ================  ================  ================  ================
pad                      corner  rise              fall              duty              high (mV)         low (mV)
=======================  ======  ================  ================  ================  ================  ================
sg13g2_IOPadOut4mA       typ     1.26, 1.29, 1.29  0.75, 0.77, 0.77  0.03, 0.03, 0.03  0.06, 0.05, 0.05  0.01, 0.01, 0.01
sg13g2_IOPadOut4mA       slow    1.10, 1.08, 1.08  0.59, 0.59, 0.59  0.04, 0.01, 0.01  0.06, 0.06, 0.06  0.02, 0.02, 0.02
sg13g2_IOPadOut4mA       fast    1.46, 1.46, 1.46  0.77, 1.21, 1.21  0.09, 0.09, 0.09  0.05, 0.05, 0.05  0.01, 0.01, 0.01
sg13g2_IOPadOut16mA      typ     2.94, 2.94, 2.94  7.53, 7.54, 7.54  0.26, 0.26, 0.26  0.03, 0.03, 0.03  0.01, 0.01, 0.01
sg13g2_IOPadOut16mA      slow    2.87, 2.87, 2.87  8.24, 8.24, 8.24  0.37, 0.37, 0.37  0.40, 0.40, 0.41  0.08, 0.08, 0.10
sg13g2_IOPadOut16mA      fast    2.93, 2.90, 2.92  6.52, 6.52, 6.52  0.08, 0.08, 0.08  0.04, 0.04, 0.04  0.01, 0.01, 0.01
=======================  ======  ================  ================  ================  ================  ================

The figures are magnitudes in percent where no unit is given. C_comp and the I-V midpoints come from the tables part,
which did not change, and are the same in all three runs. One figure moved by more than a rounding: the worst fall
time of sg13g2_IOPadOut4mA at fast went from 0.77 % on r30_z90_td50p_c3p2 to 1.21 % on r60_z90_td390p_c0p5 at commit
e77b01c. That point's fall was ill-posed before, its 20 % crossing moving 9.6 % of the fall time for a 1 % threshold
shift at the old reference step of 18.1 ps, and it is well-posed at the new step of 36.3 ps, with an error of 1.16 %
before and 1.21 % after. The well-posed points of rise, fall and duty cycle at that corner went from 9, 9 and 7 to 8,
10 and 7, and at commit 2e7e562 to 9, 10 and 8. From commit e77b01c to commit 2e7e562 the largest change is 0.012 mV
on the low level of sg13g2_IOPadOut16mA at slow, from 0.084 mV to 0.096 mV on short_stub.

Projection
----------

The projection takes the stage times of the two-core run at commit 2e7e562 and scales each with the pads that drive
it. The tests take 150 s. Extraction takes about 120 s a pad, from the cold extractions of 111 s and 133 s on two
cores at commit 3cbc6a7, and the part that runs beside the tests is not subtracted. Each written pad adds its spec benches, 298 s for sg13g2_IOPadOut4mA, and the
termination study of its 30 points in the pending run, about 5 s a point on two cores, from 534 s for 108 points
and the tables after the sign-off. The planted faults, 322 s, are taken as they are, aimed at one pad.

========================================  ============
part, six pads on two cores               time
========================================  ============
tests                                     150 s
extraction, 6 pads                        720 s
spec benches, 6 pads                      1,788 s
planted faults                            322 s
termination study, 6 pads of 30 points    900 s
whole run                                 about 65 min
========================================  ============

The budget is 60 minutes, and the parts that scale with the check points, 3,010 s, would have to cost about 1.1
times less again. The gate will also grow by the fresh networks of the driver-model issue, at least nine beside the
fifteen of today, which adds about 60 % to each pad's spec benches and brings the run to about 83 min. The budget
stands on ``signoff/pending``. A pad left out of the written files moves its gate from the spec benches to the
pending run at about the same cost.

Extraction
----------

Each corner job of ``extract`` writes ngspice's own seconds for every analysis to
``build/runs/PAD/CORNER/analyses.json``. At slow, sg13g2_IOPadOut4mA spends 53.4 of its 56.7 s of ngspice time on
the V-t runs, whose step halves to convergence over the whole 20 ns, 3.2 to 7.7 s per corner on the I-V sweeps and
0.02 to 0.12 s on the C_comp points, so fewer C_comp points would save nothing. A step profile on the V-t runs was
tried: after the run that finds the stop time, each later run took the fine step from 0 to 1 ns past the time from
which the pad stays within 0.025 % of the swing of its final value, and a coarse step after it. It cut the V-t ngspice
time 2.2 to 4.1 times and the cold wall time of an extraction about in half. ``python3 bench/vt_compare.py`` compares
the written tables of two cold extractions, and six of the 24 V-t columns of the two pads moved by 0.1001 % to
0.1035 % of the swing against the uniform runs, past the 0.1 % tolerance of a written table. The finest waveforms
moved by at most 0.033 %, but the three corners share one time column, so any change moves the points of every
column. The V-t runs therefore stay uniform, and the extraction budget stays on the pending list. The profiled code
is commit e5cedef, and the comparison ran at commit b87bde2 with three workers on a loaded machine.
Special cases
=============

Departures from the plan
------------------------

==========================================  ===================================================================
departure                                   reason
==========================================  ===================================================================
crossing-shift limit of 5 % of the edge     at 1 % of the edge time a straight edge (1.7 %) and a single-pole
time, not 1 %                               edge (3.7 %) fail; re-classifying the check points at 1 % left at
                                            most one well-posed point for any pad and corner
settling judged against the value at the    the end of the half period is where the next edge arrives at the
end of each level window                    probe, so a value taken there is never settled
transistor and model in two decks           the combined deck stopped with ``Timestep too small`` at 36.5 ns
                                            for sg13g2_IOPadOut16mA at typ on short_stub, while each half ran
                                            alone; the transistor deck is then cached across models
Gear integration in every transient deck    trapezoidal integration stopped sg13g2_IOPadOut4mA at fast on
                                            heavy_load at 127.7 ns in a quiet stretch; Gear moved the V-t edge
                                            times by 0.04 % or less
maximum step halved until each edge holds   the plan's step of 0.2 ns or a fifth of the line delay left a
20 points, at most six times                0.33 ns far-end edge with a few points, and sg13g2_IOPadOut4mA at
                                            typ on series_parallel still had 14 points after four halvings
transistor reference halved until its       at the check's 0.2 ns step the rise time of sg13g2_IOPadOut16mA at
metrics stop moving                         typ on thevenin_midrail read 7.8 % longer than at an eighth of the
                                            step with reltol 1e-4 (``bench/termination_study.py`` at the commit
                                            before the rule), which hid a rise error of about 10 %
a maximum step above 0.2 ns or a fifth      the cost plan of the check (plan, Budgets); the settled stretches
of the line delay in the settling search    and the search need no edge resolution, and every figure of a
and outside the spans of the fine stage     well-posed metric stayed within its convergence tolerance (see
                                            Figures before and after)
fine spans that end where each edge has     the cost plan of the check (plan, Budgets) asks for the fine step
settled, short of the level window          up to the level window, where crossings are counted; past the
                                            settle time no crossing can lie, the reference is checked for it,
                                            and no well-posed figure moved by a fifth of its tolerance (see
                                            Spans that end where the edge settles)
first step 0.93 times the smaller of 0.2    with a step that divides the line delay, the check of
ns and a fifth of the line delay            sg13g2_IOPadOut16mA at fast did not return: its model deck on
                                            r60_z60_td50p_c20 ran 0.6 s at 2.4 ps and at 2.6 ps and had not
                                            returned after 300 s at 2.5 ps
a deck that stops or is halted runs         sg13g2_IOPadOut16mA at fast on r0_z30_td50p_c0p5 stopped at 42 ns at
again at 0.9 times the step, at most        10 ps and ran at 5 ps, and at typ on load_47r_10p it stopped at
three times, a model deck together with     1.86 ps and ran at 1.9 ps and 1.7 ps; the time was each time one of
its transistor deck                         the line's breakpoints
delay threshold midway between the          a pull-up termination holds the low level of sg13g2_IOPadOut4mA
extremes of the first period                above half the high level, so half the maximum was never crossed
DC sweeps at ``reltol=1e-6`` with 1 mV      see I-V tables
points at sharp bends
pending rows under the name                 signoff refuses rows under its configuration's own name that name
``iscorr-plan``                             no check of its own
every spec row counts as an accuracy row    the rows bound playback, I-V midpoint and C_comp errors and the
on the pending list                         count of points behind them; none may be pending
check cases of a reduced file               one waveform per edge is solved with Ku + Kd = 1, and [Ramp] alone
                                            gives linear Ku and Kd
two benches for each written pad, tables    a planted fault runs every bench of its row at three corners, and
and playback                                the netlist fault must fail an I-V row without the playback of
                                            fifteen networks that its other entry already pays for
termination study outside the sign-off      a netlist fault reruns every transistor deck that it reaches, and the
benches, in ``python3 -m iscorr.pending``   study's ten networks gate nothing; CI on two cores stays within its
                                            budget only without them
==========================================  ===================================================================
