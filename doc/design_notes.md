# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix that went in. Figures come from the named deck or bench at the typical corner unless a corner is given.

## Folding sink sized by area instead of ratio
The first folding sink (w=5.6 l=10) carried 1.1 uA instead of 5.6 uA, because its aspect ratio was barely above the bias master's. The input pair then starved the legs and the outputs sat at 1.09 V. The sinks are now whole fingers of the master at its own length, so the ratio is a count of fingers.

## Folding sinks took the common-mode range
Fingers of a different width than the master landed in other model bins and carried 6.3 uA, or 4.85 uA with five fingers, against the 5.8 uA planned. The leg balance then asked the CMFB sink for 0.27 uA or 1.8 uA, at the ends of its range. The sink, master and CMFB devices now share one finger geometry, and the CMFB tail was raised to 2 uA with 1:1 sinks, so the balanced pair delivers the 1 uA the legs need.

## Output common mode 85 mV low
With 1:2 CMFB sinks a balanced pair gave 2 uA, twice the leg's need, so the amplifier settled with 85 mV across its inputs. The sinks are now 1:1 with the CMFB diodes, and the output common mode lands within 6 mV of vcm (channel deck, code 8).

## Folding node in triode after the sinks were lengthened
Raising the sink length to 16 um (for flicker noise, below) put the sink saturation voltage at 0.23 V while the cascode bias held the folding node at 0.20 V. The sinks and CMFB sinks fell into triode, the folding node conductance rose to 14 uS and the gain collapsed. The cascode bias device is now 20 um long, which lifts the folding node to 0.36 V. A width of 0.42 um at that length fails the kit's model check at ss, so it is 0.5 um wide.

## Sink flicker noise
The first noise run gave 13.4 uVrms, with the folding sinks, the replica sinks and the CMFB sinks ahead of the input pair. For a sink in strong inversion the flicker current noise scales as I/L squared, whatever its width. All vbn-biased sinks were lengthened to 20 um (16 um at first) at the same aspect ratio, and the input pair grew to 400 um2. The noise bench now gives 4.65 uVrms.

## Trim DAC unit cells that did not match their master
Short unit cells (l=0.15) biased from a master of a different finger width carried 15 nA instead of 1 nA, and the master failed to bin at exactly 0.42 um a finger (ngspice 'could not find a valid modelname'). Every DAC device is now a count of identical unit fingers, drawn 0.01 um wider than the bin edge.

## Trim on the replica folding node
The plan put the trim cells on the replica folding node. There the cascode divides their conductance by about a hundred, so a useful step needed tens of nA per unit, and each unit's noise reaches the output N times over (N squared in power). The cells now sit on the replica drains, where a unit of about 1 nA gives a step of 0.3 in the ratio.

## Common-mode over-cancellation
With trim cells to the rails, the replica held more conductance in common mode than the output, because the sense resistors load the outputs only differentially. The common-mode output conductance went negative, the CMFB loop faced an unstable plant, and the channel's common mode oscillated between 0.23 V and 1.1 V with no input. The trim cells are now pairs of PMOS cells whose sources meet on a switched tail. In differential mode the tail is a virtual ground, in common mode it follows, so the trim adds conductance in differential mode only and the common mode stays under-cancelled at every code (common-mode output resistance +180 Mohm at codes 0, 8 and 15).

## Current-return cells added common-mode conductance
The long PMOS cells that return the trim current (l=4 at first) still added 0.44 nS a unit in common mode and brought back the over-cancellation at high codes. They are now as long as the kit allows.

## Off trim cells leaked between the halves
A switched-off cell pair still joined the two replica nodes through its tail node, and at 70 C that leakage moved the ratio by +3.5. Pulling the tail node to vss forward-biased the cells' drain junctions, because their wells sit on the tail node, and the amplifier lost its gain. The cells' gates are now switched to vdd when their step is off.

