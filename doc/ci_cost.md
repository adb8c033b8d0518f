# CI cost

The CPU that a full sign-off spends in each bench: the runs that it makes, the CPU of one run,
and their product. The budget of the whole `.ci/run` is 9,000 s of CPU (user plus system),
from Ulura architecture, section "CI budget".

## Runs

A row runs at its corners (every corner where it names none), at each combination of its held
conditions, and at each of its samples; a row with samples and no corners runs at the typical
corner. Rows of one bench share a run where corner, conditions and sample agree. A planted
fault with `fails = "spec:ROW"` runs that row again on the patched project.
`python3 scripts/ci_runs.py signoff/ulura.toml signoff/ulura_ota_core.toml` prints the counts.

## CPU of one run

Each figure is the user plus system CPU of the bench's command run alone on the header and
netlist of a run folder that `signoff sim` wrote, as
`tclsh scripts/bench_cpu.tcl FOLDER ROOT COMMAND...` does, on the 8-core machine of the
project with at most three simulations at a time. Before is revision e355afa
(`tclsh benches/run.tcl BENCH`: six ngspice starts a run for the ota bench, five for the search
and one for each deck); after is this revision (`tclsh tcl/bench.tcl BENCH`: the search and
the decks of a run in one ngspice process in pipe mode, transients with longer steps where
nothing is read). The run is at tt without mismatch unless the last column says otherwise; the
same runs at ss_cold cost between a sixth less and a third more (listed below the table).

| Bench | Runs | Before, s | After, s | Total before, s | Total after, s | Run |
|---|---:|---:|---:|---:|---:|---|
| ota | 750 | 8.41 | 3.02 | 6,309 | 2,266 | mean of six mismatch runs at tt: samples 1 and 2 at 1.5 V and 27 C, sample 1 at 1.3 V with 0 C and 70 C, sample 2 at 1.6 V with 0 C and 70 C |
| ota, drawn-core configuration | 3 | 6.95 | 2.16 | 21 | 6 | tt |
| channel | 5 | 5.24 | 2.44 | 26 | 12 | tt |
| noise | 5 | 5.78 | 2.55 | 29 | 13 | tt |
| cmrr | 30 | 5.35 | 2.50 | 160 | 75 | tt |
| loop | 5 | 16.70 | 11.03 | 84 | 55 | tt |
| power | 1 | 9.69 | 6.88 | 10 | 7 | tt |
| startup | 5 + 5 in its fault | 79.19 | 25.72 | 792 | 257 | tt |
| function | 5 | 59.38 | 19.92 | 297 | 100 | tt |
| model | 5 + 5 in its fault | 71.88 | 30.92 | 719 | 309 | tt |
| steps | 5 | 37.81 | 23.37 | 189 | 117 | tt |
| swing | 5 | 112.43 | 33.32 | 562 | 167 | tt |
| settle_swing | 1 | 71.43 | 35.22 | 71 | 35 | ff_hot, its only corner |
| Tcl tests | 1 | 12.84 | 13.66 | 13 | 14 | `tclsh tests/tcl/all.tcl` |
| Sum | | | | 9,281 | 3,433 | |

The same runs at ss_cold, after: channel 3.09, noise 3.21, cmrr 2.91, loop 13.04, power 7.98,
startup 26.16, function 20.42, model 25.70, steps 25.99, swing 27.90, settle_swing 34.66 and
ota without mismatch 2.86.

## Benches added for recovery

These were timed as `signoff sim signoff/ulura.toml BENCH --corner tt --samples 0` with six
such runs at a time on the same machine, so each figure also carries the sign-off tool's own
start and the load of the other five. The startup bench gained its run to 12.4 ms when the
power-up release moved past 3.7 ms, and its 10 ms ramp went to the ramp bench.

| Bench | Runs | CPU of one run, s | Total, s |
|---|---:|---:|---:|
| startup | 5 + 5 in its fault | 46.2 | 462 |
| ramp | 5 | 36.2 | 181 |
| recovery | 5 | 27.5 | 138 |
| settle_pulse | 5 + 5 in its fault | 22.8 | 228 |
| loose | 5 | 53.5 | 268 |
| window | 35 | 15.4 | 539 |
| noise, held points added | 25 | 3 | 75 |

## Whole run

The sign-off run of the recovery work, made in the working tree with every bench above, took
7,651 s user and 531 s system for signoff/ulura.toml (23 minutes on eight cores) and 46 s user
and 4 s system for signoff/ulura_ota_core.toml. A clean clone's whole `.ci/run`, with an empty HOME
and ../shared beside it, took 7,351 s user and 521 s system, 7,872 s in all, in 22.5 minutes on
eight cores at commit 45a40b0, and 8,745 s user and 588 s system, 9,333 s in all, in 26.1 minutes
at commit f7edcdb, which changed only documents. Against the 9,000 s budget the run is therefore
not yet met with margin: the same benches vary by a fifth between runs on this machine.

