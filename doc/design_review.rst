Design review
=============

The plan was reviewed before design work, and later by a second reading of the plan against the specification. The first-cut channel was then reviewed on its netlists and by simulation (DR10 to DR18), and the changes made for those findings were reviewed once more as a changed plan (P1 to P4). The channel as built was reviewed again away from steady state (DR19 to DR30), and the recovery circuits planned for those findings were reviewed as a changed plan (P5 to P13). Each finding is listed with its failing case, its severity, the fix taken, and the test or run that covers it. Results name the run that produced them. A run marked "not run yet" has a test or target defined but no recorded result.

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
     - ``make review`` records operating points at codes 0, 8 and 15 in doc/review. At tt without mismatch the CMFB gate moves from 0.717 V to 0.718 V, the leg current from 0.775 uA to 0.779 uA, the error amplifier correction from +2.4 nA to -1.7 nA, and the replica drain sits 0.7 mV to 1.8 mV below the output; ss_cold is recorded beside it. The same runs over 30 samples are the row DR1 (30 samples) below.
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
     - The swing bench sweeps each output and the input common mode at every corner (row DR5 below, with the tail headroom row). The function bench at ss_cold carries the 100 mVpp tone and passes (39.9 dB), and the cmrr row runs its 30 samples at tt only (worst 90.9 dB).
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
     - Project rows ``ota_gain_sign``, ``ota_gain_sign_held`` and ``ota_ratio_agreement`` (tolerance 0.5 in the ratio). The comparison caught a real fault: the first formula missed the trim conductance and gave 0.49 where the gain implied 3.0. In the final run the sign is positive at every point; the remaining disagreement at 70 C in the ff process was traced to the error amplifier's tail (R3 below), and the agreement row is met (worst 0.056).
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

   * - DR10
     - At ss_cold the output common mode oscillated between 0.44 V and 0.545 V from 2 ms on while the loop bench printed 47 degrees for the CMFB loop; at tt and ff_hot a common-mode step rang for over 20 us.
     - high
     - Each DVE loop's positive path through the output won over its negative path through the replica drain above a few hundred kHz, because the output carried less than N times the replica capacitance. Each output now carries a 4 pF MIM inside the core, so the output is the slow node (change C3).
     - The steps bench reads the output common mode in a quiet window and the ringing 100 us to 200 us after a common-mode, a supply and a differential step, as project rows at every corner. On the first-cut core it reads 136 mV of common-mode oscillation at ss_cold; on the present core quiet common mode at most 0.0008 mV (ss_cold_rlow), common-mode ringing at most 0.0017 mV (ss_cold_rlow), supply ringing at most 0.0005 mV (ss_cold), differential ringing at most 0.03345 mV (ff_hot), overshoot at most 0.11939 % (ff_hot).
   * - DR11
     - The loop bench read the margin as 180 degrees less a wrapped phase, took the DVE return through the replica drain alone, and split the CMFB loop at the sense node, which four elements drive.
     - high
     - Each loop is broken where one block drives one input (the amplifier inputs, each error amplifier output, the CMFB amplifier output) and measured by Tian's double injection; the phase is unwrapped from 1 Hz, and a loop gain that is negative and above unity there gets no margin.
     - ``tests/tcl/loop.test``: a two-pole loop of known margin (51.8 degrees), a loop whose phase passes -180 degrees twice (51.7), one at -235 degrees at its crossing (reads -55, fails), a latching loop with a right-half-plane pole (fails), the worst of three crossings in both orders, and the double injection against the return ratio of a bilateral ngspice circuit. Rows loop_sign, dve_loop_sign and cmfb_loop_sign. Margins in the final run: channel 91.08 deg (ss_cold), DVE 58.63 deg (ss_cold_rlow), CMFB 46.35 deg (ss_cold_rlow), each the worst of the five corners.
   * - DR12
     - With the code held, the gain fell to 62.6 dB at ff, 1.3 V and 70 C and inverted at ss, 1.6 V and 0 C with the passives low.
     - high
     - The folding node is about 70 mV lower (cascode bias device 1 um wide instead of 0.5 um), so the output cascodes keep their headroom at 1.3 V and 70 C, which narrows the held ratio, and the trim search reads the error amplifier with its tail free (R3 below), which changed the codes it chooses. The three widths tried are recorded in doc/design_notes.md.
     - Project rows ota_gain_held (every corner, 30 samples, both supply and temperature extremes), ota_gain_crossed and the sign rows at the crossing corners. In the final run the held gain is at least 73.249 dB (ff_hot_rhigh temp=70 vdd=1.6 sample 7) over 600 held points, and the held ratio at most 0.34332 (ff_hot temp=0 vdd=1.6 sample 29).
   * - DR13
     - The reference resistor was res_xhigh_po, whose temperature coefficient ngspice drops.
     - medium
     - res_high_po of 0.35 um by 398 um; res_xhigh_po stays where only ratios matter (the common-mode divider, the CMFB sense), with that reason beside it.
     - Hand runs of the bias block: reference current 244.1, 239.2 and 229.3 nA at 0, 27 and 70 C at tt (240.7, 238.8, 234.6 before), and the same shape at ss_cold and ff_hot. The noise bench lists xrref among the contributions. The CMFB replica resistor is 4.3 % short of four times the sense resistor, so its absolute value enters the ratio and its dropped coefficient is not simulated; listed in signoff/pending.
   * - DR14
     - An output 0.25 V below its common mode forward-biased the settle switch junction at the amplifier input, and asymmetric swings built a baseline offset on Cf.
     - medium
     - Each settle switch is a T-switch of two PMOS sharing a well on their middle node, which an NMOS clamp holds at vcm while the switch is off (change C4).
     - The settle_swing bench at ff_hot, four 1 Vpp QRS-like complexes: the baseline shift went from -33.0 mV to -10.9 mV; with ideal switches the deck gives -9.5 mV, so the rest comes from the pseudo-resistors. Row settle_baseline (at most 20 mV): 13.559 mV (ff_hot) in the final run, after the pseudo-resistor change of DR15 (11.455 mV before).
   * - DR15
     - The function row at ff_hot included the drift after the settle switches opened.
     - medium
     - The function bench runs the same power-up twice, with and without the tone, and transforms the difference. The tone now starts from zero at 10 ms, after the switches open, because a tone already running when they opened added a high-pass transient as large as itself. The rest of the gap at 70 C was real: the well of each pseudo-resistor's middle device took a share of Cf below 100 Hz, and that device is now 4 um long instead of 20 um, which shrinks the well from 35 um2 to 9.4 um2 (doc/design_notes.md). The bench compares the transient gain at 20 Hz with the AC midband gain at 1 kHz.
     - Row function_against_ac (at most 0.05 dB) at every corner. In the final run 0.0428 dB (ff_hot), 0.0055 dB at the least; 0.1052 dB at ff_hot before the two fixes.
   * - DR16
     - The start-up rows read the common mode at one instant and bounded neither the differential output nor the replica drains.
     - medium
     - The startup bench reads the common mode's extremes over a 0.5 ms window after each ramp, with 0.2 us steps, and bounds the differential output and each replica drain against its output.
     - Rows startup_differential and startup_replica beside the locked ones, and the planted fault startup_injector_on. Worst in the final run: reference current 3.3548 % (ff_hot_rhigh), common mode 41.175 mV (ff_hot), differential output 0.0005892 mV (ff_hot), replica drains 8.7903 mV (ss_cold_rlow).
   * - DR17
     - The full-gain output swing was about 0.66 Vpp differential at tt, against the 1 Vpp planned.
     - medium
     - The swing bench states, at every corner, the differential output range and the input common-mode range over which the open-loop gain stays at 70 dB, from an open-loop copy of the amplifier held by a bench servo.
     - Final run (full_gain_swing, 50 mV steps): 0.9 Vpp at tt, 0.5 at ss_cold, 0.8 at ff_hot, 0.3 at ss_cold_rlow and 0.5 at ff_hot_rhigh, with 90.3, 87.6, 82.4, 83.9 and 80.5 dB at zero output; the same sweeps give the model its transfer; the 1 Vpp of the THD stretch row is not reached at full gain.
   * - DR18
     - The pseudo-resistor well diodes were smaller than a well that holds their devices.
     - low
     - Each diode carries the area and perimeter of a well drawn around its devices and tap with the kit's 0.18 um enclosure.
     - The highpass row at ff_hot: 0.84 Hz before, 0.57 Hz after (with the T-switch). Final run, with the shorter middle device of DR15: 0.67997 Hz (ff_hot).
   * - DR5
     - The PMOS pairs could run out of headroom at ss_cold, and the error amplifiers stop above an output of about 0.65 V.
     - high
     - As above; the input common-mode sweep is part of the swing bench.
     - The swing bench's input sweep at every corner: tail drop at the tone's peak at least 0.14898 V (ss_cold_rlow) (row tail_headroom, at least 0.08 V); the input common mode holds 70 dB up to 0.595 V at ss_cold and 0.570 V at ss_cold_rlow (vcm 0.52 V), so at ss_cold_rlow only just to the peak of the 100 mVpp tone.
   * - DR1 (30 samples)
     - The DC balance of the DVE legs over mismatch.
     - high
     - As above.
     - ``make review CORNER=tt SAMPLES=30`` and ``CORNER=ss_cold``, recorded in doc/review: at codes 0, 8 and 15 over the samples at tt, the output common mode ranged from 0.567 V to 0.640 V (vcm 0.60 V), the CMFB sink from 0.72 uA to 1.35 uA, the error amplifier corrections from -13 nA to +24 nA and the replica drains from -14 mV to +14 mV of their outputs; at ss_cold from 0.461 V to 0.544 V (vcm 0.52 V), 0.41 uA to 1.01 uA, -22 nA to +16 nA and -21 mV to +9 mV. These runs were made with the cascode bias device at 0.7 um. Two ss_cold samples first found no operating point, which led to the nominal-nodeset retry in the bench driver. The common-mode spread is listed in signoff/pending. The sign-off run now reports it on the present circuit (row output_common_mode_spread): at most 48.6 mV from vcm at tt, 57.2 mV at ss_cold and 82.0 mV at ff_hot over the 30 samples.
   * - End codes
     - The trim end codes (0 to 2 and 13 to 15) were never held over supply and temperature, because 30 samples do not reach them.
     - low
     - A planted offset in a copy of the core (the replica mirror input 7 % narrow or wide) drives the search to the end codes, which are then held.
     - ``make review-endcodes``, recorded in doc/review/endcodes.txt: with the replica input narrow the search ends at code 0 at tt and ss_cold (ss_cold flagged out of range, its code 0 ratio 0.24 above the target) and code 3 at ff_hot, and with it wide at code 15 at all three corners; held at both supply and both temperature extremes the gain stays between 80.5 dB and 94.6 dB with a positive sign, and the two ratios agree within 0.15. These runs were made with the cascode bias device at 0.7 um.
   * - Crossings
     - The benches had not been run at the crossings of process, supply, temperature and passives.
     - high
     - The passives-opposite extremes are corners of the sign-off (ss_cold_rlow, ff_hot_rhigh), and the supply and temperature crossings are held conditions of the OTA rows. Each block's shortest bench was run once at ss, 1.6 V, 0 C and at ff, 1.3 V, 70 C.
     - ``make review-crossings``, recorded in doc/review/crossings.txt: every row met at both crossings (ss, 1.6 V, 0 C and ff, 1.3 V, 70 C): channel margin 91.3 and 91.4 degrees, DVE 65.3 and 64.6, CMFB 55.7 and 58.9, noise 4.17 and 4.79 uVrms, CMRR 134.6 and 132.6 dB, power 30.7 and 32.0 uW, reference current 1.8 % and 2.0 %, common mode 5.1 mV and 18.1 mV, and no ringing in the steps bench. These runs were made with the cascode bias device at 0.7 um.
   * - R3
     - The ratio from the operating points disagreed with the ratio implied by the simulated gain by up to 1.5 at ff and 70 C.
     - high
     - The error amplifier's two input gains come from a nodal solution of its own nets with its tail free; the formula had taken the tail as an ac ground, which swapped the two gains by 2 % at 70 C and low supply.
     - ``tests/tcl/dve.test`` checks the nodal gains against a Cramer's-rule solution of the case netlist. Nominal ota runs: 0.005 at ff, 1.3 V, 70 C (1.11 before), 0.035 at ff_hot. Row ota_ratio_agreement: worst 0.055179 (ff_hot temp=70 vdd=1.6 sample 1).
   * - C3
     - Change to the plan: the output is the dominant pole of the DVE stage, with a 4 pF MIM on each output inside the core; the replica MIM stays so that the DVE crossover stays under the error amplifier pole.
     - high
     - Reviewed as a changed plan (P1 to P4 below).
     - The loop and steps benches at every corner.
   * - C4
     - Change to the plan: each settle switch is a T-switch clamped to vcm while off, and the timer's first stage is standard-threshold so it re-arms after a short power-down.
     - medium
     - Reviewed as a changed plan (P2 below).
     - settle_swing, startup and function benches.
   * - P1
     - Review of the changed plan: at trim code 15 the differential loop gain starts near -173 degrees (negative) and still printed a 91 degree margin.
     - medium
     - A latching loop gets no margin in ``loop::margin``, and the three sign rows require a negative-feedback loop gain.
     - ``loop.test`` case loop-1.8 (a right-half-plane pole, fails).
   * - P2
     - Review of the changed plan: with the settle switches on, the T-switch doubles the switch resistance and the differential loop margin falls to 38.5 degrees at ss_cold, passing about 30 degrees while the switches turn off.
     - low
     - The loop bench holds the switch gate through 1 kohm at 19 levels from 0 V to 1.2 V and takes the differential loop by Tian's method at each. The low-margin band comes from the pole and zero that the switch resistance puts into the feedback factor, a hundred times apart, and sits at a gate near 0.1 V at ss_cold, 0.4 V at tt and 0.65 V at ff_hot; by analysis it is set by the ratio of Cin to Cf, not by the switch size. The gate crosses it in tens of microseconds at most (a hand run of the startup bench with the gate probed: 0.05 V to 0.6 V in 36 us at ss_cold and 42 us at ff_hot), against a ring decay of a few microseconds. Rows settle_phase_margin (at least 20 degrees, a clearly damped loop for that state; the 55 degrees of the signal path are judged with the switches off) and settle_loop_sign.
     - Final run: worst frozen margin 29.04 deg (ff_hot_rhigh, gate 0.65 V), 29.10 to 29.70 deg at the other corners, negative feedback at every level. The reviewer's hand runs had found about 30 degrees.
   * - P3
     - Review of the changed plan: the low-pass corner is 23 kHz at ss_cold and 29 kHz at ff_hot, not about 45 kHz.
     - low
     - The documents quote the channel bench.
     - lowpass_corner row at every corner.
   * - P4
     - Review of the changed plan: the steps bench excited no differential mode before its step, a 50 mV electrode common-mode step barely reached the CMFB, and gear at 0.2 us damps a 1 MHz ring.
     - low
     - The electrodes are 20 kohm and 22 kohm, a 50 mV supply step excites the common mode, and the bench was checked once with trapezoidal integration at 0.1 us (within 1 %).
     - steps bench at every corner.
   * - DR19
     - The noise row integrated to 4.47 kHz, because a ``dec 20 1 5k`` sweep stops at its last grid point and ngspice integrates only the swept points.
     - high
     - The deck sweeps past 5 kHz and ``noise::band_uvrms`` integrates the density over exactly 1 Hz to 5 kHz, piecewise as a power law. A project row judges the noise at both supply and both temperature extremes at every corner.
     - ``noise.test`` (20 cases: a flat 1 nV/rtHz density gives 70.7036 nVrms, a 1/f density, a sweep one point short, garbled, missing and empty files must fail). In the sign-off run of the recovery work (``signoff run signoff/ulura.toml``, SIGNOFF OPEN with the four listed misses): input_noise at most 4.741 uVrms (ff_hot_rhigh), input_noise_held at most 4.835 uVrms (ff_hot_rhigh, 1.3 V, 70 C).
   * - DR20
     - An overload took seconds to minutes to leave the channel.
     - high
     - A settle pin, and an overload flag from a window on each output that the SoC ties to it.
     - recovery bench: after a 100 mV differential electrode step the output is within 10 mV of its baseline after at most 0.0177 ms (ss_cold); settle_pulse bench: a 1 ms pulse closes the switches for 2.2 ms to 3.1 ms, and the 10 Hz tone's gain is within 0.015 dB 5 ms after it. The baseline after the pulse misses 10 mV at ff_hot (12.0 mV) and ff_hot_rhigh (12.6 mV), listed in signoff/pending.
   * - DR21
     - A supply move from 1.6 V to 1.3 V left the common mode wrong for hours.
     - high
     - The overload window catches an output common mode beyond 0.2 vdd. vcm still follows the supply, which the output range work changes.
     - recovery bench: after the move the input tail keeps at least 0.22 V, but the output common mode stays 20 mV to 30 mV from vcm at every corner (10.5 ms to 12 ms against 10 ms), the CMFB's static error of DR25; the same holds after a 0.2 V common-mode step (12 ms at four corners). Both are listed in signoff/pending.
   * - DR22
     - CI needed 20,989 s of CPU, more than two cores can give in 120 minutes.
     - high
     - One ngspice process per run for the search and the decks (pipe mode), steps of up to 2 us outside the read windows, the 10 ms ramp in its own bench, and the release and in-range checks in one bench.
     - doc/ci_cost.md. The sign-off run of the recovery work (``signoff run signoff/ulura.toml``, signoff open with the four listed misses) took 7,651 s user and 531 s system for signoff/ulura.toml and 49 s for the drawn core. A clean clone's whole ``.ci/run`` took 7,872 s of CPU (7,351 s user, 521 s system) in 22.5 minutes on eight cores at 45a40b0, and 9,333 s (8,745 s user, 588 s system) in 26.1 minutes at f7edcdb, which changed only documents; the budget is not met with margin (signoff/pending).
   * - DR23
     - A slow supply ramp released the settle switches before the supply was up.
     - medium
     - The timer is held while the supply is below an NMOS plus a low-threshold PMOS threshold and, until the first release, while the supply rises faster than about 0.05 V/ms.
     - ramp bench (10 ms ramp) at every corner: input split at most 0.056 mV, and the startup rows' limits met. ``make review-ramp`` (doc/review/ramp100.txt) shows the limit of the rise gate: a 100 ms ramp rises at 0.015 V/ms, below the gate's 0.05 V/ms, so the switches open at 0.76 V to 1.22 V of supply, and 1 ms later the input split is 5 mV to 11 mV at four corners but 188 mV at ff_hot_rhigh, listed in signoff/pending.
   * - DR24
     - THD at 1 Vpp is -27 dB to -30 dB at 1.3 V and 0 C.
     - medium
     - Left for the output range work.
     - Open. thd_model (stretch) reads -21.7 dB at worst in the sign-off run of the recovery work (``signoff run signoff/ulura.toml``, SIGNOFF OPEN with the four listed misses).
   * - DR25
     - The CMFB leaves up to 82 mV of static error and 1.4 degrees of margin over its row.
     - medium
     - Left for the CMFB and output range work.
     - Open. output_common_mode_spread reads up to 83.2 mV (ff_hot) and cmfb_loop_margin 46.0 degrees (ss_cold_rlow) in the sign-off run of the recovery work (``signoff run signoff/ulura.toml``, SIGNOFF OPEN with the four listed misses).
   * - DR26
     - Two design-review entries, one results label and one comment contradicted the rest.
     - low
     - DR1 and DR5 name their runs, the results table says what the label on the schematic means and that the core's netlist is its extraction, and the CMFB comment gives 0 to 2 uA.
     - Reading.
   * - DR27
     - Tying overload to settle chattered at 0.7 kHz to 3 kHz under a lasting overload.
     - high
     - The flag is held about 1 ms after each trip and the detector is blanked while the switches are closed, so each overload closes them for the hold and one timer period.
     - loose bench, one electrode at 10 Gohm for 60 ms: the pulses are at least 2.30 ms apart (tt) at every corner. The flag is low at the end at every corner, listed in signoff/pending.
   * - DR28
     - Lowering the sinks' overdrive takes the CMFB margin to 24 degrees.
     - high
     - Left for the output range work.
     - Open.
   * - DR29
     - The CPU budget could not be met at the old cost per run, and a 100 ms ramp alone would exceed it.
     - high
     - As DR22, with the 100 ms ramp as a make target.
     - doc/ci_cost.md and ``make review-ramp``.
   * - DR30
     - A release at the tone's trough could put the input common mode 100 mV above its settled level.
     - medium
     - vcm moved from 0.4 vdd to 0.388 vdd.
     - window bench: at the next peak after a release at the trough, 0.147 V across the input tail and 72.5 dB of OTA gain at ss_cold_rlow, and at least 0.508 V over the 30 samples at ff_hot. The samples at ss_cold_rlow were not run (CPU budget).
   * - P5
     - Review of the recovery plan: a supply-good threshold from two device thresholds spreads about 0.4 V over the corners.
     - high
     - The threshold is sized to 1.06 V at ss_cold and accepted near 0.6 V at ff_hot; the rise gate holds the timer until the supply stops rising.
     - ramp and startup benches at every corner.
   * - P6
     - Review of the recovery plan: a minimum-length reset device on the timer leaks more than its 1.5 nA sink at ff_hot.
     - medium
     - The reset and hold-charging devices are 0.5 um long.
     - Every bench that powers up at ff_hot; the timer stalled there before the change (design notes).
   * - P7
     - Review of the recovery plan: the hold capacitor floated while the switches were closed and raised a false flag at ff_hot.
     - high
     - The hold node is discharged whenever the trip is low.
     - window and function benches (no flag at any corner or ff_hot sample).
   * - P8
     - Review of the recovery plan: masking the settle pin while the flag was high opened the switches during a settle request.
     - medium
     - The settle pin is a plain level.
     - settle_pulse bench and its planted fault ``settle_pin_unwired`` (caught).
   * - P9
     - Review of the recovery plan: pulses could repeat 1.6 ms apart under a loose electrode.
     - medium
     - Each closure lasts the hold and one timer period.
     - loose bench (at least 2.30 ms).
   * - P10
     - Review of the recovery plan: a release at the trough left the inputs 50 mV above the 70 dB limit at ss_cold_rlow.
     - high
     - As DR30.
     - As DR30.
   * - P11
     - Review of the recovery plan: on a 10 ms ramp the switches released before the supply was final.
     - high
     - The rise gate.
     - ramp bench.
   * - P12
     - Review of the recovery plan: before the reference ran, nothing drove the switch gate low.
     - low
     - No change: the timer's first stage is not biased from the reference, and its NMOS pulls the gate low while the timer node is held at vdd.
     - startup and ramp benches.
   * - P13
     - Review of the recovery plan: at ss_cold_rlow the window is 1.7 times the full-gain range, so outputs between them are degraded and not flagged.
     - low
     - Stated in the datasheet; the output range work narrows it.
     - Not tested: stated in the datasheet's unmet and stretch rows (reading).
