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
temperature range is -40 to 105 C. The core that carries the matching (kurib_core) is drawn by a
gdstk script, and every row of the sign-off simulates its extracted layout.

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
| kurib_core | cells/kurib_core.spice, layout/kurib_core.py | ten identical cascoded stacks (main W 32 um L 4 um, cascode W 40 um L 0.5 um), 9 x 100 kOhm rhigh string of 50 kOhm units, three 6.7 pF cap_cmim per lane tap; drawn, with a TopMetal2 VSS rail |
| kurib_buffer | cells/kurib_buffer.spice | two-stage OTA with NMOS input pair, PMOS second stage and indirect compensation to the middle of the split input device |
| kurib_bias | cells/kurib_bias.spice | low-voltage cascode PMOS mirror from IREF (1:1 to IRA and IRB, 1:10 to the buffers), VCAS and VCP replica branches, EN inverters and clamps |
| kurib | cells/kurib.spice | the top level: the three blocks, two buffers and estimated wire loads (the kit's Rparasitic and cparasitic) |

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | sink sources and tap capacitors return here |
| EN | input | active high, CMOS level; low turns every lane off |
| IREF | input | the host draws 100 uA out of this pin (a PMOS diode input) |
| OUT0 to OUT7 | output | lane sinks, 100 uA each, 0.4 V to VDD compliance |

## Layout

![kurib_core layout](doc/layout.png)

The drawn core is 970 x 284 um (doc/layout.png, made by scripts/layout_png.py from the GDS).
One stack cell, the cascode above the main device inside its own ring of substrate contacts, is
placed ten times by translation on the 100 um pitch, with reference A at x = 0 and reference B at
x = 900 um in line with the lanes. A 20 um TopMetal2 VSS rail and the Metal3 VCAS line run over
the row and 35 um past its ends, so the end stacks see the same wires as the lanes. The 18 rhigh
units of the string lie in one orientation 27 um below the rings, with each tap at its lane's x
and joined to its main gate by the same Metal2 wire. The reference gates end on a pad of the same
shape and reach the GA and GB pins, apart from the string ends VA and VB. Three 6.7 pF cap_cmim
stand in each lane column below the string (107,094 um2 of MIM in all), none within 20 um of a
stack. The rail is fed at both ends and in the middle, and its drop between stacks is 22 uV by
the hand calculation beside it in the script.

| Check | Command | Result |
|---|---|---|
| DRC, kit's KLayout deck | `signoff run signoff/kurib_core.toml` | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | same | 62 devices and 16 ports match |
| Extraction, capacitance only | same | 936.7 fF of wiring |
| LVS, kit's KLayout deck | `make lvs-klayout` | netlists match, against the generated CDL copy layout/kurib_core.cdl |
| LU.b, every part of each N+ area within 20 um of a tie | `make rules` | 10.5 um at worst (reference A cascode) |
| Wide-metal spaces (M1.e, M1.f, M2.e to M5.f, TM2.bR) | same | kept; the closest is 1.22 um on Metal1 against 0.22 um |

The rule script (kurib/rules.py) measures the whole N+ area, because the kit's own LU.b check
passes an area that merely touches the 20 um zone around a tie.

## Results

All figures come from the sign-off run of this commit, `signoff run` on signoff/kurib.toml and
signoff/kurib_core.toml as CI runs them on a clean clone. kurib_core is simulated from its
extracted layout (capacitance only), and kurib_bias and kurib_buffer from their schematics with
estimated wire loads. signoff calls such a mixed netlist "the schematic" in its row lines. The
worst value over the two gradient signs is given for the gradient rows.

| Row | Limit | tt | ss_1v08_m40 | ff_1v32_105 |
|---|---|---|---|---|
| Worst lane error from 100 uA (function) | 2% at tt, 5% | 0.068% | 0.022% | 0.27% |
| Lane current with EN low (function_disabled) | 1 uA | 0.0053 uA | 0.00002 uA | 0.23 uA |
| Settling after EN rises (startup) | 500 us | 106 us | 176 us | 57 us |
| Buffer phase margin (stability) | 60 deg | 67.7 deg | 68.3 deg | 66.9 deg |
| Buffer unity-gain frequency | | 4.0 MHz | 4.6 MHz | 3.5 MHz |
| Worst deviation from lane mean, 22 mV gradient (gradient) | 1% (stretch 0.3%) | 0.048% | 0.027% | 0.10% |
| The same, core alone with its string ends on the reference gates (core_gradient) | 1% | 0.067% | 0.039% | 0.14% |
| Lane current sigma/mean, 30 seeds (mismatch) | 1.5% | 0.62 to 0.85% | | |
| Lane current noise at 1 MHz (noise) | 15 pA/rtHz (stretch 10) | 4.7 | 4.1 | 5.6 |
| Lane change per volt of 1 MHz ripple (ripple) | 20 uA/V | 0.65 uA/V | 0.51 uA/V | 0.99 uA/V |
| Lane change from 0.6 V to 0.4 V (compliance) | 1% at ss | | 0.26% | |
| Supply current beyond lanes and IREF (power) | 0.8 mA at tt | 0.39 mA | | |
| Model against transistors (model) | 1 uA | not built yet | | |

The project's own rows, from its design review:

| Row | Limit | tt | ss_1v08_m40 | ff_1v32_105 |
|---|---|---|---|---|
| Buffer input less its reference gate (sense) | 10 uV | 0.00015 uV | 0.00003 uV | 0.0009 uV |
| Buffer supply gain at 1 MHz (buffer_supply) | 0.05 V/V at ff | | | 0.0092 V/V |
| Buffer gain margin (buffer_gain_margin) | 10 dB | 11.3 dB | 11.6 dB | 11.2 dB |

The function and headroom benches also print the operating points that the limits rest on, in
the same run.

| Figure | tt | ss_1v08_m40 | ff_1v32_105 |
|---|---|---|---|
| VDD less V(IREF) | 0.48 V | 0.55 V | 0.39 V |
| Reference gate GA | 0.464 V | 0.495 V | 0.439 V |
| VCAS | 0.663 V | 0.722 V | 0.575 V |
| Reference cascode VDS less vdss | 25 mV | 100 mV | -31 mV |
| Reference main device VDS less vdss | 48 mV | 76 mV | -14 mV |
| Gate current of lane 3's main device | 0.17 nA | 0.04 nA | 0.96 nA |

At ff_1v32_105 the reference stack runs below PSP's vdss on both devices, because this kit's
thresholds leave no room for the plan's 30 and 50 mV margins there. Those margins are printed as
two stretch rows that gate nothing. What they were meant to protect, equal VDS in the reference
and the lanes, is shown instead by the lane rows with VCAS moved 30 mV up and down at that
corner (`make vcas-shift`, doc/vcas_shift.txt), which all stay within their limits.

What is not built yet (the Verilog-A model and its row, the planted circuit fault that moves a
model figure, and the datasheet) is listed in signoff/pending, which CI prints.

## Running it

The design is signed off by `signoff`, the project's sign-off tool, which must be installed on
the machine together with ngspice 45 and the IHP SG13G2 kit under PDK_ROOT. Only a run whose last
line is SIGNOFF PASS is signed off. While items stand in signoff/pending, a run ends in
SIGNOFF OPEN.

```
make run      # the whole circuit at the typical corner; prints the eight lane currents
make check    # installs the Python packages, draws the core, runs the tests, the layout checks and the whole sign-off run
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | writes build/gds/kurib_core.gds from layout/kurib_core.py |
| `make extract` | extracts the drawn core into build/extracted/kurib_core.spice (an input of the stack finder's tests) |
| `make lvs-klayout` | the kit's KLayout LVS of the drawn core against layout/kurib_core.cdl, which is first checked against its generator |
| `make rules` | our own LU.b and wide-metal measurements on the GDS |
| `make layout-png` | redraws doc/layout.png |
| `make plots` | runs, outside CI, the gradient, startup, stability, output and noise_sweep benches with `signoff sim` at the three sign-off corners on the extracted core (two cores at a time, runs under build/plots), draws the datasheet's plots into doc/plots and writes the figures read off them to doc/plots/figures.txt; it also redraws doc/layout.png. `python3 scripts/plots.py --model-csv FILE` adds the Verilog-A model's lanes (columns gradient_mv,lane,current_ua) to the gradient plot |
| `make gmid` | sweeps the gm/ID tables |
| `make crossings` | runs seven benches once, outside CI, at the crossings of the specification's ranges: ff at 1.08 V, ss at 105 C, and ss and ff with the passive corners opposite to the transistors (scripts/crossings.toml, results in doc/crossings.txt). Every binding row was met there. The closest were 62.5 degrees of phase margin at ss devices with bcs passives and 11.0 dB of gain margin at ff, 1.08 V |
| `make vcas-shift` | runs the function, gradient and mismatch benches once, outside CI, at ff_1v32_105 with VCAS moved 30 mV up and down (doc/vcas_shift.txt) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the SPICE subcircuits |
| layout | the core's layout script and the generated CDL copy for the kit's KLayout LVS |
| benches | ngspice decks and the Python benches and post scripts of the sign-off run |
| kurib | measurement code: stack finder, settling, worst-lane pickers, loop gain and margins, output resistance, noise density, layout rules |
| gmid | the gm/ID sweep, its tables and a lookup script |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest cases, their inputs in tests/cases and planted faults in tests/faults |
| doc | design review table, design failures, crossing and VCAS shift runs, layout picture, the datasheet's plots and their figures (doc/plots, from `make plots`) |
