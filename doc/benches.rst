..
   ----------------------------------------------------------------------------
   benches.rst    measured bench figures of the stacks, leg and tapgen
   ----------------------------------------------------------------------------

=============
Bench Figures
=============

1 On-Resistance of the Stacks
=============================

The 4-high NMOS stack (``stack_n4``) and the 4-high PMOS stack (``stack_p4``)
are each biased with their conducting gate levels and carry 3 mA. The bench
reads the drop across every device and across the whole stack from one
operating point, and the on-resistance is that drop divided by 3 mA. The deck
is ``benches/stacks/ron.cir``.

1.1 Bias
--------

The bias of each stack is given below. The PMOS middle gates are each held
1.5 V below their own source by an ideal source, which is the least overdrive
allowed for a conducting PMOS stack.

============  ================================  =======================================
terminal      ``stack_n4``                      ``stack_p4``
============  ================================  =======================================
supply end    SNK at 1.0 V (DAC compliance)     VCC at 12 V
G1            3.3 V (T1)                        9.9 V (T3)
G2 to G4      3.3 V (T1)                        1.5 V below the source of each device
EL            3 mA forced in                    3 mA drawn out
bulk          tied to each source               tied to each source
GND           0 V                               0 V
============  ================================  =======================================

The corners are listed in the next table.

=========  ==============  ===========
corner     MOS section     temperature
=========  ==============  ===========
tt         ``mos_tt``      37 °C
ss_cold    ``mos_ss``      -20 °C
=========  ==============  ===========

1.2 Results
-----------

The stacks were run both on their schematic netlists and on their extracted
netlists, which carry the wiring resistance and capacitance of the layout. The
drop of each device is read between the stack's own ports, so on the extracted
netlist it includes the wiring between them. The NMOS stack gives the figures
below. Resistances are in Ω.

=======  ======  =========  =========  ======  =====  =====
corner   device  schematic  extracted  calc    ratio  ratio
                 sim        sim                sch.   ext.
=======  ======  =========  =========  ======  =====  =====
tt       N1      12.75      14.33      12.63   1.010  1.135
tt       N2      12.98      14.60      12.83   1.011  1.138
tt       N3      13.21      14.88      13.05   1.013  1.140
tt       N4      13.47      15.26      13.29   1.014  1.148
tt       stack   52.42      59.07      51.79   1.012  1.141
ss_cold  N1      10.77      12.34      12.51   0.861  0.986
ss_cold  N2      10.93      12.55      12.74   0.858  0.985
ss_cold  N3      11.10      12.75      12.99   0.855  0.982
ss_cold  N4      11.29      13.05      13.26   0.851  0.985
ss_cold  stack   44.09      50.69      51.50   0.856  0.984
=======  ======  =========  =========  ======  =====  =====

The PMOS stack gives the figures below. Resistances are in Ω.

=======  ======  =========  =========  ======  =====  =====
corner   device  schematic  extracted  calc    ratio  ratio
                 sim        sim                sch.   ext.
=======  ======  =========  =========  ======  =====  =====
tt       P1      22.57      24.16      22.15   1.019  1.091
tt       P2      36.11      37.85      34.63   1.043  1.093
tt       P3      36.11      37.85      34.63   1.043  1.093
tt       P4      36.11      37.83      34.63   1.043  1.092
tt       stack   130.90     137.69     126.05  1.038  1.092
ss_cold  P1      23.50      25.10      23.26   1.011  1.079
ss_cold  P2      38.39      40.18      39.66   0.968  1.013
ss_cold  P3      38.39      40.18      39.66   0.968  1.013
ss_cold  P4      38.39      40.16      39.66   0.968  1.013
ss_cold  stack   138.69     145.63     142.23  0.975  1.024
=======  ======  =========  =========  ======  =====  =====

P2 to P4 read alike because each has the same gate-source voltage and carries
the same current.

1.3 Calculation
---------------

The calculation takes the threshold, saturation current, effective length and
oxide thickness of the hv devices from the SG13G2 Process Specification
(typical columns at tt, worst-case columns at ss_cold), derives the mobility
from the saturation current with a velocity-saturation model, and moves it to
each gate voltage along the universal mobility curve and to the corner
temperature as T^-1.5 with the threshold rising 1 mV/K on cooling. It then
solves the triode equation for each device in turn from the supply end with
the design sizes (200 µm by 0.6 µm NMOS, 400 µm by 0.5 µm PMOS), no body
effect and no wiring, which is why the extracted ratios sit 0.045 to 0.134
above the schematic ones.

The runner fails when the simulated and calculated resistance of any device or
stack differ by more than a factor of 1.6 either way. A copy of the schematic
netlist with N2 at half width reads a ratio of 2.08 at tt and 1.75 at ss_cold
on N2 and fails, while its stack ratio stays inside the limit, so the check is
applied to every device and not only to the stacks.

1.4 PMOS Middle Gates at a Fixed 10.5 V
---------------------------------------

The PMOS stack is also run with G2 to G4 tied to a fixed 10.5 V, which is
1.5 V below VCC but not below the sources once the devices above have
dropped. This case is printed for information and is not compared with the
calculation. Its figures are given below in Ω.

=======  ==========  ==========  ==========  ==========
device   tt          tt          ss_cold     ss_cold
         schematic   extracted   schematic   extracted
=======  ==========  ==========  ==========  ==========
P1       22.57       24.16       23.50       25.10
P2       39.59       41.67       43.27       45.56
P3       48.94       52.17       61.04       66.58
P4       80.89       98.16       1688        2029
stack    192.0       216.2       1816        2166
=======  ==========  ==========  ==========  ==========

P4 is left with a source-gate voltage of 1.1 V to 1.2 V and saturates at
ss_cold on both netlists. At tt on the extracted netlist it sits near the edge
of saturation, where 1 % more current through the stack raises its drop from
0.29 V to 0.32 V. At ss_cold on the extracted netlist EL falls to 5.5 V and P4
carries 6.1 V from source to drain. Gate levels fixed near VCC minus 1.5 V are
therefore not enough, and ``adapt`` must hold each middle gate 1.5 V below its
own source while the stack conducts.

2 Headroom
==========

The on-resistance feeds the headroom budget of the design document (genstack:
Stacked High-Voltage Stimulus Driver on IHP SG13G2, Section 4.1), which gives
each stack 0.8 V at ss_cold. The drops at 3 mA on the extracted netlists are
compared with it below.

=================================  ========  ===========  ========
stack                              tt        ss_cold      budget
=================================  ========  ===========  ========
``stack_n4``                       0.177 V   0.152 V      0.8 V
``stack_p4``, tracking gates       0.413 V   0.437 V      0.8 V
``stack_p4``, gates at 10.5 V      0.649 V   6.50 V       0.8 V
=================================  ========  ===========  ========

