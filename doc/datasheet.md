# Kurib datasheet

Kurib is a bias-distribution macro for IHP SG13G2. It sinks eight matched 100 uA tail currents
from lane front ends placed 100 um apart, and holds them within 1% of each other while a linear
threshold gradient runs along the row. It does this with resistive interpolation biasing
(Satyanarayana and Suyama, "Resistive Interpolation Biasing: A Technique for Compensating Linear
Variation in an Array of MOS Current Sources", IEEE JSSC 1995, Section III). A reference stack at
each end of the row carries a copy of the host's reference current, so its gate voltage carries
the local threshold. A unity-gain buffer copies each end's gate voltage onto its end of an rhigh
string, and each lane's gate is tapped off the string at its own position. A linear gradient is
cancelled with no trimming, switching or calibration.

Kurib has two modes, chosen by the static pin MID. With MID low it is the two-point circuit above.
With MID high a third reference stack at the middle of the row (reference M, x = 450 um), with its
own level shift and buffer, drives the string's inner node VM between lanes 3 and 4. Each half of
the row is then interpolated on its own, and a bowed threshold profile, which two ends cannot
cancel, leaves about a quarter of its error (Three-point mode, below).

## Block diagram

```
  VDD     IREF     EN    MID
   |        |       |     |
 +---------------------------------------------------------+
 | bias: cascoded PMOS mirror of IREF (1:1 to each         |
 | reference, 1:10 to each buffer, 1:20 to each shift),    |
 | VCAS and VCP branches, EN and MID decode, clamps        |
 +---------------------------------------------------------+
    | 100 uA + 5 uA    | VCAS to all eleven stacks      | 100 uA + 5 uA
    v                  |        100 uA + 5 uA (MID high) v
   DA -[shift A]- GA --> [buffer A]    DM -[shift M]- GM --> [buffer M]    [buffer B] <-- GB -[shift B]- DB
   |               |        |          |               |        | [switch]     |             |              |
 [ref A]-----------+        VA -R- T0 .. T3 -R/2- VM -R/2- T4 .. T7 -R- VB   +----------[ref B]
  x = 0                          |        |      [ref M]       |         |              x = 900 um
                               20 pF    20 pF    x = 450 um   20 pF    20 pF   (R = 100 kOhm, C to VSS)
                                 |        |                    |         |
                             [sink0] .. [sink3]            [sink4] .. [sink7]   (x = 100 .. 800 um)
                                 |        |                    |         |
                               OUT0     OUT3                 OUT4      OUT7
```

Every stack (the three references and all eight sinks) is the same cascoded sg13_lv NMOS pair (main
W 32 um L 4 um, cascode W 160 um L 2 um), drawn by translation of one cell on a 100 um pitch, so
each sees the same density and wiring. Each reference is diode-connected through a level shift:
100 squares of rppd carry a 5 uA copy of the host current from DA down to GA, where the shift's
own sink takes it out again, so DA sits 0.12 to 0.15 V above GA and the reference stack works at
the lanes' terminal voltages. VCAS follows the main device's saturation voltage over the corners,
so the mains sit about 43 mV above it everywhere. Every leaf is drawn, and so is the macro that
joins them. The figures below come from the extracted leaves joined by the loads of the drawn
wires unless a row says otherwise.

![kurib_core layout](layout.png)

| Cell | Size (um) | Area (um2) | Matching drawn in | DRC, LVS (both tools), antenna |
|---|---|---|---|---|
| kurib_core | 970 x 294 | 285,570 | eleven identical stacks, ten on a 100 um pitch and reference M at 450 um, 18 string units in one orientation | clean, match |
| kurib_buffer | 158 x 97 | 15,393 | input halves and cascodes ABBA, mirror load ABBAABBAABBA, dummies at the ends | clean, match |
| kurib_bias | 384 x 146 | 56,160 | mirror input and the three 1:1 copies in 80 mirror-symmetric columns with their cascodes, dummies at the ends | clean, match |
| kurib_shift | 60 x 50 | 3,044 | sink mirror halves ABBA between dummies, five rppd units in one orientation | clean, match |
| kurib_switch | 5 x 5 | 26 | none needed (a series switch inside a loop) | clean, match |

Areas are signoff's figures (runs C and L), and the checks are those of CI on this commit.

| kurib_buffer | kurib_bias | kurib_shift |
|---|---|---|
| ![kurib_buffer layout](layout_buffer.png) | ![kurib_bias layout](layout_bias.png) | ![kurib_shift layout](layout_shift.png) |

## Macro

![kurib macro layout](layout_macro.png)

The macro is 1356.2 x 500.0 um (678,100 um2, run G), with the core's row along its top edge, an
end generator (level shift and buffer) beyond each end of the row, the bias below the row and the
middle generator (level shift, buffer and switch) right of the bias. Its LEF abstract
(layout/kurib.lef, CLASS BLOCK) carries the pins below and every other metal as obstructions,
and signoff's lef check passes it. DRC runs without the density rules, because fill is the
chip's. Positions are from the macro's lower-left corner.

| Pin | Layer | Shape (um) | Position of its lower-left corner (um) |
|---|---|---|---|
| OUTk (k = 0 to 7) | Metal2 | 0.6 x 1.0, top edge | x = 327.8 + 100 k, y = 499.0 |
| VDD | TopMetal2 | 15 x 5, bottom edge | x = 558.1, y = 0 |
| VSS | TopMetal2 | two of 20 x 5, bottom edge | x = 458.1 and 920.1, y = 0 |
| MID | Metal2 | 1 x 1, bottom edge | x = 481.6, y = 0 |
| EN | Metal2 | 1 x 1, bottom edge | x = 485.6, y = 0 |
| IREF | Metal2 | 1 x 1, bottom edge | x = 517.6, y = 0 |

The lanes' front ends belong 100 um apart in line with the OUT pins, because the gradient that
the macro cancels is the one along its own row. Both VSS pins must be joined, since each feeds
half of the bus that holds the core's rail, and the supplies should be decoupled at the macro.
Other wiring should keep off the core's stack row and the leaves' matched rows. The top level's
wires are drawn, and their loads (cells/kurib_wires.spice) are in every figure below.

## Pins

| Pin | Type | Function | Level or range |
|---|---|---|---|
| VDD | supply | bias, buffers and EN logic | 1.08 to 1.32 V |
| VSS | ground | lane sink sources, tap capacitors and substrate | 0 V |
| EN | digital input | high enables the lanes; low turns every lane off and clamps the bias | CMOS, 0 V to VDD (thresholds below) |
| MID | digital input, static | high runs the middle generator (three-point mode), low leaves the two-point circuit; ignored while EN is low | CMOS, 0 V to VDD |
| IREF | analog input | reference current; the host sinks 100 uA out of this pin, which is a PMOS diode to VDD | 0.52 to 0.91 V with EN high, about 80 mV below VDD with EN low |
| OUT0 to OUT7 | analog output | lane k sinks 100 uA into OUTk | compliance floor (below) to VDD |

The lane currents return to VSS only. Nothing of them is drawn from VDD.

## Operating conditions

The three corners are those of the specification. At ss_1v08_m40 the resistors and capacitors
are at their wcs corner, at ff_1v32_105 at bcs.

| Parameter | tt | ss_1v08_m40 | ff_1v32_105 | Unit |
|---|---|---|---|---|
| VDD | 1.20 | 1.08 | 1.32 | V |
| Temperature | 27 | -40 | 105 | C |
| Host sink current out of IREF | 100 | 100 | 100 | uA |
| IREF pin voltage, EN high | 0.702 | 0.519 | 0.906 | V |
| IREF pin voltage, EN low, host still sinking | 1.119 | 0.998 | 1.239 | V |
| EN input low threshold (VIL) | 0.542 | 0.504 | 0.576 | V |
| EN switching point | 0.617 | 0.546 | 0.684 | V |
| EN input high threshold (VIH) | 0.692 | 0.591 | 0.792 | V |
| EN input current, largest at 0 V or VDD | 30 | 4.3 | 331 | pA |
| Output compliance floor | 0.315 | 0.264 | 0.382 | V |
| Output compliance ceiling | 1.20 (VDD) | 1.08 (VDD) | 1.32 (VDD) | V |

All figures in this table except the first three rows come from the pins and output benches (run P below).

**IREF.** The host must sink 100 uA from a node that sits one PMOS gate-source drop below VDD
(0.41 to 0.56 V over the corners), so its sink must work from 0.52 V up to 1.24 V to cover both
EN states at every corner. Every lane is a 1:1 copy of this current, so the host's own error
appears in every lane unchanged. The figures in this datasheet were taken with the host sink
modelled as 100 uA in parallel with 100 MOhm and 0.5 pF. With EN low a clamp holds IREF near VDD
and carries the host's current from VDD, so the host should turn its sink off with EN if those
100 uA matter.

**EN.** EN drives the gates of one inverter and nothing else. VIL and VIH are the unity-gain
points of that inverter's transfer, taken from a 1 ms ramp of EN in the whole circuit. Over the
three corners EN reads low below 0.50 V and high above 0.80 V. It should be driven from a CMOS
gate on the same VDD and not left between those levels.

**MID.** MID drives one input of a NAND gate whose other input is EN's buffered copy, and draws
no DC current. Its thresholds were not measured, so it should be driven like EN, from a CMOS gate
on the same VDD. It may change while the lanes run (Three-point mode, below).

**Outputs.** The floor is the lowest output voltage down to which every lane stays within 1% of
its current at 0.6 V, which is the band of the specification's compliance row. The ceiling is the
same band above 0.6 V. Each lane's output resistance at 0.6 V is at least 1.09 MOhm at every corner
and crossing, so the band reaches VDD everywhere, and the floor rises with temperature because the
main device needs more VDS when hot. The hot crossings come from `make crossings` (run X).

| Corner | Floor (V) | Ceiling (V) | Output resistance, lowest lane (MOhm) | Run |
|---|---|---|---|---|
| tt | 0.315 | 1.20 (VDD) | 1.18 | P |
| ss_1v08_m40 | 0.264 | 1.08 (VDD) | 1.20 | P |
| ff_1v32_105 | 0.382 | 1.32 (VDD) | 1.12 | P |
| tt at 105 C | 0.387 | 1.20 (VDD) | 1.11 | X |
| ss, 1.08 V, 105 C | 0.392 | 1.08 (VDD) | 1.10 | X |
| ff, 1.08 V, 105 C | 0.382 | 1.08 (VDD) | 1.12 | X |

A front end that holds its tail node between 0.4 V and VDD keeps every lane within 1% of its
0.6 V current at every corner and hot crossing.

## Electrical characteristics

Runs:
- **S**: the sign-off run of the whole circuit in the two-point mode (`signoff run
  signoff/kurib.toml`, MID low, as CI runs it) on a clean clone, which ended SIGNOFF PASS.
- **T**: the sign-off run of the whole circuit in the three-point mode (`signoff run
  signoff/kurib.toml -D mode=three`, MID high, as CI runs it) on a clean clone, which ended
  SIGNOFF PASS.
- **C**: the sign-off run of the drawn core (`signoff run signoff/kurib_core.toml`, as CI runs it),
  which ended SIGNOFF PASS (DRC clean, LVS 64 devices and 19 ports matched).
- **L**: the sign-off runs of the drawn buffer, bias, level shift and switch (`signoff run
  signoff/kurib_buffer.toml` and likewise, as CI runs them), each of which ended SIGNOFF PASS.
- **P**: `make plots`, which runs `signoff sim` of the pins and output benches (and the benches
  behind the plots) at tt, ss_1v08_m40 and ff_1v32_105 on the same circuits as S, and records the
  figures in doc/plots/figures.txt. No row reads the pins bench, so `signoff run` skips it.
- **X**: `make crossings`, the benches once at the hot crossings, with fast transistors at -40 C
  and at the passive crossings on the same circuits as S (doc/crossings.txt).
- **M**: `make sweeps`, the model's long sweeps, with parameters fitted by the model bench at each
  corner (results in doc/sweeps).
- **G**: the sign-off run of the drawn macro (`signoff run signoff/kurib_macro.toml`, as CI runs
  it), which ended SIGNOFF PASS (DRC clean, LVS matched, lef passed).

Views:
- **Extracted**: kurib_core, kurib_bias, the three instances each of kurib_buffer and
  kurib_shift and kurib_switch from their extracted layouts (capacitance only), joined by the top
  level's wire loads measured from the drawn routes.
- **Macro**: the whole macro extracted flat by Magic (capacitance only), top-level wires and all.
- **Core**: the extracted kurib_core alone, with no buffers. The bench feeds 100 uA into each
  reference drain and joins each drain to its gate through a kurib_shift cell fed as the bias
  feeds it, and ties each string end to its reference gate.
- **Leaf**: one extracted leaf alone, its pins held at the voltages that the whole circuit gives
  them at that corner (the buffer in unity gain with its input at GA and the first string
  segment as its load; the bias with its outputs at their pins' voltages; the level shift with
  DA held and 5 uA into its sink mirror).
- **Model**: model/kurib.va, fitted at its corner from block simulations of the extracted view.

Limits are maxima unless marked "at least". Gradient rows are the worse of +22 and -22 mV from
end to end, which gave equal figures. Lane outputs are at 0.6 V unless a row says otherwise. The
output resistance is a straight-line fit over 0.55 to 0.65 V.

| Parameter | Limit | tt | ss_1v08_m40 | ff_1v32_105 | Unit | View | Run |
|---|---|---|---|---|---|---|---|
| Worst lane error from 100 uA | 2 at tt, 5 | 0.23 | 0.17 | 0.54 | % | Extracted | S |
| Lane current with EN at 0 V | 1 | 0.0071 | 0.00005 | 0.28 | uA | Extracted | S |
| EN rising to every lane within 1% of final | 500 | 107 | 175 | 59 | us | Extracted | S |
| Buffer phase margin, worse buffer | at least 60 | 67.9 | 69.4 | 66.6 | deg | Extracted | S |
| The same, ff devices with bcs passives at -40 C, 1.08 and 1.32 V | at least 60 | | | 62.3, 62.4 | deg | Extracted | S |
| Buffer gain margin, worse buffer | at least 10 (design review) | 11.5 | 12.2 | 11.1 | dB | Extracted | S |
| Buffer unity-gain frequency | | 4.2 | 4.6 | 3.8 | MHz | Extracted | S |
| Reference loop phase margin, worse end | at least 60 (design review) | 76.3 | 76.1 | 76.3 | deg | Extracted | S |
| Worst deviation from lane mean, 22 mV gradient | 1 (stretch 0.3) | 0.061 | 0.035 | 0.154 | % | Extracted | S |
| The same, whole macro | 1 | 0.061 | 0.035 | 0.154 | % | Macro | G |
| The same, core alone | 1 | 0.072 | 0.043 | 0.154 | % | Core | C |
| Buffer systematic input offset in unity gain, input at GA | 300 (design review) | 3.2 | 50.0 | 49.6 | uV | Leaf | L |
| IRA and IRB against the current drawn from IREF, larger error, worse mode | 0.3 (design review) | 0.139 | 0.151 | 0.225 | % | Leaf | L |
| Level shift alone, DA less GA | 116 to 155 (design review) | 130.9 | 142.4 | 119.7 | mV | Leaf | L |
| Lane current sigma/mean, 30 seeds | 1.5 (aim 0.7) | 0.49 to 0.60 | | | % | Extracted | S |
| Lane current sigma/mean, 10,000 samples | 1.5 | 0.53 to 0.63 | | | % | Model | M |
| Lane current noise at 1 MHz, worst lane | 15 (stretch 10) | 4.9 | 4.2 | 6.1 | pA/rtHz | Extracted | S |
| Lane change per volt of 1 MHz VDD ripple | 20 | 1.42 | 1.09 | 2.03 | uA/V | Extracted | S |
| Buffer supply gain at 1 MHz | 0.05 at ff (design review) | | | 0.018 | V/V | Extracted | S |
| Lane change from 0.6 V down to 0.4 V output | 1 at ss | | 0.19 | | % | Extracted | S |
| Output resistance at 0.6 V, lowest lane | at least 1 (design review) | 1.17 | 1.20 | 1.12 | MOhm | Extracted | S |
| Output compliance floor | 0.45, 0.35 at -40 C (design review) | 0.315 | 0.264 | 0.382 | V | Extracted | S |
| Worst VDS less vdss, every device of the signal path | at least 30 (design review) | 33.8 | 30.9 | 32.5 | mV | Extracted | S |
| Reference main VDS less the lanes' | 5 (design review) | 0.23 | 0.97 | 1.93 | mV | Extracted | S |
| Supply current beyond lanes and IREF, EN high | 0.8 at tt | 0.391 | 0.394 | 0.390 | mA | Extracted | S at tt, P |
| VDD current with EN low, beyond the host's 100 uA | | 0.033 | 0.0007 | 1.41 | uA | Extracted | P |
| Buffer input less its reference gate | 10 (design review) | 0.0005 | 0.0001 | 0.0046 | uV | Extracted | S |
| Model against transistors, worst lane, 22 mV gradient | 1 | 0.019 | 0.027 | 0.072 | uA | Model, Extracted | S |
| Current into VM from all sources, MID low | 1.5 (design review) | 0.12 | 0.018 | 1.17 | nA | Extracted | S |

This table is the two-point mode (MID low), and the three-point mode has its own below. The
mismatch row runs at tt only, lane 2 being the best and lane 0 the worst, every lane inside the
design's own aim of 0.7%, which stretch rows print and which gates nothing. The compliance row runs at
ss_1v08_m40 only and the power row at tt only, as the specification asks. The VDD current with EN
high is the supply current row plus the 100 uA that leaves through IREF (491 uA at tt).

## Three-point mode

With MID high the bias decodes MIDEN (MID and EN), and its middle copies start to carry current:
100 uA into reference M's drain DM, 5 uA each to shift M's feed and sink, and 10 uA to buffer M.
Shift M closes reference M's loop as the end shifts close theirs, so GM carries the threshold at
450 um. Buffer M senses GM and drives VM, the inner node of the string segment between lanes 3
and 4, through kurib_switch, a pair of stacked NMOS that MIDEN closes. The switch sits inside
buffer M's loop, which takes its feedback at VM on a wire of its own, so the switch's resistance
sets no DC error. Each half of the string then runs between two driven nodes, VA to VM and VM to
VB.

With MID low the middle copies carry nothing, shift M's clamp holds GM at VSS and buffer M is
disabled. The open switch cuts buffer M from VM, which stays a node of the running string and sees
only the switch's leakage and buffer M's INN gate (1.17 nA in all at ff_1v32_105, table above).

The rows below are those of the three-point run (run T, extracted view). Every locked row is met
in both modes.

| Parameter | Limit | tt | ss_1v08_m40 | ff_1v32_105 | Unit |
|---|---|---|---|---|---|
| Worst lane error from 100 uA | 2 at tt, 5 | 0.18 | 0.17 | 0.31 | % |
| EN rising to every lane within 1% of final | 500 | 28 | 48 | 15 | us |
| Buffer phase margin, worse end buffer | at least 60 | 68.0 | 69.4 | 66.6 | deg |
| The same, ff devices with bcs passives at -40 C, 1.08 and 1.32 V | at least 60 | | | 62.3, 62.5 | deg |
| Buffer M phase margin | at least 60 (design review) | 69.2 | 74.3 | 69.5 | deg |
| The same, ff devices with bcs passives at -40 C, 1.08 and 1.32 V | at least 60 | | | 65.0, 64.1 | deg |
| Buffer M gain margin | at least 10 (design review) | 13.4 | 22.7 | 13.4 | dB |
| Buffer M unity-gain frequency | | 3.1 | 1.1 | 2.8 | MHz |
| Reference loop phase margin, worst of the three | at least 60 (design review) | 76.3 | 75.8 | 76.3 | deg |
| Worst deviation from lane mean, 22 mV gradient | 1 (stretch 0.3) | 0.019 | 0.021 | 0.029 | % |
| Worst deviation from lane mean, 5 mV bow and 22 mV gradient | 0.5 (design review) | 0.32 | 0.39 | 0.27 | % |
| Lane current sigma/mean, 30 seeds | 1.5 (aim 0.7) | 0.45 to 0.61 | | | % |
| Lane current noise at 1 MHz, worst lane | 15 (stretch 10) | 6.7 | 5.0 | 9.3 | pA/rtHz |
| Lane change per volt of 1 MHz VDD ripple | 20 | 3.28 | 2.19 | 4.57 | uA/V |
| Lane change from 0.6 V down to 0.4 V output | 1 at ss | | 0.19 | | % |
| Worst VDS less vdss, every device of the signal path | at least 30 (design review) | 33.8 | 30.9 | 32.5 | mV |
| Supply current beyond lanes and IREF, EN high | 0.8 at tt | 0.568 | | | mA |
| IRM against the current drawn from IREF | 0.3 (design review) | 0.142 | 0.152 | 0.233 | % |
| Model against transistors, worst lane, 22 mV gradient | 1 | 0.058 | 0.056 | 0.078 | uA |
| MID rising or falling to every lane within 1% of final | 500 (design review) | 19 | 31 | 11 | us |
| Lowest lane current while MID changes | at least 0 (design review) | 40 | 25 | 54 | uA |
| Highest lane current while MID changes | 110 (design review) | 101.1 | 100.6 | 100.6 | uA |

The linear gradient reads less with MID high, because each half of the string covers half the row
and the sag of the sinks' gate current is held at VM as well. Noise and ripple read more, because
VM has no capacitor and reaches lanes 3 and 4 through half a segment, so buffer M's noise and
supply gain reach them more strongly than an end buffer's reach lane 0 (9.3 against 6.1
pA/rtHz at ff_1v32_105, runs T and S). The mode costs 0.177 mA at tt
(0.568 against 0.391 mA, runs T and S) for IRM, shift M, buffer M and the copies.