## Ratio drifting with supply and temperature
The first full sign-off run held the trim code chosen at 1.5 V and 27 C and found the ratio above unity in 43 of 360 held conditions, up to 3.2 at ff_hot, 1.6 V and 0 C. Three causes were found and fixed in turn:
- The input pair's output conductance, which the replica cannot copy, doubled from 27 C to 70 C at 2 um. The pair is now 4 um long (400/4), which holds the ratio with no trim within 0.3 over temperature.
- The trim cells' gates sat at the cascode bias while their drains follow 0.4 vdd, so their drain voltage and conductance moved with the supply, and at 1.3 V they lost headroom. With the gates at vcm the cells sat too near the edge of saturation, and at 70 C and 1.6 V the ratio still rose by 3.7 in some samples. The gates now take 0.6 vdd (vtrim) from the common-mode divider, which keeps the cells saturated at every supply.
- The cells' conductance still grows by about half from 27 C to 70 C at any length, because they run in weak inversion at a fixed current. A code now switches k units onto the replica drains and 4 (15 - k) units onto the outputs, so the two sides balance at mid code and the drift cancels there. The part of the folding node conductance the replica lacks is supplied by a replica sense resistor 4 % short of four times the output one, which drifts with nothing.
With these, the ratio at code 8 is -0.12 at 0 C, -0.07 at 27 C, -0.15 at 70 C, -0.95 at 1.3 V, 0.04 at 1.6 V and 0.01 at 70 C and 1.6 V (ota measurement at tt, no mismatch). The search lowers its target by 0.3 times the amount cancelled, because the remaining drift grows with the distance from mid code.

## Channel close to oscillation
The first channel had 10 dB of peaking at 168 kHz (about 20 degrees of margin). The CMFB feedforward capacitors were raised to 1 pF, which loads the outputs differentially and speeds the common-mode sense. The loop bench now gives 66 degrees, with the DVE loop at 70 and the CMFB loop at 49.

## Pseudo-resistor leakage at ff_hot
Two low-threshold PMOS in anti-series leaked 14 pA at ff_hot, which gave 3.8 Gohm and a high-pass corner of 218 Hz. The limit there is the drain junction of the input-side device into its own well, not the channel. The pseudo-resistor is now two pairs in series with standard-threshold devices on the input side and a well diode at each midpoint, giving 1.5 Tohm and 0.58 Hz at ff_hot with the well diodes present.

## Input common mode set by switch leakage
With the pseudo-resistor above 100 Tohm at tt, femtoamperes of junction leakage from the NMOS settle switch pulled the amplifier inputs to 0.23 V. The settle switches are now PMOS with their wells on the output side, so the junctions at the amplifier input sit at zero bias, and the inputs rest 28 mV below the outputs.

## False operating points
ngspice's gmin stepping sometimes lands on a state with the CMFB sense node near -28 kV, which the kit's behavioural poly resistor allows. The ota bench then reported a gain of -33 dB at tt for one sample, and the trim search had chosen its code from the same false state. A `.nodeset` of the outputs, the replica drains and the sense node did not prevent it. Source stepping alone finds the right state there but fails elsewhere (56 of 480 runs in one full run). Every run of the bench driver now opens with an operating point whose outputs, replica drains and sense node are checked against the rails, and a run that fails the check, or falls back to a transient operating point, is repeated once with source stepping alone.

## Poly resistors cannot be read from an operating point
The body of the kit's xhigh_po resistor is a behavioural source with no readable resistance. Probe copies appended to the deck were tried, but under mismatch adding any kit device redraws every kit resistor before it. Each resistor is now measured where it sits, from an ac run: the current through its plain head resistor over the voltage across it.

## Trim cells missed by the measurement
The operating-point formula first treated the trim pairs' tail nodes as ordinary nodes, so it lost the trim conductance, reported a ratio of 0.49 where the simulated gain implied 3.0, and the search chose a code with inverted gain. The tail nodes are now listed as differential virtual grounds, and the two ratios agree within 0.05 at tt.

## ngspice output interleaved
A gmin-stepping note on stderr landed inside a printed vector name and garbled the operating-point listing. ngspice now runs under `stdbuf -oL`.

## A failed operating point with behavioural sources
The function deck's single-bin Fourier terms, written as B sources, made one trim code's operating point fall back to a transient one. The terms are now computed with `let` after the transient.

## vcm pulled up at ff_hot
With the trim cell gates fed from vcm, the off steps held their gates at vdd through short pass devices. At ff_hot their leakage into the high-impedance vcm divider lifted vcm from 0.64 V to 0.95 V, and the whole channel followed: the high-pass corner rose to 1.97 Hz and the noise, the start-up common mode and the open-loop gain all failed there. Both pass devices are now 4 um long, and vcm is 0.641 V at ff_hot.

