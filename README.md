# Bleepwake

Bleepwake is a 915 MHz on-off-keyed wake-up receiver hard macro in SKY130 for
a sensor-node chip. It hears the wake-up pattern 1001 at 500 kb/s and -45 dBm
at a 50 ohm antenna port, sits behind normal-threshold headers in
power-down, and after PD falls it starts its bias, trims the offset of its
detector, baseband amplifier and comparator, and raises READY within 20 us.

## 1. Design

    RFIN ─[off-chip match]─── PAD ─ bw_lna ─ bw_envdet ═ bw_bbamp ═ bw_comp ─ CMP
                                     │ ▲ SEARCH  │          │          │         ▲ TRIM[4:0] SEARCH THREN
                             VSSRF ──┘ │         │          │          │         │
    VDD ─ bw_pwr ─ VDDA ─ bw_bias ─────┴─────────┴──────────┴──────────┴─────────┘
      PD ─┘    └─ VDDD ─ bw_ctrl (SystemVerilog) ── READY DOUT WAKE

The RF stage is an nfet_01v8_lvt cascode with a res_high_po series resistor
at its gate, and it returns to a ground pin of its own, VSSRF. Its input
device (W 350 in 70 fingers, L 0.35) runs at 550 uA under a W 30 cascode
and a 1.6 kohm res_high_po load. Its stability is designed from its own
S-parameters: the Tcl package twoport reads the Touchstone file of the
stage, with the chip's pad at its input and loaded by its detector, and
gives Rollett k, |Delta|, MSG, MAG, both stability circles and the least
series input resistance (Rmin) from the source stability circle. The
inductance of the stage's ground return is what makes a series resistor
necessary, so the resistor is sized at 2 nH, at least 1.3 times Rmin at
every corner.

The detector is a differential source follower in nfet_01v8 (W 60, L 0.5,
each follower with its body on its source in an isolated p-well) with a
replica branch. It is AC-coupled from RFOUT, and both follower gates are
biased through 11 kohm of res_high_po from one node decoupled by a MIM
capacitor. That puts the gate corner near 11 MHz, so the noise at RFOUT
and the resistors' own stay out of the baseband. The fully differential
baseband amplifier has a pfet_01v8_lvt input pair, nfet loads degenerated
by res_high_po and 2 pF Miller capacitors. Its gain from ENVP to the
comparator input is 15.0 (23.5 dB) and its pole 1.1 to 1.5 MHz (time
constants of 105 to 141 ns) in the model's fits (sens bench, five corners,
clean-clone CI run at commit 123a8ed, extracted core).

The comparator is continuous-time, with an nfet_01v8_lvt input pair whose
sources are joined by two res_high_po degeneration strips, and a 5-bit
binary current trim. Each trim unit is three nfet_01v8 W 0.6 L 20 in
series, in strong inversion at about 120 nA, and the ITRIM diode is one
such stack drawn with 37 fingers, so each unit carries ITRIM/37. A high
trim bit steers its group of units from one source of the pair to the
other. ITRIM comes from a band-gap type reference in bw_bias built of unit
copies, so the step is a ratio of res_high_po lengths times a voltage near
the band gap, divided by the gain to the comparator input. The bias core
has a long mirror, and a copy of the core feeds IBLNA, IBBB, IBCMP and the
trim reference's tail, so their gates stay out of the core loop.

Offsets, steps and thresholds are each given at one of two nodes. The trim
bench's node is a source in series with the detector output, which the
baseband input resistors see (gain 11.9 to the comparator input). ENVP is
the loaded detector output (gain 14.96). Both gains are the model's fits at
tt in the same run. The step is designed for 0.36 mV
at the trim bench's node, which is 0.29 mV at ENVP. The step of every
mismatch draw must lie within 0.33 to 0.40 mV and the residual after trim
within 0.22 mV, both at the trim bench's node (rows trim_step_draws and
trim_residual_aim), because the noise margin counts that residual.