Both stacks meet the budget with their gates at the conducting levels of the
design. When its middle gates do not track their sources (Section 1.4), the
PMOS stack stays inside the budget at tt with only about 0.15 V to spare and
exceeds it by more than 5 V at ss_cold.

3 CPU Time of One Period
========================

The deck ``benches/stacks/period.cir`` runs one 500 µs period at tt through
``stack_n4`` into the thesis electrode model (Rs 2.78 kΩ in series with Cdl
319 nF shunted by Rf 56.2 kΩ) from VCC at 12 V. SNK goes to an ideal 3 mA sink
that fades out below about 0.2 V. G1 switches between 0 V and 3.3 V with 10 ns
edges and conducts from 0 µs to 50 µs and from 60 µs to 110 µs, while G2 to
G4 stay at 3.3 V. The largest time step elsewhere is 1 µs, and the PWL points
of G1 every 0.5 ns are breakpoints, so no step across an edge exceeds 0.5 ns.
The runner reads the G1 samples back and fails if a step over which G1 moves
exceeds 0.5 ns or if it finds other than four edges. The kit's default
tolerances are kept.

Note that the middle gates stay at T1 while the stack is off, so the off
stack is not biased as ``adapt`` would bias it and the bench says nothing about
device stress.

The figures of five repeated runs on each netlist are listed below.

=======================================  =================  =================
figure                                   schematic          extracted
=======================================  =================  =================
ngspice ``rusage totalcputime``          0.12 s to 0.21 s   1.46 s to 2.75 s
ngspice total analysis time              0.06 s to 0.12 s   1.25 s to 2.45 s
CPU time of the ngspice process          0.12 s to 0.22 s   1.47 s to 2.76 s
accepted time points                     955                922
largest step across a G1 edge            0.266 ns           0.258 ns
mean current of each conducting phase    3.000 mA           3.000 mA
=======================================  =================  =================

This ngspice build is compiled with OpenMP, so ``rusage totalcputime`` prints
its figure as "Total elapsed time". The runner also takes the user and system
time of the ngspice process from the operating system, and with one thread the
two agree. Of each run, 0.06 s to 0.09 s on the schematic netlist and 0.18 s
to 0.31 s on the extracted netlist fall outside the transient analysis. The
extracted ``stack_n4`` holds 593 wiring resistors and 76 capacitors, and the
``rusage totalcputime`` per time point is 7 to 24 times that of the
schematic. The CPU time of a run varies by up to a factor of 1.9 from one run
to the next on either netlist, while the time points stay the same.

The Monte Carlo budget of the design document (Section 4.5) allows about 15 s
of CPU time per sample for one transient covering the cathodic and anodic
phases of codes 1 to 6 and a discharge-only run, about 1 ms of simulated time
or two periods. At the extracted rate above, one NMOS stack alone takes 2.9 s
to 5.5 s of that. The driver holds two NMOS and two PMOS stacks (the extracted
PMOS stack is the larger netlist) besides the DAC, ``adapt`` and the shifters.
Four stacks at this rate would take 12 s to 22 s on netlists extracted with
full wiring resistance. That is more than the 15 s per sample at the upper end
and leaves at most 3 s for the rest of the driver at the lower end. The budget
is to be redone from the extracted netlist of ``stimdrv``.

3.1 Runs
--------

The figures in this document were produced on 2026-12-20 between 17:31 and
17:32 UTC from the project root with PDK_ROOT set, on the build of commit
f88efa6. The commands are given below in the order they were run.

.. code-block:: sh

   make gds
   make extract
   python3 benches/stacks/run.py --out build/bench/stacks
   python3 benches/stacks/run.py --netlist-dir build/netlist --out build/bench/stacks-schematic
   for i in 1 2 3 4 5; do python3 benches/stacks/run.py --benches period --out build/bench/period-$i; done
   for i in 1 2 3 4 5; do python3 benches/stacks/run.py --netlist-dir build/netlist --benches period --out build/bench/period-schematic-$i; done

Every run exited with 0. The two full runs took 6.0 s and 0.7 s of wall time
with ngspice-45 and one thread per run, on an 8-core AMD EPYC machine shared
with other jobs. The one-minute load average read 0.35 to 0.57 before each
run. Each run writes every corner's deck, netlists, copy of the kit's
``.spiceinit`` and log into its own run folder.

The 1 % figure of Section 1.4 comes from a copy of the run folder
``build/bench/stacks/tt/ron`` in which ``Ielf`` of ``ron.cir`` is raised from
3 mA to 3.03 mA.

The runner takes the options below.

==================  ==========================  ==========================================
option              default                     meaning
==================  ==========================  ==========================================
``--netlist-dir``   ``build/extracted``         folder holding ``stack_n4.spice`` and ``stack_p4.spice``
``--out``           ``build/bench/stacks``      run folder
``--corners``       ``tt,ss_cold``              corners of the on-resistance bench
``--benches``       ``ron,period``              benches to run
==================  ==========================  ==========================================

It exits with 1 when ngspice fails or prints an error line, when a figure is
missing or garbled, when a port list differs from the schematic's, or when a
check of Sections 1.3 and 3 fails. The tests in ``tests/test_bench_stacks.py``
include one run of the on-resistance bench at tt on the extracted netlists, or
on the schematic netlists when no extracted ones exist.

4 One Leg
=========

4.1 Circuit
-----------

``leg`` joins ``stack_p4``, ``stack_n4`` and ``adapt``. N4 and P4 share one
gate node B, N3 takes CN and P3 takes CP, and the gates of N2 and P2 sit on T1
and T3. ``adapt`` holds B at min(T3, max(EL, T1)), CN at min(T2, max(EL, T1))
and CP at max(T2, min(EL, T3)).

B follows the electrode through P34 of the PMOS stack and R34 of the
replica. Once the electrode rises a threshold above B, P4 conducts, P34
follows the electrode, and MG1 and MG2 raise B up to a threshold below CP,
while MC raises CP from T3 as P23 rises. Once the electrode falls a threshold
below B, R4 conducts, R34 follows it, and MH1 and MH2 lower B down to a
threshold above CN, while the replica lowers CN to T1 through MD. MA joins B
to CP above T2 and MB joins it to CN below T2. MF returns CP to T2 and ME
returns CN to T2 only after B has moved, so neither holds B against the
electrode. Its devices are listed below.

