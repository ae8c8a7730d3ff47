=======================
Bleepwake design notes
=======================

1. Design failures
------------------

Each failure met while building the first transistor cut is listed below
with its cause and its fix. Figures are from the tt corner on schematic
netlists unless a corner is named. Where no bench is named they come from
block runs made while designing (scratch decks), not from CI.

1.1 RF stage and detector
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The detector output at -45 dBm was 3.2 mV against the 7.1 mV of the
       budget (scratch transient of match, bw_lna and bw_envdet).
     - In the kit model the follower's subthreshold slope with body on
       source is 36 to 41 mV, not 34 mV, and pfet followers are worse
       (49 to 63 mV), so nfet_01v8_lvt followers in deep n-well are used.
       The gain at RFOUT is limited by capacitance, chiefly the 175 fF of
       the follower gate, so a larger load resistor gains nothing.
     - A smaller cascode and larger coupling capacitors recovered about
       2 dB. The remaining shortfall stands: 3.2 mV is still about 6 times
       the 0.54 mV threshold.
   * - A 5 pF input coupling capacitor cost 2.8 dB at the gate.
     - It took 35 ohm of the 139 ohm input reactance.
     - 9.8 pF of MIM and a smaller series resistor.
   * - A sweep of 40 points a decade ended at 5.957 GHz and the sparam post
       step refused it as short of 6 GHz.
     - The log sweep does not land on its stop frequency.
     - 36 points a decade, which end at 5.995 GHz.
   * - At default tolerances a carrier transient showed 13 mV at the
       detector output where the converged answer is 3.2 mV.
     - The AC-coupled follower gates, biased through 220 kohm, drift by
       integration error when reltol is loose.
     - Carrier transients run at a tight reltol (see the wake bench).

1.2 Baseband amplifier and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The amplifier's output common mode sat at 1.2 to 1.55 V.
     - The common-mode feedback pair was 0.5/4 and its mirror ratio did
       not match the loads.
     - A 2/2 pair, a feedback tail equal to IBBB, and diode and loads made
       of equal fingers.
   * - The comparator's input pair sat in triode (Vds 0.18 V).
     - pfet_01v8 diode loads put the load nodes at 0.65 V.
     - pfet_01v8_lvt loads, which give the pair 0.69 V.
   * - The first gain came out low.
     - res_high_po measures about 1000 ohm a micrometre of length at this
       width, below the figure that the xschem symbol shows.
     - Input resistors resized for 20 dB from the simulated value.
   * - The loop bench fed the amplifier from a 0.9 V common mode behind
       15 kohm, so it missed the slow_cold decode failure of section 1.4.
     - The stand-in did not follow the detector's common mode, which moves
       by 0.67 V across the corners.
     - The loop bench runs bw_bias, bw_lna and bw_envdet in front of the
       amplifier, applies its stimulus in series with the detector outputs
       and prints the settling time (row bbamp_settling).
   * - With the pair at 400 um2 a side the common-mode loop kept 44 deg of
       phase margin at fast_hot (loop bench, scratch run).
     - The pair's capacitance adds a pole at the summing nodes and on the
       tail, and the 4 kohm nulling resistor left the Miller zero too high.
     - Nulling resistors of 20 kohm. With the pair at 600 um2 the worst
       margin is 54 deg (fast_hot). Doubling the width of the feedback
       pair for headroom brought it back to 43 deg, so that pair stays at
       2/2.

1.3 Bias and headers
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The start-up circuit drew 2.7 uA and left its injector on.
     - Its sense node was pulled down by a leak transistor with its gate
       at VDDA.
     - A replica detector that compares 1.25 units of the core current,
       and a kick inverter.
   * - On a fast VDDA step the core stayed at zero current.
     - The sense node coupled high and then floated.
     - The kick node pulls the sense node low while the core is stuck,
       with MIM capacitors from the unit node and kick node to VDDA and
       from the sense node to VSS.
   * - The references overshot by up to 5 times during start-up.
     - An injector of L = 4 was too strong.
     - L = 12, which leaves an overshoot of 1.47 times at tt on a fast step
       for about 0.1 us.
   * - BIASOK fell back to low in one of 20 mismatch samples after the
       bias had started, so the controller stayed in reset (trim bench,
       sample 12).
     - The start detector compared 1.25 units of the core current with
       its replica, a margin that mismatch and the replica's drain voltage
       used up.
     - 2 units against the replica's one. The sense node of that sample
       then sits at 1.72 V instead of 0.32 V.
   * - nfet_01v8 at W 0.42 and L 20 stopped the simulation at ss.
     - That bin of the kit model gives "Pclm not positive".
     - That bin is not used.
   * - A 60 um VDDA header at L = 0.15 dropped 45 mV and leaked 0.87 uA at
       fast_hot.
     - Short-channel leakage of the normal-threshold header.
     - L = 0.18 and W = 120 um, 31 mV at 700 uA and about 12 nA of leakage.