The controller bw_ctrl synchronises reset from BIASOK and raises SEARCH,
which mutes the RF stage, adds the half-step unit and narrows the baseband
amplifier's band from about 1.3 MHz to 161 kHz with switched feedback
capacitors. It lets the chain settle for 36 clocks, runs a 5-bit search of
3 clocks a bit, lowers SEARCH, waits 8 clocks for the unmuted stage to
settle, switches in the threshold of four THREN units (two steps) and
raises READY 2 clocks later, 64 clocks after reset (17.8 us at 3.6 MHz).
Each bit of the search is kept on one synchronised decision, and the
narrowed band lowers the noise at that decision, referred to ENVP, from
54.9 uV at tt on the full band to 21.8 to 29.4 uV over the corners (search
bench, estimates). DOUT is the
comparator taken through a two-flop synchroniser. The pattern decoder
samples DOUT once a clock through a majority of three samples and raises
WAKE at a rising edge that comes 20 to 27 samples after the one before,
with a first high run of at most 13 samples and no rising edge between.
The interval between rising edges does not move with the chain's stretch
(fall delay less rise delay), so 1001 is heard at CLK 3.6 to 4.4 MHz with
up to 0.9 us of stretch. WAKE is held until reset.

The chain is also described by an envelope model in Verilog-A
(model/bleepwake.va, compiled by OpenVAF): the front gain, the detector's
n U_T ln I0 law with its rising and falling time constants, the baseband
gain, swing and pole, and a comparator whose trip point follows TRIM[4:0],
SEARCH and THREN from the die's offset, with a noise input at the
comparator input. Its parameters are fitted from block runs at each
corner, with the model's comparator toggles held within 0.3 of a step of
the transistor comparator's, and it is held to the transistor chain. The
controller also runs around the model through d_cosim and searches dies of
five offsets within the trim range.

ngspice's devices are silent in transient, so the chain's noise enters
through .noise. The sens bench takes .noise of the chain at the comparator
input, refers it to ENVP by the fitted gain and feeds the model's
comparator input with 20 seeded records of 204.8 us shaped to that
spectrum up to 10 MHz. From them it gives three estimates at every corner:
the noise margin, (T - 0.18 mV) / sigma with the threshold T, the residual
aim of 0.18 mV and the noise sigma all at ENVP (row noise_margin), the
sensitivity with the trip point raised by the residual aim
(sensitivity_worst), and the WAKEs in idle records with it lowered by the
same amount (idle_wakes). The wake bench also runs at -50 dBm at tt and
slow_hot (decode_weak and wake_decode_weak). Those runs hold the envelope
against the threshold on transistors but carry no noise.

The cells are listed in the following table.

| Cell | Kind | Function |
|---|---|---|
| bw_lna | xschem, drawn in Magic | cascode common source, W 350 input device at 550 uA, series stabilising resistor, 1.6 kohm load, muted by SEARCH |
| bw_envdet | xschem, drawn in Magic | differential subthreshold source follower, W 60 signal and replica followers, 11 kohm gate bias, cross-quad pockets |
| bw_bbamp | xschem | fully differential two-stage amplifier, degenerated nfet loads, gain 15.0 (23.5 dB) from ENVP, band narrowed while SEARCH is high |
| bw_comp | xschem | continuous-time comparator, 31 trim units, one SEARCH and four THREN units, ITRIM diode |
| bw_trim_unit | xschem | one steered unit current of the comparator, three nfet_01v8 W 0.6 L 20 in series, placed 36 times |
| bw_bias | xschem | beta multiplier with start-up and a long core mirror, copy of the core for the outputs, band-gap type trim reference, BIASOK |
| bw_pwr | xschem | PMOS headers, always-on PD buffer, output clamps |
| bw_afe | SPICE | all analog leaves wired |
| bw_ctrl | SystemVerilog | sequencer, trim search and pattern decoder |
| bleepwake_chain | Verilog-A | envelope model of the chain |
| bleepwake | SPICE | bw_afe with bw_ctrl through d_cosim and Verilator |

All six leaf schematics are drawn by hand in xschem, with the reasons for
the sizes beside the devices. Those of bw_lna and bw_envdet are also the
LVS reference of their layouts. The 36 steered units of bw_comp (31 trim,
one search and four threshold units) are instances of one unit cell,
bw_trim_unit, placed as instance arrays, so each keeps its own mismatch
draw.

The macro's pins are listed below.

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VSSRF | supply | ground return of the RF stage |
| RFIN | in | RF input, to the chip's RF pad and the off-chip match |
| PD | in | power-down, high gates everything |
| CLK | in | 4 MHz ±10% |
| READY | out | trim done, decisions valid |
| DOUT | out | decision, synchronised to CLK, low from READY until a carrier |
| WAKE | out | pattern 1001 heard, held until PD rises |

## 2. Integration

The chip gives RFIN its RF pad and an ESD diode pair, and every bench that
carries the carrier holds both at RFIN (benches/rf_pad.spice). The pad is
0.2 pF of metal, a 70 um bond pad and its route. The diodes are the kit's
diode_pw2nd_05v5 from VSS to RFIN and diode_pd2nw_05v5 from RFIN to VDD,
each 60 um2 with 248 um of edge, sized for a 2 kV HBM discharge.
Together they load RFIN with 0.31 to 0.36 pF over the corners.

