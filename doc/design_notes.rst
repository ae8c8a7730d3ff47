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
   * - CI ran past its two hours. Alone at tt, the wake deck cut at
       24.5 us, through the first of its two carrier bits, took 30 CPU
       minutes, and the model bench 8, 7 of them in its chain; with the
       cores shared each took up to 2.6 times that.
     - At reltol 1e-5 the carrier took about 100,000 timepoints a
       microsecond (110 a carrier period, a quarter of them rejected).
     - reltol 1e-4 in the wake and model benches. On the cut tt wake deck
       the envelope sits 0.03 mV under the 5.68 mV of 1e-5 (0.01 mV at
       3e-5, 0.07 mV at 3e-4), and every CMP, DOUT and READY edge lies
       within 1 ns; the whole tt wake run took 28 CPU minutes. The
       clean-clone CI run at commit 62d4d73 took 1 h 33 min (README,
       section 5).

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
       sample 4 reached 0.217 mV.
     - With mismatch in bw_bias only, the unit current stays within 2 %
       but the gain from the detector output to the comparator input moves
       from 9.26 to 10.53 (scratch operating points, 10 seeds). The beta
       multiplier's current follows the mismatch of its PMOS mirror, and
       the detector followers' output resistance, which is in series with
       the baseband input resistors, follows that current.
     - None at the time. A larger opamp pair and longer branch devices in
       the trim reference brought the step sigma from bw_bias only from
       0.026 to 0.023 mV (same scratch run) and were not kept. The later
       fix is in section 1.11.
   * - The sensitivity estimate found no level up to -40 dBm at which all
       20 noise records decode at slow_hot and fast_hot, because noise
       raised decisions in idle bits (sens, extracted core). The noise at
       the detector output was 219 uV from 1 kHz to 10 MHz at tt.
     - .noise of the chain (scratch copy of the sens bench's deck at tt)
       put about 90 % of the noise from 100 kHz to 1 MHz in the bias core
       (M4, M1, M3 and M2A to M2D of bw_bias). It reaches the RF stage
       through the IBLNA mirror, moves RFOUT and passes the detector's
       input capacitor to the signal follower only, so it does not cancel
       against the replica. A capacitor on IBLNA in the scratch deck took
       the band's 130 uV to 53 uV, and one on IBDET or IBBB changed
       nothing.
     - The IBLNA mirror's gate is filtered by 400 kohm of res_high_po and
       2.4 pF of MIM (1 us). The noise records' rms to 10 MHz fell from
       219 to 151 uV at tt, from 262 to 171 uV at slow_hot and from 252 to
       177 uV at fast_hot, and sens then gave -48 dBm at tt, -46 dBm at
       slow_hot and -49 dBm at fast_hot (sens, extracted core).
   * - With the filter capacitor to VDDA, BIASOK never rose at slow_cold
       in either case of the startup bench.
     - The capacitor carried the supply ramp to the mirror gate and,
       through the 400 kohm, held pbias near VDDA, against the kick that
       starts the core.
     - The capacitor goes to VSS, so the ramp pulls pbias down and helps
       the start. BIASOK then came 0.22 to 0.48 us after PD fell at the
       five corners against 0.47 to 1.01 us before (startup).
   * - After a power-down that followed READY, READY came 28.7 us after
       the release at slow_cold when the power-down lasted 1 us, 27.0 us
       after 4 us, 26.7 us after 16 us and 24.2 us after 150 us (rewake,
       slow_cold, extracted core). The benches had only released PD once,
       from an operating point taken with PD high.
     - Nothing discharged nbias in power-down. With VDDA at about 0.12 V
       it still held 0.57 V after 4 us at slow_cold, and VDDA's return
       lifted it to about 0.70 V. That held M10 on, so the kick node stayed
       low, M11 never pulled pbias down and the core sat at zero current
       until nbias had leaked down far enough to let M10 go. In scratch
       runs of bw_afe with the controller's outputs
       held, BIASOK came 11.1 us after a release that followed 4 us of
       power-down at slow_cold.
     - bw_pwr drives PDBIAS, a buffer of PD of its own. While it is high,
       MPD1 empties nbias, MPD2 clears the sense node and MPD3 holds
       BIASOK low, so the controller is reset by any power-down. M11B, an
       injector sized like M11, pulls pbias while sense_b is high. In the
       same scratch runs, with PD pulses of 5 ns to 150 us at tt, the four
       corners, ff 1.7 V -40 C and ss with low R and C at -40 C, BIASOK
       came 0.12 to 0.49 us after every release. rewake at slow_cold then
       gave READY 16.21 us after each of the five releases.
   * - After a power-down of 1, 16 or 4 us that followed READY at ff,
       1.7 V, 85 C, with a die offset of 1 mV, the trim ended at code 31
       against 19 at the first release, the ITRIM node sat at 0.51 V
       against 0.90 V, DOUT stayed high after READY and the pattern read
       4 bit errors (retrim, fast_hot at 1.7 V and 85 C, extracted core,
       `signoff sim` at commit 7d85320).
       rewake and startup had run at the five corners only, whose fast
       corners are at 1.9 V.
     - The trim reference had a second operating point, qa at 0.146 V and
       qb at 0.03 V, where M22 and M23 sit in triode with 0.03 and 0.06 V
       across them and the loop has no gain. M32 lifted qa only until
       BIASOK rose, which since M11B is 0.3 to 0.5 us after a release. In
       scratch runs of bw_afe with the controller's outputs held, qb had
       reached 0.32 V when BIASOK rose 0.4 us after a release that
       followed 4 us of power-down, and then fell to 0.03 V. A DC
       operating point with PD low landed on the same point.
     - M33, one unit of branch A, against M34, one core unit, drives M32's
       gate in place of BIASOK, so M32 lifts qa while the reference
       carries less than M34. retrim then kept code 19 and the ITRIM node
       at 0.904 V after each power-down and decoded the pattern at 85 C,
       and kept code 18 at 60 C (fast_hot at 1.7 V, extracted core,
       clean-clone CI run at commit 6b8227e).

Before M11B, the same scratch runs tried five other cells. Emptying nbias
alone brought BIASOK within 0.37 to 0.93 us of a release after 0.3 us of
power-down or more, but 50 ns left VDDA partly up and the kick node
coupled below VSS, and BIASOK took 2.9 us at slow_cold. Pulling pbias low
in power-down as well gave 0.95 us after 50 ns but 4.3 us after 5 ns at
slow_cold. A pfet from VDDA to the kick node in power-down, and a MIM
capacitor from the kick node to PD's complement, each gave 2.4 to 3.0 us
after 50 ns at slow_cold, and a clamp that pulled VDDA to VSS in
power-down gave 4.3 us. Each of these leaves the start to the kick node's
charge at the release. M11B makes it depend on the start detector's
state instead.

M34's trip point has to sit between two currents at every corner. Running,
the reference's unit carries 1.91 to 3.08 times M34's current, least at ff
and 85 C (scratch operating points at the five corners, at ff 1.7 V 60 and
85 C and at ff 85 C with high R and C). At the trip point qb stands near
0.54 V at ff and 85 C, above the 0.39 to 0.42 V under which M22 and M23
leave saturation there, so M32 lets go only where the loop has gain again.
A single device from nbias would trip at about the running current at
fast_hot. In the scratch runs of bw_afe, the ITRIM node after power-downs
of 0.3, 1, 2, 4 and 16 us matched the first release's to 0.03 mV at 60
crossings (ff and ss with low and high R and C, tt, 1.7, 1.8 and 1.9 V,
-40, 27, 60 and 85 C), and from the old second operating point set as an
initial condition the reference reached 0.8 V at the ITRIM node in 0.36
to 1.38 us at six of them. A DC operating point with PD low at ff, 1.7 V,
85 C now lands on the running point.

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
   * - On the extracted core the wake benches had not finished after
       their 30-minute time-out at any of the five corners, and the
       carrier-in-search case not after 60 minutes (signoff run).
     - Magic writes each of the 140 fingers of the RF input device as a
       device of its own, so bw_lna went from 15 to 180 devices and the
       receiver to 526, each evaluated at every time point of the carrier.
       The larger comparator and bias added to it.
     - layout/fingers.tcl joins fingers that share every net, model,
       length and finger width into one device with nf fingers for
       simulation (180 devices to 30 in bw_lna, 48 to 21 in bw_envdet),
       the wake bench's time-out went to 60 minutes, and the
       carrier-in-search case runs from `make wake_search`, outside CI.
       One run of that target on the extracted core at tt decoded with no
       errors, 1.35 mV of envelope and READY at 11.26 us.
       The joined and the finger-by-finger netlists agree at the carrier
       (front gain within 0.14 dB and S11 within 0.7 dB at tt and fast_cold) but not
       near 6 GHz, where the joined one gives the higher k (section 2).
   * - After the baseband pair moved to pfet and the core was extracted,
       the trim step reached 0.437 mV at slow_cold, and one of the 20
       samples at tt ended with a residual of 0.30 mV at a step of
       0.45 mV (signoff run, trim).
     - The followers' output resistance, about 14 kohm at tt and 22 kohm
       at slow_cold, where the baseband feedback returns about 1 uA into
       each detector output, sits in series with the 29 kohm baseband
       input resistors and sets the gain from the detector output to the
       comparator, and with it the step.
     - IBDET doubled to 4 uA, so each follower runs on 6 uA, and the
       ITRIM diode went from 43 to 37 units to keep the step near
       0.36 mV. The step then lay between 0.361 and 0.373 mV at the five
       corners, and the worst residual over the 20 samples at tt was
       0.219 mV (`signoff sim` trim, extracted core).
   * - Every trim run stopped with too few subcircuit parameters after
       PDBIAS was added to bw_pwr and bw_bias (clean-clone CI run at
       commit b85aa56).
     - The trim bench writes its own instances of bw_pwr and bw_bias from
       a template, which a search for the cells' instance lines missed.
     - Both instances carry pdbias (commit d8e3433). All 25 trim runs then
       completed in the next clean-clone CI run.

1.5 Layout of the RF stage and detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Magic's rules flagged the series resistor (res_high_po, W 30 um and
       L 0.5 um) under P+ poly.1a, while the kit's KLayout deck passed the
       cell (drc of bw_lna).
     - Magic draws the resistor body 0.16 um shorter than L and holds it to
       the 0.35 um least width in both directions, so L 0.5 um gives a body
       of 0.34 um.
     - The resistor's resize for the ground return (L 0.9 um) draws a
       0.74 um body, which both decks pass.
   * - The first layout of the cascode device (L 0.25 um, nf 10) tied RFOUT
       to its gates (lvs of bw_lna).
     - At this length the generator places the gate contacts of alternate
       fingers at opposite ends, so drain columns run into gate contacts.
     - Gate straps at both ends are joined beside the device, and the
       drains leave on a metal2 strap.
   * - Via1 on the 0.23 um contact columns of the detector's bias pfet
       failed via.5a in Magic's rules (drc of bw_envdet).
     - The 0.26 um via is wider than the metal1 column beyond it.
     - Metal1 is grown around those vias.
   * - The detector's own bench gave 0.02 mV of envelope at slow_cold and
       about 2 mV at the other corners (envdet_carrier, extracted).
     - The bench tied the baseband input resistors to VDD/2. At slow_cold
       the follower outputs sit at 0.54 V, so the resistors pushed more
       current into ENVP than its 3 uA tail sinks, lifted it to 0.75 V and
       turned the follower off.
     - The two resistors meet at one floating node, as the amplifier's
       summing nodes do. The chain relies on the baseband amplifier holding
       its summing nodes at the detector's output level.
   * - On the extracted core S11 rose from -23.5 dB to -14.7 dB and the
       front gain fell from 24.2 dB to 21.8 dB (match, tt, schematic and
       extracted).
     - Wiring capacitance that the schematic no longer estimates: 77 fF
       from the input capacitor's bottom plate at RFIN, 41 fF from the gate
       bus to the drain strap, 105 fF from the drain strap to VSS and 62 fF
       on the gate. The same capacitors added to the schematic gave
       -14.6 dB.
     - The drain strap moved to the lower half of the input row, away from
       the gate bus (29 fF left), which gave -15.2 dB and 22.0 dB. The
       match was then fixed again at typical on the extracted core
       (section 2).
   * - On the extracted core the least series resistance at 2 nH reached
       0.783 of the drawn resistor at fast_cold, over the 0.769 of the
       stabiliser margin row (sparam_2nh, fast_cold, extracted; 0.566 on
       the schematic).
     - Capacitance from RFOUT to the cascode's source node feeds the output
       back around the cascode. Adding the extracted 9.5 fF alone to the
       schematic moved the figure from 0.566 to 0.739.
     - The cascode's source and drain straps moved to opposite ends of its
       fingers (8.2 fF left, most of it between the contact columns), which
       gave 0.763. The resistor then went from L 0.7 um to 0.9 um, which
       gave 0.710 (section 2).