1.4 Macro and controller
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first wake run at tt read each 0 after a 1 as 1 (2 errors).
     - At the default reltol the AC-coupled follower gates drifted during
       the carrier, which raised the envelope to about 8 mV and left a tail
       that decayed through the 220 kohm gate resistors (0.3 us).
     - The wake benches run at reltol 1e-5, where the envelope is 3.6 mV,
       and the gate resistors were lowered to 44 kohm, so the gates recover
       in about 60 ns. The same run then decoded without error.
   * - With the RF stage muted during the search, 16 of 20 mismatch
       samples ended at code 16 whatever their offset (trim bench).
     - Muting moves RFOUT by about 0.8 V, which the coupling capacitor
       passes to the signal follower's gate, and the first search bit was
       judged before the chain had recovered.
     - SEARCH rises with the 16-clock settling count, so the kick has 4 us
       to decay before the first bit.
   * - At slow_cold the wake bench read the 0 after each 1 as 1 (2 errors,
       signoff run, schematic).
     - The detector output falls within 0.1 us of the carrier's end, but
       the baseband output decayed with a time constant near 0.5 us. The
       detector's output common mode is 0.58 V at slow_cold (0.94 V at
       tt, 1.25 V at fast_hot), and the nfet_01v8 input pair needed
       0.59 V of Vgs there, so its tail device was left with 5 mV of drain
       voltage and the pair ran on 0.86 uA instead of 10 uA. The loop
       bench at the chain's own operating point read 0.34 MHz of
       bandwidth and 1.08 us of settling at slow_cold (0.095 us at tt).
       bw_bbamp alone had looked fast because its bench fed it at 0.9 V.
     - A pfet_01v8_lvt input pair with its well on the tail, nfet loads, an
       nfet second stage, and the common-mode feedback acting on the tail.
       The tail device keeps 0.34 to 0.40 V at all five corners,
       and the amplifier settles to a tenth of a 2 mV step in 0.28 us at
       slow_cold (loop bench). The wake bench then decoded at slow_cold
       with the comparator falling 0.22 us after the carrier's end.
   * - DOUT was high from READY to 1 us later at tt with no carrier (wake
       bench rerun with CMP saved).
     - SEARCH falling unmutes the RF stage, and the kick drives the
       detector output to -53 mV and back to +10 mV (tt). The comparator was still high
       on the tail when THREN rose one clock after SEARCH fell.
     - THREN rises 8 clocks after SEARCH falls. In a rerun of the composed
       wake decks with CMP and the baseband saved, the tail at the detector
       output was 0.023 mV (tt) and 0.047 mV (slow_cold) when THREN rose,
       against the 0.54 mV threshold, and CMP fell within 15 ns of THREN.
   * - DC sweeps of the held code stopped with "too many analog and
       event-driven alternations" in mismatch samples (trim bench).
     - The controller's bridges stay in the circuit during a DC sweep.
     - The toggle voltages are taken from slow up and down ramps in the
       same transient as the search, and the mean of the two crossings
       cancels the comparator's delay.

2. Series stabilising resistor
------------------------------

The sparam bench (bw_lna loaded by bw_envdet, port 2 behind a DC block,
10 MHz to 6 GHz) was run at tt on the schematic netlist with a drawn
resistor of 19.55 ohm (res_high_po, W 30 um and L 0.5 um). After that
resistor is de-embedded, the source stability circle of the core lies
outside the constant-resistance circle r = 0 at every frequency, so Rmin is
0 ohm over the whole band and the rule of at least 1.3 times the largest
Rmin holds for any value. The resistive drain load and the cascode keep the
stage unconditionally stable on their own (k_min 2.51 at 100 MHz,
delta_max 0.946 at 10 MHz, MSG 24.3 dB at 915 MHz). The resistor's value is
therefore set by the match, where it gives the input its real part. A run
at fast_cold, made once outside CI, also gave Rmin = 0 ohm (k_min 2.32).
