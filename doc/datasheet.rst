==========================================
Bleepwake 915 MHz wake-up receiver macro
==========================================

1. Description
--------------

Bleepwake is a hard macro in SKY130 that listens for the on-off-keyed
wake-up pattern 1001 at 500 kb/s in the 902 to 928 MHz band and raises
WAKE when it hears it. It detects a -45 dBm call at a 50 ohm antenna port
behind a fixed off-chip match. Between listen windows PD gates it through
normal-threshold headers. When PD falls, the macro starts its bias, trims
the offset of its detector, baseband amplifier and comparator with a
5-bit search, and raises READY 11.0 to 11.3 us later.

The chain is a cascode common-source RF stage in nfet_01v8_lvt with a
res_high_po series resistor that keeps it stable, a differential
subthreshold source-follower envelope detector, a fully differential
baseband amplifier with resistive feedback and a continuous-time comparator
with a 5-bit binary current trim. A beta-multiplier bias with start-up
feeds every block, and a SystemVerilog controller (bw_ctrl) sequences the
wake-up, runs the trim search and decodes the pattern.

2. Block diagram
----------------

The blocks and their signals are drawn below.

::

    RFIN ─[off-chip L match]─ PAD ─ bw_lna ─ bw_envdet ═ bw_bbamp ═ bw_comp ─ CMP
                                     │ ▲ SEARCH  │          │          │         ▲ TRIM[4:0] SEARCH THREN
                             VSSRF ──┘ │         │          │          │         │
    VDD ─ bw_pwr ─ VDDA ─ bw_bias ─────┴─────────┴──────────┴──────────┴─────────┘
      PD ─┘    └─ VDDD ─ bw_ctrl ── READY DOUT WAKE

3. Pins
-------

The macro's pins are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.7 to 1.9 V
   * - VSS
     - supply
     - ground
   * - VSSRF
     - supply
     - ground return of the RF stage, taken to the chip's ground with at
       most 1 nH
   * - RFIN
     - input
     - RF input pad, to the off-chip match
   * - PD
     - input
     - power-down, high gates the macro
   * - CLK
     - input
     - 4 MHz ±10 %, running while PD is low
   * - READY
     - output
     - offset trimmed, DOUT valid
   * - DOUT
     - output
     - carrier decision synchronised to CLK, low from READY until a carrier
   * - WAKE
     - output
     - pattern 1001 heard, held until PD rises

4. Integration
--------------

The off-chip match is a series coil of 22 nH with a Q of 30 and a shunt
capacitor of 1.6 pF on the antenna side. Its values were fixed at tt on
the extracted core and are not trimmed.

VSSRF must reach the chip's ground through at most 1 nH of package and
ground-network inductance (LGND). Every figure of this datasheet that
carries the carrier was simulated with 1 nH there. Stability and the input
match also hold with 2 nH at every corner, and the series resistor is
sized so that it stays at least 1.3 times the least stable resistance at
2 nH.

CLK must run from before PD falls until PD rises again. The power-up
sequence is:

1. The host holds PD high while the node sleeps. The macro then draws the
   power-down current of section 5.
2. The host lowers PD with VDD and CLK present. The bias starts and
   raises BIASOK inside the macro.
3. The controller trims the offset (section 7) and raises READY 44 clocks
   after BIASOK, 11.0 to 11.3 us after PD falls at 4 MHz.
4. From READY on, DOUT follows the carrier, and WAKE rises when the
   pattern 1001 has been heard.
5. The host raises PD to end the listen window. WAKE and READY fall.

5. Electrical characteristics
-----------------------------

The characteristics below hold from 1.7 to 1.9 V and from -40 to 85 C. The
minimum and maximum are taken over the five corners tt (1.8 V, 27 C),
slow_cold and slow_hot (ss, 1.7 V, -40 and 85 C, high resistors and
capacitors), and fast_cold and fast_hot (ff, 1.9 V, low resistors and
capacitors), and the typical figure is tt. Each figure names its bench and
netlist. Extracted means bw_lna and bw_envdet from their layouts
(capacitance only) with the other blocks from their schematics. All come
from the clean-clone CI run of the project at commit 58ace1a.