The host may change the mode while the lanes run, but every lane dips when MID rises. Lanes 3
and 4 fall furthest (to 40 uA at tt, 25 uA at ss_1v08_m40 and 54 uA at ff_1v32_105) and the end
lanes to 82 to 85 uA, and some lane stays below 90 uA for 3 to 12 us. Every lane is then within
1% of its final current after 11 to 31 us. Buffer M and the switch start together while GM is
still rising from its clamp, which is the likely cause, but the dip has not been traced further.
When MID falls the lanes move by at most 4.7% (to 95.3 uA at ff_1v32_105) and settle within 1%
in 0.3 us. These figures come from the mode-change bench's waveforms in make views (extracted
view). A front end that cannot take the dip should change the mode with its lanes idle.

A bowed profile is what the mode is for. The transistors give 1.33% at tt with a 5 mV bow and
22 mV gradient with MID low, and 0.32% with MID high (bow bench in run M, extracted view). On the model, a 5 mV bow
leaves 1.27% with MID low and 0.29% with MID high, and with MID high the worst lane stays within
0.5% up to a bow of about 8 mV either way.

## Operating point

The headroom bench finds every MOS device of the signal path by its terminal nets and prints its
VDS less PSP's vdss at the operating point with the lanes at 0.6 V. Devices gated by the enable
logic, MOS capacitors and the devices whose comment says they are meant for triode (the lower
halves of two self-cascodes and the triode replicas of the VCAS and VCP branches) are left out,
and with MID low so is the middle generator, which is off (the bench prints that it left it out).
The table is the two-point mode. With MID high the worst device reads 33.8, 30.9 and 32.5 mV at
the three corners (run T).
The three corners come from run S, the hot crossings from run X (tt at 105 C; ss at 1.08 V and
105 C; ff at 1.08 V and 105 C), all on the extracted view.

