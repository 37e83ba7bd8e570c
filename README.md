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
temperature range is -40 to 105 C. Every leaf cell (the core, the buffer, the bias and the level
shift) is drawn by its own gdstk script, and the macro places them and draws the wires between
them. Every row of the sign-off simulates the extracted leaves joined by wire loads measured from
those wires, and the macro's own row runs on the whole macro extracted. A Verilog-A model
(model/kurib.va) gives the lane currents against gradient, supply and corner, and carries the
sweeps too long for CI. The datasheet for integrators is doc/datasheet.md.

Kurib has no clocked logic. EN is decoded by two inverters in kurib_bias, so there is no
synthesised block, no OpenROAD flow and no logic fault.

## Block diagram

```
 IREF   EN                                                        VDD
   |     |                                                         |
 +-------------------------------------------------------------------+
 | kurib_bias: cascoded PMOS mirror, VCAS and VCP branches,           |
 |             EN inverters and clamps                                |
 +-------------------------------------------------------------------+
  IRA IDA ISA IBA |        VCAS (all ten stacks)        IBB | ISB IDB IRB
   |   |   |      v                                         v   |   |   |
   +---+  [shift A]  [buffer A]                  [buffer B]  [shift B]  +---+
     |     |     |    ^     |                       |    ^    |     |     |
     DA----+     GA---+     VA-R-T0-R-T1- .. -T7-R-VB    +---GB     +----DB
     |            |               |C   |C      |C         |               |
  [ref A]---------+             sink0 sink1 .. sink7      +-----------[ref B]
                                  |     |       |
                                OUT0  OUT1    OUT7
```

Each reference stack is diode-connected through a level shift (kurib_shift). The reference
current enters the core at the drain pin (DA), the shift holds DA 0.12 to 0.15 V above the gate
pin (GA), and the buffer senses GA, whose wire carries no direct current. The shift lets the
reference stack work at the lanes' own terminal voltages: its cascode has room above the main
device, and its main device sits at the lanes' VDS. Because the shift lies inside the
reference's own loop, GA is the gate voltage that carries the reference current at the local
threshold whatever the shift's own drift. The shift is 100 squares of rppd carrying a 5 uA copy
of the host current, which is sunk at GA and given back at DA, so the stack still carries IRA.