=======  ======  ==========================  ========================================
device   kind    W / L (µm), fingers          function
=======  ======  ==========================  ========================================
MA       PMOS    20 / 0.5, 2                 joins B to CP above T2, gate on T2
MB       NMOS    20 / 0.6, 2                 joins B to CN below T2, gate on T2
MC       NMOS    20 / 0.6, 2                 CP to T3 once P23 of the PMOS stack rises
MD       PMOS    20 / 0.5, 2                 CN to T1 once R23 of the replica falls
ME       NMOS    10 / 0.6, 1                 CN to T2 while B is high
MF       PMOS    10 / 0.5, 1                 CP to T2 while B is low
MG1      PMOS    10 / 0.5, 1                 P34 on to G12 while the electrode is above B
MG2      NMOS    10 / 0.6, 1                 raises B from G12, up to a threshold below CP
MH1      NMOS    10 / 0.6, 1                 R34 on to H12 while the electrode is below B
MH2      PMOS    10 / 0.5, 1                 lowers B from H12, down to a threshold above CN
R1..R4   NMOS    10 / 0.6, 1 each            an always-off stack from EL to GND
=======  ======  ==========================  ========================================

The replica R1 to R4 is a small stack with R1 held off, so its node R23 sits at
min(EL, CN) and R34 at min(EL, B) less a threshold whether or not the real
NMOS stack conducts. The real stack's own nodes cannot serve, because they
fall as soon as the stack carries current.

MG1 conducts while P34 stands a threshold above B, that is while the
electrode does or while the source stack conducts, and MH1 while R34, and
with it the electrode, stands a threshold below B. MG2 conducts while CP
stands a threshold above B, and MH2 while CN stands a threshold below it. A
pair moves B only while both of its devices conduct. The table below gives
the four devices in each state of the electrode.

=========================================================  =====  =====  =====  =====
electrode and gate levels                                  MG1    MG2    MH1    MH2
=========================================================  =====  =====  =====  =====
above T3, B and CP at T3, CN at T2 (idle, source or sink)  on     off    off    on
between T2 and T3, B and CP on it, CN at T2                off    off    off    on
between T1 and T2, B and CN on it, CP at T2                off    on     off    off
below T1, B and CN at T1, CP at T2                         off    on     on     off
rising a threshold above B                                 on     on     off    either
falling a threshold below B                                off    either on     on
=========================================================  =====  =====  =====  =====

Within a threshold of T2, MH2 or MG2 conducts only weakly, and so does MH1
within a threshold of T1. In every state that outlasts an edge, at most one
device of each pair conducts, so neither pair carries current from a tap into
a stack, whichever stack conducts. When MH1 read N34 of the NMOS stack, a sink
leg that conducted with its electrode above T2 had N34 one VGS below B, and
with MH2 on, T3 fed 11 µA to 64 µA into the stack through the pair (Section
4.8).

``adapt`` draws no current from VCC. In the idle runs of ``legidle`` (Section
4.7) B departs from min(T3, max(EL, T1)) by at most 0.24 V to 0.67 V, by
corner, while the electrode ramps, the taps stay within 6.5 mV of
k x VCC / 4, and each leg draws at most 6.3 nA from any tap. The same runs
put up to 3.61 V on the replica's R1 and up to 3.50 V on stack devices. In
the pulse pairs of ``legphase`` (Section 4.8) each leg draws at most 24 nA
from any tap, and the replica's R1 sees up to 3.53 V.

4.2 Benches
-----------

Each bench instantiates two ``leg`` cells as an H-bridge with the thesis
electrode model between the electrodes EA and EB. VCC, the taps at k x VCC / 4,
VL at 3.0 V, the sink that stands in for ``dac3`` and ``disch``, and the switch
drives are ideal sources of the bench (``benches/leg/hbridge.inc``). The drive
edges take 0.5 ns. A period starts from a discharged pair with the cathodic
phase at 10 µs, the anodic phase at 70 µs and the discharge from 130 µs. The
period benches end 30 µs into the discharge, because the rest of the 500 µs
period holds no edge. The benches are listed below.

=============  ==========================================================================
bench          runs
=============  ==========================================================================
``legorder``   orders A and B, codes 1 and 6, thesis load with and without Rf,
               outside the sign-off (``make legorder``)
``legstress``  order B, codes 0 to 7 into the thesis load, codes 1 and 6 without Rf,
               codes 0, 1, 6 and 7 into Rs = 3 kΩ alone and with Cdl
``legforced``  every switch off, EA forced from 0 V to 12 V and back in 1 µs each
``legramp``    VCC from 0 V to 12 V in 10 µs and 100 µs, VL before and after VCC
``legsnk``     SNK swept under the conducting NMOS stack with EL at 2.09 V
``legidle``    two idle legs on the extracted ``tapgen``, EA ramped from 0 V to 12 V and
               back, and the H-bridge at rest (Section 4.7)
``legphase``   two legs on the extracted ``tapgen`` through one pulse pair at each of
               codes 1 to 3 (Section 4.8)
``period``     one whole 500 µs period at code 6, order B, thesis load
``pulse``      one cathodic and anodic pulse pair from a discharged pair, codes 6 and 1
=============  ==========================================================================

In the sign-off every bench but ``legsnk``, ``legidle`` and ``legphase`` is a
command of ``benches/leg/run.py``, and ``legorder`` runs only outside it. The
runner writes the deck with the sign-off's corner header and the extracted
``leg``, adds a save of every device terminal of the run (about 770 nodes,
where a save of all nodes would add the seven internal nodes of each of the
508 MOS), copies the kit's ``.spiceinit`` beside it, runs ngspice on one
thread and then the post script. The same runner takes a netlist and a corner
of its own outside the sign-off (``make legwells``, ``make legcpu``, ``make
legorder``).

``benches/leg/post.py`` runs the device-stress measurement on every raw file
and prints the worst pair per run and per drive edge, the electrode excursion
past GND or VCC, the largest time step inside any drive edge, the
one-period charge dQ through Rs (``--dq``), and the charge and peak current of
each tap and the stack drops at code 6 (``--taps``). ``ngspice_s`` is the time
that ngspice reports for the whole deck on one thread.

The extracted leg holds one device per finger, 254 in all, with 1285 wiring
resistors, and ngspice stopped some runs on it with a time step too small at a
drive edge. ``hbridge.inc`` therefore takes VCC and the taps as ideal
sources, because behind 1 Ω, with or without decoupling, they stopped runs at
the source stack's edges and at the discharge edge. It sets the current
tolerance to 100 pA, which moved the stress by 0.2 mV and the tap charges by
0.04 % at codes 6 and 7 against the default 1 pA, and it holds the truncation
error to trtol 1, a seventh of ngspice's default. Magic's extracted netlist
of the leg differs in its node names from one extraction to the next, and
with it the run that stops: before trtol 1, one run of about ninety stopped in
each whole sign-off run, at a corner that changed from one to the next, while
the same run repeated alone finished. A run that stops leaves its row not
measured at that corner. ngspice uses its KLU solver, which took 34 s against 56 s for its
default solver on one period at tt, in runs of ``period.sp`` while VCC still
stood behind 1 Ω.