| Figure | tt | ss_1v08_m40 | ff_1v32_105 | tt at 105 C | ss, 1.08 V, 105 C | ff, 1.08 V, 105 C | Unit |
|---|---|---|---|---|---|---|---|
| VDD less V(IREF) | 0.498 | 0.561 | 0.413 | 0.465 | 0.514 | 0.413 | V |
| Reference gate GA | 0.464 | 0.496 | 0.435 | 0.473 | 0.513 | 0.435 | V |
| VCAS | 0.572 | 0.595 | 0.557 | 0.603 | 0.649 | 0.557 | V |
| Level shift, DA less GA | 131 | 142 | 119 | 133 | 146 | 119 | mV |
| Lane main VDS | 0.293 | 0.250 | 0.351 | 0.357 | 0.363 | 0.351 | V |
| Lane main, VDS less vdss | 42.9 | 43.8 | 42.6 | 45.1 | 47.3 | 42.7 | mV |
| Lane cascode at 0.6 V, VDS less vdss | 172 | 243 | 82 | 75 | 69 | 82 | mV |
| Reference main, VDS less vdss | 42.7 | 44.7 | 40.7 | 45.2 | 49.4 | 40.7 | mV |
| Reference cascode, VDS less vdss | 167.1 | 280.5 | 37.8 | 80.8 | 126.5 | 37.7 | mV |
| Reference main VDS less the lanes', largest | 0.23 | 0.97 | 1.93 | 0.17 | 2.10 | 1.94 | mV |
| Worst device of kurib_bias (PMOS mirror) | 33.8 | 30.9 | 32.5 | 33.8 | 31.4 | 31.5 | mV |
| Worst device of the buffers | 49.2 | 46.9 | 46.2 | 56.5 | 41.8 | 45.5 | mV |
| Worst device of the level shifts | 213 | 290 | 125 | 159 | 194 | 125 | mV |
| Worst device of the signal path | 33.8 | 30.9 | 32.5 | 33.8 | 31.4 | 31.5 | mV |
| Gate current of lane 3's main device | 0.17 | 0.04 | 0.91 | 0.30 | 0.10 | 0.91 | nA |

