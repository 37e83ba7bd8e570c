# Kurib

Kurib is a bias-distribution macro for an 8-lane optical receiver on IHP SG13G2. It sinks eight
matched 100 uA tail currents into lane front ends placed 100 um apart, and keeps them within 1% of
each other while a linear threshold gradient runs along the row. It does this by resistive
interpolation biasing (Satyanarayana and Suyama, "Resistive Interpolation Biasing: A Technique for
Compensating Linear Variation in an Array of MOS Current Sources", IEEE JSSC 1995, Section III).
A reference stack at each end of the row takes a mirrored copy of the host's reference current,
so its gate voltage carries the local threshold. A unity-gain buffer copies each end's gate
voltage onto its end of an rhigh string, and every lane's gate hangs on the string at its own
position, so a linear gradient is cancelled with no switching or calibration.

Every circuit is a hand-written SPICE subcircuit on sg13_lv devices, sized from gm/ID tables
swept from the kit (`make gmid`, tables in gmid/tables). Supply is 1.08 to 1.32 V and the
temperature range is -40 to 105 C.

## Block diagram

```
 IREF   EN                                              VDD
   |     |                                               |
 +---------------------------------------------------------+
 | kurib_bias: cascoded PMOS mirror, VCAS and VCP branches, |
 |             EN inverters and clamps                      |
 +---------------------------------------------------------+
  IRA |  IBA |           VCAS (all ten stacks)      IBB |  | IRB
      v      v                                          v  v
     DA    [buffer A]                            [buffer B]    DB
      |     ^    |                                  |    ^     |
  [ref A]-GA    VA-R-T0-R-T1-R- .. -R-T7-R-VB        GB-[ref B]
                      |C   |C         |C
                    sink0 sink1 ... sink7
                      |     |         |
                    OUT0  OUT1      OUT7
```

The core has separate drain (DA, DB) and gate (GA, GB) pins for each reference stack. They are
joined outside the core, and each buffer senses the gate pin, whose wire carries no direct
current, so wire resistance in the reference current's path does not reach the buffer input.

| Cell | File | Contents |
|---|---|---|
| kurib_core | cells/kurib_core.spice | ten identical cascoded stacks (main W 32 um L 4 um, cascode W 40 um L 0.5 um), 9 x 100 kOhm rhigh string of 50 kOhm units, three 6.7 pF cap_cmim per lane tap, TopMetal2 VSS rail |
| kurib_buffer | cells/kurib_buffer.spice | two-stage OTA with NMOS input pair, PMOS second stage and indirect compensation to the middle of the split input device |
| kurib_bias | cells/kurib_bias.spice | low-voltage cascode PMOS mirror from IREF (1:1 to IRA and IRB, 1:10 to the buffers), VCAS and VCP replica branches, EN inverters and clamps |
| kurib | cells/kurib.spice | the top level: the three blocks, two buffers and estimated wire loads |

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | sink sources and tap capacitors return here |
| EN | input | active high, CMOS level; low turns every lane off |
| IREF | input | the host draws 100 uA out of this pin (a PMOS diode input) |
| OUT0 to OUT7 | output | lane sinks, 100 uA each, 0.4 V to VDD compliance |

## Results

All figures come from the schematic (transistor level, kit models, estimated wire loads), from
the sign-off run `signoff run signoff/kurib.toml` of this commit. The worst value over the two
gradient signs is given for the gradient row.

| Row | Limit | tt | ss_1v08_m40 | ff_1v32_105 |
|---|---|---|---|---|
| Worst lane error from 100 uA (function) | 2% at tt, 5% | 0.050% | 0.054% | 0.27% |
| Lane current with EN low (function_disabled) | 1 uA | 0.0053 uA | 0.00002 uA | 0.23 uA |
| Settling after EN rises (startup) | 500 us | 105 us | 175 us | 57 us |
| Buffer phase margin (stability) | 60 deg | 71.5 deg | 71.2 deg | 71.0 deg |
| Buffer unity-gain frequency | | 4.4 MHz | 5.0 MHz | 3.8 MHz |
| Worst deviation from lane mean, 22 mV gradient (gradient) | 1% (stretch 0.3%) | 0.050% | 0.029% | 0.11% |
| Lane current sigma/mean, 30 seeds (mismatch) | 1.5% | 0.45 to 0.58% | | |
| Lane current noise at 1 MHz (noise) | 15 pA/rtHz (stretch 10) | 4.5 | 4.1 | 5.2 |
| Lane change per volt of 1 MHz ripple (ripple) | 20 uA/V | 0.65 uA/V | 0.51 uA/V | 0.99 uA/V |
| Lane change from 0.6 V to 0.4 V (compliance) | 1% at ss | | 0.26% | |
| Supply current beyond lanes and IREF (power) | 0.8 mA at tt | 0.39 mA | | |
| Model against transistors (model) | 1 uA | not built yet | | |

The function bench also prints the operating points that the limits rest on, in the same run.

| Figure | tt | ss_1v08_m40 | ff_1v32_105 |
|---|---|---|---|
| VDD less V(IREF) | 0.48 V | 0.55 V | 0.39 V |
| Reference gate GA | 0.464 V | 0.495 V | 0.435 V |
| Reference cascode VDS less vdss | 25 mV | 100 mV | -31 mV |
| Reference main device VDS less vdss | 48 mV | 76 mV | -14 mV |

At ff_1v32_105 the reference stack runs below PSP's vdss on both devices. The plan asked for
30 and 50 mV of margin there, which this kit's thresholds do not leave room for (see
doc/failures.md). The lane rows are met all the same, and the item stays on the pending list.

What is not built yet (the Verilog-A model, the drawn core and its extracted rerun, the
remaining planted faults) and the budget of the plan that is not met are listed in
signoff/pending, which CI prints.

## Running it

The design is signed off by `signoff`, the project's sign-off tool, which must be installed on
the machine together with ngspice 45 and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last
line is SIGNOFF PASS is signed off. While items stand in signoff/pending, a run ends in
SIGNOFF OPEN.

```
make run      # the whole circuit at the typical corner; prints the eight lane currents
make check    # installs the Python packages, runs the tests and the whole sign-off run
```

Other targets: `make gmid` sweeps the gm/ID tables, and `make crossings` runs six benches of the
whole circuit once, outside CI, at the crossings of the specification's ranges: ff at 1.08 V,
ss at 105 C, and ss and ff with the passive corners opposite to the transistors
(scripts/crossings.toml, results in doc/crossings.txt). Every row was met there, with 64.7
degrees of phase margin at ss devices with bcs passives as the closest.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the SPICE subcircuits |
| benches | ngspice decks and the Python benches and post scripts of the sign-off run |
| kurib | measurement code: stack finder, settling, worst-lane pickers, loop gain |
| gmid | the gm/ID sweep, its tables and a lookup script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest cases, their inputs in tests/cases and planted faults in tests/faults |
| doc | design review table, design failures, crossing runs |
