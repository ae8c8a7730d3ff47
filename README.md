# Bleepwake

Bleepwake is a 915 MHz on-off-keyed wake-up receiver hard macro in SKY130 for
a sensor-node chip. It hears the wake-up pattern 1001 at 500 kb/s and -45 dBm
at a 50 ohm antenna port, sits behind normal-threshold headers in
power-down, and after PD falls it starts its bias, trims the offset of its
detector, baseband amplifier and comparator, and raises READY within 20 us.

## 1. Design

    RFIN ─[off-chip L match]─ PAD ─ bw_lna ─ bw_envdet ═ bw_bbamp ═ bw_comp ─ CMP
                                     │ ▲ SEARCH  │          │          │         ▲ TRIM[4:0] SEARCH THREN
                             VSSRF ──┘ │         │          │          │         │
    VDD ─ bw_pwr ─ VDDA ─ bw_bias ─────┴─────────┴──────────┴──────────┴─────────┘
      PD ─┘    └─ VDDD ─ bw_ctrl (SystemVerilog) ── READY DOUT WAKE

The RF stage is an nfet_01v8_lvt cascode with a res_high_po series resistor
at its gate, and it returns to a ground pin of its own, VSSRF. Its stability
is designed from its own S-parameters: the Tcl package twoport reads the
Touchstone file of the stage loaded by its detector and gives Rollett k,
|Delta|, MSG, MAG, both stability circles and the least series input
resistance (Rmin) from the source stability circle. The inductance of the
stage's ground return is what makes a series resistor necessary, so the
resistor is sized at 2 nH, at least 1.3 times Rmin at every corner.

A differential source-follower detector (nfet_01v8 followers, each with its
body on its source in an isolated p-well), a 20 dB fully differential
amplifier with a pfet input pair, and a continuous-time comparator with a
5-bit current trim follow. The trim unit is a band-gap type voltage over
res_high_po, so the step stays near 0.36 mV at the detector output at every
corner. The controller bw_ctrl synchronises reset from BIASOK and raises
SEARCH, which mutes the RF stage and adds the half-step unit. It lets the
chain settle for 16 clocks, runs a 5-bit search of 3 clocks a bit, lowers
SEARCH, waits 8 clocks for the unmuted stage to settle, switches in the
1.5-step threshold (THREN) and raises READY 2 clocks later, 44 clocks after
reset. DOUT is the comparator taken through a two-flop synchroniser. The
pattern decoder samples DOUT once a clock through a majority of three
samples and raises WAKE at a rising edge that comes 20 to 27 samples after
the one before, with a first high run of at most 13 samples and no rising
edge between. The interval between rising edges does not move with the
chain's stretch (fall delay less rise delay), so 1001 is heard at CLK
3.6 to 4.4 MHz with up to 0.9 us of stretch. WAKE is held until reset.

The chain is also described by an envelope model in Verilog-A
(model/bleepwake.va, compiled by OpenVAF): the front gain, the detector's
n U_T ln I0 law with its time constants, the baseband gain, swing and pole,
and the comparator's threshold and trim step. Its parameters are fitted
from block runs at each corner, and it is held to the transistor chain.

The cells are listed in the following table.

| Cell | Kind | Function |
|---|---|---|
| bw_lna | xschem, drawn in Magic | cascode common source, series stabilising resistor, resistive load, muted by SEARCH |
| bw_envdet | xschem, drawn in Magic | differential subthreshold source follower, signal and replica branch, cross-quad pockets |
| bw_bbamp | xschem | fully differential two-stage amplifier, gain 20 dB |
| bw_comp | xschem | continuous-time comparator, 31 trim units, SEARCH and THREN units |
| bw_trim_unit | xschem | one steered unit current of the comparator, placed 35 times |
| bw_bias | xschem | beta multiplier with start-up, mirrors, band-gap type trim reference, BIASOK |
| bw_pwr | xschem | PMOS headers, always-on PD buffer, output clamps |
| bw_afe | SPICE | all analog leaves wired |
| bw_ctrl | SystemVerilog | sequencer, trim search and pattern decoder |
| bleepwake_chain | Verilog-A | envelope model of the chain |
| bleepwake | SPICE | bw_afe with bw_ctrl through d_cosim and Verilator |

All six leaf schematics are drawn by hand in xschem, with the reasons for
the sizes beside the devices. Those of bw_lna and bw_envdet are also the
LVS reference of their layouts. The 35 steered units of bw_comp (31 trim,
one search and three threshold units) are instances of one unit cell,
bw_trim_unit, placed as instance arrays, so each keeps its own mismatch
draw.

The macro's pins are listed below.