The off-chip match has three parts: from the antenna, an 11 pF series
capacitor, a 9.1 nH shunt coil and an 18 nH series coil to RFIN, both
coils with a Q of 30. It is centred between the corners with the pad and
diodes in place, and it holds S11 at -9 dB or better over 902 to 928 MHz
at every corner with the capacitor at ±2 %, both coils at ±5 % and the
pad's metal at 0.2 ±0.1 pF (match_box and match_box_2nh benches, the
box's corners and its centre). The datasheet's integration section gives
the worst case of each corner. VSSRF must return to the chip's ground through at most 1 nH of
package and ground-network inductance. Every bench that carries the
carrier holds 1 nH there, and stability and S11 are also held with 2 nH.
CLK must run while PD is low.

While it listens at tt, the macro spends 2.65 nJ for each bit at 500 kb/s,
its active power with the controller's (1.33 mW) divided by the bit rate.
At fast_hot it draws 1.97 mW, 3.94 nJ a bit (wake bench and flow, clean-clone
CI run at commit 123a8ed, extracted core).

## 3. Layout

The RF stage and the detector are drawn by the Magic Tcl scripts
layout/bw_lna.tcl and layout/bw_envdet.tcl (`make layout`). Both are DRC
clean in Magic's full rules and the kit's KLayout deck and match their
schematics in Netgen. The RF input device keeps its 70 fingers of 5 um in
one row over a wide, short ground strap, with the series resistor beside
its gate and the drains taken out on a metal2 strap away from the gate
bus. The detector's followers are split into four isolated p-well pockets
in one deep n-well, drawn as a cross-quad (A B / B A). Each pocket holds
half a follower, four 7.5 um fingers, with a dummy finger at each end of
the row. Four fingers keep a source column at both ends, so the dummies
are shorted to the source. Each 11 kohm gate resistor is drawn as two
5 um segments in series.

![bw_lna](doc/bw_lna.png)

Layout of bw_lna, drawn by layout/bw_lna.tcl and rendered from
build/layout/bw_lna.gds by layout/png.py (`make pictures`).

![bw_envdet](doc/bw_envdet.png)

Layout of bw_envdet, drawn by layout/bw_envdet.tcl and rendered from
build/layout/bw_envdet.gds by layout/png.py (`make pictures`).

The receiver's configuration simulates both cells from Magic's extraction
(capacitance only) with the fingers of each transistor joined into one
device by layout/fingers.tcl, which keeps the carrier transients within
their time-out. Their own configurations, signoff/bw_lna.toml and
signoff/bw_envdet.toml, simulate Magic's netlist as written.

## 4. Results

The figures below are from the clean-clone CI run at commit 123a8ed
(`signoff run signoff/bleepwake.toml`), in which bw_lna and bw_envdet are
their extracted layouts (capacitance only, fingers joined) and the other
four cells their schematics. The worst column is the worst of the five
corners, with its corner, where the row runs at more than one. Rows marked
estimate depend on the chain's noise and come from the envelope model with
noise from .noise (sens bench, 20 seeded records a corner and level).
ENVP is the loaded detector output; the trim figures are at the trim
bench's node, a source in series with the detector output (section 1).
signoff/pending lists what stays open.