| Cell | File | Contents |
|---|---|---|
| kurib_core | cells/kurib_core.spice, layout/kurib_core.py | ten identical cascoded stacks (main W 32 um L 4 um, cascode W 160 um L 2 um), 9 x 100 kOhm rhigh string of 50 kOhm units, three 6.7 pF cap_cmim per lane tap; drawn, with a TopMetal2 VSS rail |
| kurib_shift | cells/kurib_shift.spice, layout/kurib_shift.py | one end generator's level shift: rppd from DA to GA at a 5 uA copy, 2 pF across it, the sink mirror at GA and a clamp that holds GA at VSS with EN low |
| kurib_buffer | cells/kurib_buffer.spice, layout/kurib_buffer.py | two-stage OTA with an NMOS input pair in weak inversion, NMOS cascodes on the input drains with boost sinks, PMOS second stage, and Cc returned to the INP-side cascode source |
| kurib_bias | cells/kurib_bias.spice, layout/kurib_bias.py | low-voltage cascode PMOS mirror from IREF (1:1 to IRA and IRB, 1:10 to the buffers, 1:20 to the shifts), VCAS branch that tracks the sink main's vdss, VCP branch, EN inverters and clamps |
| kurib | cells/kurib.spice, layout/kurib.py | the top level: the bias, the core, two buffers and two shifts, joined by wire loads measured from the drawn routes (the kit's Rparasitic and cparasitic, cells/kurib_wires.spice); drawn as the macro |

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | sink sources and tap capacitors return here |
| EN | input | active high, CMOS level; low turns every lane off |
| IREF | input | the host draws 100 uA out of this pin (a PMOS diode input) |
| OUT0 to OUT7 | output | lane sinks, 100 uA each; within 1% of the 0.6 V current from 0.4 V to VDD at every corner and hot crossing (doc/datasheet.md) |

## Layout

![kurib macro layout](doc/layout_macro.png)

The macro (layout/kurib.py, build/gds/kurib.gds) is 1356.2 x 448.0 um, 0.608 mm2. The core's row
runs along the top, reference A at x = 0 and reference B at x = 900 um in the core's frame, and
its OUT pins sit on the top edge right above their lanes. Each end generator, the level shift
above the buffer, stands beyond its reference stack across a 30 um channel of Metal4 risers, the
side A cells mirrored so that their pins face the channel and side B the mirror image of side A.
kurib_bias sits below the middle of the row. Between the core and the bias a band of Metal3
tracks carries the bias's outputs to both channels, and a TopMetal2 bus over it feeds the core's
VSS rail at both ends and in the middle. Every wire is drawn as straight segments from one route
table, the only routing there is. The reference currents enter at DA and DB, the shift feeds at
the shifts' own DA pads, the buffers sense GA and GB at the core's pins, and each buffer drives
its string end and senses it on two separate wires. The wires that carry the bias's currents
keep clear of every matched row (tests/test_macro_layout.py checks them against the leaves'
tagged groups and the stacks' rings), and no MIM lies within 20 um of a stack.

scripts/wire_loads.py reads the route table and writes each wire's resistance and capacitance
(the kit's typical sheet resistance, via cuts and capacitance per area and edge, from its Magic
extraction rules) into cells/kurib_wires.spice, which the simulated top level cells/kurib.spice
includes. Its printout (`make wires`, computed from the drawn routes, no simulation) gives the
figures here. The reference feeds run 3 um wide and come to 34 Ohm (IRA) and 42 Ohm (IRB), the 5 and
10 uA feeds 72 to 112 Ohm, and the sense wires about 20 Ohm. The same script writes the LVS copy
layout/kurib.spice, in which each wire's two ends are one net, and solves the VSS straps: with
100 uA in each stack the ten sources lie within 15 uV of each other, against the core's budget
of 0.1 mV.

Pins, from the LEF abstract layout/kurib.lef (written from the GDS by scripts/lef.py), with
positions from the macro's lower-left corner:

| Pin | Layer | Direction, use | Shape (um) | Position of its lower-left corner (um) |
|---|---|---|---|---|
| OUT0 to OUT7 | Metal2 | output, analog | 0.6 x 1.0 on the top edge | x = 327.8 + 100 k, y = 447.0 |
| VDD | TopMetal2 | inout, power | 15 x 5 on the bottom edge | x = 558.1, y = 0 |
| VSS | TopMetal2 | inout, ground | two of 20 x 5 on the bottom edge | x = 458.1 and 878.1, y = 0 |
| EN | Metal2 | input, signal | 1 x 1 on the bottom edge | x = 485.6, y = 0 |
| IREF | Metal2 | inout, analog | 1 x 1 on the bottom edge | x = 517.6, y = 0 |

The integrator provides:
- a host sink of 100 uA out of IREF, working from 0.52 V to 1.24 V (doc/datasheet.md, Pins);
- VDD and VSS decoupling at the macro, and both VSS pins joined, because each feeds half the bus;
- each lane's wiring from its OUT pin straight up to its front end, the tail node held between
  0.4 V and VDD;
- fill, which the macro leaves to the chip (its DRC runs without the density rules), and a
  keep-out for other wiring over the core's stack row and the leaves' matched rows.

For a schematic, xschem/kurib.sym is the macro's symbol, and xschem/kurib_tb.sch a testbench
that `make xschem-tb` netlists in batch and runs at tt (99.8 uA a lane, on the leaves'
schematics, in CI). For a digital top level,
cells/kurib.v is a Verilog stub with the same ports and no logic.

### Drawn core

![kurib_core layout](doc/layout.png)

The drawn core is 970 x 294 um (doc/layout.png, made by scripts/layout_png.py from the GDS).
One stack cell, the eight-finger cascode above the main device inside its own ring of substrate contacts, is
placed ten times by translation on the 100 um pitch, with reference A at x = 0 and reference B at
x = 900 um in line with the lanes. A 20 um TopMetal2 VSS rail and the Metal3 VCAS line run over
the row and 35 um past its ends, so the end stacks see the same wires as the lanes. The 18 rhigh
units of the string lie in one orientation 27 um below the rings, with each tap at its lane's x
and joined to its main gate by the same Metal2 wire. The reference gates end on a pad of the same
shape and reach the GA and GB pins, apart from the string ends VA and VB. Three 6.7 pF cap_cmim
stand in each lane column below the string (107,094 um2 of MIM in all), none within 20 um of a
stack. The rail is fed at both ends and in the middle, and its drop between stacks is 22 uV by
the hand calculation beside it in the script, with the feeds held equal. In the macro they come
from the bus's risers, and the solve above gives 15 uV.

### Drawn leaves

| kurib_buffer | kurib_bias | kurib_shift |
|---|---|---|
| ![kurib_buffer layout](doc/layout_buffer.png) | ![kurib_bias layout](doc/layout_bias.png) | ![kurib_shift layout](doc/layout_shift.png) |

The buffer, the bias and the level shift are drawn the same way as the core (layout/kurib_buffer.py,
layout/kurib_bias.py, layout/kurib_shift.py, with the drawing helpers in layout/draw.py). Each
carries the matching its job needs, and each matched device is tagged in the GDS with its group,
so the rule script can measure the groups' centroids.

- kurib_buffer (158 x 97 um). Each input device is split into two halves placed ABBA in one row
  with a dummy at each end, and the NMOS cascodes above them in the same order. The PMOS mirror
  load is interdigitated ABBAABBAABBA between two dummies, with the drive, the damping capacitor
  and the small PMOS devices in the same NWell. Cc (43 x 43 um) stands beside the pair, not over
  it. The boost sinks run in six rows of alternating sides, and the bias, tail and second-stage
  sink are built from one 2.75 um finger in adjacent rows.
- kurib_bias (298 x 117 um). The mirror row is one column per 10 um main finger with its
  two-finger cascode unit above it. The mirror input and the 1:1 copies IRA and IRB take 60
  columns in a mirror-symmetric order between dummies, and the buffer copies and branch feeds
  stand outside them in the same row. The gate filter's rhigh units and cap_cmim sit beside the
  row, and the VCP and VCAS branches, the EN inverters and the clamps in two rows below it.
- kurib_shift (60 x 50 um). The five rppd units stand side by side in one orientation, the 2 pF
  cap_cmim beside them, and the 5 uA sink mirror is drawn as two halves of each device in ABBA
  order between dummies.

Every leaf has a ring of plain substrate contacts with a TopMetal2 VSS strap on its lower side,
and the PMOS devices sit in NWell with plain n+ ties, so neither LVS tool sees a tap device.
Dummies have every terminal on one rail and both LVS tools drop them.

The checks below were run on this commit's GDS: signoff's by `signoff run` on each cell's
configuration (signoff/kurib_macro.toml for the macro), the others by the make targets. The
macro's configuration has one row, the gradient at +22 and -22 mV on the whole macro extracted
flat, whose bench finds the ten stacks by their drains.

| Check | Command | kurib_core | kurib_buffer | kurib_bias | kurib_shift | kurib (macro) |
|---|---|---|---|---|---|---|
| DRC, kit's KLayout deck (density and antenna rules not run there) | `signoff run signoff/CONFIG.toml` | clean | clean | clean | clean | clean |
| LVS, Magic and netgen | same | match | match | match | match | match, against layout/kurib.spice |
| LEF abstract, signoff's lef check | same | | | | | pass (layout/kurib.lef) |
| Area (signoff's figure) | same | 285,570 um2 | 15,393 um2 | 34,970 um2 | 3,044 um2 | 607,580 um2 |
| The cell's own row | same | core_gradient 0.154% (at most 1%) | buffer_offset 50.0 uV (at most 300 uV) | copy_error 0.141% (at most 0.3%) | shift_window 3.7 mV inside (at least 0) | macro_gradient 0.123% (at most 1%), extracted macro |
| LVS, kit's KLayout deck, against the generated CDL copy layout/CELL.cdl | `make lvs-klayout` | match | match | match | match | match |
| Antenna, kit's KLayout deck with --antenna_only | `make antenna` | clean | clean | clean | clean | clean |
| LU.b, every part of each N+ area within 20 um of a tie | `make rules` | 11.3 um | 17.4 um | 6.3 um | 4.4 um | 17.4 um |
| Wide-metal spaces (M1.e, M1.f, M2.e to M5.f, TM2.bR) | same | kept | kept | kept | kept | kept |
| Common centroid, each member within 0.1 um of its group's centroid | same | no group | 0.000 um (input, cascode, load) | 0.000 um (mirror, mirror_cascode) | 0.000 um (sink) | measured in each leaf |

The rule script (kurib/rules.py) measures the whole N+ area, because the kit's own LU.b check
passes an area that merely touches the 20 um zone around a tie. A planted layout fault,
input_quad_out_of_order, trades two of the buffer's input halves so that ABBA becomes ABAB,
with the wiring following. Both LVS runs still match, and the centroid measure fails at 6.38 um
(signoff/kurib_buffer.toml lists it, and tests/test_layout_faults.py runs it with the kit's
KLayout LVS).

## Model

model/kurib.va (OpenVAF, `make model` writes build/kurib.osdi) has the macro's own pins, so it
drops into any bench in place of the transistors. Its equations follow the circuit. The host
current sets the IREF pin voltage and the two reference copies. Each reference gate follows the
stack's gate law at its copy plus the local threshold shift, and each string end adds its
buffer's offset. A tap is the straight line between the ends at the lane's string fraction, less
the sag of the sinks' gate current, and a lane's current is the sink law at its tap less its own
threshold shift. The threshold profile and the mismatch terms are instance parameters. Every other
parameter is fitted by the model bench (benches/model.py) at its corner, from block simulations
of the netlists that sign-off simulates: kurib_bias feeding both buffers, and kurib_core alone with
each reference joined to its gate through its kurib_shift. The bench then runs the model and the
whole circuit on transistors at +22 and -22 mV and prints the worst lane difference (the model
row) and every fitted parameter. Its worst lane difference is 0.018 uA at tt, 0.026 uA at
ss_1v08_m40 and 0.020 uA at ff_1v32_105, against 1 uA (sign-off run, extracted core and leaves). Past three
units of their exponent, the IREF pin law and the sink law continue as straight lines, so that
ngspice cannot settle on a far point where the currents are kiloamperes.

`make sweeps` runs the long sweeps on the model, with parameters from the model bench at each
corner, into doc/sweeps (generated files that name their generator and the run behind them) and
doc/plots. With interpolation the worst lane stays at 0.042% from -50 to +50 mV, while every lane
on reference A alone (the single-reference mirror that interpolation replaces) passes 1% at
3.7 mV. A bowed threshold profile is not corrected and takes the worst lane to 1% at about 4 mV
of bow. From 1.08 to 1.32 V the lane mean moves by 0.051 uA. Ten thousand mismatch samples drawn
from the kit's mismatch figures give 0.53 to 0.63% sigma/mean per lane, led by the buffers'
offset of 0.78 mV sigma, against 0.50 to 0.70% from the 30 transistor samples and the
specification's 1.5%.

A planted circuit fault, string_ends_swapped (tests/faults), wires the core's string ends the
wrong way round at the top level. No block changes, so the model's fitted parameters do not move,
but under the gradient each tap takes the voltage meant for the mirror-image position, and the
model row fails at every corner (10.1 to 15.8 uA in the sign-off run).

Two more planted faults guard the rest. buffer_b_senses_drain_wire takes buffer B's input from
the reference current's wire instead of the gate pin, and the sense row fails. taps_swapped joins
lanes 2 and 3 to each other's taps in the core's schematic, its CDL copy and its layout alike, so
both LVS runs still match, and the gradient row fails at every corner (1.45 to 2.18%), because
the gradient bench places each stack by the port it drains and not by where its gate sits on the
string. A layout fault, reference_gate_on_string_end, is caught by the core's LVS, and another,
macro_input_on_string_end, draws the buffers' input wires on the string ends' track, which the
macro's LVS catches.

## Results

doc/views.md, written by `make views`, gives every row's worst figure over its corners in each
view. The schematic column has every block from its schematic (`signoff sim --schematic`). The
extracted column has kurib_core, kurib_buffer, kurib_bias and kurib_shift from their extracted
layouts, capacitance only, joined by the top level's wire loads measured from the drawn routes,
as the sign-off run simulates them. The model column holds the rows that the model speaks to.
The next four rows are the drawn leaves' own rows, each on its cell alone, and the last is the
macro's own, on the whole macro extracted flat (no schematic view). The sign-off run of this commit on a clean clone,
which CI makes, gives the same figures as the extracted column. Per-corner figures are in
doc/datasheet.md.

| Row | Limit | Schematic | Extracted layout | Model |
|---|---|---|---|---|
| function_typical | at most 2 % | 0.2291 at tt | 0.2118 at tt | 0.2094 at tt gradient_mv=0.0 |
| function | at most 5 % | 0.4844 at ff_1v32_105 | 0.4579 at ff_1v32_105 | 0.4572 at ff_1v32_105 gradient_mv=0.0 |
| function_disabled | at most 1 uA | 0.2776 at ff_1v32_105 | 0.2775 at ff_1v32_105 |  |
| startup | at most 500 us | 174.1 at ss_1v08_m40 | 175.2 at ss_1v08_m40 |  |
| stability | at least 60 deg | 64.81 at ff_1v32_105 | 64 at ff_1v32_105 |  |
| gradient | at most 1 % | 0.1237 at ff_1v32_105 gradient_mv=22.0 | 0.1232 at ff_1v32_105 gradient_mv=22.0 | 0.1114 at ff_1v32_105 gradient_mv=-22.0 |
| gradient_stretch | at most 0.3 % (stretch) | 0.1237 at ff_1v32_105 gradient_mv=22.0 | 0.1232 at ff_1v32_105 gradient_mv=22.0 | 0.1114 at ff_1v32_105 gradient_mv=-22.0 |
| mismatch_lane0 | at most 0.015 | 0.005476 at tt, sigma/mean of 30 samples | 0.006603 at tt, sigma/mean of 30 samples | 0.006227 at tt, 10,000 samples (make sweeps) |
| mismatch_lane1 | at most 0.015 | 0.005053 at tt, sigma/mean of 30 samples | 0.007006 at tt, sigma/mean of 30 samples | 0.005781 at tt, 10,000 samples (make sweeps) |
| mismatch_lane2 | at most 0.015 | 0.005823 at tt, sigma/mean of 30 samples | 0.006017 at tt, sigma/mean of 30 samples | 0.005477 at tt, 10,000 samples (make sweeps) |
| mismatch_lane3 | at most 0.015 | 0.006369 at tt, sigma/mean of 30 samples | 0.00541 at tt, sigma/mean of 30 samples | 0.005323 at tt, 10,000 samples (make sweeps) |
| mismatch_lane4 | at most 0.015 | 0.00517 at tt, sigma/mean of 30 samples | 0.004991 at tt, sigma/mean of 30 samples | 0.00529 at tt, 10,000 samples (make sweeps) |
| mismatch_lane5 | at most 0.015 | 0.005931 at tt, sigma/mean of 30 samples | 0.00504 at tt, sigma/mean of 30 samples | 0.005506 at tt, 10,000 samples (make sweeps) |
| mismatch_lane6 | at most 0.015 | 0.005525 at tt, sigma/mean of 30 samples | 0.005747 at tt, sigma/mean of 30 samples | 0.005805 at tt, 10,000 samples (make sweeps) |
| mismatch_lane7 | at most 0.015 | 0.006283 at tt, sigma/mean of 30 samples | 0.005589 at tt, sigma/mean of 30 samples | 0.006335 at tt, 10,000 samples (make sweeps) |
| noise | at most 15 pA/rtHz | 6.157 at ff_1v32_105 | 6.141 at ff_1v32_105 |  |
| noise_stretch | at most 10 pA/rtHz (stretch) | 6.157 at ff_1v32_105 | 6.141 at ff_1v32_105 |  |
| ripple | at most 20 uA/V | 1.716 at ff_1v32_105 | 1.919 at ff_1v32_105 |  |
| compliance | at most 1 % | 0.1898 at ss_1v08_m40 | 0.1898 at ss_1v08_m40 |  |
| power | at most 0.8 mA | 0.3908 at tt | 0.3909 at tt |  |
| model | at most 1 uA | 0.0264 at ss_1v08_m40 gradient_mv=22.0 | 0.0259 at ss_1v08_m40 gradient_mv=22.0 |  |
| sense | at most 10 uV | 0.002717 at ff_1v32_105 | 0.002729 at ff_1v32_105 |  |
| buffer_supply | at most 0.05 V/V | 0.0176 at ff_1v32_105 | 0.01778 at ff_1v32_105 |  |
| buffer_gain_margin | at least 10 dB | 11.08 at ff_1v32_105 | 10.77 at ff_1v32_105 |  |
| reference_loop | at least 60 deg | 74.13 at ss_1v08_m40 | 75.84 at ss_1v08_m40 |  |
| headroom | at least 30 mV | 30.88 at ss_1v08_m40 | 30.88 at ss_1v08_m40 |  |
| reference_vds | at most 5 mV | 1.876 at ff_1v32_105 | 1.879 at ff_1v32_105 |  |
| output_resistance | at least 1 MOhm | 1.121 at ff_1v32_105 | 1.12 at ff_1v32_105 |  |
| output_floor | at most 0.45 V | 0.3822 at ff_1v32_105 | 0.3823 at ff_1v32_105 |  |
| output_floor_budget | at least 0 mV | 67.8 at ff_1v32_105 | 67.7 at ff_1v32_105 |  |
| mismatch_stretch_lane0 | at most 0.007 (stretch) | 0.005476 at tt, sigma/mean of 30 samples | 0.006603 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane1 | at most 0.007 (stretch) | 0.005053 at tt, sigma/mean of 30 samples | 0.007006 at tt, sigma/mean of 30 samples (missed) |  |
| mismatch_stretch_lane2 | at most 0.007 (stretch) | 0.005823 at tt, sigma/mean of 30 samples | 0.006017 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane3 | at most 0.007 (stretch) | 0.006369 at tt, sigma/mean of 30 samples | 0.00541 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane4 | at most 0.007 (stretch) | 0.00517 at tt, sigma/mean of 30 samples | 0.004991 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane5 | at most 0.007 (stretch) | 0.005931 at tt, sigma/mean of 30 samples | 0.00504 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane6 | at most 0.007 (stretch) | 0.005525 at tt, sigma/mean of 30 samples | 0.005747 at tt, sigma/mean of 30 samples |  |
| mismatch_stretch_lane7 | at most 0.007 (stretch) | 0.006283 at tt, sigma/mean of 30 samples | 0.005589 at tt, sigma/mean of 30 samples |  |
| core_gradient | at most 1 % | 0.154 at ff_1v32_105 gradient_mv=22.0 | 0.1537 at ff_1v32_105 gradient_mv=22.0 |  |
| buffer_offset | at most 300 uV | 49.95 at ss_1v08_m40 | 49.95 at ss_1v08_m40 |  |
| copy_error | at most 0.3 % | 0.1607 at ff_1v32_105 | 0.1409 at ff_1v32_105 |  |
| shift_window | at least 0 mV | 3.877 at ff_1v32_105 | 3.734 at ff_1v32_105 |  |
| macro_gradient | at most 1 % |  | 0.1232 at ff_1v32_105 gradient_mv=22.0 |  |

The headroom bench prints the operating point that the headroom rows rest on. The three corners
come from the sign-off run, the hot crossings from `make crossings` (doc/crossings.txt), all with
the core, buffers, bias and level shifts extracted. Margins are VDS less PSP's vdss.

| Figure | tt | ss_1v08_m40 | ff_1v32_105 | tt at 105 C | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C | Unit |
|---|---|---|---|---|---|---|---|
| VDD less V(IREF) | 0.498 | 0.561 | 0.413 | 0.465 | 0.514 | 0.413 | V |
| Reference gate GA | 0.464 | 0.496 | 0.435 | 0.473 | 0.513 | 0.435 | V |
| VCAS | 0.572 | 0.595 | 0.558 | 0.603 | 0.649 | 0.558 | V |
| Level shift, DA less GA | 131 | 142 | 119 | 133 | 146 | 119 | mV |
| Lane main VDS | 0.293 | 0.250 | 0.351 | 0.357 | 0.363 | 0.351 | V |
| Lane main, VDS less vdss | 43.0 | 43.8 | 43.0 | 45.3 | 47.3 | 43.0 | mV |
| Lane cascode at 0.6 V, VDS less vdss | 172 | 243 | 82 | 75 | 69 | 82 | mV |
| Reference main, VDS less vdss | 42.7 | 44.7 | 41.0 | 45.4 | 49.4 | 41.0 | mV |
| Reference cascode, VDS less vdss | 167.0 | 280.5 | 37.4 | 80.7 | 126.5 | 37.4 | mV |
| Reference main VDS less the lanes', largest | 0.22 | 0.97 | 1.88 | 0.17 | 2.10 | 1.89 | mV |
| Worst device of kurib_bias (PMOS mirror) | 33.8 | 30.9 | 32.5 | 33.8 | 31.4 | 31.6 | mV |
| Worst device of the buffers | 49.2 | 46.9 | 46.2 | 56.5 | 41.9 | 45.5 | mV |
| Worst device of the level shifts | 213 | 290 | 125 | 159 | 194 | 125 | mV |
| Worst device of the signal path | 33.8 | 30.9 | 32.5 | 33.8 | 31.4 | 31.6 | mV |
| Gate current of lane 3's main device | 0.17 | 0.04 | 0.92 | 0.30 | 0.10 | 0.91 | nA |

## Running it

The design is signed off by `signoff`, the project's sign-off tool, which must be installed on
the machine together with ngspice 45, OpenVAF, Magic, KLayout (its Python module under PYTHON_EXE), xschem, Yosys and the IHP SG13G2 kit under PDK_ROOT. Only a run
whose last line is SIGNOFF PASS is signed off. An item in signoff/pending turns a missed row into
SIGNOFF OPEN, and CI prints that list.

```
make run      # the whole circuit at the typical corner; prints the eight lane currents
make check    # installs the Python packages, draws every cell, builds the model, runs the tests, the layout checks and the whole sign-off run
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | writes build/gds/CELL.gds for each drawn cell from layout/CELL.py, the macro (kurib) last |
| `make wires` | writes the wire loads cells/kurib_wires.spice and the LVS copy layout/kurib.spice from the route table of layout/kurib.py; `make wires-check` fails where the committed files differ from what it writes now |
| `make lef` | writes the LEF abstract layout/kurib.lef from the macro's GDS; `make lef-check` fails where the committed one differs |
| `make xschem-tb` | netlists xschem/kurib_tb.sch in batch with xschem and runs it at tt in ngspice; fails unless every lane is 99 to 101 uA |
| `make stub` | reads cells/kurib.v with Yosys (read_slang) |
| `make extract` | extracts the drawn core and the drawn macro into build/extracted/kurib_core.spice and kurib.spice (inputs of the stack finders' tests) |
| `make lvs-klayout` | the kit's KLayout LVS of every drawn cell against its CDL copy layout/CELL.cdl, which is first checked against its generator (layout/cdl.py); fails unless each report says the netlists match |
| `make rules` | our own LU.b, wide-metal and common-centroid measurements on every drawn GDS; each leaf must tag its matched groups |
| `make antenna` | the kit's antenna rules (its KLayout DRC with --antenna_only, on one thread) on every drawn GDS, run folders in build/antenna; fails on any violation and on a log or report that does not say the layout is clean |
| `make layout-png` | redraws doc/layout.png, the leaves' pictures (doc/layout_buffer.png, doc/layout_bias.png, doc/layout_shift.png) and the macro's (doc/layout_macro.png) |
| `make model` | compiles model/kurib.va into build/kurib.osdi, which every sign-off simulation loads |
| `make plots` | runs, outside CI, the gradient, model, startup, stability, output, noise_sweep and pins benches with `signoff sim` at the three corners on the extracted core and leaves (runs under build/plots), draws the datasheet's plots into doc/plots and records the figures read off them in doc/plots/figures.txt; it also redraws the layout pictures (about a minute) |
| `make sweeps` | runs, outside CI, the model's long sweeps (gradient with and without interpolation, bow, supply, 10,000 mismatch samples against 30 transistor samples) with parameters from the model bench at each corner; results in doc/sweeps, plots in doc/plots (about a minute) |
| `make views` | runs, outside CI, every bench of the specification's rows and of our own rows, the drawn cells' own rows among them, on the schematic and on the extracted layouts, and the model bench, and writes doc/views.md (about four and a half minutes) |
| `make gmid` | sweeps the gm/ID tables |
| `make crossings` | runs eight benches once, outside CI, at the hot crossings (tt at 105 C; ff at 1.08 V and 105 C; ss at 1.08 V and 105 C) and with the passive corners opposite to the transistors (scripts/crossings.toml, results in doc/crossings.txt; about five minutes). Every binding row and every row of our own was met there. The closest were 61.4 degrees of buffer phase margin and 31.1 mV of headroom at ss devices with bcs passives, and 10.8 dB of gain margin at ff, 1.08 V, 105 C |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | the SPICE subcircuits, the generated wire loads of the top level and the Verilog stub |
| model | the Verilog-A model of the macro |
| layout | the layout script of each drawn cell and of the macro, the drawing helpers they share, the generated CDL copies for the kit's KLayout LVS with their generator, the macro's LVS copy and its LEF abstract |
| xschem | the macro's symbol, a testbench and the rc file for batch netlisting |
| benches | ngspice decks and the Python benches and post scripts of the sign-off run, and the benches behind the datasheet's figures (output, noise_sweep, pins) |
| kurib | measurement code: stack finder, headroom of the signal path, loop probes and margins, settling, worst-lane pickers, output resistance and compliance, noise density, EN thresholds, model fitting, sweeps and mismatch draws, layout rules |
| gmid | the gm/ID sweep, its tables and a lookup script |
| scripts | the layout picture, KLayout LVS, antenna, wire-load, LEF, xschem testbench, crossing, plot, sweep and view scripts |
| signoff | the sign-off configurations (kurib.toml of kind models for the whole circuit, and one of kind analog for each drawn cell and for the macro with its own row), the locked limits, our own limits and the pending list |
| tests | pytest cases, the inputs that we write in tests/cases, and planted faults in tests/faults; the antenna reader's tests run the kit's deck on a small gate of their own |
| doc | the datasheet, design review table, design failures, results by view, crossing runs, the model's sweeps (doc/sweeps), plots and their figures (doc/plots), layout picture |