1.6 Model
~~~~~~~~~

The failures below were met while building the envelope model and its
benches. Figures are from the extracted core (bw_lna and bw_envdet extracted,
the other blocks schematic) at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The DC sweep of the baseband fit took 2.6 CPU minutes for 817
       points (the fit deck rerun alone).
     - Every point of the sweep fell back to dynamic gmin stepping.
     - The transfer curve is taken from a slow transient ramp (10 mV/us)
       after the step, and the comparator's toggle points from ramps up
       and down, as in the trim bench. The four block fits then take about
       13 s together.
   * - The detector's half-step delays came out as 0.35 ns and -4.1 ns
       (model bench).
     - At -45 dBm the detector output carries a ripple at the carrier of
       about 1.2 mV peak on a 1.3 mV envelope, and the crossings were taken
       on the ripple.
     - Each detector time constant is the area between the response and
       its final value over the step, which is exact for a first-order
       response, and every average runs over 200 ns, a whole number of
       carrier periods.
   * - The model refused its fitted stretch of -0.005 ns (model bench).
     - The parameter was limited to zero and above.
     - The stretch may be negative, and the falling time constant is held
       to at least a hundredth of the rising one.
   * - The model's gain was 0.31 dB above the chain's at tt and 0.65 dB at
       slow_hot (model bench, -45 dBm).
     - The gain was the slope of the ramp between -1 and +1 mV at the
       pins, where the ramp's output lag was still settling from its
       start. The slope read 15.48 where the 2 mV step gives 14.95.
     - The gain is taken from the plateaus of the 2 mV step, as the
       chain's is, and the ramp, shifted to pass through zero, serves the
       compression alone. The error at -45 dBm then fell to 0.0003 dB at tt
       and 0.007 dB at slow_hot.
   * - The first decode of the sensitivity bench rejected 4 of the 20
       records at -40 dBm (sens, tt).
     - Noise crossed the threshold in the idle bits, and the decode asked
       for exactly two rising edges in the whole record.
     - The decode applies the decoder's rule to the stream of samples, so
       a stray edge is judged as the decoder would judge it. A pair that
       wakes outside the pattern's 1 bits still fails the record.

1.7 Logic and flow
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A decoder that took the samples of DOUT as they came missed 1001 in
       56 of the glitch cases of the logic bench, those with the glitch in
       the first 1 or in the 00 (scratch copy of bw_ctrl with the vote
       taken out).
     - A one-sample glitch adds a rising edge, and each rising edge
       restarts the count of samples to the next one.
     - A majority of three consecutive samples ahead of the edge detector.
       It delays rising and falling edges alike by one clock, so the gap
       between rising edges and the length of a high run are kept.
   * - A lower bound of 4 samples on the first high run went unchecked:
       with the bound at 1 sample the logic bench still passed (scratch
       copy of bw_ctrl).
     - The majority vote already removes the one-sample glitches that the
       bound was meant to reject.
     - The bound was taken out. The decoder keeps the gap of 20 to 27
       samples and the high run of at most 13, and the bench has a case
       that fails when either is widened (10001 and 1101).
   * - The flow's first run stopped in clock tree synthesis with RSZ-0060
       (maximum buffer count) after 102 hold buffers, with the worst hold
       slack still at -0.28 ns (flow bench, scratch run).
     - The constraints set a clock uncertainty of 1 ns, which applies to
       hold as well as to setup, so every path between registers needed
       1 ns of extra delay.
     - An uncertainty of 0.5 ns for setup and 0.05 ns for hold. The flow
       then placed 4 hold buffers.
   * - The report session stopped at report_worst_slack -corner (STA-0562).
     - The installed OpenROAD takes no corner on report_worst_slack.
     - One report session for each corner, each with only that corner's
       Liberty loaded (flow/report.tcl).