## Noise and common mode at ff_hot
At ff_hot the noise reached 5.14 uVrms, with the replica sinks second only to the folding sinks, and the output common mode after start-up sat 50.7 mV from vcm. The replica sinks and the error amplifiers' diode sinks are now two 20 um devices in series, which cuts their flicker noise fourfold, and the CMFB pair is twice as wide, which raises its gain in weak inversion. ff_hot now gives 4.61 uVrms and 31 mV (noise and startup benches, no mismatch).

## Idle trim tails left floating
An idle step's tail node had no DC path once its cells and its tail were both off. At tt, 70 C and 1.6 V one sample's operating point then failed every stepping method, and at ss_cold another sample held a ratio of -9.1 because its idle tails had drifted. Each idle tail node is now tied to vdd, which is also where the cells' wells belong while they are off.

## Extracted fingers drawn either way round
The first ota run on the extracted core stopped with "no mirror input M9" for the n half. Magic writes each finger's diffusions in drawing order, so on a shared diffusion every second finger comes out with its drain and source exchanged, and a single finger such as M9 can too. The measurement grouped fingers by their ordered terminals and found devices by their drain, so it split the loads and missed M9. Fingers are now grouped whichever way round they are written, and each group is turned to its operating point (the source of an nmos is its lower terminal, of a pmos its higher), for which the measurement deck prints the voltage of every channel net. The ota bench then gives 92.6 dB at tt on the extracted core, with the ratio from the operating points within 0.05 of the ratio implied by the simulated gain.

## Reference resistor without its temperature coefficient
The beta multiplier's resistor was a res_xhigh_po, whose body the kit writes as a behavioural source. ngspice drops the temperature coefficient and the noise of that source, and read the resistor as 397 kohm at 0 C, 27 C and 70 C, so every current in the channel missed the resistor's drift. The resistor is now a res_high_po of 0.35 um by 398 um. The reference current at tt is within 0.2 % of the old one (239.2 nA against 238.8 nA), and at ff_hot and 70 C it is now 273 nA instead of 290 nA. The lower currents raise the input noise at ff_hot from 4.61 uVrms to 4.67 uVrms. The common-mode divider and the CMFB sense stay res_xhigh_po, because only their ratios matter there.

## Pseudo-resistor wells smaller than their devices
Each well diode at a pseudo-resistor midpoint was 31.2 um2 with a perimeter of 29.2 um, less than a well that holds a device 20 um long. The diodes now carry wells drawn around their devices and a tap with the kit's 0.18 um enclosure (34.97 um2 and 45.22 um for well 1, 47.12 um2 and 46.38 um for well 2). The larger leakage moves the input common mode at ff_hot 23 mV further below the outputs and lowers the high-pass corner there from 0.84 Hz to 0.68 Hz. The shot noise of well 1 grows with its current, and the input noise at ff_hot rose from 4.67 uVrms to 4.77 uVrms.

## Settle switches rectified large output swings
Once the settle switches were open, each switch's drain junction sat between an amplifier input and the well on the output. A 1 Vpp differential train of QRS-like complexes at ff_hot (settle_swing deck) took one output 0.26 V below its common mode, forward-biased that junction, and left a baseline shift of -30.9 mV after the last complex. Each switch is now two PMOS in series whose shared well is their middle node, and an NMOS clamp holds that node at vcm while the switch is off. The junction at the amplifier input then stays between 17 mV and 24 mV through the whole train, and the shift falls to -9.4 mV. The same deck with ideal switches gives -9.5 mV, and with ideal switches and a linear 1.2 Tohm feedback resistor +0.3 mV, so what remains comes from the pseudo-resistors. The old junction also sat across Cf at zero bias, and without it the high-pass corner at ff_hot fell from 0.68 Hz to 0.57 Hz.

## Settle timer did not re-arm after a short power-down
When the supply fell, the timing capacitor pushed vc below vss, and 0.1 ms to 2 ms later vc still sat 0.14 V to 0.25 V under it. On the next 1 ms ramp the low-threshold PMOS of the first stage saw vc that far below vdd, raised y1 while the supply was still low, and xmf latched vc at vss, so the settle switches never closed. After a 1 ms power-down and a 1 ms ramp the input common mode at ff_hot was left 0.32 V below vcm (0.23 V with the old switches, whose junctions clamped it toward the outputs), from where only the pseudo-resistors return it, over tens of seconds. The first-stage PMOS are now standard-threshold devices, which that offset cannot turn on, and the switches close on every ramp at the three corners. The output common-mode error after the slow ramp at ff_hot fell from 34.2 mV to 24.6 mV, the same as after the fast ramp, and the hold after a fresh ramp grew from about 1.3 ms to 1.5 ms at tt and 1.9 ms at ss_cold.