The figures below come from ``signoff run signoff/stimdrv.toml --only spec``
on 2026-12-21 (the run of the commit that last changed this section), with
ngspice-45 on the extracted ``leg``. The sign-off simulator cannot load the
kit's well junction models and the extraction writes no junctions, so these
runs leave the junctions out (pending rows ``genstack:tool:junctions_in_benches``
and ``genstack:tool:well_junctions``). ``make legwells`` runs ``legforced``
and ``legramp`` at tt with the junctions through ``benches/leg/run.py`` on
``build/sim/leg.spice``, the schematic in which ``genstack junctions`` has
placed the junctions drawn for the stacks and planned for ``adapt``. The
period benches stop in ngspice at their first 0.5 ns drive edge once the
junctions are in.

4.3 Edge Order
--------------

Order A switches both stacks first and lets the sink current alone time the
phase, 200 ns after the stacks and 200 ns before they turn off. Order B
switches the sink stack and the sink current first and the source stack
200 ns later, and turns them off in the reverse order. The figures of both
orders on the extracted leg are given below. dQ is the charge through Rs from
the start of the cathodic phase to the start of the discharge, thesis load.

=========  ==========  ==========  ===========  ===========  ===========  ===========
corner     stress A    stress B    dQ code 1 A  dQ code 1 B  dQ code 6 A  dQ code 6 B
=========  ==========  ==========  ===========  ===========  ===========  ===========
tt         5.935 V     6.201 V     28.77 pC     -0.78 pC     22.03 pC     -6.13 pC
ss_cold    6.326 V     6.324 V     30.88 pC     2.73 pC      28.00 pC     -2.77 pC
ff_hot     5.680 V     5.962 V     29.54 pC     -0.94 pC     18.61 pC     -10.20 pC
sf         5.781 V     6.155 V     28.48 pC     -0.87 pC     20.84 pC     -5.67 pC
fs         6.181 V     6.234 V     29.60 pC     -0.17 pC     23.73 pC     -6.06 pC
=========  ==========  ==========  ===========  ===========  ===========  ===========

Order B stays chosen. Its dQ is 2.7 pC or less in magnitude at code 1 and
2.8 pC to 10.2 pC at code 6, against 18.6 pC to 30.9 pC for order A, which
lifts the sink electrode to VCC through Cdl before the current starts, as
review case T2 predicted. Neither order keeps every device within 3.3 V
(Section 4.5). While MH1 read N34 (Section 4.8), order B's dQ at code 1 was
-8.9 pC to -11.4 pC and order A's 17.9 pC to 19.6 pC.

The table comes from the commands of ``make legorder``, run on 2026-12-21 for
the five corners side by side, on the extracted leg of the commit that last
changed this section. Once order B was chosen, its runs of ``legorder`` moved into
``legstress``, and the comparison of both orders runs only outside the
sign-off, which saves about 21 minutes of CPU time in each CI run. The dQ
figures of ``legstress`` in the sign-off run of the same day (Section 4.4), on
another extraction of the same cells, agree with the columns of order B above
within 0.01 pC at code 1 and 0.05 pC at code 6.

4.4 Results
-----------

The figures of the leg's own rows are listed below, each at every corner, on
the extracted leg. They come from ``signoff run signoff/stimdrv.toml`` on
2026-12-21, on the cells of the commit that last changed this section.

=====================  =========  =========  =========  =========  =========  =========
figure                 limit      tt         ss_cold    ff_hot     sf         fs
=====================  =========  =========  =========  =========  =========  =========
legstress stress       3.3 V      6.200 V    6.536 V    5.962 V    6.155 V    6.289 V
legforced stress       3.3 V      3.381 V    4.368 V    3.462 V    3.379 V    3.395 V
legramp stress         3.3 V      3.000 V    3.000 V    3.000 V    3.003 V    3.000 V
electrode excursion    0.3 V      0.455 V    0.511 V    0.396 V    0.468 V    0.441 V
SNK ceiling            1.1 V min  1.582 V    1.575 V    1.591 V    1.554 V    1.610 V
edge step              0.5 ns     0.122 ns   0.125 ns   0.143 ns   0.115 ns   0.124 ns
forced step            0.5 ns     0.500 ns   0.500 ns   0.500 ns   0.500 ns   0.500 ns
=====================  =========  =========  =========  =========  =========  =========

At code 6 into the thesis load the PMOS stack drops 0.22 V (sf) to 0.26 V
(ss_cold) at mid-phase. EB minus SNK reads 1.33 V to 1.63 V, because the ideal
sink takes exactly 3 mA at any SNK, so SNK rises until N1 alone sets the
current. ``ngspice_s`` per corner was 252 s to 265 s for ``legstress``,
53 s to 61 s for ``legforced``, 9 s to 11 s for ``legramp`` and 8 s to 9 s for
``tapgen``, in the same run, which ran the five corners of every bench side by
side on an 8-core machine. ``legramp`` takes steps of at most a hundredth of
each VCC ramp. Against steps of a thousandth, run through ``benches/leg/run.py``
on one extraction at every corner on 2026-12-21, every figure agreed within
0.03 mV and the runs took 3.5 times as long. The stress at the source stack's
turn-on at ss_cold moves with the extraction: ``make legorder`` read 6.324 V on
the extraction of ``make extract`` of the same cells (Section 4.3).

4.5 Misses
----------

The cases past their limits are listed below. The leg's rows are stretch rows
of ``signoff/stimdrv.toml``, because the locked pending list takes no new row,
and the cases of ``legstress``, ``legforced`` and ``make legwells`` stand in
the pending row ``genstack:cell:leg:stress``. Those of ``legidle`` and
``legphase`` stand in ``stimdrv:spec:leg_idle_stress`` and
``stimdrv:spec:leg_phase_stress``.

============================  ======================  ================================================
case                          worst                   device, time and cause
============================  ======================  ================================================
source stack turns on         6.54 V (ss_cold)        P3 of the source leg, source to drain, 200 ns
                                                      after the phase edge: P1 lifts P12 and P23 by 5 V
                                                      in 0.5 ns while P34 still rests near 3 V, and P3's
                                                      gate charge lifts CP to 10 V (findings L1 and L2)