The following table gives the characteristics.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 26

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Supply voltage
     -
     - 1.7
     - 1.8
     - 1.9
     - V
     -
   * - Carrier band
     -
     - 902
     - 915
     - 928
     - MHz
     -
   * - Decode errors, pattern 1001 at 500 kb/s
     - -45 dBm, CLK 4 MHz
     - 0
     - 0
     - 0
     - bits
     - wake, extracted
   * - Sensitivity, estimate
     - 20 noise records from .noise
     - -50
     - -48
     - -46
     - dBm
     - sens, model
   * - S11, 902 to 928 MHz
     - LGND 1 nH
     - -26.9
     - -26.9
     - -21.6
     - dB
     - match, extracted
   * - S11, 902 to 928 MHz
     - LGND 2 nH
     - -27.2
     - -22.5
     - -18.6
     - dB
     - match_2nh, extracted
   * - Rollett k, 10 MHz to 6 GHz, least
     - LGND 1 nH
     - 2.48
     - 2.63
     - 2.64
     -
     - sparam, extracted
   * - Rollett k, 10 MHz to 6 GHz, least
     - LGND 2 nH
     - 2.56
     - 2.78
     - 2.78
     -
     - sparam_2nh, extracted
   * - Gain, available port voltage to detector input
     - 915 MHz
     - 20.0
     - 21.7
     - 23.1
     - dB
     - match, extracted
   * - Envelope at the detector output
     - -45 dBm
     - 0.93
     - 1.39
     - 1.77
     - mV
     - wake, extracted
   * - Gain, detector output to comparator input
     - -55 to -35 dBm
     - 23.4
     - 23.5
     - 23.5
     - dB
     - model bench (transistor chain), extracted
   * - Wake-up time, PD falling to READY
     - CLK 4 MHz
     - 11.00
     - 11.26
     - 11.26
     - us
     - wake, extracted
   * - WAKE after the pattern's second carrier edge
     - CLK 4 MHz
     -
     - 1.00
     - 1.01
     - us
     - wake, extracted
   * - DOUT fall less rise delay
     - -45 dBm
     - 0.00
     - 0.00
     - 0.25
     - us
     - wake, extracted
   * - Active power, controller included
     - listening
     - 0.71
     - 1.11
     - 1.68
     - mW
     - wake, extracted, and flow
   * - Power-down current
     - fast_hot
     -
     -
     - 0.014
     - uA
     - pd, extracted
   * - Trim step at the detector output
     -
     - 0.361
     - 0.364
     - 0.373
     - mV
     - trim, extracted
   * - Trim half span
     -
     - 5.60
     - 5.63
     - 5.78
     - mV
     - trim, extracted
   * - Offset before trim, sigma
     - 20 mismatch samples, tt
     -
     - 0.87
     -
     - mV
     - trim, extracted
   * - Residual offset after trim
     - 20 mismatch samples, tt
     -
     -
     - 0.234
     - mV
     - trim, extracted
   * - Baseband phase margin
     -
     - 58.6
     - 64.4
     - 68.6
     - deg
     - loop, extracted
   * - Controller setup slack
     - 4.4 MHz, 5 % derate
     - 179
     -
     -
     - ns
     - flow, slow corner
   * - Controller hold slack
     - 5 % derate
     - 0.18
     -
     -
     - ns
     - flow, fast corner
   * - Controller power
     - CLK 4 MHz
     -
     - 0.018
     -
     - mW
     - flow, typical library

Active power is stated at tt, where it must not exceed 1.5 mW. It is
highest at fast_hot. The sensitivity is an estimate on the envelope model
with noise records shaped to the transistor chain's .noise spectrum at the
detector output, because devices make no noise in ngspice's transient. It
is limited by the decision threshold of 1.5 trim steps, which must stay
above the residual offset, against an envelope of 0.10 to 0.19 mV at
-55 dBm, and then by noise from the RF stage's gate bias resistor and input
devices. That noise reaches the signal follower through the RF stage and
the detector's input capacitor and not the replica follower, so it does
not cancel. It can also raise decisions in idle bits, which no transient
bench here shows.

6. Typical curves
-----------------

S11 and Rollett k of the extracted core with 1 nH in the ground return are
shown below at the five corners.

.. figure:: datasheet_rf.png

   S11 of the fixed match and the RF stage, and k from 10 MHz to 6 GHz
   (match and sparam runs of the CI run at commit 58ace1a, extracted core,
   S11 rerun over a wider sweep). Drawn by doc/plots/rf.tcl and doc/plots/plot.py.

The envelope step at the detector output and the baseband step at the
comparator input are shown against the input power. The envelope follows
the detector's n U_T ln I0 law, which is nearly square over this range
and flattens slightly toward -35 dBm, and the baseband amplifier adds about
23.5 dB at every corner.

.. figure:: datasheet_levels.png

   Detector output and baseband steps against input power, transistors
   (circles) and model (crosses), five corners (model runs of the CI run
   at commit 58ace1a, extracted core). Drawn by doc/plots/levels.tcl and
   doc/plots/plot.py.

7. Trim procedure
-----------------

