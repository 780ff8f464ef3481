..
   ----------------------------------------------------------------------------
   design_review.rst    design review findings and their state
   ----------------------------------------------------------------------------

=======================
Design Review Findings
=======================

The design of the stimulus driver (genstack: Stacked High-Voltage Stimulus
Driver on IHP SG13G2) carries the fixes of twelve faults found before design
work started (R1 to R12, Design Review of the Stimulus Driver Plan). A second
reading of the design raised five more cases (S1 to S5). Each finding keeps its
fix and the test or run that must cover it. A finding is open until that test
or run exists and passes.

The hv devices in their own wells, the 4-high stacks, the leg with
``adapt``, the ladder and ``tapgen`` exist so far, with their benches and the
project checks (guard-ring closure, isolated wells, the kit's KLayout LVS and
the peer comparison). Sections 4 and 5 give what these cover. Every finding
below that is not closed names the row of the pending list
(``signoff/pending``) under which it waits.

1 First Design Review
=====================

The twelve findings of the first design review are listed below with their
state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 16 16 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - pending row
     - state
   * - R1
     - Middle gates that follow the phase overstress the sink leg at codes 1
       to 3. At code 1 EB sits near 10.4 V while leg B is driven low, which
       puts 7.1 V gate to drain on N4 and 7.1 V gate to source on P4. A
       stress run at code 6 alone would pass.
     - blocks row 3
     - ``adapt`` derives every middle gate from its own electrode and the
       taps in every state. A conducting NMOS stack divides EB minus SNK over
       its four devices.
     - row 3a at codes 0 to 7, both loads, whole periods, every corner
     - ``stimdrv:spec:stress_pulses``, ``genstack:cell:leg``
     - open
   * - R2
     - An off PMOS stack over an electrode near 0 V, with its gates at VCC,
       T3, T2 and T1, leaves its middle devices at the full 3.3 V tap
       interval.
     - blocks row 3
     - The gates of an off stack sit one threshold plus 0.3 V inside the
       taps, meant to rest the nodes near 3, 6 and 9 V. The S3 run shows that
       this offset does not place the nodes there (Section 2.3).
     - rows 3a and 3c, ``leg`` bench over the full electrode range
     - ``stimdrv:spec:stress_pulses``, ``stimdrv:spec:stress_forced``,
       ``genstack:cell:leg``
     - open
   * - R3
     - Middle gates that follow the electrode without bounds put 8 V to 9 V
       on N1 in the gap after a cathodic phase at code 1, and 9 V to 11 V on
       P1 in IDLE with the electrode at 0 V.
     - blocks row 3
     - Bounded tracking, N4 = min(T3, max(V, T1)) and N3 = min(T2, max(V,
       T1)), with the mirror for the PMOS gates.
     - row 3c, electrode forced from 0 V to 12 V with the leg off
     - ``stimdrv:spec:stress_forced``, ``genstack:cell:leg``
     - open
   * - R4
     - Ladder segments, tap followers and the middle devices of off stacks
       each span a whole tap interval, so any tap error goes straight past
       3.3 V. The mismatch run never reads stress.
     - likely to break row 3
     - Every ladder segment is split into two resistors over wells of their
       own, nodes are placed as for R2, and stress is read in every mismatch
       sample as the binding row 3d.
     - row 3d, ``tapgen`` bench with the tap error printed
     - ``stimdrv:spec:stress_mismatch``, ``genstack:cell:ladder``,
       ``genstack:cell:tapgen``
     - open
   * - R5
     - A conducting NMOS stack sits under a 12.5 V electrode during the
       break-before-make gap, and the DAC then slews an electrode by about
       10 V at 1 V/ns. Moving 1.2 pF of gate that fast takes about 1 mA
       against a few µA of ``adapt`` bias.
     - blocks row 3
     - Fixed edge order (sink stack, DAC, source stack, and the reverse at
       the end), clamps driven by the electrode that drag the gates of their
       own leg, stress benches stepping at 0.5 ns or finer across edges.
     - rows 3a and 3c at every edge
     - ``stimdrv:spec:stress_pulses``, ``stimdrv:spec:stress_forced``,
       ``genstack:cell:leg``
     - open
   * - R6
     - During a VCC ramp the nodes of an off PMOS stack are charged only by
       leakage (about 1.3 nA where 9 nA is needed in 100 µs). n1 ends near
       7.6 V, which puts 4.4 V on P1 and 5.3 V gate to drain on P2.
     - likely to break row 3
     - Clamps from each internal node to one diode drop from the next gate,
       fed from the taps. Ramps of 10 µs and 100 µs, also at ss_cold.
     - row 3b, ``tapgen`` and ``leg`` ramp benches
     - ``stimdrv:spec:stress_ramp``, ``genstack:cell:tapgen``,
       ``genstack:cell:leg``
     - open
   * - R7
     - A ladder hung from VDDH with VCC up first gives taps of 0 V, 4.55 V and
       9.1 V and 3.85 V on N2. With VDDH up before VDD the shifter latches
       take random states and ``ctl`` can decode a phase with a random code,
       up to 3.5 mA of uncommanded current. The ladder current also flowed
       into VDDH.
     - risk to row 3, safety
     - Ladder from VCC to GND (3.3 : 3.3 : 3.3 : 2.1) carrying at most 3 µA.
       ``vddok`` holds IDLE with the DAC off until VDD is valid, and ``lsh``
       powers up with P1 off. S1 and S3 change this fix.
     - row 3b in both power-up orders, power-up bench of ``ctl`` with VDD
       held at 0 V
     - ``stimdrv:spec:stress_ramp``, ``genstack:cell:ladder``,
       ``genstack:cell:level_shifters:vddok``, ``genstack:cell:level_shifters:lsh``
     - open
   * - R8
     - With f = 0.665 the residual of a pulse train settles at
       f dQ / (1 - f), three times the one-period figure. The old budget
       already overran the 25 pC that steady state allows and left out the
       internal nodes of the NMOS stacks.
     - likely to break row 4
     - Row 4 is held in periodic steady state, computed from dQ and f and
       compared once with a run of twelve periods. The budget is 25 pC and
       includes the electrode, the internal nodes and SNK.
     - ``residual`` bench, its twelve-period cross-check, the
       known-imbalance case
     - ``stimdrv:spec:residual_code6``, ``stimdrv:spec:residual_code1``
     - open
   * - R9
     - 25 pC on 319 nF is 78 µV within a 0.47 V swing, finer than the
       default tolerances of ngspice.
     - likely to break row 4 silently
     - Tightened tolerances. The bench must read an ideal source pair 5 pC
       apart within 10 % before it is used.
     - ``residual`` known-imbalance test
     - ``stimdrv:spec:residual_code6``, ``stimdrv:spec:residual_code1``
     - open
   * - R10
     - A short-channel cascode gives the DAC 73 kΩ to 300 kΩ of output
       resistance with the kit's DIBL, which leaves 78 pC to 320 pC per
       pulse. The old budget line for it was also inconsistent.
     - risk to row 4 and area
     - Output resistance of at least 8 MΩ at every corner, L of about 2 µm
       to 3 µm, the figure printed by the ``dac3`` bench, area budgeted.
     - ``dac3`` bench output-resistance figure
     - ``genstack:cell:dac3``
     - open
   * - R11
     - 40 mismatch samples at 5 corners, each with codes 1 to 6 over full
       periods, take about 5.5 h on 2 cores at the first design's rate, far
       past the 60-minute CI.
     - blocks the CI
     - One lean transient per sample and a discharge-only run for f, 25 of
       the 60 minutes, with the CPU time per period measured in the first
       build step.
     - CPU time figures of Stack Bench Figures, Section 3 (first input:
       1.46 s to 2.75 s per period through the extracted ``stack_n4``), CI
       time of each landing, Monte Carlo bench
     - ``stimdrv:spec:stress_mismatch``, ``stimdrv:spec:mismatch_yield``
     - open
   * - R12
     - The kit's ``run_lvs.py`` exits 0 on "Netlists don't match" and when it
       prints no verdict, so a check of its exit code passes the T2 short
       and a truncated run.
     - risk to the KLayout LVS invariant
     - A cell passes only on the exact line "Congratulations! Netlists
       match." in the log of its own run.
     - ``tests/test_kitlvs.py``: a copy of ``stack_n4`` with a drain
       shorted to its gate, copies with W, L or the finger count changed,
       a garbled schematic netlist, no klayout on PATH and logs without a
       verdict all fail, and every built cell passes (``make kitlvs`` in
       CI). The T2 short itself waits for ``tapgen``.
     - ``genstack:fault:tap2_short_tap1`` for the T2 short
     - closed for the check, the T2-short copy open