1.8 Schematics
~~~~~~~~~~~~~~

The schematics of bw_bbamp, bw_comp, bw_bias and bw_pwr were redrawn as
wired drawings and their netlists compared with those of the typed-out
schematics, device by device and in Netgen. The failures met are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first drawn bw_bbamp netlisted the Miller nodes as net1 and
       net2 in place of zp and zn (device-by-device comparison), with the
       devices and their connections unchanged.
     - The lab attribute of a wire is only what xschem last computed for
       it and does not name the net. Only a label or a pin does.
     - A lab_wire label on each of the two wires. Every internal net of
       the four cells now keeps its name, including those that the loop
       bench probes.
   * - The typed-out comparator gave each trim unit a current near 28 nA.
     - The startup bench at tt gives ITRIM 1.181 uA into a diode like the
       comparator's (schematic), which is 32 nA for each of the 37 units.
     - The drawn trim unit states about 30 nA, as section 3.2 does.

1.9 Pad and front gain
~~~~~~~~~~~~~~~~~~~~~~

The failures of sections 1.9 to 1.12 were met in the work on the margin
over the chain's own noise. Each figure names its source: the message of
a commit, a comment in a committed file, the design review, or the
clean-clone CI run at commit 22af8ad (bw_lna and bw_envdet extracted, the
other blocks schematic). Figures that depend on noise are estimates on the
model from .noise. Where a figure or a cause was not recorded, the entry
says so.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With a capacitance at RFIN, S11 of the fixed match (22 nH,
       1.6 pF) rose to -8.8 dB at 0.4 pF and tt, over the -9 dB of the
       specification (match, extracted core, design review, R22).
     - The match had been chosen without the chip's RF pad and its ESD
       diodes, which load RFIN.
     - benches/rf_pad.spice holds the pad (0.2 pF, a 70 um bond pad and
       its route) and a diode pair of the kit (60 um2 and 248 um of edge
       each, for 2 kV HBM) at RFIN in every bench that carries the
       carrier, 0.31 to 0.36 pF over the corners (commits 4eb26f8 and
       9a9a269). The match became 27.3 nH and 2.85 pF. S11 was then
       -22.5 dB at tt and -16.9 dB at slow_cold (clean-clone CI run at
       commit 22af8ad). Its tolerance to a board's parts has not been run.
   * - The envelope at -55 dBm, 0.10 to 0.19 mV at the detector output
       (section 3.4), lay below the 1.5-step threshold, so there was no
       margin over noise at that level.
     - The stage's gain at 915 MHz is limited by the capacitance at RFOUT,
       and the follower gate is most of it (section 1.1 and the message of
       commit 279e972).
     - Input device W 350 at 550 uA, which raises the input Q and the
       front gain, a W 30 cascode, which lowers Rmin at 2 nH, a 1.6 kohm
       load, and the cascode gate at 0.59 of VDDA for the input device's
       drain at slow_cold (commit d488464). Followers halved to W 40
       (commit 279e972), later W 60 (below). The front gain was then
       26.0 dB (slow_hot) to 28.8 dB (clean-clone CI run at commit
       22af8ad).
   * - A fifth more current in the RF stage, the third recorded attempt
       at the stretch row's -55 dBm (the IBLNA mirror in bw_bias from
       W 20 to W 24, 11.1 uA at tt, the stage near 610 uA), lowered the
       front gain at slow_hot from 26.04 to 25.51 dB and the sensitivity
       there from -52 to -51 dBm, -51 to -50 dBm for the worst die (sens
       at slow_hot on a working copy of commit 22af8ad with the change,
       estimate). Power down at tt stayed at 0.00006 uA (pd, same copy).
     - Not run apart. The 1.6 kohm load drops a fifth more voltage at the
       higher current, which leaves the input device and its cascode less
       headroom at slow_hot; no operating-point run was made to show it.
     - Not adopted: the stage stays at 550 uA. The first attempt was the
       filter on the RF stage's bias mirror (section 1.3, commit 58ace1a),
       the second the front-end and noise work of this section and
       section 1.10 (commits up to 22af8ad). The stretch row stays in the
       pending list with its best figure at each corner (section 3.4).
   * - With the followers halved to W 40, the trim range covered only
       3.2 sigma of the offset before trim (message of commit 8506e22,
       run not named).
     - The follower area sets most of the detector's share of the offset
       before trim.
     - Followers at W 60, four 7.5 um fingers in each pocket of the
       cross-quad, which keeps a source column at both ends of each row,
       so the end dummies stay shorted to the source (commit 8506e22).
       W 60 costs 1.2 dB of front gain against W 40 (comment in the
       detector's schematic). The pre-trim sigma was then 1.32 mV over the
       20 draws, so the ±5.6 mV range covers 4.2 sigma (clean-clone CI run
       at commit 22af8ad), short of five sigma.

1.10 Noise and threshold
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The noise was taken by .noise at the detector output, where the
       baseband input resistors barely show and the comparator's own noise
       is absent (design review, R19).
     - ENVP sees each input resistor only through the follower's share,
       and the decision is made at the comparator input, behind the
       baseband amplifier's pole.
     - The sens bench takes .noise at the comparator input, v(bbp, bbn),
       refers it to ENVP by the fitted gain and feeds the records to the
       model's comparator input (commits 1a7d56e and 1c22f3c). The
       contributors are ranked over the records' band, because the floor
       above 10 MHz, which the records leave out, would rank them
       otherwise (commit a8f9a4f).
   * - With the three-unit threshold, a trip point left 0.19 mV low by
       the residual lay only 2.2 to 3.2 sigma of noise under the
       threshold, and the comparator rose twice in 2 ms of idle records
       at slow_hot (design review, R15, model estimate).
     - The noise floor is white over the baseband (design review, R18).
       The detector's 44 kohm gate resistors put the gate corner at
       2.7 MHz, inside the baseband (message of commit 279e972), and the
       baseband amplifier's loads added their own noise (message of
       commit 1609817). The share of each was not recorded.
     - Gate resistors of 11 kohm with the bias node decoupled by 0.4 pF,
       which moves the gate corner to 11 MHz (commit 279e972). The
       baseband's nfet mirrors degenerated by res_high_po and its Miller
       capacitors doubled, which narrows its band to 1.3 to 2.2 MHz
       (commit 1609817). The noise at the comparator input, referred to
       ENVP, was then 50 uV (slow_cold) to 73 uV (fast_hot), two fifths of
       it from the baseband input resistors and a fifth from the detector
       followers (sens, clean-clone CI run at commit 22af8ad, estimate).
   * - Three THREN units, 1.5 steps (0.42 to 0.45 mV at ENVP, section
       3.4), left too little of the threshold above the residual aim of
       0.18 mV at ENVP for five sigma of noise. The margin with three
       units after the noise cuts above was not recorded.
     - The threshold had been sized at 1.5 steps to stay above the
       residual offset (section 3.4), before the noise at the comparator
       input was known.
     - Four THREN units, two steps (commit dfd1672). The threshold was then
       0.53 to 0.61 mV at ENVP, the margin (T - 0.18 mV) / sigma 5.8
       (fast_hot) to 7.5, no WAKE came in 20 idle records of 204.8 us
       with the trip point lowered by 0.18 mV, and the sensitivity was
       -52 dBm (slow_hot) to -55 dBm at the trimmed point and -51 to
       -54 dBm for the worst die (sens, clean-clone CI run at commit
       22af8ad, estimates).

