..
   ----------------------------------------------------------------------------
   benches.rst    measured bench figures of the stacks
   ----------------------------------------------------------------------------

=====================
Stack Bench Figures
=====================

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

4 Runs
======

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