The tightest devices are the PMOS mirror's mains, whose VSD has to leave room for their
low-voltage cascodes, and the reference cascode at ff_1v32_105, which sits under DA. Every lane
main runs 43 to 47 mV above vdss because VCAS follows the main's vdss from 0.21 V cold to 0.32 V
hot, and the reference main's VDS stays within 2.1 mV of the lanes'.

Outside CI the shortest benches were also run in run X, in both modes, with fast transistors at
-40 C (bcs passives, 1.32 and 1.08 V) and at the passive crossings (ss devices with bcs passives,
ff devices with wcs passives). Every binding row and every row of the design review was met
there. Fast transistors cold are the buffers' hardest point, because the weak-inversion input
pair's gm is highest there. At ff, 1.08 V, -40 C the end buffers cross over at 5.7 MHz and keep
62.3 degrees and 10.5 dB, the closest phase and gain margins of any run, and buffer M keeps at
least 64.1 degrees and 11.6 dB with fast transistors cold. Runs S and T hold that point to
60 degrees in the stability_fast_cold row (worst buffer 62.3 degrees at 1.08 V and 62.4 at
1.32 V). In the two-point mode the leakage into VM was at most 1.22 nA (ff, 1.08 V, 105 C), and
in the three-point mode the bow row was at most 0.41% (ff, 1.08 V, -40 C). The closest headroom
was a bias device 31.1 mV and a buffer device 34.2 mV above vdss at ss devices with bcs passives.
The leaves' own rows (buffer offset, copy error, shift window) run at the three
corners only, in run L. At the crossings the leaves are exercised inside the whole circuit, where
the shift reads 116.7 mV at ss devices with bcs passives, inside its window but with 0.7 mV to
spare, while the reference cascode it protects has 255 mV of margin there.