replica node R12              3.38 V (tt), 3.46 V     R1 of the idle leg's replica, drain to source,
                              (ff_hot)                while its electrode sits at 12 V: only leakage
                                                      sets R12 (finding L3)
replica node R12, idle leg    3.61 V (tt)             R1 of the replica, drain to gate, while the
                                                      electrode ramps at 2.4 V/ms in ``legidle``: R12
                                                      rises with the electrode faster than leakage
                                                      returns it (finding L3)
replica node R12, sink leg    3.53 V (ff_hot)         R1 of the replica, drain to gate, in the leg
                                                      that sinks in the anodic phase of ``legphase``:
                                                      R12 keeps what it gained while the electrode
                                                      rose to 12 V as the source (finding L3)
forced, operating point       4.37 V (ss_cold)        P1 of the forced leg, gate to drain, at 0 s: the
                                                      off PMOS stack's nodes rest on femtoamperes at
                                                      -20 °C, and ngspice's operating point, reached
                                                      only by gmin stepping, leaves P12 at 7.59 V
electrode excursion           0.51 V (ss_cold)        the sink electrode at the anodic start, lifted by
                                                      the charge on Cdl (review case T1)
forced, with junctions (tt)   4.12 V                  R1 of the replica, drain to gate at 2.0 µs, on
                                                      the schematic: the junction of R2's tub couples
                                                      R12 up with the electrode (finding L3)
============================  ======================  ================================================

With the junctions, ``legramp`` gives 3.097 V (P1, gate to drain) against
3.000 V without them (``make legwells`` on 2026-12-21, the commit that last
changed this section). Only one leg is forced in ``legforced``; the other
electrode is held at 0 V, and its leg, which would only repeat the forced
leg's starting state, is left out to halve the run time.

A copy of ``legforced.sp`` with ngspice's current tolerance at 1 fA
(``.option abstol = 1e-15``), run through ``benches/leg/run.py`` on the
extracted leg at ss_cold on 2026-12-21, starts with P12 at 9.20 V and gives
3.31 V (P4, source to drain, at 0 s), so the 4.37 V of the sign-off run is the
operating point's and not the leg's. It moves with each extraction: other runs
of the same day gave 4.22 V to 4.41 V there.

The first miss is the leg study's finding L1 (``doc/design_review.rst``). A
stack that conducts while its electrode sits at the far rail puts the
threshold-plus-overdrive VGS(I) of its devices on top of the 3.0 V level,
because ``adapt`` holds the gates at the taps there. The gate nets reach
``adapt`` through the wiring of the channel, and its clamps cannot hold CP
against the coupling of P3's 40 fingers (finding L2).


4.6 Simulation Time and Tap Charge
----------------------------------

``make legcpu`` runs ``period.sp`` and ``pulse.sp`` on the extracted leg at
tt. The extracted netlist holds 254 MOS devices, one per finger, 1285 wiring
resistors and 355 capacitors, and no well junctions. The schematic netlist
holds 18 devices per leg, each with all of its fingers in one instance. The
CPU times of both are given below. ``ngspice_s`` includes the parse of the
netlist and the operating point of every transient.

============  ===========  ====  =================  ============  ==============
deck          netlist      runs  ``ngspice_s``      time points   per point
============  ===========  ====  =================  ============  ==============
period.sp     extracted    5     37.7 s to 45.4 s   2491          15.1 to 18.2 ms
period.sp     schematic    5     2.29 s to 4.25 s   2784          0.82 to 1.53 ms
pulse.sp      extracted    3     48.3 s to 50.9 s   1257 + 1335   18.6 to 19.6 ms
pulse.sp      schematic    3     3.77 s to 5.74 s   1551 + 1735   1.15 to 1.75 ms
op of DIS     extracted    2     2.37 s and 3.69 s
op of DIS     schematic    2     0.18 s and 0.29 s
============  ===========  ====  =================  ============  ==============

Every repeated run gave the same time points and the same figures to the last
digit printed, so the spread comes from the machine. The extracted run costs
11 to 14 times the schematic one. ngspice's ``rusage``, read in an earlier run
of ``pulse.sp`` whose supplies stood behind 1 Ω, put 77 % of the transient
time into the matrix load, which evaluates the device models (508 MOS in the
H-bridge against 36).

The design document (Section 4.5) budgets 14 minutes of wall time on 2 cores
for 40 samples at 5 corners, 8.4 s of CPU time per sample. A sample runs a
short-phase transient through codes 1 to 6, the pulse pairs at codes 6 and 1
(``pulse.sp``) and the operating point of DIS. The short-phase transient is
estimated by counting time points. In an earlier run of ``pulse.sp`` at
ngspice's default truncation error, the points crowded into the 2.2 µs after
each phase edge (416 per pulse pair extracted, 565 on the schematic), and
elsewhere the 0.3 µs step set 3.39 points per µs. Six pulse pairs of 5 µs
phases 20 µs apart then held 2786 points extracted and 3684 on the schematic.
trtol 1 raised the points of ``pulse.sp`` by 1.46 times extracted and 1.58
times on the schematic, so the estimate takes 4059 and 5809 points and
multiplies them by the CPU time per point of ``pulse.sp``.

=========================================  ====================  ====================
figure                                     extracted             schematic
=========================================  ====================  ====================
pulse pairs, codes 6 and 1                 48.3 s to 50.9 s      3.77 s to 5.74 s
short-phase transient, estimate            75.7 s to 79.8 s      6.66 s to 10.1 s
operating point of DIS                     2.37 s to 3.69 s      0.18 s to 0.29 s
CPU time per sample                        126 s to 134 s        10.6 s to 16.2 s
40 samples at 5 corners on 2 cores         211 min to 224 min    17.7 min to 27.0 min
ratio to the 14 min budget                 15.0 to 16.0          1.26 to 1.93
=========================================  ====================  ====================

The budget of Section 4.5 does not hold on the extracted H-bridge alone. The
14 minutes hold about 13 samples in all on the extracted netlist, and the
schematic H-bridge alone already exceeds them. The bench has no VDD ramp, level
shifters, decode or DAC, so every figure covers the H-bridge only, and the
Monte Carlo plan is to be redone before it is built.

The charge of a tap is the integral of the current of its ideal source over
the 500 µs period of ``period.sp`` at code 6, and the peak is the largest
magnitude of that current. A negative charge is supplied by the tap.