R12 is closed for the check itself. Its run is described in The Kit's KLayout
LVS (``doc/kitlvs.rst``). It compares only nets that carry a device, so a tub's
NWell ring that comes loose from its drain still matches. The guard-ring
check fails that copy, because the ring's drawn net no longer equals the net of
its ring list, and the well junction writer fails it too.

R11 stays open until the Monte Carlo bench exists and its CPU time is known.
The stack bench gives only the rate of one NMOS stack, and four stacks at that
rate would already take 12 s to 22 s against the 15 s allowed per sample.
That leaves at most 3 s for the rest of the driver and overruns the budget at
the upper end.

2 Second Design Review
======================

The five cases of the second reading are listed below. S3 and S4 were run as
stand-in circuits of kit devices at the tt corner. S1, S2 and S5 concern
blocks that are not built yet, so each is held as a design rule for those
blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 29 20 6

   * - id
     - failing case
     - severity
     - fix chosen
     - covered by
     - state
   * - S1
     - VDD rises slowly at ss_cold with VCC and VDDH up and every input at 0.
       ``vddok`` releases IDLE near 0.9 V, where the ``lsl`` inputs have
       about 20 mV of overdrive and may still hold a power-up state of
       CAT = 1 and AMP = 6, so ``ctl`` drives 3 mA into the electrodes. A
       brownout to 0.95 V can hold a phase on after CAT falls.
     - safety, no row shows it
     - ``vddok`` releases IDLE only after a replica of the weakest ``lsl``
       has switched both ways (Section 2.1).
     - slow VDD ramp and brownout bench of the shifters,
       ``genstack:cell:level_shifters:vddok``
     - open
   * - S2
     - Row 4 has only a max of 100 nA, and ``mc.pass`` applies the same
       limit. An anodic phase 200 pC ahead at code 6 gives a residual of
       about -800 nA, which meets the max, so the sample counts as good.
     - false pass of rows 4 and 5
     - Every residual figure, and the residual inside ``mc.pass``, is the
       magnitude of the computed current (Section 2.2).
     - post-script tests of the ``residual`` and ``mc`` benches,
       ``stimdrv:spec:residual_code6``, ``stimdrv:spec:residual_code1``,
       ``stimdrv:spec:mismatch_yield``
     - open
   * - S3
     - With the taps 3.3 V apart, the middle devices of an off stack keep
       nearly the whole tap interval, and the 0.3 V of allowances takes them
       past 3.3 V. ``lsh`` ties its limiting gates to the same taps. The run
       gives 3.16, 3.21, 3.22 and 2.41 V on P1 to P4.
     - blocks row 3
     - Four equal ladder segments (taps at 0.25, 0.5 and 0.75 of VCC) for
       the stacks, ``lsh`` and the followers, off-stack gates at the taps
       with no threshold offset, headroom redone with T1 at 3.0 V
       (Section 2.3).
     - ``s3_stack_taps.sp`` stand-in, ``tapgen`` and ``leg`` benches, row 3,
       ``genstack:cell:ladder``, ``genstack:cell:tapgen``,
       ``genstack:cell:level_shifters:lsh``, ``genstack:cell:leg``
     - open
   * - S4
     - Logic between GND and exactly 3.3 V overshoots its rails on every
       edge through the gate-drain capacitance, so an ordinary inverter
       cannot meet a 3.3 V limit with no tolerance. The run gives 3.44 V
       drain to source on the NMOS.
     - blocks row 3
     - ``ctl``, ``vddok``, the ``lsl`` outputs and the N1 gate drive run from
       an internal rail near 3.0 V derived from VDDH, and the N1 headroom is
       redone at that gate level (Section 2.4).
     - ``s4_inverter_edges.sp`` stand-in, row 3a,
       ``genstack:cell:level_shifters:ctl``, ``genstack:cell:leg``
     - open
   * - S5
     - The shared DAC cancels amplitude error but not width error. CAT and
       ANO pass through separate ``lsl`` channels and ``lsh`` paths, and each
       ns of width difference leaves 3 pC at code 6 against a margin of
       2 pC. A 5 mV threshold difference in ``lsl`` at ss_cold and 1.08 V can
       move a 20 ns delay by about 1 ns.
     - likely to break rows 4 and 5
     - A width-mismatch line of 3 pC per ns in the charge budget, both
       phases started and stopped through one shared level-shifter path with
       the leg selected beforehand, matched ``lsh`` paths (Section 2.5).
     - width-difference figure of the shifter bench over mismatch, row 5,
       ``genstack:cell:level_shifters:lsl``, ``stimdrv:spec:residual_code6``,
       ``stimdrv:spec:mismatch_yield``
     - open