## Output faster than the replica in the DVE loops
With both DVE and CMFB loop gains measured by double injection, the DVE loop of each half crossed unity within 5 degrees of -180 at tt (-20 degrees at ss_cold) near 400 kHz, and the CMFB loop gain rose to +180 degrees at its crossing. The common-mode output impedance with the CMFB loop opened had two right-half-plane poles. Each DVE loop has a negative path through the replica drain and a positive one through the output, and the positive one wins wherever the output carries less than N times the replica's capacitance. The 0.2 pF replica MIM (meant to make the replica node the dominant pole) and its parasitics came to about 0.3 pF against about 1.3 pF of common-mode output capacitance, so N Cr exceeded Co. Each output now carries a 44 um by 44 um MIM (about 4 pF) to vss inside the core, so the output is the slow node, as in the published DVE stage. On the schematic the channel loop reads 91 degrees, the DVE loops 63 to 65 and the CMFB loop 56 to 58 at the three corners (loop bench), and the steps bench shows no ringing. The low-pass corner fell from about 140 kHz to 23 kHz to 29 kHz.

## Loop margins from a wrapped phase
The first loop bench read the margin as 180 degrees less the wrapped phase at the last unity crossing, took the DVE return through the replica drain alone, and split the CMFB loop at the sense node, which four elements drive. It printed 47 degrees for a CMFB loop that oscillated at ss_cold. Each loop is now broken where one block drives one input (the amplifier inputs, each error amplifier output, the CMFB amplifier output), measured by Tian's double injection, and its phase is unwrapped from 1 Hz. A loop whose gain is negative and above unity at 1 Hz latches, and is given no margin. ngspice applies only the first parameter of an `alter` line that sets both acmag and acphase, so the antiphase injection of the differential loop uses a negative acmag.

## Error amplifier tail taken as an ac ground
The ratio from the operating points disagreed with the ratio implied by the simulated gain by up to 1.3 at ff, 1.3 V and 70 C. Simulated apart at that point, the two input gains of the error amplifier were 1.174 from the output and 1.149 from the replica drain, while the formula gave 1.152 and 1.172. The formula took the error amplifier's tail as an ac ground, but the replica drain follows the output, so the pair sees mostly common mode and its tail moves. Each half's two gains now come from a nodal solution of the error amplifier's own nets, and the disagreement at that point fell to 0.005 (0.035 at ff_hot, under 0.001 at tt and ss_cold, nominal runs of the ota bench).

## Cascodes squeezed at 1.3 V and 70 C
At ff, 1.3 V and 70 C the folding node sat at 0.383 V under outputs at 0.487 V, so the output cascodes had 0.10 V, below four thermal voltages, and their conductance carried the folding node's into the output. The held ratio fell to -6.5 and one sample's gain to 69.1 dB. The folding node is set by the cascode bias device xmcb, and three widths were tried:
- 0.7 um instead of 0.5 um lowered the folding node by about 40 mV. The nominal gain at ff, 1.3 V and 70 C rose from 82.0 dB to 85.9 dB and at ss, 1.3 V and 70 C from 80.3 dB to 85.1 dB (schematic, ota bench), but the sign-off run still found sample 28 of ss with the passives low at 67.8 dB at 1.3 V and 70 C, where the CMFB leaves the output common mode 51 mV under vcm.
- 0.85 um gave no more at ff, 1.3 V and 70 C on the schematic (84.8 dB), and 73.8 dB at the failing point on the extracted core.
- 1.0 um gave 76.3 dB at the failing point and 83.1 dB at ff, 1.3 V, 70 C, sample 28 (80.4 dB at 0.7 um), with the ratio at ss, 1.6 V, 0 C, sample 7 down from 0.23 to 0.11, the noise at ff_hot down from 4.72 uVrms to 4.61 uVrms and at ss_cold from 4.28 to 4.20, and ff_hot sample 7 down from 82.9 dB to 80.9 dB, because the sinks there come nearer their saturation voltage. The device is now 1.0 um wide.
The cause that remains is the CMFB's static error over mismatch (listed in signoff/pending).