1.11 Trim units and step
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - On schematic netlists one of the 20 samples ended at a residual of
       0.306 mV at the major carry (section 3.2), over the 0.25 mV of the
       specification.
     - The units (W 0.7 L 6 at about 30 nA) ran in weak inversion, where
       a unit's current error is its threshold error over n U_T.
     - Units in strong inversion at 120 nA, first as eight nfet_01v8
       W 0.42 L 7.5 in series, each in a model bin that holds at ss, which
       act as W 0.42 L 60 (commit fe925f7). Then four W 0.6 L 15 (commit
       33a604f), at W 0.6 because the bin that stops at ss lies below
       W 0.55 (comment in the unit's schematic). That commit records no
       reason for the fewer devices. With the three-device unit below,
       the residual was 0.195 mV at worst of the 20 draws and the major
       carry's DNL had a sigma of 0.03 step (clean-clone CI run at commit
       22af8ad).
   * - Each unit of the comparator and each of the 37 cells of its ITRIM
       diode carried a whole series stack, which multiplied the
       comparator's devices.
     - The unit's length was made of several short devices, and the
       diode was built of unit cells (commit aa13da7). Why the count
       mattered was not recorded.
     - Three W 0.6 L 20 in series, L 20 being the longest the kit's model
       takes, and the ITRIM diode as one such stack of 37 fingers, which
       halves the comparator's device count (commit 22af8ad).
   * - The step of the 20 mismatch draws spread from 0.325 to 0.412 mV at
       tt (section 3.2), which section 1.3 had left without a fix.
     - The bias core's current followed the mismatch of its PMOS mirror,
       and with it the followers' output resistance and the gain from the
       trim bench's node (section 1.3). The trim reference's loop pair and
       resistors were not matched to the comparator's degeneration.
     - A long core mirror and a composite core for IBDET, a copy of the
       core for the other outputs, and a trim reference of unit copies
       with a start pull on branch A (commit 41c9a6e). The trim units
       steer into the pair's sources across two degeneration strips, so a
       step is one unit through them (commit aa13da7). The step of every
       draw then lay within 0.353 to 0.373 mV (clean-clone CI run at
       commit 22af8ad).

1.12 Model fits
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The detector's time constants were taken at ENVP, where the
       output overshoots by about a tenth and carries a ripple at the
       carrier as large as the envelope (comment in benches/chain_fit.tcl).
       The values that this gave were not recorded.
     - The amplifier's inputs follow a fast step late, so ENVP settles in
       the amplifier's own time, and the area method holds only for a
       first-order response.
     - Each time constant is the area between the amplifier's output and
       its final value over 500 ns after the edge, less the same area for
       the baseband fit's series step, because areas of step responses in
       cascade add (commit d848d73).
   * - The fit stopped when the model's comparator toggled more than a
       tenth of a step from the transistor comparator's, a tighter bound
       than the fit allows the transistor's own major carry. Whether a run
       stopped on it, and by how much, was not recorded.
     - The model's step is even, while the fit allows the transistor's
       major carry an error of up to 0.25 step at code 16 (comment in
       benches/chain_fit.tcl).
     - Toggles held to 0.3 of a step, which still stops the fit when the
       model takes a sign of the trim, SEARCH or THREN the other way, a
       miss of one step or more (commit 2232847).

1.13 Tolerance of the fixed match
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section come from the design review, from signoff sim
runs of the match and match_box benches at the commits named (bw_lna and
bw_envdet extracted, the other blocks schematic) and from scratch runs of
the chip's input admittance, taken from the match bench's netlists at
every corner. A ladder of ideal parts on that admittance gave the box
within 0.01 dB of the match_box bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the match centred on tt (27.3 nH, 2.85 pF), S11 reached
       -8.0 dB at slow_cold with the coil 5 % high and the pad metal at
       0.3 pF, over the -9 dB of the specification (match bench at commit
       22af8ad, design review, R24). The box later gave -8.09 dB there
       with the coil, the shunt capacitor and the pad metal all high
       (commit 2ca8b97).
     - The match was chosen for the least S11 at tt, so slow_cold already
       took half of the room. The chip's input Q of 5 to 6 with 1 nH of
       ground return leaves a band that the coil's ±5 % and the pad's
       ±0.1 pF together can move the match out of.
     - The match_box benches hold the box's corners and its centre at 1
       and 2 nH, and the match became 26.6 nH and 2.0 pF, which balance
       slow_cold against fast_hot (commit 5e32d74). The worst case was
       then -8.65 dB with 1 nH and -9.45 dB with 2 nH, and no other coil
       with a shunt capacitor did better with 1 nH.
   * - The two-part match still missed -9 dB over the box with 1 nH,
       -8.65 dB at slow_cold and fast_hot (match_box at commit 5e32d74).
     - The series coil of 26.6 nH both cancelled the chip's input
       reactance and lifted its series resistance of about 25 ohm to
       50 ohm. Its 5 % error then moved the input nearly as far as the
       pad's 0.1 pF did.
     - A series capacitor and a shunt coil on the antenna side do the
       lifting, so the series coil is 18 nH (commit 4aa1abd). A scratch
       search of every ladder of three series or shunt capacitors and
       coils, each part in the box at its tolerance and the front gain
       held within 0.2 dB of the two-part match, found this order the
       best with standard values. With 11 pF, 9.1 nH and 18 nH the box
       gives -9.53 dB at slow_cold with 1 nH and -10.42 dB with 2 nH,
       and the front gain rises by 0.03 to 0.08 dB (match and match_2nh
       at every corner, commits 5e32d74 and 4aa1abd). A shunt capacitor
       and coil in parallel at the antenna reached -9.78 dB with exact
       values, at the gain's bound, but -9.20 dB with standard ones. A
       shunt coil alone at the antenna reached -9.35 dB with exact values
       and -8.46 dB with standard ones. A four-part match was not tried.

1.14 Search under noise
~~~~~~~~~~~~~~~~~~~~~~~

