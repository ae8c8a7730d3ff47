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
synchronises reset from BIASOK and raises SEARCH, which mutes the RF stage
and adds the half-step unit. It lets the chain settle for 16 clocks, runs a
5-bit search of 3 clocks a bit, lowers SEARCH, switches in the 1.5-step
threshold (THREN) and raises READY, 37 clocks after BIASOK. DOUT is the
comparator taken through a two-flop synchroniser. The pattern decoder that
drives WAKE is not built yet, so WAKE stays low.

The cells are listed in the following table.

| Cell | Kind | Function |
|---|---|---|
| bw_lna | xschem | cascode common source, series stabilising resistor, resistive load, muted by SEARCH |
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

The figures below are from one `signoff run signoff/bleepwake.toml` on
schematic netlists with estimated wire loads, nothing extracted. The
typical column is the tt corner, and the worst column is the worst of the
five corners where the row runs at all of them. Mismatch and layout are not
closed yet, and signoff/pending lists what stays open with its reason.

| Figure | Bench | tt | Worst of five corners | Limit |
|---|---|---|---|---|
| Rollett k, 10 MHz to 6 GHz | sparam | 2.55 | 2.35 (fast_cold) | at least 1 |
| \|Delta\|, 10 MHz to 6 GHz | sparam | 0.946 | 0.953 (slow_hot) | at most 1 |
| Series resistance needed (Rmin) | sparam | 0 ohm | | drawn 19.6 ohm |
| S11, 902 to 928 MHz | match | -19.3 dB | -15.7 dB (slow_cold) | at most -9 dB |
| Port voltage to detector input | match | 24.0 dB | 22.2 dB (slow_hot) | at least 18 dB (stretch) |
| Decode errors at -45 dBm | wake | 0 | 2 (slow_cold) | 0 |
| Decode errors, carrier on during the search | wake_search | 0 | | 0 (tt) |
| PD release to READY | wake | 9.50 us | 9.76 us (slow_cold) | at most 20 us |
| Active power, logic estimate included | wake | 1.12 mW | | at most 1.5 mW |
| Envelope at the detector output, -45 dBm | wake | 2.19 mV | 1.40 mV (slow_hot) | |
| Power-down current at fast_hot | pd | | 0.014 uA | at most 1 uA |
| Residual offset, 20 mismatch samples | trim | 0.189 mV | | at most 0.25 mV |
| Offset before trim, sigma of 20 samples | trim | 2.16 mV | | reported |
| Trim half span | trim | 5.40 mV | 4.24 mV (slow_hot) | at least 5 mV |
| Baseband loops' phase margin | loop | 57.5 deg | 55.2 deg (fast_cold) | at least 45 deg |
| Bias start-up from supply and PD ramps | startup | started | started at all five | started |
| Controller bench and reset test | logic | 0 failures, 0 unknowns | | 0 |

The wake_search row is from `signoff sim signoff/bleepwake.toml wake_search
--corner tt`, a run of its own, because it joined the configuration after
the full run. Active power adds 0.054 mW for the controller, the plan's estimate at
4 MHz, until the flow's power report exists. The envelope at -45 dBm is
below the 7.1 mV of the plan because the follower's slope in the kit model
is steeper than budgeted (doc/design_notes.rst), and it is still 4 times the
0.54 mV threshold at tt.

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

`.ci/run` installs the system packages and runs `make test`. On a clean clone with an empty HOME it ended SIGNOFF OPEN after 29 min 38 s of wall time on 8 cores (103 CPU minutes), most of it the wake benches at reltol 1e-5.

## 4. Documents

doc/design_review.rst holds the findings of the plan review with the test
or run that covers each, and doc/design_notes.rst the design failures met
with their causes and fixes.