## Model

model/kurib.va is a Verilog-A model of the macro's pins, compiled by OpenVAF (`make model`). It
is written as the circuit works. The host current sets the IREF pin voltage through a fitted
diode law, and each reference stack carries its copy of that current. Each reference gate follows
the stack's fitted gate law at that current plus the local threshold shift, and each string end is
that gate plus its buffer's offset. A tap is the straight line between the two ends at the lane's
fraction of the string, less the sag that the sinks' gate current makes in it. A lane's current
is the fitted sink law at its tap voltage less its own threshold shift, with a small output
conductance about 0.6 V. The threshold profile (linear gradient, bow, and one shift per stack)
and mismatch terms are instance parameters. Every parameter that sets a lane current is fitted.
Only the EN decode (switching at VDD/2), the disabled IREF clamp and a knee that takes the lanes
to zero below about 0.2 V are fixed, and the sign-off rows do not read them.

The model bench (benches/model.py) fits the parameters at its corner from block simulations of
the netlists that sign-off simulates. kurib_bias feeding both buffers gives the reference copies,
the IREF pin law, VCAS and the buffer offsets, each also at VDD 50 mV up and down. kurib_core
alone, with each reference joined to its gate through its kurib_shift, gives the reference gate
against its current (90 to 110 uA), the string resistance and the sinks' gate current from the
string's end currents, and the sink current against a common gate voltage (30 mV either side). The bench then runs the model and the whole circuit at +22 and
-22 mV and prints the worst lane difference with every fitted parameter. The table is the
two-point mode (make views, extracted view). The model has MID as a pin too. With MID high, VM is
reference M's gate (the same gate law at IRM's copy, fitted from the bias's middle copy) plus
buffer M's offset, each tap is the straight line between the driven nodes on either side of it,
and the sag is that of a string held at three nodes. The worst lane difference is then 0.058,
0.056 and 0.078 uA at the three corners. With MID low the model has no term for the leakage into
VM, and at ff_1v32_105 the transistors' lanes 3 and 4 sit 0.07 uA below the model's.

