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
ngspice's gmin stepping sometimes lands on a state with the CMFB sense node near -28 kV, which the kit's behavioural poly resistor allows. The ota bench then reported a gain of -33 dB at tt for one sample, and the trim search had chosen its code from the same false state. A `.nodeset` of the outputs, the replica drains and the sense node did not prevent it. Source stepping alone finds the right state there but fails elsewhere (56 of 480 runs in one full run). Every run of `benches/run.tcl` now opens with an operating point whose outputs, replica drains and sense node are checked against the rails, and a run that fails the check, or falls back to a transient operating point, is repeated once with source stepping alone.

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