2.1 S1, Release of IDLE
-----------------------

``vddok`` must release IDLE only after a replica of the weakest ``lsl``
channel has switched in both directions, and the replica must switch below
1.08 V at every corner and in every mismatch sample. The shifter bench ramps
VDD slowly from 0 V and also drops it from 1.2 V to 0.95 V and back, with
CAT = 1 and AMP = 6 forced into the latches beforehand, and the electrode
current must stay below 100 nA throughout unless a phase is commanded.

2.2 S2, Sign of the Residual
----------------------------

Every residual figure (``residual.code6_na``, ``residual.code1_na``) and the
residual that ``mc.pass`` compares with its limit are the magnitude of the
computed current. The post scripts are tested with a known imbalance just past
100 nA in each direction, both of which must fail, and just inside it in each
direction, both of which must pass.

signoff already fails a figure that meets a lone max only by being negative,
so a ``residual.code6_na`` of -800 nA would fail row 4 as it stands, while
-50 nA would pass. ``mc.pass`` is the project's own 0 or 1 figure, and signoff
sees only that figure, so the magnitude must be taken inside the script that
computes it.

2.3 S3, Off-Stack Node Placement
--------------------------------

The deck ``benches/review/s3_stack_taps.sp`` holds four hv PMOS devices
(W = 400 µm, L = 0.5 µm), each in its own well tied to its source, from
VCC = 12 V to an electrode at 0 V. P1 has its gate at VCC. The gates of P2 to
P4 come from ideal taps through behavioural sources that stand in for
``adapt``. The threshold is the source-gate voltage of a diode-connected
replica at 0.1 µA per square (80 µA), which reads 0.635 V, so "one threshold
plus 0.3 V" is 0.935 V. The operating point is taken at tt and 37 °C.