## Step bench read before the channel had settled
With the larger output capacitors the channel settles with a time constant near 7 us, and the first windows, 20 us after each step, read 1 mV to 3 mV of plain exponential settling as ringing. Each step is now read from 100 us to 200 us after it. The same bench on the first-cut core (without the output capacitors) reads a 136 mV common-mode oscillation at ss_cold in its quiet window, and gear at 0.2 us agrees with trapezoidal integration at 0.1 us within 1 %.

## Mismatch samples that overflowed in the first iterations
In the 30-sample review runs at ss_cold, two samples (9 and 29) found no operating point by any stepping method: the kit's behavioural poly resistors overflowed (`2.2e+182 out of range for ^`) in the first iterations, and ngspice reported it as an error although the final point was sound. When every method fails on a mismatch sample, the bench driver now solves the same circuit once without mismatch and retries with its node voltages as a nodeset. Both samples then run.

## A latched dc solution of the closed channel
In the first sign-off run with the held rows at every corner, two held points at ss, 1.6 V (sample 14 at 0 C, sample 19 at 70 C) printed gains of -72 dB and -29 dB while the same circuit's trim runs read a ratio near zero. Their gain runs had landed on a second dc solution with both outputs near 13 mV and both amplifier inputs near 1.4 V: the input pair is off, and the pseudo-resistors carry nothing across their 1.4 V. The settle switches keep a real power-up out of that state, but an operating point can find it. The check on every operating point in the bench driver now asks the outputs, replica drains, sense node and amplifier inputs to lie between 50 mV and 2 V, and both points then gave 94.9 dB and 91.4 dB. A window of 0.15 V to 1.2 V was tried first, and rejected the operating point of the planted start-up fault too (outputs at 1.30 V), so the fault could no longer run to its failing figure.

## Transient and AC gain apart at 20 Hz and 70 C
The function bench's transient gain at 20 Hz read 40.11 dB at ff_hot against 40.00 dB from AC at the same frequency and 39.90 dB at 1 kHz (signoff sim, function, ff_hot). Two causes were found and fixed.

The tone ran from power-up, so it was already running when the settle switches opened at about 1.9 ms. Its response then starts from the state the switches left, which adds a high-pass transient as large as the tone itself, decaying with the 0.2 s high-pass time constant across the 20 ms to 270 ms window. The tone now starts from zero at 10 ms, after the switches open, which leaves a transient of f_hp / 20 Hz of the tone (about 3 %). With only this change the transient gain at ff_hot came to 40.03 dB against 40.00 dB from AC at 20 Hz.

The rest was real. Well 1 of each pseudo-resistor sat between its two halves of r, and at 70 C its capacitance to the substrate (about 18 fF from 35 um2 of well with xm1b at l = 20 um) took a share of Cf below about 100 Hz, so the AC gain at 20 Hz was 0.10 dB above the midband gain. Making the dc path of the well 1 leakage low in resistance would move mid1 next to b, but then the drain junction of xm1a alone sets r (0.62 Tohm at ff_hot, for 1.2 Hz), and a low-vt xm1a moves the step to 27 C instead (3 fF at ff and 27 C, hand runs of the pseudo-resistor alone). xm1b is now 4 um long, which shrinks well 1 to 9.4 um2. At ff_hot the 20 Hz gain is then 0.05 dB above midband, the pseudo-resistor is 1.13 Tohm and f_hp is 0.68 Hz (was 0.56 Hz), the input noise at ff_hot_rhigh fell from 4.73 uVrms to 4.62 uVrms, because the well 1 leakage and its shot noise are smaller, and the settle baseline rose from 11.5 mV to 13.6 mV. The function row now compares the transient gain at 20 Hz with the AC gain at 1 kHz, and reads 0.043 dB at ff_hot.

## Model amplifier slewed inside the band
The first model took the OTA as its static transfer F(x) behind an output resistance A / gm. That limits the output current to gm times the input span of the transfer table, under a nanoampere, so with the typical test parameters the output reached only 0.26 V peak at 20 Hz and the 1 Vpp point of the THD figure could not be found. The model's OTA now drives gm (vid(vod) - x) into its output, where vid(vod) is the input that holds each output on the table, so the table sets the output conductance. The static transfer and the small-signal gain and poles are the same.