| Corner | Worst lane difference | Reference gate | Sink gm/ID | Buffer offset | Sink gate current | String |
|---|---|---|---|---|---|---|
| tt | 0.019 uA | 0.464 V | 7.0 /V | 3.2 uV | 0.17 nA | 899 kOhm |
| ss_1v08_m40 | 0.027 uA | 0.496 V | 8.6 /V | 50.0 uV | 0.04 nA | 1307 kOhm |
| ff_1v32_105 | 0.072 uA | 0.435 V | 5.6 /V | -49.5 uV | 0.92 nA | 562 kOhm |

The model has no term for the cascodes' share of the threshold profile, which tilts the
transistors' lanes by 0.033 uA from end to end at 22 mV (run M). Its supply dependence is linear, from the
fit's 50 mV steps.

The long sweeps run on the model at tt (run M, doc/sweeps). With interpolation the worst lane
stays at 0.042% from -50 to +50 mV, which is the sag of the gate current alone, and the
transistors read 0.054 to 0.055% at 22 and 50 mV. The single-reference mirror that interpolation
replaces, with every lane gate on reference A, passes 1% at 3.7 mV of gradient and reads 5.8 to
6.3% at 22 mV. From 1.08 to 1.32 V the lane mean moves from 99.795 to 99.846 uA, and the
transistors agree within 0.006 uA at 1.08, 1.2 and 1.32 V.