===========  ==========  ==========  ==========  ==============
figure       tt          ss_cold     ff_hot      tt, schematic
===========  ==========  ==========  ==========  ==============
T1 charge    -6.06 pC    -5.30 pC    -5.62 pC    -7.32 pC
T2 charge    2.15 pC     2.84 pC     2.09 pC     1.86 pC
T3 charge    3.13 pC     7.65 pC     3.05 pC     4.41 pC
T1 peak      15.83 mA    15.25 mA    16.36 mA    15.79 mA
T2 peak      5.86 mA     6.86 mA     6.03 mA     6.67 mA
T3 peak      9.23 mA     19.08 mA    8.33 mA     10.17 mA
===========  ==========  ==========  ==========  ==============

Every peak falls 200 ns after a phase start, when the source stack turns on.
At ss_cold T3 takes in 7.7 pC, and in the same run CP and B are driven above
T3 at the source stack's turn-on (finding L2). On the extracted leg
``pulse.sp`` gives dQ of -6.13 pC at code 6 and -0.78 pC at code 1, against
-5.47 pC and -0.71 pC on the schematic. Before MG1 to MH2 were added, the leg
gave -5.89 pC and -0.69 pC, and T1 to T3 took -6.32 pC, 2.38 pC and 4.03 pC
at tt.

The CPU times come from runs of 2026-12-20, on the leg before MG1 to MH2 were
added, with ngspice-45 and one thread per run, two runs at a time on an 8-core
machine that carried no sign-off run. The tap charges and dQ come from runs of
2026-12-21 on the extracted leg of the commit that last changed this section.
Those runs shared the machine with up to ten other simulations, so their CPU
times are not given. The commands are these, each with a run folder of its
own.

.. code-block:: sh

   python3 benches/leg/run.py benches/leg/period.sp build/extracted/leg.spice --corner tt \
       --out RUN -- benches/leg/post.py 'period_*.raw' --taps
   python3 benches/leg/run.py benches/leg/pulse.sp build/extracted/leg.spice --corner tt \
       --out RUN -- benches/leg/post.py 'pulse_*.raw' --taps --dq

The same commands ran on ``build/netlist/leg.spice`` for the schematic, and
``period.sp`` at ss_cold and ff_hot once each. The operating point came from a
copy of ``pulse.sp`` whose control block holds ``op`` alone.

4.7 Idle Legs on the Tap Generator
----------------------------------

``benches/legidle/legidle.sp`` places two idle legs on the extracted
``tapgen`` with the thesis load between their electrodes, VCC and VDDH from
ideal sources, and a 0 V source in every tap lead of each leg. Each leg has
GP1 on VCC and GN1 on GND through 500 Ω and SNK 100 MΩ to GND. Both runs
start with VCC at 0 V and raise it to 12 V in 10 µs. The runs are listed
below.

======  ======================================================================
run     what it does
======  ======================================================================
ramp    EA from 0 V to 12 V in 5 ms from 50 µs, 0.5 ms at 12 V and back to 0 V
        in 5 ms, EB held at 0 V, both through 1 mΩ
rest    both electrodes floating (1e18 Ω), 550 µs
======  ======================================================================

The electrode moves by a slow transient rather than by a DC sweep, and no run
starts from an operating point at 12 V. At ss_cold every operating point of
the two extracted legs on ``tapgen`` converged only through ngspice's
transient op and kept microamperes that a DC solution does not carry, and DC
sweeps fell back to stepping at some points and landed on false states of the
off stacks' inner nodes. The ramp run takes steps of at most 20 µs (48 mV of
EA) and the rest run of at most 5 µs, with ngspice's own sparse solver, trtol
1 and reltol 1e-4. VCC rises in ten straight pieces, so the steps stay at 1 µs
or less while it rises. While VCC passes 2.4 V to 3.4 V, the nodes of
``tapgen`` carry subthreshold currents only, and at the default reltol of 1e-3
the solver can stop there with a time step too small. Against steps of 5 µs
and 1 µs with the KLU solver at ngspice's default tolerances, on one
extraction at tt, ss_cold, ff_hot and fs, the sparse solver with trtol 1
gave a stress 0.3 mV to 1.3 mV higher and tap figures within 0.5 %. On the
extraction of another sign-off run at tt and ss_cold, reltol 1e-4 moved the
stress and the tap error by 0.1 mV or less and the tap current by 0.3 % or
less. ``benches/legidle/post.py`` measures every device terminal of both
runs. It judges the taps from 50 µs on, once VCC has settled, and prints the
largest distance of leg A's B from min(T3, max(EA, T1)) in the ramp run.

The figures of the extracted cells at every corner are given below. They come
from ``signoff sim signoff/stimdrv.toml legidle`` on 2026-12-22, on the cells
and the deck of the commit that last changed this section.

=====================  =========  =========  =========  =========  =========  =========
figure                 limit      tt         ss_cold    ff_hot     sf         fs
=====================  =========  =========  =========  =========  =========  =========
stress                 3.3 V      3.610 V    3.526 V    3.099 V    3.603 V    3.603 V
tap error              0.1 V      6.11 mV    5.86 mV    6.43 mV    5.99 mV    6.27 mV
tap current            1 µA       5.96 nA    5.80 nA    6.26 nA    6.05 nA    5.88 nA
B from its target      none       0.453 V    0.628 V    0.237 V    0.674 V    0.361 V
``ngspice_s``          none       22.8 s     28.3 s     24.8 s     26.0 s     25.8 s
=====================  =========  =========  =========  =========  =========  =========

The taps stand above k x VCC / 4 by the offset of ``tapgen`` itself (Section
5.2), and the legs add less than 0.3 mV to it. The largest tap current flows
from T3 into leg A while its electrode sits near 12 V. B departs most from its
target as the electrode passes T2 plus a few hundred millivolts, where MA and
MB both turn off. The stress row misses at four corners. The worst device is
R1 of leg A's replica at each of them (Section 4.5), and N1 of leg B, drain to
gate, at 550 µs of the rest run at ff_hot. The next ones are listed below.

=========  ==============================  =========================================
corner     device and pair                 where
=========  ==============================  =========================================
tt, fs     P2 of leg A, gate to drain,     end of the fall: P23 of the off stack is
           3.44 V and 3.50 V               left about 0.5 V below CP
ss_cold    P4 of leg B, well to source,    11.5 µs, as VCC reaches 12 V with both
           3.38 V                          electrodes near 0 V
sf         N1 of leg A, drain to gate,     EA near 9.4 V: leakage lifts N12 as it
           3.32 V                          lifts the replica's R12 (finding L3)
=========  ==============================  =========================================

Before MH1 read R34 of the replica, R3 of the replica came next at tt and sf
(3.46 V and 3.44 V).

4.8 Conducting Legs on the Tap Generator
----------------------------------------

