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
   * - The trim step followed the corners, 0.27 mV at slow_hot to 0.44 mV
       at fast_hot (scratch operating points of the chain with codes 0 and
       31).
     - The ITRIM diode was one wide device against 0.7 um units, so the
       unit ratio moved from 0.029 to 0.042 with the narrow-width terms of
       the model. The reference was VDDA/6, which moves with the supply. At
       slow_cold the baseband output common mode is 0.85 V, so the tail of
       the strong-inversion pair sat in triode.
     - An ITRIM diode of 43 unit devices, a band-gap type trim reference in
       bw_bias, and a degenerated lvt pair (section 3).
   * - A pair made of copies of the bias core unit (W 0.5, L 6.25, five a
       side at its current density), meant to make gm track 1/R, left the
       tail at 0.04 V at slow_cold.
     - The pair needs about 0.85 V of gate-source voltage there, and the
       input common mode is 0.85 V.
     - lvt pair with a res_high_po degeneration resistor between two
       sinks, so the step is set by resistors.
   * - pfet_01v8 diode loads (W 2 L 16, then W 4 L 4) pulled the load nodes
       to 0.05 and 0.36 V and put the pair in triode.
     - The normal-threshold pfet needs about 1.4 V of source-gate voltage
       at 5 uA in these sizes.
     - pfet_01v8_lvt loads. At W 4 L 8 the pair was in triode at slow_hot
       (load node 0.52 V, source 0.49 V), so the loads are W 8 L 8.
   * - The comparator's own share of the offset before trim was 0.70 mV
       at the detector output (scratch operating points, mismatch in
       bw_comp only, 20 seeds, trip point taken where the load nodes are
       equal).
     - Short lvt loads (8/1) and 1/1 mirror devices, whose current
       mismatch is divided by the pair's gm.
     - Long loads (8/8) and mirror (2/8), 16/16 sinks and a 40/2 pair gave
       0.24 mV in the same run.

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
   * - The trim step of the 20 mismatch samples spread from 0.332 to
       0.430 mV (trim bench, tt, sigma 0.029 mV), and the residual of
       sample 4 reached 0.217 mV. Open.
     - With mismatch in bw_bias only, the unit current stays within 2 %
       but the gain from the detector output to the comparator input moves
       from 9.26 to 10.53 (scratch operating points, 10 seeds). The beta
       multiplier's current follows the mismatch of its PMOS mirror, and
       the detector followers' output resistance, which is in series with
       the baseband input resistors, follows that current.
     - None yet. A larger opamp pair and longer branch devices in the trim
       reference brought the step sigma from bw_bias only from 0.026 to
       0.023 mV (same scratch run) and were not kept.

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
       signoff run, schematic). Open.
     - The detector output falls within 0.1 us of the carrier's end, but
       the baseband output decays with a time constant near 0.5 us (a
       rerun of the composed slow_cold deck with more nodes saved), so
       DOUT falls 1.76 us after the edge. bw_bbamp alone, driven through
       12 kohm and 1.8 pF at slow_cold, settles from a 2 mV step in
       0.2 us, so the tail comes from the chain around it. Its cause is
       not traced yet.
     - None yet, listed as pending.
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

3. Offset trim
--------------

3.1 Trim step
~~~~~~~~~~~~~

The comparator's input pair (nfet_01v8_lvt, W 40 L 2) runs from two 5 uA
sinks joined by a res_high_po degeneration resistor of 100 um, which
carries no current at balance. Each trim unit is ITRIM/43, copied from an
ITRIM diode made of 43 devices of the unit's own size. bw_bias makes ITRIM
from a band-gap type loop: two branches, one pnp against eight, with
VBE/R and VT ln 8/R shares in res_high_po, so the step is a ratio of
res_high_po lengths times a voltage near the silicon band gap, divided by
the gain from the detector output to the comparator input. A small leak
from the bias mirror into branch A takes the loop out of its zero-current
state. The startup bench now also requires ITRIM to reach its steady value
from both ramps, and `signoff sim signoff/bleepwake.toml startup` passed at
all five corners with ITRIM from 1.05 to 1.35 uA. The loop bench, whose
amplifier drives the new comparator, gave a phase margin of 54.1 to
56.6 degrees at tt, slow_cold and fast_cold.

The figures below are from `signoff sim signoff/bleepwake.toml trim
--corner X --samples 0` on schematic netlists, one run at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - step_mv
     - range_mv
   * - tt
     - 0.3686
     - 5.714
   * - slow_cold
     - 0.3798
     - 5.887
   * - slow_hot
     - 0.3624
     - 5.617
   * - fast_cold
     - 0.3834
     - 5.943
   * - fast_hot
     - 0.3585
     - 5.557

What is left of the spread comes mostly from the gain between the detector
output and the comparator input. The baseband amplifier's own gain is
14.93 at all five corners, but the followers' output resistance sits in
series with its input resistors, so the gain from the detector output is
9.55 at slow_cold, 10.16 at tt and 10.80 at fast_hot (scratch operating
points of the chain at the five corners).

The planted fault trim_msb_eight_units (TRIM4 group of 8 units) gave a
range of 4.24 mV at tt, 4.36 at slow_cold, 4.17 at slow_hot, 4.41 at
fast_cold and 4.12 at fast_hot in the fault runs of `signoff run
signoff/bleepwake.toml --only faults`. That run was stopped during its
clean reference run, so its verdict line was not reached.

3.2 Residual and offset before trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim signoff/bleepwake.toml trim --corner tt --samples 20` on
schematic netlists gave a worst residual of 0.217 mV (sample 4, where the
step is 0.426 mV), a pre-trim sigma of 1.53 mV, a range of 5.15 to
6.67 mV and a step of 0.332 to 0.430 mV across the 20 samples. One trim
run takes about 83 s of CPU at tt.

The residual over 20 seeds at the corners of the smallest and the largest
step (fast_hot and fast_cold) is the make target `residual_corners`
(42 trim runs, about 58 CPU minutes). It was not run for this cut.

3.3 Shares of the offset before trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make shares` runs the trim bench at tt with the 20 fixed seeds of the
pretrim_sigma row once for each block, with the kit's mismatch kept in
that block only (BW_MISMATCH, see benches/trim.tcl), and prints the sigma
of pretrim_mv for each. Each block keeps exactly the draw that it has in
the full run of the same seed. The table below is from one such run on
schematic netlists. The row with every block is the 20-seed trim run of
section 3.2 on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Mismatch in
     - Sigma before trim
   * - bw_envdet
     - 1.24 mV
   * - bw_bbamp
     - 1.50 mV
   * - bw_comp
     - 0.46 mV
   * - bw_bias (bias and trim reference)
     - 0.04 mV
   * - every block
     - 1.53 mV

The shares add up to more than the whole in quadrature, because in these
20 seeds the detector's and the baseband amplifier's draws partly cancel.
The baseband amplifier and the detector followers hold nearly all of it.
The scratch operating-point run of section 1.2 took the trip point where
the two load nodes are equal, so it left out the second stage's mirrors,
which the trim bench includes. That is why it gave the comparator 0.24 mV
against the 0.46 mV above.