Ten thousand mismatch samples drawn from the kit's mismatch figures give 0.53 to 0.63%
sigma/mean per lane, against 0.49 to 0.60% from the 30 transistor samples of the sign-off run.
Every transistor lane lies inside the range that sets of 30 model samples give 95% of the time.
The buffers' input offset, 0.78 mV sigma each by the sweep's estimate from the first-stage
devices, dominates, so the end lanes vary most. Note that the worst lane of a single part lies
more than 1% from its lane mean in 3.1% of the model samples (and in one of the 30 transistor
samples, at 1.16%), because random mismatch is not corrected by interpolation.

![Worst lane deviation against gradient, with and without interpolation](plots/gradient_sweep.png)

![Model lane sigma against the transistor samples](plots/mismatch.png)

## MIM area

Each lane tap carries three 6.7 pF cap_cmim (66.8 x 66.8 um), so the drawn core holds 24 of them,
107,094 um2 of MIM. The SG13G2 Layout Rules (Section 6.11, MIM, rule MIM.gR) recommend at most
174,800 um2 of MIM on a whole chip, and the core alone takes 61% of that. The other drawn
leaves add one more 66.8 um cap_cmim (the IREF gate filter in kurib_bias), a 45 um Cc in each of
the three buffers and a 36.5 um loop capacitor in each of the three level shifts, which brings
the macro to 121,600 um2, 70% of the recommendation. VM has no capacitor. A chip that carries
Kurib therefore has 53,200 um2 of MIM left for everything else, supply decoupling included,
before it exceeds the recommended total. The tap capacitors set
the lane noise (Kurib design review, R4) and the string's ripple filtering, so they cannot be cut
without rerunning those rows.