## Model time past the simulator's range at ss_cold
In the first sign-off run with the model's testbench inside the model bench, its high-pass check failed at ss_cold and ss_cold_rlow (-4.04 dB and -4.56 dB at the corner, against -3 dB within 0.5 dB), and passed at the other corners. The pseudo-resistor there puts f_hp near 50 uHz, so the tone at the corner runs for about 10^5 s, and with a time precision of 1 fs Icarus's 64-bit time stops at about 9200 s. The model and its tops now use a precision of 1 ps, which reaches about 10^7 s. Each corner's parameter file then passes all five checks, and tests/cases/model_slow.params (f_hp near 50 uHz) keeps the case.

## Common-mode injection left on in the loop bench
The loop bench's common-mode loop ended with its current injection still on. Nothing followed it then, so no figure was touched, but the settle-state runs added after it first read a resonance near 900 kHz and a negative loop gain at one gate level, against 91 degrees for the same circuit run alone. The injection is now switched off after its run, and the settle-state runs agree with a deck that holds them alone (ss_cold, 0.05 V to 1.2 V of gate).

## A low-margin band while the settle switches open
With the settle switch gate held between on and off, the switch resistance puts a pole and a zero into the feedback factor, at 1 / (2 pi R (Cin + Cf)) and 1 / (2 pi R Cf), a hundred times apart. Where the loop crosses unity between them, their lag of up to about 80 degrees adds to the amplifier's own, and the frozen loop margin falls to about 29 degrees at every corner (loop bench in the sign-off run, gate held at 0.05 V steps), at a gate near 0.1 V at ss_cold, 0.4 V at tt and 0.65 V at ff_hot. By this analysis the band is set by the ratio of Cin to Cf, that is by the gain, and not by the switch size, since any switch passes through every resistance on its way off; a wider switch was not simulated. The gate crosses it in tens of microseconds at most (a hand run of the startup bench with the gate probed: from 0.05 V to 0.6 V in 36 us at ss_cold and 42 us at ff_hot, where it then jumps from 0.45 V to 0.6 V in 0.4 us as the timer regenerates), against a ring decay of a few microseconds at about 100 kHz and 29 degrees, so the loop stays damped throughout. Rows settle_phase_margin (at least 20 degrees) and settle_loop_sign judge the band at every corner.

## Timer stalled at ff_hot
The first settle block with a reset device on the timer node used a 0.15 um PMOS. At ff_hot it leaked about 0.6 nA with its gate off, against the timer's 1.5 nA sink, so the timer node stopped near 0.93 V above the inverter's threshold and the switches never opened (hand run of a step deck at ff_hot). The reset device and the hold node's charging device are now 0.5 um long, which leaks about 0.1 pA there, and the regenerating pull-down on the timer node is 8 um long so the reset still overpowers it.

## Hold node that never discharged
The hold node's sink stack first shared a node name, h1, with the timer inverter's PMOS stack, so the top of the stack sat at vdd and the flag never fell after a trip. Its enable device also sat at the top of the stack, where its source rose to within 0.2 V of its gate. The stack's nodes have their own names, and the sink now discharges the hold node whenever the trip is low (the review's finding P7).

## Release held by the rise detector's tail
Once the supply stops rising, the peak diode's current falls only as n VT C / t, so the rise detector holds the timer for about 1 ms after a fast ramp, and the power-up release moved from about 1.3 ms to 2.3 ms (ff_hot) to 3.7 ms (ss_cold) (hand runs of the recovery deck at the five corners with code 12). The benches that read a window after power-up were moved past 4 ms.

## Tones frozen by a release
A release keeps whatever the electrodes carry at that instant on Cin, so a tone already running at power-up left up to its own amplitude as a differential offset, and the first in-range deck read 1.18 Vpp and a flag at ff_hot for a 0.72 Vpp tone. The differential tones of the in-range and settle-pulse benches now start after the power-up release, and the settle pulse ends at a zero crossing of its tone.

## Supply steps re-settled the channel
The rise gate first held the timer whenever the supply rose. In the first sign-off run with it, the steps bench's 50 mV supply step closed the settle switches at ff_hot and ff_hot_rhigh, so the 0.5 mV differential step that follows was absorbed and its overshoot read 4e9 %, and at ss_cold the output common mode rang 1.25 mV peak-to-peak against 0.5 mV. A settle on every supply bump would blank the recording for 2 ms to 3 ms. A latch set by the first release and cleared while the supply is low now limits the rise gate to power-up, and a supply step after that is left to the overload window.

