Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation only, and a
second reading of the plan and the specification added R11. The figures of R1 to R11 are those
hand calculations. R11 was then shown on the schematic: with buffer B reading its reference at
the bias end of the 40 Ohm drain wire, the function bench at tt gave lane 7 at 102.56 uA and a
4.0 mV sense error (the planted fault buffer_b_senses_drain_wire). R12 was found in scratch
simulations of the kit's sink device while the core was written. The table keeps each failing case,
how much it matters, what was changed, and which test or run now covers it. "Not built yet" means
the covering part stands on the pending list (signoff/pending).

A second round read the plan for the drawn core against the specification, the schematic as it
stood when every row was first met, the kit's rules and the sign-off tool's help. R13 to R17 are
cases it worked by hand and with small netlists, before anything was drawn. R18 and R19 come
from reading the first landing's netlists and results.

A third round read the circuit that stood once the model and datasheet had landed, with an
operating-point scan of every MOS device at the three corners and three hot crossings (tt at
105 C; ss, 1.08 V, 105 C; ff, 1.08 V, 105 C), and then the revised plan with scratch AC and DC
runs. R20 to R27 come from it. R28 and R29 concern the drawn macro.

The buffer, the bias and the level shift are now drawn as the plan's section on drawn leaves
asks, and every row simulates them extracted. That section brought no finding of its own. Its
matching (the buffer's input quad, cascodes and mirror load, the bias's mirror input with its two
1:1 copies and their cascodes) is measured by the common-centroid rule of kurib/rules.py in
make rules, and the planted fault input_quad_out_of_order, which moves one input half out of
order while both LVS runs still match, must fail that rule (signoff/kurib_buffer.toml and
tests/test_layout_faults.py).

The macro is drawn too (layout/kurib.py). It places the five leaves on the floorplan and joins
them with straight segments from one route table, and R28 and R29 below are covered with it. The
route table is also what tests/test_macro_layout.py reads to check that the wires carrying the
bias's currents keep clear of every matched row (the eleven stacks' rings, the buffers' input,
cascode and load groups, the bias's mirror and the shifts' sink mirrors), and that no MIM lies
within 20 um of a stack.