``benches/legphase/legphase.sp`` places two legs on the extracted ``tapgen``
with the thesis load between their electrodes, VCC at 12 V after a 10 µs ramp
from 0 V, VDDH at 3.3 V, and a 0 V source in every tap lead of each leg. Each
run rests idle until 40 µs and then drives one cathodic and one anodic phase
of 10 µs, 2 µs apart, in order B. Each gate of P1 is switched between VCC and
T3 and each gate of N1 between GND and VL through 500 Ω, whose conductance
moves in 5 ns, so the gate charge comes from ``tapgen``. An ideal sink of
code x 0.5 mA at SNK stands in for ``dac3``, with 100 MΩ and 5 pF from SNK to
GND. The three runs take codes 1, 2 and 3, at which the sink electrode sits
above T2.

``benches/legphase/post.py`` judges each phase from 4 µs after its start to
the source stack's turn-off, so the drive edges are left out. It prints the
largest terminal-pair voltage of any leg or ``tapgen`` device, the largest
current of any tap of either leg, and the largest distance of the mean
electrode current from code x 0.5 mA. For each phase it adds a line with the
worst device, tap lead, T3 and current, and one with the largest current of
each tap lead. The limits of the tap current and of the electrode current are
the project's figures. A conducting stack's gates take no steady current, and
the bridge is left a tenth of the 5 % of row 1. As a hand check of the current
figure, the 100 MΩ at SNK draws 21.6 nA at the 2.163 V that SNK holds in the
cathodic phase of code 1 at tt, so the electrode carries 0.0043 % more than
the code. The bench prints 0.0037 % to 0.0041 % for that phase by corner, its
worst at every corner, and the nanoamperes of the taps make up the rest.

The figures of the mended ``adapt`` and of the ``adapt`` of the previous
revision, whose MH1 read N34, are given below. The mended leg's figures come
from ``signoff sim signoff/stimdrv.toml legphase`` on 2026-12-21, on the cells
and the deck of the commit that last changed this section. The previous
revision ran the same deck at tt through ngspice, on the leg and ``tapgen``
that a sign-off run of the same day had extracted before the change.

=====================  =========  =========  =========  =========  =========  =========  ===========
figure                 limit      tt         ss_cold    ff_hot     sf         fs         previous, tt
=====================  =========  =========  =========  =========  =========  =========  ===========
stress                 3.3 V      3.482 V    3.440 V    3.526 V    3.460 V    3.504 V    3.663 V
tap current            1 µA       20.3 nA    13.8 nA    23.7 nA    21.0 nA    20.4 nA    63.2 µA
electrode current      0.5 %      0.0040 %   0.0037 %   0.0037 %   0.0040 %   0.0041 %   4.25 %
lowest T3              none       9.0055 V   9.0054 V   9.0058 V   9.0054 V   9.0057 V   8.337 V
``ngspice_s``          none       76.6 s     78.0 s     70.5 s     73.1 s     74.3 s
=====================  =========  =========  =========  =========  =========  =========  ===========

On the previous revision T3 fed 17.5 µA, 42.5 µA and 63.2 µA into the sink
leg at codes 1, 2 and 3, and the electrode current was 3.5 %, 4.25 % and
4.2 % low. T3 fell to 8.34 V, and the worst device was a ``tapgen`` device
between VCC and T3. The mended leg draws at most 24 nA from a tap, T3 stays
within 6 mV of 9 V, and the current error is the SNK resistor's. The stress
row misses at every corner on R1 of the replica, drain to gate, in the leg
that sinks in the anodic phase (3.42 V to 3.53 V), and by less in the other
(3.29 V to 3.39 V, R1 or R3). That leg's electrode rose to 12 V as the source
of the cathodic phase, and R12 keeps what it gained then (finding L3).

The sign-off's fault ``mh1_on_n34`` puts MH1's source back on N34 in the
layout and the schematic alike, and runs only with ``signoff run --release``.
In a run of ``signoff run signoff/stimdrv.toml --only faults`` of 2026-12-22,
with the fault listed without ``release = true``, the faulted copy's tap
current row read 42.4 µA to 64.8 µA over the five corners, the largest at
ff_hot, and failed at each. That run was stopped after 40 minutes on a shared
machine, during the spec run of the clean copy, so signoff gave no verdict on
the fault.

The options of the deck were chosen on these runs. With the KLU solver of the
leg benches and ``tapgen`` in the deck, the solver took about 20 iterations
a point on some extractions of the same cells, with or without the 100 TΩ
that the leg benches place from every node to GND, and one sign-off run ran
past 10 minutes at every corner. ngspice's own sparse solver took about 3 on
each of four extractions and gave the same figures on each within 0.2 mV and
1 %, so the deck uses it and leaves the 100 TΩ out. Without trtol 1, two of
the fifteen runs of one sign-off run stopped with a time step too small at T3
at the sink turn-on (code 2 at tt, code 1 at sf), and trtol 1 carried both.
In runs with KLU, the 100 pA current tolerance of the leg benches moved the
stress by 0.2 mV or less at tt and ff_hot against the default 1 pA, and steps
of 0.1 µs against the deck's 0.2 µs moved the stress by 0.5 mV or less and the
tap current and the current error by 4 % or less, at 1.4 times the time.

5 Tap Generator
===============

5.1 Bench
---------

``benches/tapgen/tapgen.sp`` runs on the extracted ``tapgen`` with VCC and VDDH
from ideal sources of the bench. The runs are listed below.

===================  ===========================================================================
run                  what it does
===================  ===========================================================================
rest                 operating point at VCC = 12 V and VDDH = 3.3 V: each tap against k x VCC / 4,
                     VL, and the standby current from VCC and from VDDH
load                 DC sweep of a load on VL from 0 µA to 5 µA
droop                the leg's tap charge of one period at code 6 on the extracted leg at tt
                     before MG1 to MH2 were added (6.32 pC from T1, 2.38 pC into T2, 4.03 pC
                     into T3, Section 4.6), each drawn in one 1 ns triangle at 20 µs, then
                     3 pC from VL in 1 ns at 60 µs
ramps                VCC from 0 V to 12 V in 10 µs and in 100 µs, once with VDDH on from the
                     start and once with VDDH ramping in after VCC has settled
===================  ===========================================================================

The mended leg moves 4 % to 22 % less charge through each tap at tt, so the droop
run keeps the earlier figures. The VL step stands for the gate charge of one
N1 switch (200/0.6 µm), which
takes 1.34 pC to reach 3 V with its drain held at 1 V at tt, doubled for the
Miller charge and rounded up. ``benches/leg/run.py`` writes the run with a save
of every device terminal, and ``benches/tapgen/post.py`` prints the figures.
A droop is the largest distance from the value just before the step, and a
recovery time is the time after the step from which the net stays within
10 mV of that value. The stress figure of the ramps covers every MOS and rppd
of ``tapgen``, bulk included, and the droop run's stress is printed apart.

