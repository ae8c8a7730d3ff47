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
pattern decoder that drives WAKE is not built yet, so WAKE stays low.

The cells are listed in the following table.

| Cell | Kind | Function |
|---|---|---|
| bw_lna | xschem, drawn in Magic | cascode common source, series stabilising resistor, resistive load, muted by SEARCH |
| bw_envdet | xschem, drawn in Magic | differential subthreshold source follower, signal and replica branch, cross-quad pockets |
| bw_bbamp | xschem | fully differential two-stage amplifier, gain 20 dB |
| bw_comp | xschem | continuous-time comparator, 31 trim units, SEARCH and THREN units |
| bw_bias | xschem | beta multiplier with start-up, mirrors, band-gap type trim reference, BIASOK |
| bw_pwr | xschem | PMOS headers, always-on PD buffer, output clamps |
| bw_afe | SPICE | all analog leaves wired |
| bw_ctrl | SystemVerilog | sequencer and trim search |
| bleepwake | SPICE | bw_afe with bw_ctrl through d_cosim and Verilator |

The schematics of bw_lna and bw_envdet are drawn by hand and are the LVS
reference of their layouts. Those of bw_bbamp, bw_comp, bw_bias and bw_pwr
are still typed out by the scripts in xschem/gen from their device tables.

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
| WAKE | out | pattern 1001 seen (not built yet, low) |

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

@RESULTS@

## 5. Use

Sign-off needs the `signoff` command on the PATH: only its last line
SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that
failed is listed in signoff/pending. The kit is read from `$PDK_ROOT`
(sky130A), and ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Verilator and tclsh must be on the PATH.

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
`make residual_corners` (the residual over 20 samples at the corners of the
smallest and largest step) and `make shares` (the offset before trim with
mismatch in one block at a time).

@CI@

## 6. Documents

The plan review's findings, each with the test or run that covers it, are
in the design review. The design failures met, with their causes and fixes,
the sizing of the series resistor and the trim figures are in the design
notes.