The search bench (benches/search.tcl) runs the controller through d_cosim
around the envelope model, one noise record a run and a search every 15 us,
260 searches a corner, each with its own die offset spread over 15 steps
either side of code 16. The records are shaped to the .noise spectrum at
the comparator's first-stage load nodes with SEARCH high, referred to its
input by the stage's low-frequency gain, from 4.9 kHz to 10 MHz. Its
figures are estimates. The figures below come from signoff sim runs of the
search bench at the commits named (bw_lna and bw_envdet extracted, the
other blocks schematic), from scratch copies of the loop and trim benches
and from scratch chain transients.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 21 of 280 searches (7.5 %) ended more than 0.18 mV from the trip
       point at ENVP at tt, worst 0.248 mV (search bench at commit
       8a8f5c2).
     - Each bit is kept from one comparator sample, and 54.9 uV of noise
       at ENVP sits at the decision on the baseband's full band, against
       0.035 mV between half a step and the residual aim.
     - While SEARCH is high, bw_bbamp puts 1.95 pF (MIM 31 by 31 um) in
       series with 8 kohm across each feedback resistor, which narrows the
       band to 161 kHz (loop bench copy with SEARCH high, tt). The noise
       at the decision falls to 21.8 to 29.4 uV at ENVP over the corners
       (search bench at commit 925f7a0).
   * - With the capacitors alone the loop in the search state had a phase
       margin of 38 degrees at slow_cold, crossing at 72 MHz (scratch
       Middlebrook injection at the outputs).
     - With the capacitors in, the feedback factor nears one at high
       frequency, and the shelf of the Miller zero keeps the loop gain
       above 0 dB past the output pole.
     - 8 kohm in series with each capacitor: 78.6 to 90.9 degrees and at
       least 7.6 dB of gain margin over the corners in the search state,
       74.0 to 84.0 degrees while listening.
   * - An nfet switch alone gave 32.5 uV at fast_hot.
     - The summing nodes sit at 1.18 V there, so the switch was 115 kohm.
     - Transmission gates, 0.9 to 6.7 kohm over the corners.
   * - A plain short between the capacitors' free plates while listening
       raised the listening noise from 61.3 to 62.7 uV at tt.
     - The short puts the two capacitors in series across the outputs.
     - The short goes through 20 kohm. The plates still sit at the output
       common mode, so on connection only the summing nodes' small
       difference lands on them.
   * - The baseband took up to 31.5 clocks of 3.6 MHz (8.74 us at
       slow_cold, a die of -6 mV at the trim bench's node) after SEARCH
       rose to settle within 0.01 mV at ENVP, against 16 clocks of SETTLE
       (scratch chain transients).
     - SEARCH mutes the RF stage, whose kick at the detector the narrow
       band integrates and then releases with Rf Cf near 0.9 us.
       Connecting the capacitors later, or with their plates pulled
       towards ENVN, made it longer at slow_cold.
     - SETTLE is 36 clocks, which covers 8.74 us at 4.4 MHz before the
       first bit is judged. READY comes 64 clocks after reset, 17.8 us at
       3.6 MHz. A capacitor of 2.9 pF (24.5 uV at fast_hot) or 3.9 pF
       (22.2 uV) would need 41 to 46 clocks or more of settling, past the
       20 us wake-up at 3.6 MHz, so 2 pF stands.
   * - search_noise_share still misses 1 % at fast_hot, 5 of 260 (1.9 %),
       worst 0.224 mV, while the other corners give 0 to 0.77 % (search
       bench at commit 925f7a0).
     - The noise at the decision is 29.4 uV at ENVP at fast_hot, and the
       step there is 0.305 mV at ENVP, so only 0.028 mV lies between half
       a step and the residual aim. By Q(d / sigma) over the distance d
       of an even spread of offsets, 1.8 % is expected.
     - Third recorded attempt: the last bit kept by a majority of five
       samples, one a clock, four clocks more (scratch copy of the
       controller, search bench at fast_hot with 240 searches): 3 of 240
       (1.25 %), worst 0.187 mV. The narrowed band's noise is correlated
       over about 1 us and its part below 50 kHz is static over a search,
       so samples a clock apart add little. A scratch model of the rule
       on records of the same spectrum gave 1.13 % for five samples two
       clocks apart on the last bit and 1.2 % for three on every bit. Not adopted: it
       misses the aim and leaves about 0.35 us of the wake-up at 3.6 MHz. The
       row stays in the pending list with 1.9 %.

The records stop at 10 MHz. The search bench also takes .noise at the
comparator's first-stage load nodes while listening (SEARCH low, THREN
high) and refers it to the comparator input by the stage's gain at 10 kHz,
1.39 to 1.67 over the corners. The stage's own pole brings that gain to
0.69 to 0.87 at 10 MHz and 0.11 to 0.13 at 100 MHz, so the noise from 10
MHz to 1 GHz adds 11.0 to 14.9 uV at ENVP to the 47.7 to 68.8 uV inside
the records' band, 1.9 to 3.5 % in quadrature (search bench at commit
925f7a0, five corners). The cut at 10 MHz therefore stands for the sens
bench's records as well as for the search's.

1.15 Offset before trim
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The offset before trim had a sigma of 1.32 mV over the 20 draws at
       tt (section 3.2), so the 5.6 mV half span of the trim covered 4.2
       sigma, short of the five that row pretrim_sigma_aim asks for.
     - The baseband amplifier gave 1.02 mV of it (section 3.3). Its load
       degeneration strips RS1 and RS2 were res_high_po 0.35 um wide and
       14.4 um long. Their mismatch, near 1% a strip with the head
       resistance, moves the current of each load, and the pair's gm
       turns that into an input offset. Section 3.3 gives the share of
       each device group.
     - RS1 and RS2 at 1.41 um wide and 65.2 um long, at the same
       resistance, and the bias strips RSB, RSC and RSP at the same width,
       so that the mirror ratio stays a length ratio over the corners. The
       input pair at W 600 L 2 (1200 um2). The offset before trim is then
       0.91 mV over the 20 draws (commit f6dfa76, section 3.2).
   * - A pfet_01v8 input pair, whose threshold slope in the kit's model is
       5.86 mV um against 10.89 mV um for pfet_01v8_lvt, left the
       amplifier without gain at tt (scratch operating point: tail at
       1.77 V, first-stage outputs at 15 mV).
     - The normal-threshold pfet needs more source-gate voltage than the
       0.9 V that lies between the summing nodes and VDDA at tt. The
       summing nodes sit at 1.18 V at fast_hot.
     - The lvt pair is kept and its area doubled.
   * - With the pair doubled, the differential loop's phase margin fell
       from 75.9 to 61.1 deg at fast_hot and its settling rose from 0.177
       to 0.319 us (loop bench at fast_hot, scratch deck).
     - The pair's gate capacitance, 1.7 pF a side before and 3.1 pF after
       at fast_hot, adds a pole at the summing nodes.
     - Nulling resistors of 30 kohm gave the margin back (70.2 deg) but
       raised the noise at the comparator input from 1.49 to 2.01 mV rms
       from 1 kHz to 100 MHz, nearly all of the rise above 10 MHz (sens at
       fast_hot, commit 05a98ff). The nulling resistors stay at 20 kohm and
       the Miller capacitors grow to 33 by 33 um (2.18 pF), which holds
       64.2 deg and 0.189 us at fast_hot and narrows the band by about 6%
       (commit f6dfa76, section 3.3).

The same 20 seeds drew 0.943 mV in the clean-clone CI run at commit
7b350eb and 1.091 mV after the bias change of section 1.3 (`signoff sim`
of the trim bench at tt, commit d8e3433). No device of the chain moved.
bw_pwr and bw_bias come first in the netlist, and their six new devices
take mismatch draws of their own, so every later device of each seed
draws a different value. The trim reference's start-up (section 1.3)
added three more devices to bw_bias, and the third set drew 1.078 mV
(`signoff sim` of the trim bench at tt, commit 6b8227e). The spread
between the sets of 20 draws is what a sigma taken from 20 samples
carries, and row pretrim_sigma_aim (1.1 mV) is met by 0.022 mV in the
third.

2. Series stabilising resistor
------------------------------

With an ideal ground the core needs no series resistor. The sparam bench
(bw_lna loaded by bw_envdet, port 2 behind a DC block, 10 MHz to 6 GHz) gave
Rmin = 0 ohm over the whole band at tt and fast_cold in the first cut, so
the resistor was then set by the match alone. The stage's source returns
through the chip's ground network and package, and that inductance is what
the resistor is for. The RF stage therefore has a ground pin of its own
(VSSRF), the benches that carry the carrier hold an inductance LGND of 1 nH
in it (the integration assumption), and sparam_2nh and match_2nh repeat the
two RF benches with 2 nH.

The resistor is sized from the 2 nH runs. The table below gives the least
series resistance (Rmin, from the source stability circle after the drawn
resistor is de-embedded) and the drawn resistor at each corner, from
`signoff sim` of sparam and sparam_2nh on the extracted core with its
fingers joined, res_high_po W 30 um and L 0.9 um, IBDET 4 uA. The row
stabiliser_margin holds Rmin at 2 nH to at most 1/1.3 (0.769) of the drawn
resistor at every corner. Magic's finger-by-finger netlist of the same
layout gave a higher Rmin at 2 nH (14.5 ohm at fast_cold, 0.71 of the
resistor, k_min 2.00 near 6 GHz) and also meets the row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn resistor
     - Rmin, 1 nH
     - Rmin, 2 nH
     - k_min, 2 nH
     - Rmin over resistor, 2 nH
   * - tt
     - 23.9 ohm
     - 7.9 ohm
     - 11.8 ohm
     - 2.78
     - 0.49
   * - slow_cold
     - 26.6 ohm
     - 9.1 ohm
     - 13.6 ohm
     - 2.72
     - 0.51
   * - slow_hot
     - 27.5 ohm
     - 7.4 ohm
     - 10.8 ohm
     - 2.59
     - 0.39
   * - fast_cold
     - 20.3 ohm
     - 8.1 ohm
     - 12.3 ohm
     - 2.56
     - 0.60
   * - fast_hot
     - 21.0 ohm
     - 6.8 ohm
     - 10.2 ohm
     - 2.79
     - 0.49