5.2 Results
-----------

The figures of the extracted ``tapgen`` at every corner are given below. The
first five rows are binding rows of ``signoff/stimdrv.toml``, and the droop
rows are stretch rows.

=========================  =========  =========  =========  =========  =========  =========
figure                     limit      tt         ss_cold    ff_hot     sf         fs
=========================  =========  =========  =========  =========  =========  =========
tap error, largest         0.1 V      5.90 mV    5.65 mV    6.19 mV    5.76 mV    6.05 mV
VL, lowest over the load   2.9 V min  2.953 V    2.954 V    2.953 V    2.954 V    2.953 V
VL, highest over the load  3.1 V      2.994 V    2.995 V    2.993 V    2.994 V    2.994 V
VL peak in the ramps       3.15 V     2.997 V    2.999 V    2.994 V    2.997 V    2.997 V
stress in the ramps        3.3 V      3.036 V    3.041 V    3.031 V    3.035 V    3.036 V
tap droop                  0.1 V      0.288 V    0.297 V    0.279 V    0.283 V    0.293 V
stress under the droop     3.3 V      3.413 V    3.426 V    3.400 V    3.406 V    3.421 V
VL droop                   0.1 V      0.328 V    0.338 V    0.317 V    0.322 V    0.333 V
=========================  =========  =========  =========  =========  =========  =========

Every tap sits above k x VCC / 4 by about the same amount, so the three errors
of a corner agree within 0.03 mV. The largest stress of the ramps is C0's
well to gate, T1 against GND, when VDDH comes up after VCC in the 10 µs ramp.
T3 droops most under the leg's charge and T2 least, and every tap is back
within 10 mV 2.2 µs after the charge. VL is back within 10 mV after 0.25 µs
to 0.27 µs. The standby currents and the droop figures are listed below.

=========================  =========  =========  =========  =========  =========
figure                     tt         ss_cold    ff_hot     sf         fs
=========================  =========  =========  =========  =========  =========
current from VCC           3.79 µA    3.15 µA    4.53 µA    3.80 µA    3.78 µA
current from VDDH          2.82 µA    2.36 µA    3.37 µA    2.83 µA    2.82 µA
T1 droop                   0.279 V    0.287 V    0.270 V    0.274 V    0.284 V
T2 droop                   0.135 V    0.139 V    0.130 V    0.132 V    0.137 V
T3 droop                   0.288 V    0.297 V    0.279 V    0.283 V    0.293 V
taps back within 10 mV     2.22 µs    2.19 µs    2.20 µs    2.24 µs    2.19 µs
=========================  =========  =========  =========  =========  =========

At 12 V and 3.3 V the standby power is 48 µW to 66 µW, of which VDDH takes
8 µW to 11 µW. The figures come from the same sign-off run as those of
Section 4.4, on 2026-12-21.

5.3 Calculation
---------------

The string from VCC to GND holds four ladder segments and four diode pairs,
so VCC = 4 (VGS(N) + VSG(P) + Vseg), where Vseg is the drop across one segment
of two rppd. By symmetry every ladder node N1 to N3 sits at exactly
k x VCC / 4, whatever the diode drops are. An operating point of the
schematic at tt with an ammeter in series with the ladder gave the figures
below, against a calculation from the node voltages of the same run and the
resistance of one rppd from the kit's model card (553.0 kΩ at tt, Section 6
of ``doc/blocks.rst``).

==============================  ================  ================
figure                          calculated        ngspice
==============================  ================  ================
VGS of N1                                         0.7321 V
VSG of P1                                         0.9238 V
segment drop Vseg               1.3441 V          1.3441 V
ladder current Vseg / 2R        1.2153 µA         1.2152 µA
node N1                         3.000 V           3.000 V
tap T1                          3.000 V           3.0059 V
==============================  ================  ================

The taps stand 5.9 mV above their ladder nodes because each follower has 3 V
from drain to source where its diode has only its own gate voltage, and the
NMOS and PMOS followers of a tap shift by different amounts.
The ratio T1 / VCC is 0.25049 against 0.25 calculated. The current from VCC is
the ladder's 1.22 µA plus 2.54 µA through F3N, which carries the bias of the
followers of all three taps (3.76 µA in all on the schematic).

5.4 Crossings
-------------

The tapgen bench ran once at the crossings of the design document (Section
5.6) on the extracted ``tapgen``, in the runs of ``make crossings`` on
2026-12-21. The
MOS, diode and resistor corners and the temperature of each crossing are given
with its figures below. VDD does not reach ``tapgen``.

=========================  ================  ================  ================  ================
figure                     ss, rppd typ,     ff, rppd typ,     ss, rppd bcs,     ff, rppd wcs,
                           -20 °C            85 °C, 1.08 V     -20 °C            85 °C
=========================  ================  ================  ================  ================
tap error                  5.68 mV           6.15 mV           5.71 mV           6.12 mV
VL over the load           2.956 V to        2.952 V to        2.957 V to        2.951 V to
                           2.995 V           2.994 V           2.994 V           2.994 V
VL peak in the ramps       2.998 V           2.996 V           2.997 V           2.997 V
stress in the ramps        3.039 V           3.033 V           3.037 V           3.036 V
tap droop                  0.297 V           0.279 V           0.297 V           0.279 V
current from VCC           3.41 µA           4.15 µA           3.73 µA           3.84 µA
=========================  ================  ================  ================  ================

Every binding row holds at every crossing, and the droop rows miss as they do
at the corners. ``make crossings`` runs ``benches/leg/run.py`` with the
crossing's corner sections from its own table on ``build/extracted/tapgen.spice``.

5.5 Misses
----------

The droop rows miss at every corner. The leg's tap charge of one period
reaches the taps in about 1 ns at the source stack's turn-on (findings L1 and
L2), far faster than the followers' microamperes can answer, so only the
decoupling holds the taps. Each level has 2000 µm² of hv PMOS gate, about
8.8 pF, and T1 and T3 move by 0.28 V to 0.30 V. The same charge puts 3.40 V to
3.43 V across C1, well to gate, because T2 rises while T1 falls. About three
times the decoupling would bring the droop to 0.1 V, about 19,000 µm² more for
the four tap levels
(finding L4, ``doc/design_review.rst``). The droop rows stand as stretch rows
in ``genstack:cell:tapgen`` until the fix of L1 and L2 sets the charge.