The figures below were printed by ``benches/review/run.sh`` on 2026-12-20.
Voltages are drain to source of each device in V.

==========  ==================  ====================  =====  =====  =====  =====
variant     taps                gates of P2 to P4     P1     P2     P3     P4
==========  ==================  ====================  =====  =====  =====  =====
design      3.3, 6.6, 9.9 V     0.935 V below taps    3.156  3.212  3.223  2.410
before      3.3, 6.6, 9.9 V     at the taps           3.162  2.450  3.148  3.240
equal       3.0, 6.0, 9.0 V     0.935 V below taps    3.840  3.000  2.994  2.166
direct      3.0, 6.0, 9.0 V     at the taps           3.000  3.000  3.000  3.000
==========  ==================  ====================  =====  =====  =====  =====

The off stack carries about 100 pA, and its nodes settle where the leakage of
the four devices agrees, not one threshold beyond their gates. In the design
case the node under P1 rests 0.12 V below the gate of P2 instead of 0.64 V
above it. The middle devices keep 3.21 V and 3.22 V, which leaves 0.08 V for
the 0.3 V of allowances of the device-stress budget, and P1 takes 3.16 V as
well. The case holds, although the model does not give its node voltages (it
expects 2.4, 3.3, 3.3 and 3.0 V from P1 to P4). The arrangement from before
the R2 fix puts 3.24 V on P4 rather than the 3.9 V to 4.1 V that R2 expected,
and fails all the same.