A fourth round read the plan for the three-point mode (MID) and the macro against the circuit as
built, with scratch operating-point, loop-gain, noise and ripple runs on schematic copies that
added the middle generator. R30 to R33 are its findings, and the mode was built with them. With
MID low, the middle generator is off and VM, a node of the running string, sees only the open
series switch and buffer M's INN gate. With MID high, buffer M drives VM through that switch and
senses it on its own wire. The cascode-gradient bench, which shifts the cascodes' thresholds
alone by +22 and -22 mV, answers the question of a second string for the cascode gates, which the
specification names as later work. The string would be built only where that bench moved the
worst lane by more than 0.1%. The largest change of any lane's deviation from the lane mean was
0.0062% with MID low and 0.0023% with MID high, both at ff_1v32_105 (`signoff sim
signoff/kurib.toml cascode_gradient` at the three corners in each mode, extracted leaves), because
the cascodes' gradient reaches the lanes only through their output resistance. The second string
is therefore not built. Runs S, T, L and G named in the table are those of the Kurib datasheet
(Electrical characteristics).

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply ripple at ff_1v32_105. A PMOS-output Miller OTA passes about f/fu of VDD to its
       output, and the ladder's attenuation at that corner is only 0.56 of nominal, so lane 0
       would move 15 to 50 uA/V against 20 uA/V.
     - high
     - Indirect compensation in kurib_buffer, buffer supply gain bounded at 0.05 V/V at 1 MHz at
       ff_1v32_105. The string segment is 100 kOhm (see R12), which passes about twice the
       ripple of 200 kOhm and is still inside the budget.
     - ripple row at every corner, which also prints each buffer's output ripple and VCAS;
       buffer_supply row at ff_1v32_105 from the same bench (each buffer's output less its
       input at 1 MHz)
   * - R2
     - Reference stack headroom at ff_1v32_105. With a low GA the low-voltage cascode of the
       reference stack leaves saturation and the lanes run 1 to 3% high.
     - medium
     - Sink main device at gm/ID 7 (W 32 um, L 4 um), VCAS from a replica branch. The fallback
       is a regulated reference, after its own review.
     - headroom bench prints ref_cascode_margin_mv and main_margin_mv at every corner (two
       stretch rows), and make crossings runs it at ff, 1.08 V, 105 C (doc/crossings.txt). The
       margins of the plan are not met at ff, and R19 replaces them
   * - R3
     - Plain Miller compensation with a weak-inversion pair puts the right-half-plane zero near
       crossover, leaving 45 to 49 degrees.
     - medium
     - Indirect compensation, unity-gain frequency at least 3 MHz.
     - stability row at every corner (double injection at each buffer's input in the whole
       circuit), printing unity_mhz
   * - R4
     - Noise at ff_1v32_105 with a 100 kOhm, 10 pF string: 11.8 to 14.2 pA/rtHz.
     - medium
     - Tap capacitor fixed at 20 pF. The segment went to 100 kOhm for R12, which lowers the
       string's own noise further.
     - noise row at every corner; the noise bench prints rhigh_noise_ratio, one segment's
       noise against 4kT/R
   * - R5
     - One 20 pF cap_cmim per tap cannot be drawn (MIM.g, 5625 um2 a device).
     - medium
     - Three repeated 6.7 pF cap_cmim per tap (66.8 um square), stacked in the lane column.
     - kurib_core netlist and layout (three cap_cmim per lane column); drc of
       signoff/kurib_core.toml
   * - R6
     - The disabled current looks like a missing unit prefix, and a WHEN measure can miss a
       monotone 1% settling point.
     - medium
     - disabled_lane_ua listed in as_printed. Settling found by benches/settle.py from the saved
       lane currents.
     - function and startup benches at every corner; tests/test_settle.py (known answer, slowest
       lane in both orders, never-settling and garbled input)
   * - R7
     - A 1 MOhm shunt on the bench's IREF source takes 0.45 to 0.9% of the reference.
     - low
     - Host sink modelled as 100 uA with 100 MOhm and 0.5 pF.
     - function bench prints iref_pin_ua
   * - R8
     - With EN low, GA, GB and the second-stage gates float, so the EN-low operating point rests
       on gmin.
     - low
     - GA and GB clamped to VSS, second-stage gates pulled to VDD with EN low.
     - function and startup benches start from the EN-low operating point at every corner
   * - R9
     - Buffer input devices of 100 um2 give 0.94% lane sigma, near the design bound.
     - low
     - Input devices of at least 150 um2.
     - mismatch rows, 30 fixed seeds at tt
   * - R10
     - The slowest ladder mode (about 8.3 R C) makes the middle lanes settle later than first
       estimated.
     - low
     - R C bounded at 5 us; with 100 kOhm and 20 pF it is 2 us.
     - startup row at every corner
   * - R11
     - The reference current and the buffer's gate sensing shared one core pin, so the drop of
       100 uA along the wire to the far buffer (80 Ohm for 900 um) read as 8 mV of gate error,
       about 2.2% on the worst lane with no gradient, and no row saw wire resistance.
     - high
     - kurib_core has separate drain (DA, DB) and gate (GA, GB) pins per reference stack. They
       are joined outside the core, and each buffer senses the gate pin, whose wire carries no
       direct current. Each buffer is placed beside its own reference stack.
     - sense row of the project's configuration: the function bench prints sense_error_uv, the
       largest difference between a buffer input and its reference gate
   * - R12
     - Gate leakage of the sink main devices (about 0.17 nA at tt and 1.2 nA at ff, 105 C for
       W L = 128 um2 in the kit's model) flows through the string. With 200 kOhm segments the
       middle taps sag about 1.5 mV at ff_1v32_105, near 1% on the middle lanes, against the
       0.1 mV budget.
     - high
     - String segments of 100 kOhm (two 50 kOhm rhigh units).
     - gradient row at every corner
   * - R13
     - The extractor writes each gate finger as its own device, renumbered, with drain and source
       in either order, so a finder that expects one main device under each cascode stops on
       the drawn core and every gradient row fails.
     - high
     - The stack finder groups fingers by gate net and by the unordered pair of diffusion nets,
       shifts every finger, and checks for ten stacks of equal total width.
     - tests/test_netlist.py on an extracted-style netlist (fingers apart, names renumbered,
       alternate fingers swapped) and on the real extracted core from signoff extract; gradient
       rows and core_gradient on the extracted core, which print fingers_shifted (80)
   * - R14
     - The function bench probed the reference devices by their schematic names, which the
       extracted netlist does not keep, so the function rows would be void once the core was
       drawn.
     - high
     - No deck probes a core device by name. The reference margins moved to the headroom bench,
       which finds the reference fingers by connectivity. Since the buffer, the bias and the
       level shift are drawn too, the same holds for them: the headroom bench and the sweep's
       buffer operating point find their fingers by terminal nets.
     - function rows on the extracted core and leaves at every corner; headroom bench
       (tests/test_headroom.py for its margin arithmetic and for finding fingers by their nets)
   * - R15
     - The kit's KLayout LVS deck reads M, R and C cards, not the X cards that simulation needs,
       and a ptap1 PCell is a device there that the schematic lacks.
     - medium
     - layout/cdl.py types out a CDL copy of each drawn cell in the kit's card format, and the
       substrate and NWell ties are plain contacts with no tap device.
     - make lvs-klayout in CI on every drawn cell, which fails unless the kit's deck reports that
       the netlists match
   * - R16
     - A core bench fed from a host sink model leaves GA and GB with no DC path, so
       core_gradient would read dead lanes.
     - medium
     - The core bench sources 100 uA into DA and DB from its supply, ties DA to GA and DB to GB
       through 1 Ohm, and prints GA, GB and both reference currents.
     - core_gradient at every corner on the extracted core (signoff/kurib_core.toml)
   * - R17
     - The gate-leakage sag was stated for the wrong string: with nine segments the middle taps
       sag 10 I R, 0.74 mV at ff_1v32_105 for 1.2 nA a gate.
     - low
     - Restated in the plan. The headroom bench prints one middle lane's gate current
       (lane3_gate_na, 0.96 nA at ff_1v32_105 on the extracted core).
     - gradient rows at ff_1v32_105; headroom bench
   * - R18
     - Each buffer had 71 degrees of phase margin but only 7.6 to 7.9 dB of gain margin, where
       the phase crosses -180 degrees at 20 to 27 MHz.
     - medium
     - Input halves nearer strong inversion, mirror load and drive at L 1.5 um, Cc 2.9 pF (see
       doc/failures.md, four recorded attempts).
     - buffer_gain_margin row (at least 10 dB) at every corner from the stability bench, which
       prints each buffer's gain margin and phase crossover; tests/test_loop.py
   * - R19
     - The reference stack runs 14 to 31 mV below vdss at ff_1v32_105, so the plan's saturation
       budget cannot be met in this kit.
     - low
     - First taken as a limit of the kit and covered by the lane rows with VCAS moved 30 mV
       either way. The third round (R22) showed the diode connection to be the cause, and the
       level shift and tracking VCAS now meet the budget.
     - headroom and reference_vds rows (R22); the VCAS shift run was dropped with them
   * - R20
     - The stability bench left the supply's 1 V AC on during both injections, so it read the
       loop plus the supply's path: 0.6 to 0.7 dB of gain margin and 1.3 to 1.5 degrees of phase
       margin low.
     - medium
     - The bench zeroes every AC source but the injection.
     - stability and buffer_gain_margin rows; tests/test_probe.py reads the bench's deck and
       finds exactly one AC source on during each analysis
   * - R21
     - Each buffer's tail ran 58 to 96 mV below vdss at every corner, carrying 15.4 of its
       20 uA, and the lower input halves up to 33 mV below, so the zero systematic offset rested
       on a triode current. No row saw it.
     - high
     - Input pair in weak inversion (W 26 um L 6 um) with separate NMOS cascodes and boost
       sinks in place of the split input device, so the tail keeps at least 44 mV above vdss at
       the lowest GA; every device of the signal path held to 30 mV, devices meant for triode
       named so in their comments.
     - headroom row (every device of the signal path at least 30 mV above vdss) at every corner;
       make crossings at the hot crossings
   * - R22
     - At ff_1v32_105 every lane main sat 3 mV below vdss, the reference main 14 mV and its
       cascode 31 mV below, and the reference's middle node 10.6 mV below the lanes'. Output
       resistance was 0.41 MOhm there, and hot a lane lost 0.85 to 0.88% at 0.4 V output.
     - high
     - A level shift in each reference's diode connection (kurib_shift), a VCAS that tracks the
       main's vdss, a cascode of W 160 um L 2 um, and the output range restated per corner.
     - headroom, reference_vds, output_resistance, output_floor and output_floor_cold rows at
       every corner; make crossings
   * - R23
     - The gradient bench placed each stack by where its gate sits on the string, so a tap joined
       to the wrong lane in schematic and layout alike read as perfectly cancelled.
     - medium
     - Stacks are placed by the port that they drain (OUTk at 100 (k + 1) um, DA at 0, DB at
       900 um).
     - planted fault taps_swapped (lanes 2 and 3 on each other's taps in schematic and layout),
       caught by the gradient row; tests/test_netlist.py
   * - R24
     - Nothing ran the kit's antenna rules, while every sink gate hangs on long Metal2 and MIM
       top plates.
     - low
     - make antenna runs the kit's deck with --antenna_only on one thread on every drawn GDS.
     - make antenna in CI, which fails on any violation or a missing report; tests/test_antenna.py
   * - R25
     - The shift a corner needs rises toward ff and hot, while a source follower's VGS falls
       there and an rhigh shift at a constant current falls 2.3 to 1. A follower also leaves GA
       with no DC path when EN is low.
     - high
     - rppd at a 5 uA reference copy, sunk at GA and given back at DA (0.12 to 0.15 V), and a
       clamp on GA with EN low.
     - headroom row at every corner and make crossings; the function bench's EN-low operating
       point (function_disabled)
   * - R26
     - The shift puts a pole at GA inside the reference's own loop (31 to 40 degrees in scratch
       runs), and no row measured that loop. An ideal shift in the core bench would hide it.
     - high
     - 2 pF of cap_cmim from DA to GA; the core bench joins DA to GA through kurib_shift.
     - reference_loop row (at least 60 degrees) from the stability bench in the whole circuit,
       at every corner
   * - R27
     - The drawn cascode (W 40 um, L 0.5 um) cannot give 1 MOhm: 0.63 to 0.72 MOhm with the main
       30 mV above vdss.
     - medium
     - Cascode at W 160 um L 2 um, core redrawn.
     - output_resistance row at every corner on the extracted core; the core's drc, lvs and pex
   * - R28
     - The macro's one row cannot run on the flat extracted macro: VCAS, VA, VB, GA and GB are
       no longer ports, the bias's NMOS devices gated by VCAS look like cascodes, and the stack
       finder stops.
     - medium
     - A macro-level finder (kurib/macro.py) picks each stack from its drain (DA, OUT0 to OUT7,
       DB): the NMOS device on the drain is the cascode and the one between its other diffusion
       and VSS is the main. Every other device is left alone, the bias's NMOS devices on VCAS
       and the disable clamps that drain DA and DB among them.
     - macro_gradient row on the whole extracted macro at every corner (signoff/kurib_macro.toml);
       pytest cases on small flat macro-style netlists (fingers apart and renumbered, bias
       devices on VCAS left out, a missing lane, a narrow main, a split cascode gate and a
       stray device on a middle node failing)
   * - R29
     - Once the top level is drawn, a bare top level would leave the kind-models rows with
       neither estimated nor extracted top-level wires (44 Ohm and 75 fF a 500 um wire, part of
       DA's capacitance in the reference loop).
     - medium
     - The simulated top level (cells/kurib.spice) includes cells/kurib_wires.spice, which
       scripts/wire_loads.py writes from the route table of layout/kurib.py, each wire's
       resistance and capacitance from its layer, length and width. The same script writes the
       LVS copy layout/kurib.spice, with every wire's two ends on one net.
     - every kind-models row on the extracted leaves with the measured loads (run S); the
       macro's LVS in both tools (run G, make lvs-klayout); make wires-check, which fails where
       the committed loads differ from the route table; pytest cases on the load arithmetic,
       the joined names and the LVS copy; the planted fault macro_input_on_string_end, a route
       drawn on the wrong track, caught by the macro's LVS
   * - R30
     - Buffer M turned off only at its gates leaves its 66 um, 4 um second-stage sink on VM, a
       node of the running string: 0.48 uA at ff_1v32_105 pulls VM down 62 mV and lanes 3 and 4
       lose 28% with MID low.
     - high
     - A series switch (kurib_switch, two stacked NMOS of W 1 um, L 0.13 um) between buffer M's
       output and VM, inside its Kelvin loop, open with MID low. Buffer M's own output clamp
       then holds the switch's far side at VSS, and the end buffers keep theirs. The switch's
       on-resistance (122 kOhm at ss_1v08_m40, run L) is in buffer M's stability run.
     - vm_leakage row with MID low (signoff/kurib_two.toml, leakage bench on the real cells, each
       wire's current into VM added) at every corner and at the hot crossings (make crossings);
       every locked row in the two-point run; the switch's own rows (off_leakage, on_resistance)
   * - R31
     - The plan's 0.3 nA at VM cannot be met while INN senses VM, because that gate alone
       (156 um2) draws 0.53 nA at ff_1v32_105.
     - medium
     - Budget set from its consequence: at most 1.5 nA into VM from all sources, about 0.2 mV and
       0.1% at lanes 3 and 4. The switch's W is 1 um, not 0.5 um, to keep its on-resistance
       inside the 200 kOhm that buffer M's loop was checked with.
     - vm_leakage row (1.17 nA at ff_1v32_105, of which 0.53 nA is INN's gate and 0.64 nA the open
       switch, and 0.12 nA at tt, run S); tests/test_leakage.py
   * - R32
     - The stack finder stops on an eleventh stack, so the gradient, headroom and model benches
       stop with it. Once admitted, reference M sits where the linear gradient is zero, so the
       linear rows read the same whether it is placed right, wrong or not shifted. The macro
       finder misses DM, and the headroom bench would report the off middle generator.
     - medium
     - The stack count comes from the configuration (--stacks 11), DM is placed at 450 um and GM
       is a reference gate. DM is among the macro finder's drains. The headroom bench leaves the
       middle generator out only with MID low and prints that it did. The bow row runs in the
       three-point run on the extracted leaves with the macro's measured wire loads.
     - planted fault reference_m_gate_on_tap3 (reference M's gate on lane 3's tap in schematic,
       CDL copy and layout alike, so both LVS runs match), caught by the bow row at every corner
       (worst 0.96% at ss_1v08_m40 against 0.5%, run T);
       finder pytest cases on eleven-stack netlists (tests/test_netlist.py), macro finder cases
       with DM (tests/test_macro.py)
   * - R33
     - The drawn core already uses x = 450 um: the middle VSS riser and its via to TopMetal2,
       the rail's middle feed and the bar of the string's inner node. Reference M would be the
       only stack with Metal5 and a via stack over it, and its gate wire would land on the bar.
     - medium
     - Lanes 3 and 4 reach VSS through the risers at 350 and 550 um, the rail is fed at 425 and
       475 um in the gaps beside reference M's ring, GM's wire ends 4 um above the string and VM
       leaves its bar at 443 um on Metal2. The rail drop is 21 uV by the hand calculation beside
       the rail, and the solve of the drawn straps gives 21 uV for the eleven stacks.
     - the core's drc, lvs and rule script; the hand calculation in layout/kurib_core.py;
       scripts/wire_loads.py's solve (make wires-check)
   * - R34
     - With fast transistors at -40 C and cap bcs the buffers crossed over at 6.1 MHz and kept
       59.4 degrees.
     - medium
     - Cc from 43 to 45 um.
     - stability_fast_cold row (runs S and T)