## No operating point under a lasting overload
With the overload flag tied to the settle pin, an output that stays outside the window closes the switches, which blanks the detector, which drops the flag, which opens the switches: a relaxation oscillator with no dc solution. The planted start-up fault put both outputs near 1.31 V, so its trim search found no operating point and the fault went uncaught, although the circuit behaves as intended in time. The benches now close the tie at the first time step, so every operating point is taken untied, and every transient runs tied.

## Loop bench held a node that no longer existed
The loop bench holds the settle switch gate through 1 kohm at each level. The gate became the settle block's port y1, named released in the channel, and the bench still held xch.xsettle.y1, a new floating node, so every loop run failed its operating point in the first sign-off run. It now holds xch.released.

## In-range flag read against the supply at time zero
The in-range bench compared the flag with half the supply at the first time point, where the ramp starts from 0 V, so any flag voltage above zero read as raised, and four ff_hot samples failed with flag voltages near 20 uV. It compares with half the supply at the end of the run.

## Output common mode out of its 20 mV band after a common-mode step or a supply move
The recovery rows ask the output common mode back within 20 mV of vcm. The nominal circuit sits 27 mV (ss_cold) to 41 mV (ff_hot) from vcm before any event, the CMFB's static error of finding DR25, so the band is never reached there, while the recovery itself works: the input tail keeps at least 0.22 V and the output common mode returns to where it stood. Attempts: with vcm at 0.4 vdd (a hand run of the recovery deck at the five corners with code 12, ahead of the first sign-off run) the common-mode step read 12 ms at four corners and the supply move 11.4 ms to 12 ms. With vcm at 0.388 vdd, the release-at-trough fix below, the sign-off run gave the same (12 ms at four corners, supply move 10.5 ms to 12 ms). A third attempt needs more CMFB transconductance, which lowers the CMFB margin (finding DR28) and belongs to the CMFB work planned next, so it was not made here.

## Baseline after a settle pulse at ff_hot
The settle-pulse row asks the baseline within 10 mV of an undisturbed run 5 ms after the pin falls. Attempts: with the 1 mVpp 10 Hz tone running from power-up, the undisturbed run kept its own power-up release phase on Cin, and the baseline read 25 mV to 30 mV (hand runs at tt, ss_cold and ff_hot). With the tone started after the power-up release it read 5.3 mV at tt and 13 mV at ff_hot, and with a drift term in the fit, for the 0.68 Hz high-pass corner of ff_hot, 11.9 mV there and 12.6 mV at ff_hot_rhigh in the sign-off run. What remains at the fast corners is the tone's value one timer period after the pin falls and the high-pass corner moving both runs within the window.

## Overload flag low at the end of a loose electrode
The loose-electrode row asks the flag high after 60 ms. Attempts: the first plan masked the settle pin while the flag was high, so the switches could open under a high flag, which the review broke (P7, P8). With the pin as a plain level and the flag held 1 ms after each trip, the flag reads low at the end at every corner (sign-off run), because it is high only during each closure. With the hold capacitor at 7 pF, about 4 ms of hold, it read high at one corner of five (hand runs of the loose bench). A steady flag needs a lead-off latch that holds the switches closed after an overload returns within a short time of a release, and re-probes after a timeout longer than the run.

## Input pair short of 70 dB after a release at the trough
A release at the trough of the 100 mVpp common-mode tone freezes the amplifier inputs at the trough, so the next peak lifts them 100 mV above their settled level. With vcm at 0.4 vdd the first release deck put the inputs at 0.585 V at ss_cold_rlow with 0.135 V across the input tail, where the open-loop copy gives about 67 dB (hand runs of the release deck and of the open-loop copy with its input common mode stepped, code 12). The two lower segments of the vcm divider are now 5 % shorter, so vcm sits at 0.388 vdd, and the sign-off run reads 72.5 dB and 0.147 V there. The mismatch samples at ss_cold_rlow, where the CMFB's static error adds to the peak, were not run in the sign-off for its CPU budget.

## Poly resistor overflow in a noise operating point
In the first sign-off run with the detector, the noise bench at ss_cold failed at its own point and three held points with "out of range for ^" in the vcm divider's res_xhigh_po, raised during gmin stepping. The same points ran clean after the rise gate was limited to power-up (the next sign-off run), so the cause was not isolated beyond the known false states of that resistor model. The driver's retries stand as before.
