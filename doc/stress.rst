..
   ----------------------------------------------------------------------------
   stress.rst    device-stress measurement of a bench run
   ----------------------------------------------------------------------------

=============
Device Stress
=============

1 Measurement
=============

The check reads a bench deck and the raw file that its run wrote. The deck's
subcircuits are flattened by instance path as ngspice names the nodes, and the
voltage across every terminal pair of every device is taken at every point of
every plot, exactly as simulated. The largest magnitude is the stress figure,
and the largest magnitude of any well net to GND is the well figure.

A port or node named gnd is ground at every level in ngspice, so the net wired
to a cell's GND port is never connected inside the cell. The kit's MOS add
seven internal nodes each to a raw file, so a bench that saves fewer vectors
must still save every device terminal, or the check fails on the missing
node.

2 Devices
=========

The devices and the terminal pairs under stress are listed below. Well nets
are the bulk of every MOS and the NWell and isosub nets of the junctions.

=======================================  ============  =================
device                                   terminals     pairs
=======================================  ============  =================
sg13_hv_nmos, sg13_hv_pmos, lv MOS, M    d g s b       all six
rppd, rhigh, rsil                        1 2 bn        1-2, 1-bn, 2-bn
D                                        a c           a-c
isolbox, ddnwpsub                        wells only    none
=======================================  ============  =================

3 Command
=========

The command is ``python3 -m genstack.checks stress DECK RAW --limit 3.3``. Kit
files under $PDK_ROOT are skipped, and every other include is read. It prints
``stress_v`` and ``well_v`` and one line each that names the worst device, its
pair and the time. The limit applies to ``stress_v`` only, because wells reach
VCC by design. The exit codes are given below.

====  ==========================================================
code  meaning
====  ==========================================================
0     within the limit, or no limit given
1     a terminal pair exceeds the limit
2     an input cannot be read, so no figure is printed
====  ==========================================================

The figure was compared with an ngspice ``.meas`` of the same pair in the same
run (``tests/test_stress.py``): 4.28296181 V against 4.282962 V on a small
deck of kit devices, and on the extracted ``stack_n4`` the device figure lies
46 mV above the port-level ``.meas`` because of the wiring resistance during a
1 µs ramp.