The low-resistance corner sets the size. With the first cut's L of 0.5 um
the resistor was 16.7 ohm at fast_cold against an Rmin of 13.2 ohm at 2 nH
on the schematic (0.79 of it). L went to 0.7 um, and then to 0.9 um once
the layout's capacitance from RFOUT to the cascode's source had raised Rmin
(section 1.5).

The larger resistor and the real part that LGND adds (about gm L / Cgs)
move the input impedance, so the off-chip match was fixed again at typical
for 1 nH on the extracted core. An AC run of the match deck at tt with the
match taken out gave 36.5 - j108 ohm at 915 MHz, and the match became
22 nH and 1.6 pF, in place of the first cut's 25.6 nH and 2.7 pF. The
match bench on the extracted core then gave S11 of at most -21.6 dB at the
five corners with 1 nH and at most -18.7 dB (slow_cold) with 2 nH, and a
front gain from 20.0 dB (slow_hot) to 23.1 dB (fast_cold), with IBDET at
4 uA.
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

The comparator's input pair (nfet_01v8_lvt, W 40 L 2) runs from two 3 uA
sinks joined by two res_high_po degeneration strips of 58 um in series
(RDA and RDB), which carry no current at balance. The trim units steer
into the pair's sources, so a step is one unit through the two strips.
Each trim unit is three nfet_01v8 W 0.6 L 20 in series and carries
ITRIM/37, copied from an ITRIM diode that is one such stack drawn with 37
fingers (section 1.11). bw_bias makes ITRIM
from a band-gap type loop: two branches, one pnp against eight, with
VBE/R and VT ln 8/R shares in res_high_po, so the step is a ratio of
res_high_po lengths times a voltage near the silicon band gap, divided by
the gain from the detector output to the comparator input. A small leak
from the bias mirror into branch A takes the loop out of its zero-current
state, and the startup bench requires ITRIM to reach its steady value from
both ramps.

The gain from the detector output includes the followers' output
resistance in series with the baseband input resistors, so the followers
run on 6 uA (IBDET 4 uA) to keep that resistance near a fifth of the
29 kohm input resistors at every corner (section 1.4). The figures below
are from the trim bench of the clean-clone CI run at commit 123a8ed
(`signoff run`, bw_lna and bw_envdet extracted, the other blocks on their
schematics, no mismatch), one run at each corner, at the trim bench's
node. slow_cold runs at 1.7 V.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - step_mv
     - range_mv
   * - tt
     - 0.3632
     - 5.629
   * - slow_cold
     - 0.3606
     - 5.589
   * - slow_hot
     - 0.3603
     - 5.585
   * - fast_cold
     - 0.3729
     - 5.780
   * - fast_hot
     - 0.3714
     - 5.756

The planted fault trim_msb_eight_units (TRIM4 group of 8 units) is caught
by trim_range in the faults check of the same run.

3.2 Residual and offset before trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each trim unit is three nfet_01v8 W 0.6 L 20 in series at about 120 nA,
in strong inversion (section 1.11). The runs below are `signoff sim
signoff/bleepwake.toml trim` at commit a09271e, with bw_lna and bw_envdet
extracted and the other blocks on their schematics, unless a netlist is
named. The residual and the step are at the trim bench's node, and the
carry DNL is the major carry's (16 units against the other 15), in steps.

.. list-table::
   :header-rows: 1

   * - Run
     - Worst residual
     - Step over the draws
     - Sigma before trim
     - Carry DNL
   * - tt, 20 draws (clean-clone CI run at commit 123a8ed)
     - 0.195 mV (draw 18)
     - 0.359 to 0.371 mV
     - 1.32 mV
     - -0.057 to 0.047, sigma 0.022
   * - tt, 60 draws (`--samples 60`)
     - 0.210 mV (draw 24)
     - 0.355 to 0.373 mV
     - 1.26 mV
     - -0.065 to 0.064, sigma 0.026
   * - tt, 20 draws, schematic netlists (`--schematic`)
     - 0.153 mV (draw 16)
     - 0.357 to 0.374 mV
     - 1.32 mV
     - -0.043 to 0.062, sigma 0.029
   * - slow_cold, 20 draws (`make residual_corners`)
     - 0.157 mV
     - 0.356 to 0.371 mV
     - 1.21 mV
     - -0.064 to 0.070, sigma 0.028
   * - fast_cold, 20 draws (`make residual_corners`)
     - 0.187 mV (draw 9)
     - 0.369 to 0.382 mV
     - 1.25 mV
     - -0.063 to 0.055, sigma 0.026
   * - tt, 20 draws, baseband amplifier of section 1.15 (commit f6dfa76)
     - 0.162 mV (draw 12)
     - 0.359 to 0.371 mV
     - 0.91 mV
     - -0.061 to 0.056, sigma 0.024

Draws 21 to 60 are draws that CI does not run, and the worst of all 60
(0.210 mV) is one of them, within the 0.22 mV of the residual aim. The
schematic netlists, which drew the 0.306 mV of the weak-inversion units,
now give the least residual of the runs. fast_cold has the largest step in the CI run
(section 3.1), and slow_cold, at 1.7 V, nearly the smallest (0.3606 mV
against 0.3603 mV at slow_hot).
With a carry DNL of a few hundredths of a step, the residual is about
half the step plus the shift of the offset between the muted search and
use, so it stays under 0.22 mV while the step stays under 0.40 mV.