A threshold offset applied to equal taps puts 3.84 V on P1, so the chosen fix
drops the offset together with the tap change. With equal taps and the gates
at the taps every device sees the same terminal voltages and takes a quarter
of VCC, which holds for matched devices at any temperature. Mismatch and the
leakage of each NWell to the substrate, which the stand-in leaves out, move
the nodes off that point.

The rule for the later blocks is as follows.

* ``ladder`` and ``tapgen`` give T1, T2 and T3 at 0.25, 0.5 and 0.75 of VCC
  (3.0, 6.0 and 9.0 V at 12 V) from four equal segments.
* ``adapt`` holds the gates of an off stack at the levels where its nodes are
  meant to rest, with no threshold offset, and the ``leg`` bench prints every
  node of an off stack at every corner.
* ``lsh`` ties its limiting gates to the new taps, so neighbouring nodes sit
  3.0 V apart.
* The headroom of the conducting NMOS stack is redone with its gates at
  T1 = 3.0 V.

2.4 S4, Rail Overshoot of the Low-Side Logic
--------------------------------------------

The deck ``benches/review/s4_inverter_edges.sp`` holds one inverter of an hv
NMOS (W = 1 µm, L = 0.6 µm) and an hv PMOS (W = 2 µm, L = 0.5 µm) between GND
and the rail, with 3 fF at its output. An ideal input swings between 0 V and
the rail with 0.2 ns edges. The transient runs at tt and 37 °C with a 1 ps
step. The second run lowers both the rail and the input swing to 3.0 V, as the
chosen fix does.

The figures below were printed by ``benches/review/run.sh`` on 2026-12-20.
They are the largest magnitudes over the run in V.

===============================  ===========  ===========
figure                           rail 3.3 V   rail 3.0 V
===============================  ===========  ===========
NMOS drain to source             3.437        3.137
NMOS gate to drain               3.300        3.000
PMOS drain to source             3.394        3.094
PMOS gate to drain               3.300        3.000
===============================  ===========  ===========

The output rises 137 mV above the rail on the rising input edge and falls
94 mV below GND on the falling one. The gate-drain voltage stays at the rail,
because the input has already moved away from its rail when the output
overshoots. The case holds. With the 3.0 V rail the same inverter keeps
0.16 V below the limit.

The rule for the later blocks is that every switching node of the low-side
domain swings between GND and the internal rail near 3.0 V. VDDH reaches only
the devices that make that rail, and those devices are read by row 3 like
every other. N1 of each NMOS stack is driven from the same rail, and the
headroom of the conducting stack is redone at that gate level, which matches
T1 of the S3 fix.

2.5 S5, Width Mismatch of the Two Phases
----------------------------------------

The charge budget gains a width-mismatch line of 3 pC per ns of difference
between the cathodic and anodic phase at code 6. Until other lines are cut,
that line must fit the present 2 pC margin, which allows 0.67 ns. The start
and stop of both phases are timed through one shared level-shifter path, with
the leg selected before the phase starts, and the ``lsh`` paths of the two
legs are matched. The shifter bench prints the width difference at ss_cold
with VDD at 1.08 V in every mismatch sample.

3 Runs
======

The review decks are run from the project root as shown below.

.. code-block:: sh

   benches/review/run.sh

The runner copies each deck and the kit's ``.spiceinit`` into a run folder of
its own (``REVIEW_RUN_DIR``, or a new folder under ``TMPDIR``), sets
``PDK=ihp-sg13g2`` and one thread, and runs ngspice in batch mode with a
600 s time-out. It exits with 1 when PDK_ROOT, ngspice, the kit's
``.spiceinit`` or a deck is missing, when ngspice exits with an error or runs
out of time, when the log holds an error line, and when a deck prints no
figure or a figure that is not a number. The figures of Sections 2.3 and 2.4
come from the run of 2026-12-20 with ngspice-45, which exited with 0, and
those of finding L4 from a later run of the same day. No other corner was
run, and no review deck is part of the sign-off configuration.

4 Leg Study
===========

The leg with ``adapt`` is laid out (``doc/blocks.rst``) and its benches run on
the extracted leg (``doc/benches.rst``, Section 4). The runs that now cover the
findings of the first two reviews and the changed plan are listed below with
their state on the extracted leg at every corner.