Before the recovery benches were added, the estimate stood as follows. The clean-clone run of
Design review of the architecture, DR22, measured 20,024 s user and
964 s system, 20,988 s in all, where the table's before column sums to 9,281 s. The table holds neither
the rest of that run (the layout's build, extraction and LVS, the faults' patched builds) nor
its load: its runs were made at most three at a time, where signoff runs as many at a time as
the machine has cores. This page does not split the difference. Scaled by the same factor, the
3,433 s after give about 7,760 s for the whole run: under the 9,000 s budget, and above the
6,500 s aimed at before the recovery benches are added. Two thirds of what is left is the ota
bench, whose run is now one read of the circuit (about 0.6 s), an operating point for each of
its seven or eight ac runs (four or five in the search, two at the chosen code, one at code 8)
and one more checked before the gain at code 8, two saves of the 863 device vectors that the
DVE measure reads, and one reset where the held supply differs from the search's. Only a
clean-clone run of `.ci/run` measures the whole.

## Figures before and after

The same runs as the table, at tt and ss_cold, and at ff_hot for settle_swing. Identical to
every printed digit: all sixteen figures of the ota bench at tt, at ss_cold, in the six mismatch
runs and in the drawn-core configuration at tt, and every figure of channel, noise, cmrr, loop
and power at both corners, of model at tt, and of swing at tt but its searched ratios. The
others (the fast ramp's values before are read from the deck's output):

| Bench | Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---:|---:|---:|---:|
| startup | vocm_error_mv, fast ramp | 9.872776 | 9.872849 | 26.79631 | 26.79626 |
| startup | vocm_error_mv, slow ramp | 9.872712 | 9.873086 | 26.79650 | 26.79648 |
| startup | vod_mv, fast ramp | 1.696e-4 | 1.759e-4 | 9.15e-6 | 1.076e-5 |
| startup | vod_mv, slow ramp | 1.600e-4 | 1.606e-4 | 8.97e-6 | 1.079e-5 |
| startup | replica_error_mv, fast ramp | 0.5583354 | 0.5583407 | 2.379140 | 2.379145 |
| startup | replica_error_mv, slow ramp | 0.5584905 | 0.5584919 | 2.380104 | 2.380107 |
| steps | dm_quiet_pp_mv | 1.559e-5 | 1.936e-5 | 5.879e-6 | 6.268e-6 |
| steps | cm_ring_pp_mv | 1.0e-4 | 1.0e-4 | 1.1e-3 | 1.2e-3 |
| steps | dm_ring_pp_mv | 2.600e-3 | 2.610e-3 | unchanged | unchanged |
| steps | dm_step_mv | 49.76440 | 49.76439 | 49.73858 | 49.73859 |
| steps | dm_overshoot_pct | unchanged | unchanged | 1.8296e-3 | 1.8095e-3 |
| function | gain_db | 39.95978 | 39.95978 | 39.94849 | 39.94850 |
| function | gain_error_db | 7.8735e-3 | 7.8668e-3 | 5.4819e-3 | 5.4881e-3 |
| function | output_cm_settle_v | 0.6097299 | 0.6097313 | 0.4926490 | 0.4926578 |
| function | input_cm_settle_v | 0.6157714 | 0.6157447 | 0.4960924 | 0.4960560 |
| settle_swing | baseline_error_mv | 1.363292 | 1.356692 | 0.6744939 | 0.6763054 |
| settle_swing | swing_vpp | 1.007338 | 1.007306 | 0.9058399 | 0.9059394 |
| swing | gain_zero_db | 90.3056 | 90.3056 | 87.6028 | 87.6001 |
| model | gain_db | unchanged | unchanged | 39.9434924 | 39.9434929 |
| model | thd_db | unchanged | unchanged | -27.4106498 | -27.4126914 |
| model | gain_error_db | unchanged | unchanged | 4.924e-4 | 4.929e-4 |

At ff_hot, settle_swing's baseline_error_mv reads 13.55931 mV before and 13.55893 mV after, and
its swing_vpp 1.020469 V and 1.020460 V. Before, the driver printed a name once, so of the
startup bench's two windows only the slow ramp's values reached signoff; both are judged now.
The swing bench's search now runs on the channel alone, which moves its searched ratios in the
fourth digit (untrimmed -1.32766 to -1.32783 at tt) and leaves the code (13 at tt, 12 at
ss_cold) as it was.

The planted faults still fail their rows after the change: with the start-up injector left on,
the startup bench reads iref_error_pct 79.6 % at tt (limit 5 %); with the feedback capacitors
drawn as two units, the model bench reads gain_db 34.02 dB at tt (limits 39.5 dB to 40.5 dB).
