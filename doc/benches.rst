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

The NMOS stack gives the figures below. Resistances are in Ω.

==========  ======  =======  =====  =======  =======  =====
device      tt sim  tt calc  ratio  ss sim   ss calc  ratio
==========  ======  =======  =====  =======  =======  =====
N1          12.75   12.63    1.010  10.77    12.51    0.861
N2          12.98   12.83    1.011  10.93    12.74    0.858
N3          13.21   13.05    1.013  11.10    12.99    0.855
N4          13.47   13.29    1.014  11.29    13.26    0.851
stack       52.42   51.79    1.012  44.09    51.50    0.856
==========  ======  =======  =====  =======  =======  =====

The PMOS stack gives the figures below. Resistances are in Ω.

==========  ======  =======  =====  =======  =======  =====
device      tt sim  tt calc  ratio  ss sim   ss calc  ratio
==========  ======  =======  =====  =======  =======  =====
P1          22.57   22.15    1.019  23.50    23.26    1.011
P2          36.11   34.63    1.043  38.39    39.66    0.968
P3          36.11   34.63    1.043  38.39    39.66    0.968
P4          36.11   34.63    1.043  38.39    39.66    0.968
stack       130.90  126.05   1.038  138.69   142.23   0.975
==========  ======  =======  =====  =======  =======  =====

P2 to P4 read the same because each has the same gate-source voltage and
carries the same current.

1.3 Calculation
---------------

The calculated figures come from the hv MOS tables of the SG13G2 Process
Specification. The mobility is derived from the saturation current at 3.3 V of
the short-channel device with a velocity-saturation model (saturation velocity
1e7 cm/s for electrons and 8e6 cm/s for holes, effective length and oxide
thickness from the same tables). It is then moved to each device's gate
voltage along the universal mobility curve (E0 of 0.9 MV/cm and exponent 1.85
for electrons, 0.45 MV/cm and 1 for holes), scaled as T^-1.5 with the
threshold rising 1 mV/K on cooling, and ss_cold uses the worst-case columns.
The triode equation is then solved for each device in turn from the supply end,
with the design sizes (200 µm by 0.6 µm NMOS, 400 µm by 0.5 µm PMOS) and no
body effect because each bulk is tied to its source.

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
calculation. Its figures are given below.

==========  ==================  ======================
device      tt sim (Ω)          ss_cold sim (Ω)
==========  ==================  ======================
P1          22.57               23.50
P2          39.59               43.27
P3          48.94               61.04
P4          80.89               1688
stack       192.0               1816
==========  ==================  ======================

At ss_cold P4 is left with a source-gate voltage of about 1.1 V and saturates.
EL then falls to 6.55 V and P4 carries 5.06 V from source to drain. Gate
levels fixed near VCC minus 1.5 V are therefore not enough, and ``adapt`` must
hold each middle gate 1.5 V below its own source as the stack conducts.

2 Headroom
==========

The on-resistance feeds the headroom budget of the design document (genstack:
Stacked High-Voltage Stimulus Driver on IHP SG13G2, Section 4.1), which gives
each stack 0.8 V at ss_cold. The drops at 3 mA are compared with it below.

=================================  ========  ===========  ========
stack                              tt        ss_cold      budget
=================================  ========  ===========  ========
``stack_n4``                       0.157 V   0.132 V      0.8 V
``stack_p4``, tracking gates       0.393 V   0.416 V      0.8 V
``stack_p4``, gates at 10.5 V      0.576 V   5.45 V       0.8 V
=================================  ========  ===========  ========

Both stacks meet the budget with gates at their conducting levels. The PMOS
stack breaks it at ss_cold when its middle gates do not track their sources
(Section 1.4).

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
exceeds 0.5 ns or if it finds other than four edges.

Note that the middle gates stay at T1 while the stack is off, so the off
stack is not biased as ``adapt`` would bias it and the bench says nothing about
device stress.

The figures of five repeated runs are listed below.

=======================================  =================
figure                                   value
=======================================  =================
ngspice ``rusage totalcputime``          0.17 s to 0.23 s
ngspice total analysis time              0.07 s to 0.13 s
CPU time of the ngspice process          0.17 s to 0.23 s
accepted time points                     955
largest step across a G1 edge            0.266 ns
mean current of each conducting phase    3.000 mA
=======================================  =================

This ngspice build is compiled with OpenMP, so ``rusage totalcputime`` prints
its figure as "Total elapsed time". The runner also takes the user and system
time of the ngspice process from the operating system, and with one thread the
two agree. About 0.1 s of each run is spent reading the model library.

The Monte Carlo budget of the design document (Section 4.5) allows about 15 s
of CPU time per sample for one transient covering the cathodic and anodic
phases of codes 1 to 6 and a discharge-only run, about 1 ms of simulated time
or two periods. At the rate above the stack alone uses about 0.4 s of that.
The whole driver has many more devices, and its extracted netlist adds
parasitic capacitance, so the budget is to be redone from the extracted
netlist of ``stimdrv``.

4 Runs
======

The figures in this document were produced on 2026-12-20 from the project
root, with PDK_ROOT set and the schematic netlists that ``xschem/netlist.sh``
writes into ``build/netlist``, by the command below.

.. code-block:: sh

   python3 benches/stacks/run.py --netlist-dir build/netlist

No extracted netlist of the stacks existed at that time, so every figure above
is from the schematic netlists. The command without ``--netlist-dir`` reads
``build/extracted``, and the figures are to be replaced by that run once
``signoff extract`` has written the extracted stacks. The run used ngspice-45
with one thread on an 8-core AMD EPYC machine shared with other jobs, and the
whole command took 0.9 s of wall time. It writes each corner's deck, netlists,
copy of the kit's ``.spiceinit`` and log into ``build/bench/stacks``.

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
