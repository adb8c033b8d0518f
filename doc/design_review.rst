Design review
=============

The plan was reviewed before design work, and later by a second reading of the plan against the specification. Each finding is listed with its failing case, its severity, the fix taken, and the test or run that covers it. Results name the run that produced them. A run marked "not run yet" has a test or target defined but no recorded result.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1
     - One trim step into a replica leg reached the output four times over, and the CMFB corrected output and replica together, so the error amplifier had to move the load beyond its range and the stage fell back to a mirror.
     - high
     - The CMFB drives sinks the replica does not copy, the replica currents come straight from the bias, and the trim cells move a conductance through cell pairs that inject no net current.
     - ``make review`` records operating points at codes 0, 8 and 15 in doc/review. At tt without mismatch the CMFB gate moves from 0.717 V to 0.718 V, the leg current from 0.775 uA to 0.779 uA, the error amplifier correction from +2.4 nA to -1.7 nA, and the replica drain sits 0.7 mV to 1.8 mV below the output; ss_cold is recorded beside it. The 30-sample runs have not been made (listed in signoff/pending).
   * - DR2
     - The replica devices' noise reaches the output N times over and was missing from the budget.
     - high
     - The replica and trim devices run at the lowest transconductance their job allows. The trim cells moved to the replica drains, where a unit carries about 1 nA.
     - The noise bench lists the eight largest contributions. In the final ``signoff run``: 4.36 uVrms at tt and 4.61 at ff_hot, led at tt by the folding sinks (2.4 uVrms each) and the input pair (1.1 each).
   * - DR3
     - A drawable CMFB sense of 50 to 100 Mohm loads the outputs to about 70 dB; 1 Gohm cannot be drawn.
     - high
     - 10 Mohm kit poly sense, with a 40 Mohm copy from each replica drain, so the DVE cancels the sense load.
     - The ota bench over 30 samples at ff_hot, and ``loop.cmfb_pm_deg`` and ``channel.f_lp_hz`` at every corner, in ``signoff run``.
   * - DR4
     - The held trim ratio drifts past unity over temperature and one step was coarse.
     - high
     - One step moves the ratio by 0.3. The input pair is 4 um long, so the folding node conductance the replica lacks hardly moves. A code switches trim units onto the replica drains and, complemented and four times larger, onto the outputs, so the cells' own drift cancels at mid code. The search aims at 0.5, lowered by 0.3 times the amount cancelled.
     - The ota bench prints the untrimmed ratio, the code, each half's ratio and the sign of the simulated gain, at every corner and at both supply and temperature extremes (``signoff run``). Nominal tt, code 8: ratio -0.12 at 0 C, -0.07 at 27 C, -0.15 at 70 C, -0.95 at 1.3 V, 0.04 at 1.6 V.
   * - DR5
     - The PMOS pairs run out of headroom at ss_cold, and the error amplifiers stop above an output of about 0.65 V.
     - high
     - Wells of the input and error-amplifier pairs on their sources, weak inversion, a 100 mVpp tone.
     - The sweep of each output and of the input common mode at ss_cold is not built yet (listed in signoff/pending). The function bench at ss_cold carries the 100 mVpp tone and passes (39.9 dB), and the cmrr row runs its 30 samples at tt only (worst 90.9 dB).
   * - DR6
     - The input common mode takes tens of seconds to settle through the pseudo-resistors.
     - high
     - The settle timer holds a switch across each feedback capacitor for about 1.3 ms after the reference starts.
     - The function bench runs from 0 V and prints the input and output common modes at 2 ms. At tt in the final ``signoff run``: input 0.611 V, output 0.602 V, gain 39.95 dB; the function rows pass at every corner.
   * - DR7
     - The trim search read device operating points by name, which fails on an extracted netlist.
     - high
     - The measurement finds devices by their terminal nets, sums fingers and drops dummies.
     - tcltest cases on a flat netlist with renumbered devices, split fingers and dummies (``tests/tcl/dve.test``), which give the same figures as the hierarchical one.
   * - DR8
     - ngspice's default gmin puts a noiseless 2 Tohm shunt across the pseudo-resistor and sets the high-pass corner.
     - high
     - ``gmin=1e-15`` in the sign-off configuration, and wells inside the pseudo-resistor.
     - ``make review`` runs the channel at both gmin values and records it in doc/review: at tt the high-pass corner is 0.0080 Hz at 1e-15 and 1.08 Hz at 1e-12, at ss_cold 0.0014 Hz against 0.80 Hz. ff_hot has not been run with the review target; the pseudo-resistor's own bench gave 0.58 Hz against 1.73 Hz there.
   * - DR9
     - A floor on supply current passed a stuck reference and a latched channel.
     - medium
     - The start-up bench compares the reference resistor's current with the diode branch it must equal, after a fast and a slow ramp, and the output common mode with vcm.
     - The startup bench and the planted fault ``startup_injector_on`` (``signoff run``, check faults, which passes). In the final run the worst corner gives 2.8 % and 31 mV (ff_hot); with the injector held on, tt gives 79.6 % (hand run).
   * - R1
     - A sample whose operating-point formula misreads the conductance can report a ratio of 0.7 while the true ratio is 1.2; the gain rows pass on the magnitude of an inverted gain.
     - high
     - The ota bench simulates the signed dc gain at every condition it measures and converts it into the ratio it implies.
     - Project rows ``ota_gain_sign``, ``ota_gain_sign_held`` and ``ota_ratio_agreement`` (tolerance 0.5 in the ratio). The comparison caught a real fault: the first formula missed the trim conductance and gave 0.49 where the gain implied 3.0. In the final run the sign is positive at all 450 points; the agreement misses at 27 of 360 held points at 70 C in the ff process (worst 1.50) and is listed in signoff/pending.
   * - R2
     - The n-well to substrate leakage at the pseudo-resistor midpoint was missing from the simulation, and at 70 C it raises the high-pass corner above 1 Hz.
     - high
     - The kit's n-well diode, with the drawn well area, sits at each midpoint, and the pseudo-resistor was resized with it present.
     - The highpass row in ``signoff run``: 0.84 Hz at ff_hot with the diodes, against the limit of 1 Hz.
   * - C1
     - Change to the plan: trim cells on the replica folding node needed tens of nA a unit, and their noise reaches the output N times over.
     - high
     - The cells sit on the replica drains and the outputs instead, as pairs whose tails are differential virtual grounds.
     - Noise bench contributions (no trim device among the eight largest at tt). The ota bench's ratio against the simulated gain (``ota_ratio_agreement``).
   * - C2
     - Change to the plan: with trim conductance to the rails the common mode over-cancels, the CMFB faces an unstable plant, and the common mode oscillated between 0.23 V and 1.1 V.
     - high
     - Trim conductance is added in differential mode only, through the cell pairs.
     - Common-mode output resistance +180 Mohm at codes 0, 8 and 15 (hand ac run at tt); ``loop.cmfb_pm_deg`` at every corner in ``signoff run``.