| Pin | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VSSRF | supply | ground return of the RF stage |
| RFIN | in | RF input pad, to the off-chip match |
| PD | in | power-down, high gates everything |
| CLK | in | 4 MHz ±10% |
| READY | out | trim done, decisions valid |
| DOUT | out | decision, synchronised to CLK, low from READY until a carrier |
| WAKE | out | pattern 1001 heard, held until PD rises |

## 2. Integration

The off-chip match is a series coil of 22 nH with a Q of 30 and a shunt
capacitor of 1.6 pF on the antenna side, fixed at typical on the extracted
core. VSSRF must return to the chip's ground through at most 1 nH of
package and ground-network inductance: every bench that carries the
carrier holds 1 nH there, and stability and S11 are also held with 2 nH.
CLK must run while PD is low.

## 3. Layout

The RF stage and the detector are drawn by the Magic Tcl scripts
layout/bw_lna.tcl and layout/bw_envdet.tcl (`make layout`). Both are DRC
clean in Magic's full rules and the kit's KLayout deck and match their
schematics in Netgen. The RF input device keeps its 140 fingers in one row
over a wide, short ground strap, with the series resistor beside its gate.
The detector's followers are split into four isolated p-well pockets in one
deep n-well, drawn as a cross-quad (A B / B A) with dummy fingers at the
ends of each row.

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

The figures below come from two kinds of run. The extracted columns are
from the clean-clone CI run (`signoff run signoff/bleepwake.toml`), in
which bw_lna and bw_envdet are their extracted layouts (capacitance only,
fingers joined) and the other four cells their schematics. The schematic
column is from `signoff sim ... --schematic` at tt, run before the filter
on the RF stage's bias mirror (design notes, section 1.3), which moved
READY and the envelope by a few percent.
The worst column is the worst of the five corners, with its corner, where
the row runs at all five. signoff/pending lists what stays open.

| Figure | Bench | Schematic, tt | Extracted, tt | Extracted, worst of five | Limit |
|---|---|---|---|---|---|
| Rollett k, 10 MHz to 6 GHz, LGND 1 nH | sparam | 2.89 | 2.63 | 2.48 (fast_cold) | at least 1 |
| \|Delta\|, 10 MHz to 6 GHz, LGND 1 nH | sparam | 0.946 | 0.946 | 0.953 (slow_hot) | at most 1 |
| Rollett k, LGND 2 nH | sparam_2nh | 3.06 | 2.78 | 2.56 (fast_cold) | at least 1 |
| Rmin at 2 nH over the drawn resistor | sparam_2nh | 0.40 | 0.49 | 0.60 (fast_cold) | at most 0.769 |
| S11, 902 to 928 MHz, LGND 1 nH | match | -14.3 dB | -26.9 dB | -21.6 dB (fast_hot) | at most -9 dB |
| S11, 902 to 928 MHz, LGND 2 nH | match_2nh | -15.5 dB | -22.5 dB | -18.7 dB (slow_cold) | at most -9 dB |
| Port voltage to detector input | match | 23.7 dB | 21.7 dB | 20.0 dB (slow_hot) | at least 18 dB (stretch) |
| Decode errors at -45 dBm | wake | 0 | 0 | 0 (all five) | 0 |
| PD release to READY | wake | 11.25 us | 11.26 us | 11.26 us (slow_cold) | at most 20 us |
| Active power, controller included | wake, flow | | 1.11 mW | 1.68 mW (fast_hot) | at most 1.5 mW at tt |
| WAKE after the pattern and not before | wake | | 1 | 1 (all five) | 1 (project row) |
| WAKE after the second carrier edge | wake | | 1.00 us | 1.01 us (slow_cold) | |
| Envelope at the detector output, -45 dBm | wake | 2.23 mV | 1.39 mV | 0.93 mV (slow_hot) | |
| Comparator fall less rise delay | wake | 0.109 us | 0.063 us | 0.072 us (fast_hot) | |
| Power-down current at fast_hot | pd | | | 0.014 uA | at most 1 uA |
| Residual offset, 20 mismatch samples | trim | 0.306 mV | 0.234 mV | | at most 0.25 mV |
| Offset before trim, sigma of 20 samples | trim | 0.97 mV | 0.87 mV | | reported |
| Trim step | trim | 0.364 mV | 0.364 mV | 0.361 to 0.373 mV | |
| Trim half span | trim | 5.63 mV | 5.63 mV | 5.60 mV (slow_hot) | at least 5 mV |
| Baseband loops' phase margin | loop | | 64.4 deg | 58.6 deg (fast_hot) | at least 45 deg |
| Baseband settling to a tenth of a 2 mV step | loop | | 0.12 us | 0.19 us (fast_hot) | at most 0.45 us |
| Bias start-up from supply and PD ramps | startup | | started | started at all five | started |
| Controller bench and reset test | logic | 0 failures, 0 unknowns | | | 0 |
| Model against transistors, detector output to comparator input | model | | 0.020 dB | 0.078 dB (slow_hot, -55 dBm) | at most 1.5 dB |
| WAKE around the model, -45 and -35 dBm, CLK 3.6 and 4.4 MHz | model | | 1 | 1 (all five) | 1 (project row) |
| Sensitivity, estimate on the model with noise from .noise | sens | | -48 dBm | -46 dBm (slow_hot) | at most -55 dBm (stretch) |
| Controller setup slack, slow corner, 5 % derate | flow | 179 ns | | | at least 0 |
| Controller hold slack, fast corner, 5 % derate | flow | 0.18 ns | | | at least 0 |
| Routing violations | flow | 0 | | | 0 |
| Controller power at 4 MHz | flow | 0.018 mW | | | at most 0.0181 mW (project row) |
| bw_lna alone, Rollett k, 187 fF load | lna_sparam | | 2.59 | 2.43 (fast_cold) | at least 1 |
| bw_envdet alone, envelope at the -45 dBm level | envdet_carrier | | 2.13 mV | 1.76 mV (fast_hot) | at least 0.85 mV |