The comparator's offset, referred to the detector output, is trimmed on
every wake-up with the RF stage muted, so no host action is needed and a
carrier already on the air does not move the code.
The trim steers 31 unit currents between the comparator's load nodes in
binary groups (TRIM4 moves 16 units), so one code step moves the trip
point by about 0.36 mV at the detector output at every corner, and the 32
codes span at least ±5 mV.

The sequence, counted in CLK cycles after BIASOK rises, is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Step
     - Clocks
     - Action
   * - Reset
     - 2
     - BIASOK is synchronised to CLK
   * - Settle
     - 16
     - SEARCH rises, which mutes the RF stage and adds the half-step unit,
       and the chain settles with no carrier
   * - Search
     - 15
     - from code 10000, one bit every 3 clocks, each kept where the
       synchronised comparator says the trip point is still below zero
   * - Release
     - 8
     - SEARCH falls, the RF stage is unmuted and the chain settles from its
       kick
   * - Threshold
     - 2
     - THREN adds 1.5 steps of threshold current, so the residual offset
       and small disturbances read as no carrier
   * - Listen
     - until PD
     - READY is high and DOUT carries the decisions

The half-step unit during the search makes the search round to the
nearest code, so the residual offset is at most half a step plus the
step's error. The threshold lies 1.5 steps above the trimmed trip point.
Referred to the detector output it is 0.55 mV by the trim bench's step
(a slow ramp in series with the detector output) and 0.42 to 0.45 mV by
the model's fit (the comparator's threshold over the baseband gain of a
2 mV step), so the smallest envelope that reads as a 1 lies near 0.5 mV
plus the residual. The host only has to wait for READY before it trusts DOUT and
WAKE. It does not read or write the trim code.

8. Wake-up timing
-----------------

The wake-up and the pattern as the macro sees them are drawn below from a
wake run at tt. PD falls at 1 us. BIASOK follows when the bias is up, the
controller raises SEARCH, settles, runs the search (the code moves from 16
through 24, 20, 18 and 17 back to 16 in this run), lowers SEARCH, raises
THREN 8 clocks later and READY 2 clocks after that. CMP moves while the
bias starts and is high while the unmuted RF stage settles, but DOUT is
gated by READY and stays low. The
carrier's first 1 gives one DOUT pulse, and WAKE rises about 1 us after the
second 1 begins.

.. figure:: datasheet_timing.png

   Wake-up timing at -45 dBm, tt, CLK 4 MHz (wake run of the CI run at
   commit 58ace1a, rerun with the controller's nodes saved, extracted
   core). Drawn by
   doc/plots/timing.tcl and doc/plots/plot.py. The carrier row is the
   bench's pattern, and TRIM[4:0] is shown as its code.

The decoder reads 1001 by its two rising edges. It samples DOUT once a
clock through a majority of three samples and raises WAKE at a rising edge
that comes 20 to 27 samples after the one before, with the first high run
at most 13 samples long and no rising edge between. Because the chain
delays a falling edge more than a rising one, only the interval between
rising edges is held to the bit time, so the pattern is heard at CLK 3.6 to
4.4 MHz with up to 0.9 us of stretch. 1011, 101, 10001 and 1101 do not
wake it.

9. Layout
---------

bw_lna and bw_envdet are drawn and are DRC clean in Magic's full rules and
the kit's KLayout deck, and match their schematics in Netgen. The RF input
device keeps its 140 fingers in one row over a wide, short ground strap,
with the series resistor beside its gate. The detector's followers are
split into four isolated p-well pockets in one deep n-well, drawn as a
cross-quad (A B / B A) with dummy fingers at the ends of each row.

.. figure:: bw_lna.png

   Layout of bw_lna (13,442 um2), drawn by layout/bw_lna.tcl and rendered
   by layout/png.py.

.. figure:: bw_envdet.png

   Layout of bw_envdet (7,755 um2), drawn by layout/bw_envdet.tcl and
   rendered by layout/png.py.

10. Open items
--------------

The items that are still open are listed below, as in the project's
pending list.

- Sensitivity. The estimate, -46 to -50 dBm, misses the -55 dBm goal at
  every corner (section 5). The decision threshold and the noise of the
  RF stage's bias reaching the signal follower limit it.
- Trim carry. The trim units run in weak inversion, so the major carry
  (16 units against the other 15) can be uneven. On schematic netlists one
  of the 20 mismatch samples at tt ends at a residual of 0.306 mV, and
  with mismatch in the comparator alone one ends at 0.255 mV, both above
  the 0.25 mV limit. The extracted run meets the limit at 0.234 mV.
- Only bw_lna and bw_envdet are drawn. The baseband amplifier, comparator,
  bias, headers and controller have no layout yet, so the macro has no
  outline, pin placement or abstract view.