## What Kurib does not correct

Interpolation cancels only the part of the threshold profile that is a straight line between the
two reference stacks. Each reference gate carries the threshold at its own end, and the string
gives each tap the straight line between those two voltages. At lane k the remaining gate error
is the profile's departure from that line at the lane's position.

For example, take the 22 mV gradient plus a bow of 1 mV at the middle of the row,
dVth(x) = 22 mV (x/900 - 0.5) + 1 mV x 4 u (1 - u) with u = x/900. The bow is zero at both
references, so the string delivers only the linear part and the whole bow stays at the lanes.
With the sink main device at gm/ID of about 7 /V, a lane's current moves about 0.7% per mV.

| Lane | x (um) | Bow at the lane (mV) | Bow less its lane mean (mV) | Lane deviation from the mean (%) |
|---|---|---|---|---|
| 0, 7 | 100, 800 | 0.395 | -0.346 | +0.24 |
| 1, 6 | 200, 700 | 0.691 | -0.049 | +0.03 |
| 2, 5 | 300, 600 | 0.889 | +0.148 | -0.10 |
| 3, 4 | 400, 500 | 0.988 | +0.247 | -0.17 |

A 1 mV bow costs 0.24% on the end lanes whatever the linear gradient, so a bow of about 4 mV
would use up the whole 1% of the gradient row by itself in the two-point mode. The three-point
mode drives the middle of the row as well, and leaves about a quarter of it (Three-point mode). The string makes a small bow of its own.
Sink gate leakage (0.92 nA a gate at ff_1v32_105, headroom bench in run S) flows out through the
string and sags the middle taps, which is why the function row at that corner reads 99.73 uA on
lanes 0 and 7 and 99.54 uA on lanes 3 and 4 (run S, extracted view). In the model sweep (run M) a bow of +3.9 mV or
-4.4 mV takes the worst lane to 1%, with or without the 22 mV gradient, and the single-reference
mirror fares the same. The plot shows a 5 mV bow in both modes.

![Lane currents under a 5 mV bow in both modes, and the worst lane against the bow, model](plots/bow.png)

## Plots

The plots are made by `make plots` (run P) and `make sweeps` (run M).

![Lane currents along the row at +22 and -22 mV, extracted layout and model](plots/gradient.png)

Lane currents along the row under both gradient signs at the three corners, from the gradient
bench on the extracted view (solid) and from the model bench's model (dashed).

![Lane currents after EN rises](plots/startup.png)

Lane currents after EN rises at the three corners (startup bench, extracted view).

![Loop gain of each buffer](plots/loop_gain.png)

Loop gain magnitude and phase of buffers A and B in the whole circuit at the three corners
(stability bench, extracted view). The reference loops' margins are in the table above.

![Lane current against output voltage](plots/output.png)

Lane current against output voltage from 0.2 V to VDD at the three corners (output bench, extracted
view). The right panel gives each corner's output resistance at 0.6 V and the range that keeps
the lane within 1% of its 0.6 V current.

![Lane current noise against frequency](plots/noise.png)

Lane current noise density against frequency at the three corners (noise_sweep bench, extracted view).

![Model lanes over supply](plots/supply.png)

Model lane currents from 1.08 to 1.32 V at tt under a 22 mV gradient, with the transistors at
three supplies (run M).