========  ===================================================  =========================================
finding   run                                                  state on the extracted leg
========  ===================================================  =========================================
R1        ``legstress``, codes 0 to 7, three loads             run exists, unmet (6.37 V, L1 and L2)
R2        ``legramp``, ``legforced``                           off stacks rest at 3.00 V a device
R3        ``legforced``, ``legidle``                           3.38 V to 3.61 V, unmet on the replica's
                                                               R1 (finding L3)
R5        ``legstress`` with 0.5 ns drives                     unmet at the source turn-on (L1, L2)
R6        ``legramp``, 10 µs and 100 µs, VL early and late     met, 3.00 V at every corner
S3        ``legramp``, ``legforced``                           off stacks 3.00 V a device, met
M1        ``legstress`` at code 6                              PMOS stack drops 0.21 V to 0.26 V, met
T1        ``legstress`` excursion                              0.40 V to 0.51 V past a rail, unmet
T2        ``legorder`` dQ (``make legorder``)                  order A 18 pC to 31 pC, order B 9.3 pC
                                                               or less, order B chosen
T5        ``legsnk``                                           SNK ceiling 1.55 V to 1.61 V, met
========  ===================================================  =========================================

S5 waits for the shifters, which time both phases through one path.

The leg study found the cases listed below. L2 and L3 came from the extracted
leg, and L4 from its tap charge on a stand-in tap generator
(``benches/review/l4_tap_droop.sp``, run with ``benches/review/run.sh`` at tt
on 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - proposed fix
     - covered by
   * - L1
     - A stack that carries current while its electrode sits at the far
       rail rests its outer device's source one VGS(I) from the tap that
       ``adapt`` holds its gate on, so that device sees the 3.0 V level plus
       VGS(I). The source stack turns on with its electrode near 0 V in order
       B and the sink stack with its electrode near 12 V in order A, so every
       order puts 3.5 V or more on one device. With 0.5 ns drives the worst
       figure is 5.93 V on P3 of the source leg at ss_cold.
     - blocks rows 3 and 3a
     - Either park both electrodes near T2 between the phases, so that every
       conducting transition starts in the range where ``adapt`` tracks the
       electrode, or shift the gates of a conducting stack by the VGS of a
       replica that carries a scaled copy of the sink current. Either one
       changes the architecture and goes to a design review before it is
       built.
     - ``legstress``
   * - L2
     - When P1 turns on with its electrode near 0 V, P12 and P23 rise by
       7 V in 0.3 ns while P34 still rests near 3 V. The gate charge of P3's
       40 fingers lifts CP from 6 V to about 11 V, because ``adapt``'s clamps
       (MA, MC and MF, 10 µm and 20 µm at microamperes of bias) reach CP
       through the channel's wiring and cannot hold it. P3 sees 8.20 V from
       gate to drain at ss_cold on the extracted leg, against 5.93 V on the
       schematic.
     - blocks rows 3 and 3a
     - Part of the fix of L1. Either hold each middle gate with a clamp
       sized for the gate charge of its stack device, or slow the P1 edge
       of ``lsh`` until the stack nodes follow within the clamps' reach,
       and take the charge of each gate net from the extracted leg.
     - ``legstress``
   * - L3
     - Nothing but leakage sets the replica's node R12, between R1 (gate
       and source on GND) and R2 (gate on T1). With the electrode at 12 V
       it rests at 3.30 V to 3.46 V on the extracted leg, and at 4.15 V on
       the schematic with the well junctions, where R2's tub couples it up
       with the electrode.
     - blocks row 3
     - Make R1 leak more than R2 at equal gate drive, for example with R1
       several times wider than R2 or with its gate a few hundred mV above
       GND, so that R12 settles at or below T1. The same balance sets N12 of
       the real NMOS stack, which wants the same check.
     - ``legforced``
   * - L4
     - The taps must carry the leg's edge charge. In one period at code 6
       the extracted leg draws 6.3 pC from T1 and returns 2.4 pC to T2 and
       3.8 pC to 4.0 pC to T3 (the stand-in takes 3.8 pC), with peaks of
       9 mA to 17 mA in the nanosecond after
       the source stack turns on. A stand-in generator (rppd ladder with
       diode-biased push-pull followers of 2 µA) holds its taps within
       10 mV of k x VCC / 4 at rest, but under that charge T1 droops by
       0.25 V with 10 pF between neighbouring levels, 0.077 V with 30 pF and
       0.017 V with 100 pF. 30 pF per level of hv MOS capacitance is about
       25,000 µm² in all.
     - blocks rows 3 and 3d
     - Size the decoupling of ``tapgen`` together with the fix of L1 and
       L2, which sets the charge the taps must carry, and with the edge
       time of ``lsh``, and weigh it against the area row.
     - ``benches/review/l4_tap_droop.sp``, the droop run of the
       ``tapgen`` bench (Section 5)
   * - L5
     - Idle leg on ``tapgen``: MF held CP on T2 against MC, so B stayed low
       above 7 V, with 70 µA between taps.
     - blocks row 3
     - MG1 to MH2 move B with the electrode through P34 and R34.
     - ``legidle``
   * - L6
     - Sink leg conducting with its electrode above T2: MH1 read N34, one
       VGS below B, so T3 fed the stack through MH2 and MH1 (11 µA to
       64 µA), T3 fell to 8.3 V and the current was up to 4.3 % low.
     - blocks rows 1 and 3
     - MH1 reads R34 of the replica.
     - ``legphase``, fault ``mh1_on_n34``

