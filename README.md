# Bleepwake

Bleepwake is a 915 MHz on-off-keyed wake-up receiver hard macro in SKY130 for
a sensor-node chip. It hears the wake-up pattern 1001 at 500 kb/s and -45 dBm
at a 50 ohm antenna port, sits behind normal-threshold headers in
power-down, and after PD falls it starts its bias, trims the offset of its
detector, baseband amplifier and comparator, and raises READY within 20 us.

## 1. Design

    RFIN ─[off-chip L match]─ PAD ─ bw_lna ─ bw_envdet ═ bw_bbamp ═ bw_comp ─ CMP
                                       │          │          │         ▲ TRIM[4:0] SEARCH THREN
    VDD ─ bw_pwr ─ VDDA ─ bw_bias ─────┴──────────┴──────────┴─────────┘
      PD ─┘    └─ VDDD ─ bw_ctrl (SystemVerilog) ── READY DOUT WAKE

The RF stage is an nfet_01v8_lvt cascode with a res_high_po series resistor
at its gate. Its stability is designed from its own S-parameters: the Tcl
package twoport reads the Touchstone file of the stage loaded by its
detector and gives Rollett k, |Delta|, MSG, MAG, both stability circles and
the least series input resistance from the source stability circle. A
differential source-follower detector with its followers' body on their
source, a 20 dB fully differential amplifier and a continuous-time
comparator with a 5-bit current trim follow. The controller bw_ctrl
synchronises reset from BIASOK, lets the chain settle for 16 clocks, runs a
5-bit search of 3 clocks a bit with a half-step unit (SEARCH), switches in
the 1.5-step threshold (THREN) and raises READY. DOUT is the comparator
taken through a two-flop synchroniser.

The cells are listed in the following table.

| Cell | Kind | Function |
|---|---|---|
| bw_lna | xschem | cascode common source, series stabilising resistor, resistive load |
| bw_envdet | xschem | differential subthreshold source follower, signal and replica branch |
| bw_bbamp | xschem | fully differential two-stage amplifier, gain 20 dB |
| bw_comp | xschem | continuous-time comparator, 31 trim units, SEARCH and THREN units |
| bw_bias | xschem | beta multiplier with start-up, mirrors, trim reference, BIASOK |
| bw_pwr | xschem | PMOS headers, always-on PD buffer, output clamps |
| bw_afe | SPICE | all analog leaves wired |
| bw_ctrl | SystemVerilog | sequencer and trim search |
| bleepwake | SPICE | bw_afe with bw_ctrl through d_cosim and Verilator |

The schematics of bw_bbamp, bw_comp, bw_bias and bw_pwr are typed out by
the scripts in xschem/gen from their device tables. bw_lna and bw_envdet are
drawn by hand.

## 2. Results

The figures below are from `signoff sim signoff/bleepwake.toml BENCH
--corner tt` on schematic netlists with estimated wire loads. Corners other
than tt, mismatch and layout are not closed yet, and signoff/pending lists
what stays open.

@RESULTS@

## 3. Use

Sign-off needs the `signoff` command on the PATH: only its last line
SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that
failed is listed in signoff/pending. The kit is read from `$PDK_ROOT`
(sky130A), and ngspice, xschem, Icarus Verilog, Verilator and tclsh must be
on the PATH.

The wake bench at the typical corner, the main job, builds the netlists and
the controller's shell and prints errors, t_ready_us, active_mw and env_mv:

    make wake

The tests (tcltest cases, the scikit-rf cross-check in a virtual
environment of the project's own, and `signoff run` on each configuration
in signoff/) run with:

    make test

`.ci/run` installs the system packages and runs `make test`. @CITIME@

## 4. Documents

doc/design_review.rst holds the findings of the plan review with the test
or run that covers each, and doc/design_notes.rst the design failures met
with their causes and fixes.