| Figure | Bench | tt | Worst of five | Limit |
|---|---|---|---|---|
| Rollett k, 10 MHz to 6 GHz, LGND 1 nH | sparam | 4.48 | 3.56 (slow_hot) | at least 1 |
| \|Delta\|, 10 MHz to 6 GHz, LGND 1 nH | sparam | 0.932 | 0.940 (slow_hot) | at most 1 |
| Rollett k, LGND 2 nH | sparam_2nh | 1.96 | 1.64 (fast_cold) | at least 1 |
| Rmin at 2 nH over the drawn resistor | sparam_2nh | 0.48 | 0.54 (slow_cold) | at most 0.769 |
| S11, 902 to 928 MHz, LGND 1 nH | match | -23.4 dB | -17.6 dB (slow_cold) | at most -9 dB |
| S11, 902 to 928 MHz, LGND 2 nH | match_2nh | -19.9 dB | -16.0 dB (slow_cold) | at most -9 dB |
| Port voltage to detector input | match | 27.8 dB | 26.0 dB (slow_hot) | at least 18 dB (stretch) |
| Decode errors at -45 dBm | wake | 0 | 0 (all five) | 0 |
| Decode errors at -50 dBm, no device noise | wake | 0 | 0 (slow_hot) | 0 (project row, tt and slow_hot) |
| PD release to READY | wake | 11.51 us | 11.76 us (slow_cold) | at most 20 us |
| Active power, controller included | wake, flow | 1.33 mW | 1.97 mW (fast_hot) | at most 1.5 mW at tt |
| WAKE after the pattern and not before, -45 and -50 dBm | wake | 1 | 1 (all runs) | 1 (project rows) |
| WAKE after the second carrier edge, -45 dBm | wake | 1.00 us | 1.01 us (slow_cold) |  |
| Envelope at ENVP, -45 dBm | wake | 5.68 mV | 3.33 mV (slow_hot) |  |
| Envelope at ENVP, -50 dBm | wake | 1.85 mV | 1.10 mV (slow_hot) |  |
| Comparator fall less rise delay, -45 dBm | wake | 0.222 us | 0.270 us (slow_cold) |  |
| Power-down current at fast_hot | pd |  | 0.014 uA | at most 1 uA |
| Residual offset, 20 mismatch samples, trim bench's node | trim | 0.195 mV |  | at most 0.25 mV; 0.22 mV (project row) |
| Offset before trim, sigma of 20 samples | trim | 1.32 mV |  | reported |
| Trim step, 20 mismatch samples | trim | 0.359 to 0.371 mV |  | 0.33 to 0.40 mV (project row) |
| Trim step | trim | 0.363 mV | 0.360 to 0.373 mV | 0.33 to 0.40 mV (project row) |
| Trim half span | trim | 5.63 mV | 5.59 mV (slow_hot) | at least 5 mV |
| Baseband loops' phase margin | loop | 80.9 deg | 75.9 deg (fast_hot) | at least 45 deg |
| Baseband settling to a tenth of a 2 mV step | loop | 0.23 us | 0.29 us (slow_cold) | at most 0.45 us |
| Bias start-up from supply and PD ramps | startup | started | started at all five | started |
| Controller bench and reset test | logic | 0 failures, 0 unknowns |  | 0 |
| Model against transistors, ENVP to comparator input | model | 0.016 dB | 0.041 dB (slow_hot, -35 dBm) | at most 1.5 dB |
| WAKE around the model, -45 and -35 dBm, CLK 3.6 and 4.4 MHz, five offsets | model | 1 | 1 (all five) | 1 (project row) |
| Noise at the comparator input over the records' band, estimate | sens | 0.92 mV | 1.09 mV (fast_hot) |  |
| The same referred to ENVP, estimate | sens | 61.6 uV | 73.1 uV (fast_hot) |  |
| Threshold at ENVP | sens | 0.569 mV | 0.533 mV (slow_cold) |  |
| Noise margin, (threshold - 0.18 mV) / sigma, estimate | sens | 6.32 | 5.82 (fast_hot) | at least 5 (project row) |
| Sensitivity, trimmed trip point, estimate | sens | -54 dBm | -52 dBm (slow_hot) | at most -55 dBm (stretch) |
| Sensitivity, trip point 0.18 mV high, estimate | sens | -53 dBm | -51 dBm (slow_hot) | at most -50 dBm (project row) |
| WAKEs in 20 idle records, trip point 0.18 mV low, estimate | sens | 0 | 0 (all five) | 0 (project row) |
| Controller setup slack, slow corner, 5 % derate | flow | 179 ns |  | at least 0 |
| Controller hold slack, fast corner, 5 % derate | flow | 0.18 ns |  | at least 0 |
| Routing violations | flow | 0 |  | 0 |
| Controller power at 4 MHz | flow | 0.018 mW |  | at most 0.0181 mW (project row) |
| bw_lna alone, Rollett k, 187 fF load | lna_sparam | 3.30 | 2.69 (slow_hot) | at least 1 |
| bw_envdet alone, envelope at the -45 dBm level | envdet_carrier | 5.13 mV | 4.22 mV (fast_hot) | at least 0.85 mV |

The loop, startup and pd benches hold bw_lna and bw_envdet too, so they run
on the extracted core. The last two rows are from signoff/bw_lna.toml and
signoff/bw_envdet.toml, which simulate Magic's finger-by-finger netlist and
also hold DRC (Magic and KLayout) and LVS: bw_lna is 13,442 um2 and
bw_envdet 7,755 um2. Active power adds the controller's 0.0181 mW from the
flow's power report at 4 MHz (flow bench, typical Liberty) to the analog
supply power of the wake bench. The limit holds at tt, and fast_hot draws
1.97 mW. DOUT's fall less rise delay is one clock (0.25 us) at -45 dBm at
every corner, because DOUT moves on clock edges. The logic and flow rows
have no corner of their own and sit in the tt column.