5 Tap Generator
===============

``tapgen`` is built and signed off, and its bench runs on the extracted cell
at every corner (``doc/benches.rst``, Section 5). The runs that now cover
findings of the reviews are listed below with their state on the extracted
``tapgen``.

========  ===================================================  =========================================
finding   run                                                  state on the extracted tapgen
========  ===================================================  =========================================
R4        ``tapgen`` rest, tap error printed                   taps 5.7 mV to 6.2 mV above k x VCC / 4,
                                                               met; the ladder's halves over wells of
                                                               their own
R6        ``tapgen`` ramps of 10 µs and 100 µs                 3.03 V to 3.04 V on any device, met
R7        ``tapgen`` ramps with VDDH before and after VCC      taps follow VCC alone, VL peaks at 3.00 V,
                                                               met for ``tapgen``
S3        ``tapgen`` rest                                      four equal segments, taps at 0.25, 0.5 and
                                                               0.75 of VCC within 6.2 mV, met
S4        ``tapgen`` load and ramps                            VL 2.95 V to 3.00 V over 0 µA to 5 µA,
                                                               never above 3.00 V, met
R12       fault ``tap2_short_tap1``, ``tests/test_kitlvs.py``  the LVS of ``signoff`` and the kit's LVS
                                                               both fail the T2 short, met for LVS
L4        ``tapgen`` droop                                     taps move 0.28 V to 0.30 V, unmet
========  ===================================================  =========================================

R4 stays open for the mismatch run of row 3d, R7 for ``vddok`` and ``lsh``,
and R12's row-3 half for ``stimdrv``, whose stress bench must break on the T2
short.

The decoupling of ``tapgen`` is 2000 µm² of hv PMOS gate per level, about
8.8 pF, with the well, source and drain on the upper level and the gate on
the lower one. A review deck (``benches/review/l4_decap.sp``, run with
``benches/review/run.sh`` at tt on 2026-12-21) takes 6.3 pC out of each of
three ways to place that gate in 1 ns. In inversion the PMOS moves by 0.734 V
at the peak and settles at 0.706 V, as an ideal 8.8 pF does (0.716 V). In
accumulation, with the gate on the upper level, the same device moves by
1.51 V at the peak and settles at 0.693 V, and an NMOS in inversion moves by
0.857 V. The models thus give a PMOS in accumulation only about half its
capacitance at a 1 ns edge, so every decoupling device of the project is a
PMOS in inversion.

With that decoupling the taps move by 0.28 V to 0.30 V under the leg's charge
of one period in 1 ns, and C1 sees 3.40 V to 3.43 V from well to gate. The
0.1 V of the stress budget would take about three times the decoupling, near
19,000 µm² more for the four tap levels, while the charge itself comes from
the source stack's turn-on that L1 and L2 must change. The size is therefore
left at 2000 µm² per level, and the droop rows stay as stretch rows in
``genstack:cell:tapgen`` until the fix of L1 and L2 sets the charge.