3.3 Shares of the offset before trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make shares` runs the trim bench at tt with the 20 fixed seeds of the
pretrim_sigma row once for each block, with the kit's mismatch kept in
that block only (BW_MISMATCH, see benches/trim.tcl), and prints the sigma
of pretrim_mv for each. Each block keeps exactly the draw that it has in
the full run of the same seed. The runs at commits a09271e and f6dfa76
have bw_lna and bw_envdet extracted and the other blocks on schematic
netlists.

The table below gives the sigma before trim from three runs of the
target. The first is from after the changes of section 1.4, before the
work of sections 1.9 to 1.11. The second is at commit a09271e (the
bw_bias and every-block runs were made by `tclsh benches/shares.tcl` with
the block named, and the table printed with -table). The third is at
commit f6dfa76, after the baseband amplifier's changes of section 1.15
(`make shares` with CORES=2), and the worst residual and the carry DNL
sigma are from that run.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Section 1.4
     - Commit a09271e
     - Commit f6dfa76
     - Worst residual
     - Carry DNL sigma
   * - bw_envdet
     - 0.77 mV
     - 0.84 mV
     - 0.839 mV
     - 0.177 mV
     - 0.005 step
   * - bw_bbamp
     - 0.69 mV
     - 1.02 mV
     - 0.557 mV
     - 0.190 mV
     - 0.006 step
   * - bw_comp
     - 0.38 mV
     - 0.15 mV
     - 0.151 mV
     - 0.176 mV
     - 0.024 step
   * - bw_bias (bias and trim reference)
     - 0.04 mV
     - 0.004 mV
     - 0.004 mV
     - 0.132 mV
     - 0.006 step
   * - every block
     - 0.95 mV
     - 1.32 mV
     - 0.913 mV
     - 0.162 mV
     - 0.024 step

The shares at commit f6dfa76 add up to 1.02 mV in quadrature against
0.91 mV for the whole, and the ±5.6 mV range covers 6.2 sigma of it.
The draws still add: the sum of the three block offsets of each sample,
less the unmismatched offset twice, lies within 0.043 mV of that
sample's offset with every block mismatched. The quadrature sum is high
because over these 20 draws the detector's offset runs against the
comparator's (correlation -0.37) and the amplifier's (-0.14).
The baseband amplifier's share fell from 1.02 to 0.56 mV, so the
detector followers now hold the largest share. The comparator's share
fell from 0.38 to 0.15 mV with the strong-inversion units, and its run,
which ended at 0.255 mV with the weak-inversion units, ended at 0.177 mV
at commit a09271e. The carry DNL comes almost all from the comparator, as
it should, since only its units make the steps. The step spread is
largest with mismatch in bw_bias, the trim reference's own draw.

The amplifier's share is split by device group in the next table. The
figures come from scratch operating points of the trim bench's chain at
tt, with code 16 held, on the amplifier's schematic netlist. The devices
outside the group sit in wrappers that set mismatch_factor to 0. A
wrapper moves its devices' draws within a seed's sequence, so these
figures are estimates over 100 seeds and not the draws of the 20-sample
runs. At commit 9b30ef5 the amplifier's schematic was that of commit
a09271e.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Commit 9b30ef5
     - Commit f6dfa76
   * - Load degeneration strips RS1 and RS2
     - 0.64 mV
     - 0.13 mV
   * - Input pair M1 and M2
     - 0.60 mV
     - 0.43 mV
   * - Input resistors RINP and RINN
     - 0.16 mV
     - 0.16 mV
   * - Loads, feedback resistors, second stage, each
     - under 0.07 mV
     - under 0.07 mV
   * - Bias and common-mode feedback
     - under 0.001 mV
     - under 0.001 mV
   * - Every device, no wrapper
     - 1.06 mV
     - 0.59 mV

The group figures add up to less than the whole in quadrature, 0.90
against 1.06 mV at commit 9b30ef5 and 0.48 against 0.59 mV at commit
f6dfa76, which the moved draws allow.

The amplifier's changes cost neither front gain nor noise margin. The
next table compares the loop bench at three corners and the sens bench at
fast_hot, both on the amplifier's schematic netlist, at commits 9b30ef5
and f6dfa76. The sens figures are estimates from .noise and 20 seeded
records.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Commit 9b30ef5
     - Commit f6dfa76
   * - Phase margin, pm_deg
     - tt
     - 80.9 deg
     - 69.8 deg
   * -
     - slow_cold
     - 84.1 deg
     - 73.8 deg
   * -
     - fast_hot
     - 75.9 deg
     - 64.2 deg
   * - Settling, settle_us
     - tt
     - 0.233 us
     - 0.243 us
   * -
     - slow_cold
     - 0.291 us
     - 0.303 us
   * -
     - fast_hot
     - 0.177 us
     - 0.189 us
   * - Band, bw_mhz
     - tt
     - 1.61 MHz
     - 1.58 MHz
   * - Gain from ENVP and ENVN, pin_gain_db
     - tt
     - 23.496 dB
     - 23.494 dB
   * - Room over the tail, tail_room_v
     - slow_cold
     - 0.472 V
     - 0.505 V
   * -
     - fast_hot
     - 0.407 V
     - 0.455 V
   * - Front gain, fit_front_gain_db
     - fast_hot
     - 28.465 dB
     - 28.464 dB
   * - Noise at ENVP, sigma_envp_uv
     - fast_hot
     - 73.1 uV
     - 71.4 uV
   * - Noise margin, margin_sigma
     - fast_hot
     - 5.815
     - 5.970

3.4 Model agreement and sensitivity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The envelope model (model/bleepwake.va, compiled by OpenVAF) holds the
front gain, the detector's n U_T ln I0 law with a rising and a falling time
constant, the baseband amplifier's gain, output swing, knee, pole and
stretch, and a comparator whose trip point follows TRIM[4:0], SEARCH and
THREN from the die's offset. The model bench fits
them at its corner from four block runs: an AC run of the match, bw_lna
with 1 nH in its ground return and bw_envdet for the front gain, a carrier
at two levels into bw_envdet loaded as the amplifier loads it for n U_T and
the loaded share, a 2 mV step and a slow ramp into bw_bbamp fed by the
quiet detector and loaded by bw_comp, and ramps into bw_comp at codes 16, 0
and 31 with THREN low and high. It then runs the transistor chain (bw_afe
with the match and 1 nH) with a carrier burst at the row's level and the
model at the same level, and compares the gain from the detector output to
the comparator input, each taken from plateaus 0.8 to 1.0 us after the
carrier starts. The chain settles there to within 0.001 dB (a 2 us run of
the chain deck at tt, -45 dBm).

The fitted parameters below are from the sens bench runs of the clean-clone
CI run at commit 123a8ed, which make the same fits as the model bench
(bw_lna and bw_envdet extracted, the other blocks on their schematics).
The threshold and trim step are at the comparator input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Front gain
     - n U_T
     - Loaded share
     - Baseband gain
     - Baseband pole
     - Threshold
     - Trim step
   * - tt
     - 27.74 dB
     - 52.4 mV
     - 0.647
     - 14.96
     - 124 ns
     - 8.51 mV
     - 4.33 mV
   * - slow_cold
     - 26.34 dB
     - 42.2 mV
     - 0.628
     - 14.93
     - 141 ns
     - 7.95 mV
     - 4.03 mV
   * - slow_hot
     - 26.04 dB
     - 61.5 mV
     - 0.685
     - 14.97
     - 141 ns
     - 8.59 mV
     - 4.29 mV
   * - fast_cold
     - 28.20 dB
     - 44.9 mV
     - 0.619
     - 14.94
     - 105 ns
     - 8.73 mV
     - 4.34 mV
   * - fast_hot
     - 28.47 dB
     - 62.2 mV
     - 0.647
     - 14.96
     - 105 ns
     - 9.05 mV
     - 4.56 mV

The n U_T of the fit is the effective slope of the loaded follower, which
includes the loading's own compression at -35 dBm, so it lies above the
kit's subthreshold slope. The baseband amplifier shows no stretch of its own
at a 2 mV step (under 0.02 ns at every corner), so the stretch of the
chain's decisions comes from the threshold crossing on its pole.

The gains of the model_agreement row are given below, from the model bench
of the same CI run at each corner and level. Each run took 2.6 CPU minutes
on average, most of it the chain's carrier transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor gain, -45 dBm
     - Model gain, -45 dBm
     - Error, -55 dBm
     - Error, -45 dBm
     - Error, -35 dBm
   * - tt
     - 23.494 dB
     - 23.478 dB
     - 0.022 dB
     - 0.016 dB
     - 0.023 dB
   * - slow_cold
     - 23.464 dB
     - 23.440 dB
     - 0.027 dB
     - 0.024 dB
     - 0.037 dB
   * - slow_hot
     - 23.496 dB
     - 23.463 dB
     - 0.033 dB
     - 0.033 dB
     - 0.041 dB
   * - fast_cold
     - 23.487 dB
     - 23.481 dB
     - 0.007 dB
     - 0.006 dB
     - 0.009 dB
   * - fast_hot
     - 23.498 dB
     - 23.493 dB
     - 0.005 dB
     - 0.005 dB
     - 0.007 dB

The model's envelope at the detector output lies within 0.62 dB of the
chain's at every corner and level of the same runs (5.568 against
5.623 mV at tt, -45 dBm; the largest miss is 49.09 against 52.73 mV at
fast_cold, -35 dBm, where the follower compresses). At -35 dBm the
comparator input is near 0.7 V against a fitted swing of 1.4 V, so the
rows do not reach the amplifier's compression.

The planted fault baseband_inputs_doubled repeats the amplifier's input
resistors in bw_afe, between the detector and the amplifier, which the
block fits do not see. Its run in the faults check of the same CI run gave
a transistor gain of 17.48 dB against the model's 23.48 dB at tt, -45 dBm
(error 6.00 dB).

The sensitivity and the margin are estimates on the model. ngspice's
devices are silent in transient, so the sens bench takes .noise of the
transistor chain at the comparator input, v(bbp, bbn), with the carrier
off, refers it to ENVP by the fitted baseband gain, and draws 20 seeded
records of 204.8 us shaped to that spectrum from 4.9 kHz to 10 MHz. It
runs the model with each record at the comparator input, with idle, 1001
and idle at 500 kb/s from -30 to -60 dBm in 1 dB steps, samples the
comparator on a 4 MHz clock and decodes each record by the decoder's rule.
The sensitivity is the lowest level of the falling sweep down to which
every record decodes, with the trip point where the trim leaves it
(trimmed) or raised by the residual aim of 0.18 mV at ENVP (worst die).
The noise margin is the threshold less 0.18 mV over the noise sigma, both
at ENVP. The idle records run with the trip point lowered by 0.18 mV. The
.noise run has no carrier, so RF noise that the carrier folds down is left
out, and flicker noise below 4.9 kHz is not in the records. The table is
from the sens bench of the clean-clone CI run at commit 123a8ed (about 0.8
CPU minutes a corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise at the comparator input, records' band
     - Sigma at ENVP
     - Threshold at ENVP
     - Noise margin (sigma)
     - Sensitivity, trimmed
     - Sensitivity, worst die
     - Idle WAKEs, 20 records
   * - tt
     - 0.921 mV
     - 61.6 uV
     - 0.569 mV
     - 6.32
     - -54 dBm
     - -53 dBm
     - 0
   * - slow_cold
     - 0.744 mV
     - 49.9 uV
     - 0.533 mV
     - 7.07
     - -54 dBm
     - -53 dBm
     - 0
   * - slow_hot
     - 1.009 mV
     - 67.4 uV
     - 0.574 mV
     - 5.84
     - -52 dBm
     - -51 dBm
     - 0
   * - fast_cold
     - 0.808 mV
     - 54.1 uV
     - 0.585 mV
     - 7.48
     - -55 dBm
     - -54 dBm
     - 0
   * - fast_hot
     - 1.094 mV
     - 73.1 uV
     - 0.605 mV
     - 5.82
     - -54 dBm
     - -53 dBm
     - 0

The margin is least at slow_hot and fast_hot, 5.8 sigma, and the worst die
decodes at -51 dBm at slow_hot, 6 dB under the specification's -45 dBm.
No comparator rise came in any idle record at any corner. The stretch
row's -55 dBm is met at fast_cold only; it stays in the pending list after
three recorded attempts (section 1.9).

The contributors to the noise at the comparator input over the records'
band are given below, before the work of sections 1.9 and 1.10 (sens bench
at tt on the circuits of commit 4eb26f8, which already held the pad and
its diodes, run with the benches, match and model of commit a09271e) and
after it (the CI run above). The bench lists the devices above 10 % of
the noise power.

.. list-table::
   :header-rows: 1

   * - Device
     - Share at tt, before
     - Share at tt, after
     - Shares at the other corners, after
   * - the RF stage's gate bias resistor (xafe.xlna.x42 before, xafe.xlna.x22
       after, Magic's names in the two layouts)
     - 27.1 %
     - under 10 %
     - under 10 %
   * - xafe.xbb.xrinp and xrinn, the baseband input resistors
     - under 10 % each
     - 17.0 % each
     - 16.2 to 17.5 % each
   * - xafe.xdet.x2 and x3, the detector's signal and replica followers
     - under 10 % each
     - 10.9 % each
     - 10.2 to 11.8 % each

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Before
     - After
   * - Front gain (fit)
     - 19.62 dB
     - 27.74 dB
   * - Noise at the comparator input, records' band
     - 1.886 mV
     - 0.921 mV
   * - Noise at the comparator input, 1 kHz to 100 MHz
     - 2.086 mV
     - 1.340 mV
   * - Sigma at ENVP
     - 126.1 uV
     - 61.6 uV
   * - Threshold at ENVP
     - 0.434 mV (three units)
     - 0.569 mV (four units)
   * - Noise margin
     - 2.01 sigma
     - 6.32 sigma
   * - Sensitivity, trimmed and worst die
     - -47 and -45 dBm
     - -54 and -53 dBm
   * - Idle WAKEs and comparator rises in 20 records
     - 0 and 1394
     - 0 and 0

Before, the RF stage's gate bias resistor reached the signal follower
through the stage's gain, and the comparator rose 1394 times in 20 idle
records with the three-unit threshold lowered by the residual aim, though
the decoder's rule raised no WAKE. After, the floor is set by the baseband
input resistors and the detector's followers, whose noise at ENVP does not
depend on the front gain. More envelope at a given input then comes only
from more front gain or a lower slope n U_T, and a fifth more current in
the RF stage lowered the front gain at slow_hot (section 1.9).

3.5 Decoder and flow
~~~~~~~~~~~~~~~~~~~~

The pattern decoder in bw_ctrl takes DOUT once a clock through a majority
of three samples. It raises WAKE at a rising edge that comes 20 to 27
samples after the one before, with a first high run of at most 13 samples
and no rising edge between, and holds it until reset. DOUT is gated by
READY, so the decoder hears nothing before the trim is done, and its count
of samples starts full, so the first rising edge after READY can only open
a pattern. The figures below are from the runs named in each row. The
wake runs hold bw_lna and bw_envdet extracted (fingers joined) and the
other cells as schematics.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Figure
     - Run
     - Value
   * - Wake-ups of the offset sweeps, at 4 MHz and before each pattern case
     - logic bench (`signoff sim` logic, Icarus)
     - 646 runs, 0 failures
   * - Pattern cases: CLK at 3.6, 4.0 and 4.4 MHz, stretch 0 to 0.9 us,
       three phases, one-sample glitches, 1011, 101, 10001 and 1101
     - same run
     - 399 cases, 0 failures
   * - Unknown outputs during and after reset, one reset with WAKE high
     - same run (reset test)
     - 0 of 599 samples
   * - Planted fault search_two_clocks
     - benches/logic.tcl on a patched copy
     - 766 failures
   * - Worst setup slack, 4.4 MHz clock, 5 % derate
     - flow bench (`signoff sim` flow)
     - 179.0 ns (slow corner, ss 1.60 V 100 C)
   * - Worst hold slack, 5 % derate
     - same run
     - 0.182 ns (fast corner, ff 1.95 V -40 C)
   * - Routing violations after detailed routing
     - same run
     - 0
   * - Controller power at 4 MHz, typical Liberty, inputs at 0.1
       transitions a clock
     - same run
     - 0.0181 mW
   * - Die, registers and cell area
     - same run
     - 70.9 um square, 40 registers, 2117 um2 (49 % of the core)
   * - WAKE after the carrier's second rising edge
     - wake bench, tt
     - 1.00 us, wake_ok 1, errors 0
   * - WAKE after the carrier's second rising edge
     - wake bench, slow_cold
     - 1.01 us, wake_ok 1, errors 0, DOUT stretch 0.25 us

The flow bench took 1.9 CPU minutes on one thread and each wake run about
15 CPU minutes. The tt wake run was made before the wake bench took the
flow's figure and still added the former estimate of 0.054 mW, so it
printed 1.152 mW of active power. Its analog share of 1.098 mW with the
flow's 0.0181 mW gives 1.116 mW. The slow_cold run added the flow's figure.

The clock cases were run once on the same netlists with the command of
`make wake_clocks`, one corner after the other and one run at a time. All
four decoded the pattern and raised WAKE, as the table below gives. The
four runs took 64 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner, CLK
     - errors
     - wake_ok
     - WAKE after the edge
     - t_ready_us
     - DOUT stretch
   * - tt, 3.6 MHz
     - 0
     - 1
     - 1.17 us
     - 12.62
     - 0.22 us
   * - tt, 4.4 MHz
     - 0
     - 1
     - 0.87 us
     - 10.37
     - 0.27 us
   * - slow_cold, 3.6 MHz
     - 0
     - 1
     - 1.17 us
     - 12.62
     - 0.22 us
   * - slow_cold, 4.4 MHz
     - 0
     - 1
     - 1.10 us
     - 10.60
     - 0.04 us

The wake runs in the first table and the clock cases above were made
before the work of sections 1.9 to 1.12 and have not been repeated on the
present circuits. The present circuits' wake runs are those of the
clean-clone CI run at commit 123a8ed: five corners at -45 dBm and tt and
slow_hot at -50 dBm, each with 0 errors and wake_ok 1, WAKE 1.00 to
1.26 us after the second rising edge and a DOUT stretch of one clock
(0.25 us) at -45 dBm.