The loop, startup and pd benches hold bw_lna and bw_envdet too, so they run
on the extracted core. The last two rows are from signoff/bw_lna.toml and
signoff/bw_envdet.toml, which simulate Magic's finger-by-finger netlist and
also hold DRC (Magic and KLayout) and LVS: bw_lna is 13,442 um2 with
811 fF of wiring, bw_envdet 7,755 um2 with 578 fF. The schematic has no
wiring capacitance, so its S11 is that of a match fixed for the extracted
core. On the schematic one of the 20 trim samples ends at 0.306 mV, over
the limit, at the trim's major carry (design notes, section 3.2). Active
power adds the controller's 0.0181 mW from the flow's power report at
4 MHz (flow bench, typical Liberty) to the analog supply power of the wake
bench. The limit holds at tt, and fast_hot draws 1.68 mW. DOUT's own fall
less rise delay is one clock (0.25 us) at the slow corners and near zero at
the others, because DOUT moves on clock edges. The logic and flow rows have
no corner of their own and sit in the first column.

Sensitivity is a stretch row, estimated on the envelope model with seeded
noise records shaped to the transistor chain's .noise spectrum at the
detector output, because ngspice's devices are silent in transient. It
gives -46 to -50 dBm over the corners and misses -55 dBm. The decision
threshold limits it. The threshold of 1.5 trim steps (0.42 to 0.45 mV at
the detector output in the model's fit) must stay above the residual
offset, while the envelope at -55 dBm is 0.10 to 0.19 mV, and the envelope
grows with the square of the front gain. Noise takes the rest: the
records hold 117 to 177 uV rms to 10 MHz, mostly from the RF stage's gate
bias resistor and its input devices. It reaches the signal follower and
not the replica, so it does not cancel. The bias core's noise took that
path too, until the filter on the RF stage's bias mirror removed most of
it (design notes, section 1.3).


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

The last clean-clone run of `.ci/run` (commit 58ace1a, empty HOME, 8 cores)
took 43 min 19 s of wall time, over the 30 minutes that CI aims at. The
receiver's configuration took 37 min 8 s for its benches and 4 min 40 s for
its faults. CPU minutes by bench in that run are listed below, taken from
the times of each run's files (one thread a run). The same benches ran
about 1.6 times faster in the run before (commit 51ec798, 27 min 30 s), so
the CPU minutes of this machine vary from run to run. The five wake runs,
about 34 minutes each in this run, set the wall time.

| Bench | Runs | CPU minutes |
|---|---|---|
| wake | 5 corners | 169.2 |
| model | 5 corners at 3 levels | 58.8 |
| trim | 5 corners and 20 mismatch samples | 45.4 |
| trim, fault trim_msb_eight_units | 5 corners | 7.1 |
| model, fault baseband_inputs_doubled | tt at -45 dBm | 3.9 |
| flow | one | 3.2 |
| sens | 5 corners | 3.0 |
| loop | 5 corners | 1.0 |
| pd | fast_hot | 0.7 |
| startup | 5 corners | 0.7 |
| sparam, sparam_2nh, match, match_2nh | 5 corners each | 0.1 |
| logic, fault search_two_clocks | one | under 0.1 |
| bw_lna and bw_envdet configurations | DRC, LVS, extraction, one bench each, one fault | 0.7 |
| Total | | 294 |

## 6. Documents

The datasheet (doc/datasheet.rst) describes the macro for integration. The
plan review's findings, each with the test or run that covers it, are in
the design review. The design failures met, with their causes and fixes,
the sizing of the series resistor, the trim figures, the model's agreement
and the decoder's and flow's figures are in the design notes. The
datasheet's curves are drawn by `make plots` from a finished
`signoff run` (scripts in doc/plots, matplotlib in a virtual environment of
their own).