The trim's residual was also run outside CI (design notes, section 3.2):
over 60 mismatch draws at tt it is at most 0.210 mV, the worst being a
draw that CI does not run; on schematic netlists of all six cells 0.153 mV;
at slow_cold 0.157 mV and at fast_cold 0.187 mV (`make residual_corners`).

Sensitivity is estimated on the envelope model because ngspice's devices
are silent in transient. The sens bench takes .noise of the transistor
chain at the comparator input and feeds seeded records of that spectrum
into the model's comparator. At the trimmed trip point the estimate is
-52 dBm (slow_hot) to -55 dBm (fast_cold), so the stretch row's -55 dBm is
met at fast_cold only, and a die whose residual sits 0.18 mV high still
decodes at -51 dBm at slow_hot, 6 dB under the specification's -45 dBm.
The noise at the decision point, referred to ENVP, is 50 to 73 uV rms,
more than half of its power from the baseband input resistors and the
detector's followers, and the threshold of two steps stands 5.8 sigma or
more above a trip point 0.18 mV low. The design notes (sections 1.9 and 3.4) give the
contributors before and after and the three attempts at -55 dBm.

## 5. Use

Sign-off needs the `signoff` command on the PATH: only its last line
SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that
failed is listed in signoff/pending. The kit is read from `$PDK_ROOT`
(sky130A) and the stock OpenROAD flow from `$FLOW_HOME`, and ngspice,
xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, OpenVAF, Yosys,
OpenROAD and tclsh must be on the PATH.

The wake bench at the typical corner, the main job, builds the netlists,
the layouts and the controller's shell and prints errors, t_ready_us,
stretch_us, active_mw and env_mv:

    make wake

The tests (tcltest cases, the scikit-rf cross-check in a virtual
environment of the project's own, and `signoff run` on each configuration
in signoff/) run with:

    make test

Sweeps too long for CI are make targets, whose results are recorded in the
design notes: `make wake_search` (a carrier on during the search),
`make wake_clocks` (the wake bench with CLK at 3.6 and 4.4 MHz at tt and
slow_cold),
`make residual_corners` (the residual over 20 samples at the corners of the
smallest and largest step) and `make shares` (the offset before trim with
mismatch in one block at a time).

The last clean-clone run of `.ci/run` (commit 123a8ed, empty HOME, 8 cores,
nothing else running) took 41 min 52 s of wall time, over the 30 minutes
that CI aims at. The receiver's configuration took 38 min 22 s for its
benches and 2 min 40 s for its faults. CPU minutes by bench in that run are
listed below, taken from the times of each run's files (one thread a run).
The seven wake runs take 17 to 21 CPU minutes each. The two at -50 dBm
began 20 minutes into the run, after the runs of every row of the
specification, and ended it; the 209 CPU minutes would fill 8 cores for
26 minutes.

| Bench | Runs | CPU minutes |
|---|---|---|
| wake | 5 corners at -45 dBm, tt and slow_hot at -50 dBm | 127.4 |
| model | 5 corners at 3 levels | 39.5 |
| trim | 5 corners and 20 mismatch samples | 27.6 |
| trim, fault trim_msb_eight_units | 5 corners | 4.4 |
| sens | 5 corners | 3.8 |
| model, fault baseband_inputs_doubled | tt at -45 dBm | 2.5 |
| flow | one | 1.7 |
| loop | 5 corners | 0.8 |
| pd | fast_hot | 0.5 |
| startup | 5 corners | 0.5 |
| bw_lna and bw_envdet configurations | DRC, LVS, extraction, one bench each, one fault | 0.5 |
| sparam, sparam_2nh, match, match_2nh | 5 corners each | under 0.1 |
| logic, fault search_two_clocks | one | under 0.1 |
| Total | | 209 |

## 6. Documents

The datasheet (doc/datasheet.rst) describes the macro for integration. The
plan review's findings, each with the test or run that covers it, are in
the design review. The design failures met, with their causes and fixes,
the sizing of the series resistor, the trim figures, the model's agreement
and the decoder's and flow's figures are in the design notes. The
datasheet's curves are drawn by `make plots` from a finished
`signoff run` (scripts in doc/plots, matplotlib in a virtual environment of
their own).
