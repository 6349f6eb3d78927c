# Performance

## Sweep

The default sweep holds 225 points: five beta values, one pu, five corners, three supplies and three temperatures. Each point gives four butterflies with the N-curve, the write trip of each side, the saturation currents, two leakage operating points, the Qcrit bisection for two pulses, one write transient and the retention grid.

Each point is one ngspice deck that loads the models of its corner, and all 225 decks wait in one queue. A worker takes the next deck as soon as its last one ends, so every core stays busy until the queue is empty. Starting ngspice and reading the corner's models takes 0.17 s (median of ten `ngspice -b` runs of a deck that holds only the model line and the bitcell of the point below), against about 12 s for the point's analyses, so loading the models once a point costs little.

The sweep was timed with `make sweep-timing` at commit 5acb8a4 on a clean clone, on a machine where `nproc` gives 8 and nothing else ran during the parallel run. The target runs the default sweep twice in one call, first with `-jobs 1` and then with the core count. Both runs wrote the same results.csv byte for byte.

| run | wall time | time a point |
| --- | --- | --- |
| `mold sweep -jobs 1` | 3002 s | 13.3 s |
| `mold sweep` (8 jobs) | 364 s | |
| ratio | 8.2 | |

A ratio above the core count cannot come from the split alone. During the first 3 minutes of the serial run one point was timed on another core (below), and the serial run as a whole took 13.3 s a point against 12.5 s for the point timed alone, so the machine was slower during the serial run than during the parallel one. Measured against the single point, 225 points on 8 cores need at least 225 × 12.5 s / 8 = 352 s, and the parallel run took 364 s, 97 % of that bound.

## Monte Carlo

`mold mc -runs 400` at the chosen sizing was timed at commit d5ff4af on a clean clone of the same 8-core machine, three times with one job and three times with the core count, the runs alternating. Each sample is one deck with its own ngspice, so the work splits into 400 parts. The figures are whole-process medians.

| run | wall time | CPU time |
| --- | --- | --- |
| `mold mc -runs 400 -jobs 1` | 229.1 s | 231.6 s |
| `mold mc -runs 400` (8 jobs) | 28.4 s | 215.1 s |
| ratio | 8.0 | |

The pairs spread from 6.9 to 8.1 in wall-time ratio. A sample takes 0.54 to 0.58 s of CPU. `make mc-timing` at the same commit gave 287 s with one job and 28 s with eight. Single runs of one sample's deck took 0.50 to 0.73 s on the same machine, so the serial figure of that one call includes a slow stretch of the machine.

## Column bench

`signoff sim signoff/sram6t.toml column --corner ss_1v08_hot` was run three times in a row at commit 46ffc03 on the same 8-core machine, with nothing else running. The command extracts the column and runs the bench's two transients of 1.4 ns, one for each stored value, on one ngspice thread. At that commit the extracted sram6t_col16 held 360 devices, 1457 capacitors and 2463 resistors. The tiling has changed since, and in the signoff run of `bash .ci/run` at commit 5dffb15 its netlist holds 360 devices, 1529 capacitors and 2479 resistors.

| run | wall time | CPU time |
| --- | --- | --- |
| median of three | 61.3 s | 61.4 s |
| range | 61.0 to 64.7 s | |

Each transient takes about 30 s for 1420 time points. `mold tile -rows 16 -cols 1` takes 0.3 s, most of it in Magic.

## Arrays and the whole CI on two cores

`signoff run` on a configuration that holds the three leaves and sram6t_array16, with `--only lvs` and then `--only pex`, was run three times each under `taskset -c 2,3` at commit 4997750 on the 8-core machine. At that commit the extracted array held 2160 devices after merging and 12746 resistors and 1147 fF of wiring. The signoff run of `bash .ci/run` at commit 5dffb15 extracts the same devices and wiring capacitance with 13002 resistors. The leaves add little to either figure.

| check | wall time, median of three | range |
| --- | --- | --- |
| LVS | 3.6 s | 3.4 to 3.8 s |
| RC extraction | 7.2 s | 6.9 to 7.6 s |

`bash .ci/run` ran once under `taskset -c 0,1` on a clean clone of commit 4997750, with an empty HOME and CI=true, while nothing else ran on those two cores. It took 9 min 6 s of wall time and 14 min 28 s of CPU time. Its signoff run printed these times for each check.

| check | time |
| --- | --- |
| drc | 18 s |
| lvs | 12 s |
| pex | 20 s |
| spec | 266 s |
| faults | 31 s |

The printed times add up to 347 s, so the unit tests, the leaves, the three arrays and the rule scripts took about 3 min 20 s or more. The 6T block thus stays inside its share of 20 minutes on two cores, and the whole CI inside the 15 minutes aimed at.

## Pattern bench

The pattern bench runs 32 cycles of 1 ns on the RC-extracted sram6t_array8, whose netlist in the signoff run of `bash .ci/run` at commit 5dffb15 holds 600 devices, 3877 resistors and 5158 capacitors with the QB labels of its top cell. It uses KLU at ngspice's default pivot threshold, a shunt of 1 TOhm from every node to ground (`rshunt=1e12`) and a largest step of 50 ps.

### Solver and step

The runs in this part took the run.sp and cells.spice that a signoff run had left for the pattern bench, edited their option and tran lines by hand, and ran them under `ngspice -b`, three to six at once on the 8-core machine, between commits 134210c and 8d27ea2. signoff extracts the same resistor and capacitor values with the nodes in another order from one run to the next. Four such extractions were kept: A and B from `signoff sim` runs of the uncommitted bench before commit 134210c, C from the `signoff sim` of `make pattern-solver` at 9e82779, and D from the signoff run of `.ci/run` at 9e82779.

KLU without the shunt stalled on some extractions at every pivot threshold (pivrel) that was tried, and ran on others. At the default of 0.001 the operating point of A needed gmin stepping and the transient then took steps of 0.4 fs, while B ran the whole 32 ns in 226 s.

| extraction and corner | run | pivrel 0.001 | 0.01 | 0.1 | 0.5 | 1 |
| --- | --- | --- | --- | --- | --- | --- |
| A, tt | first 50 ps | not passed in 300 s | 88 s | 3.7 s | 3.2 s | |
| C, tt | first 100 ps | stopped after 1 time point | | not passed in 300 s | 6.7 s | |
| D, ff | first 8 cycles | | | 3994 iterations, 253 s | not passed in 400 s | not passed in 400 s |

The default solver ran each of them, about 0.2 s an iteration against 0.014 to 0.09 s for KLU. Nodes that only capacitors hold at DC give the matrix pivots near zero: the unused Metal3 of the edge rows, which signoff ties to ground through 1e15 Ohm, and the lines behind open switches. With the shunt and the default threshold, the first 8 cycles of D took 1579 iterations and 31 s, and the default solver 1569 iterations and 333 s. The shunt draws 1.2 pA at VDD, below the leakage of one cell.

| whole run with the shunt | corner | iterations | accepted points | analysis time | smallest differential |
| --- | --- | --- | --- | --- | --- |
| A | tt | 5546 | 1880 | 104 s | 878.14 mV |
| B | tt | 5549 | 1880 | 122 s | 878.10 mV |
| C | tt | 5548 | 1880 | 101 s | 878.08 mV |
| D | ff | 5657 | 1910 | 112 s | 1215.12 mV |

These four ran at once. Before the shunt, switching the precharge and the write drivers at the same instants and a largest step of 50 ps had cut the accepted points from about 3630 to 2340. ngspice's `rusage all` on the first 8 cycles of B, with pivrel 0.1, then showed that factoring the matrix took 86 % of the time, so the run time follows the Newton iterations. Switches of 1 kOhm in place of 10 Ohm, and the data edge moved from the start of the cycle to 800 ps of the cycle before, where the drivers let go, saved a sixth of them.

| deck, first 8 cycles of B, pivrel 0.1 | iterations | accepted points | analysis time |
| --- | --- | --- | --- |
| switches of 10 Ohm, data edge at the cycle's start | 1782 | 618 | 91 s |
| switches of 1 kOhm, data edge at 800 ps | 1501 | 482 | 73 s |
| the same with trtol 20 | 1467 | 466 | 87 s |
| the same with Gear integration | 1564 | 506 | 85 s |

The analysis times come from three to six runs at once and vary more than the iteration counts.

`make pattern-solver` at commit 8d27ea2 reran the deck of one typical run with a 1 ps step and with the default solver, one ngspice each and three at once. The difference is the largest of any of the 16 bit lines at any of the 16 read strobes. The default solver with a 1 ps step was not run, since at about 0.2 s an iteration it would take more than an hour to reach the first read.

| run | solver | largest step | cycles | ngspice time | reads compared with klu_1ps | largest difference | reads compared with sparse_50p | largest difference |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| chosen | klu | 50p | 32 | 137 s | 16 | 3.78 mV | 16 | 0.00 mV |
| klu_1ps | klu | 1p | 32 | 1703 s | 16 | 0.00 mV | 16 | 3.78 mV |
| sparse_50p | sparse | 50p | 32 | 2648 s | 16 | 3.78 mV | 16 | 0.00 mV |

The 1 ps step moves no bit line by more than 3.78 mV at any read strobe, and the default solver gives the same values as KLU within 0.005 mV. Both are small against the smallest differential of any corner, 494 mV at ss. The default solver took 19 times as long as KLU at the same step.

### Run times

`bash .ci/run` ran once under `taskset -c 0,1` on a clean clone of commit 8d27ea2, with an empty HOME and CI=true, while the runs of `make pattern-solver` used other cores. It took 18 min 27 s of wall time and 28 min 18 s of CPU time, inside the 6T block's share of 20 minutes on two cores but past the 15 minutes aimed at above. signoff ran the pattern bench at the three corners in its spec check and again in the bl_q_short_pattern fault, each run beside other runs on the same two cores. The times of a run are those between the writing of its deck and of its post script's output.

| run | typical | ss, 1.08 V, 125 C | ff, 1.32 V, -40 C |
| --- | --- | --- | --- |
| spec check | 2 min 0 s | 2 min 8 s | 2 min 0 s |
| bl_q_short_pattern fault | 2 min 25 s | 2 min 24 s | 1 min 28 s |

| check | time |
| --- | --- |
| drc | 24 s |
| lvs | 17 s |
| pex | 31 s |
| spec | 542 s |
| faults | 248 s |

Against the run at commit 4997750 in the part above, the spec check took 276 s more and the faults 217 s more, and the whole CI 9 min 21 s more.

The same command on a clean clone of commit 4ed3dae, under `taskset -c 0,1` with no other run of this project on the machine, took 10 min 39 s of wall time and 16 min 49 s of CPU time. Its signoff run printed drc 13 s, lvs 8 s, pex 14 s, spec 317 s and faults 139 s. That commit adds `make -j2 all` before `make test`, the options and table tests and the floating-net check of the three arrays. The difference from the run at 8d27ea2 lies mostly in the spec and fault checks, whose decks did not change, which points to the runs beside that one on the machine as the main cause.

On the compacted bitcell, the same command on a clean clone of commit c6dfeb5 under `taskset -c 0,1` took 11 min 30 s of wall time and 17 min 54 s of CPU time. Its signoff run printed drc 12 s, lvs 8 s, pex 14 s, spec 319 s and faults 153 s.

## A point against bare ngspice

One point (beta 3, mos_tt, 1.08 V, 27 °C) was run five times by `mold sweep -beta 3 -corners mos_tt -vdd 1.08 -temp 27 -jobs 1` and five times by `ngspice -b sweep.sp` on the deck that the same command had written, in turn and on one core, at commit 5acb8a4. The figures are whole-process medians.

| run | wall time |
| --- | --- |
| `mold sweep`, one point | 12.54 s |
| `ngspice -b sweep.sp` | 12.13 s |
| overhead of mold | 0.41 s (3.4 %) |

The overhead is the difference of the two medians, and 3.4 % of the bare run. It covers starting tclsh, writing the deck and parsing its results. The pairs spread from 0.91 to 1.15, so the machine was noisy while the serial sweep ran beside them.

## Earlier timings

At commit 85de096 each corner was one deck, so at most five decks ran at once whatever the core count. The sweep then took 2007 s with one job and 432 s with eight, a ratio of 4.6 against the bound of 5.

An earlier timing run at commit 04f997a stopped on one point (ss, beta 3, 1.08 V, -40 C), where the 5/50 ps strike at 5.027 fC had not decided between holding and flipping within its 2 ns window. The Qcrit transient now runs for 5 ns.

The first timing at commit 6b7d401, before Qcrit, write, leakage and retention were added to each point, took 316 s with one job and 67 s with eight.

## The 64x64 array

`make array64` was timed at commit 70bdbff under `taskset -c 6` on the 8-core machine, while `bash .ci/run` ran on two other cores and `mold signoff` on four more. It draws the four leaves into build/array64, tiles sram6t_array64 there and runs `signoff run signoff/array64.toml --only drc,lvs`. The array measures 147.84 x 235.16 um with 5 strap rows, 8.49 um2 a bit, and its layout holds 4096 bitcells and 5082 leaves in all, 66 columns of 64 bitcell rows, 8 edge rows and 5 strap rows.

| step | wall time |
| --- | --- |
| whole run | 2 min 39 s, 2 min 35 s of CPU |
| signoff's drc | 139 s, as signoff printed it |
| signoff's lvs | 146 s, as signoff printed it |

signoff runs its checks side by side, so the two figures overlap. The run ended with SIGNOFF PARTIAL, its one open item the strap row's LVS, a tool row of signoff/pending.

## CI on 2 cores

`bash .ci/run` was timed on a clean clone at commit 2ade546 under `taskset -c 0,1`, with an empty HOME, on the 8-core machine with nothing else running on those two cores. It passed, with 734 unit tests, SIGNOFF OPEN for both configurations and every open item on the pending list. The 8T block was then timed alone in the same clone under the same taskset: its tests, tests/sram8t.test, and `signoff run signoff/sram8t.toml`. Writing its schematic with `bin/mold leaf -cell sram8t` takes less than a tenth of a second. The 6T block is the rest of the run.

| block | wall time | budget |
| --- | --- | --- |
| whole run | 14 min 04 s, 21 min 10 s of CPU | |
| 8T block | 2 min 51 s: 35 s of tests and 2 min 16 s of signoff | 20 min |
| 6T block | 11 min 13 s | 20 min |

The repairs of commit e98ecc0 add the fault access_off_pattern, which runs the pattern bench at its three corners on the faulted 8x8 array, the pattern bench on the schematic array in tests/pattern.test, the write power's hand check in tests/benches.test, and a second write trip sweep in every sweep point, Monte Carlo sample and write_trip bench. `bash .ci/run` was timed on a clean clone at that commit under `taskset -c 0,1`, with an empty HOME and CI=true, while `make datasheet` ran on four other cores and `mold sweep` on two more. It passed, with 766 unit tests and one listed miss. The 8T block was then timed alone in the same clone under the same taskset, as above.

| block | wall time | budget |
| --- | --- | --- |
| whole run | 20 min 25 s, 33 min 32 s of CPU | |
| 8T block | 3 min 02 s: 35 s of tests and 2 min 27 s of signoff | 15 min |
| 6T block | 17 min 23 s | 20 min |

Its signoff run of signoff/sram6t.toml printed drc 17 s, lvs 12 s, pex 22 s, spec 411 s and faults 284 s, against 158 s of faults in a run at commit e90b622 before the new fault. The runs on the other cores share the machine's memory and may have slowed this one.


The rule scripts of commit ad2ced5 add rules/latchup.py and rules/wide_metal.py on the three leaves and the three arrays in `make rules`, and tests/latchup.test, tests/wide_metal.test and tests/mag_gds.test to the unit tests. `bash .ci/run` was timed on a clean clone at that commit under `taskset -c 0,1`, with an empty HOME and CI=true, while `make rules-figures` ran on two other cores for its first minute. It passed, with 870 unit tests and one listed miss. The 8T block was timed afterwards in the same clone under the same taskset, while `mold signoff` ran on six other cores.

| block | wall time | budget |
| --- | --- | --- |
| whole run | 19 min 04 s, 30 min 51 s of CPU | |
| 8T block | 2 min 50 s: 35 s of tests and 2 min 15 s of signoff | 15 min |
| 6T block | 16 min 14 s | 20 min |

Run alone on views already built, in the working tree with the sources of that commit, `make rules` took 11 s, of which rules/latchup.py on sram6t_array16 took about 5 s.

The tiling of commit 70bdbff puts the edge row leaf into every edge row and strap rows at the ends of each array alone, so the extracted column and arrays are shorter, and the column bench runs each stored value twice, with the bit lines released and held. `bash .ci/run` was timed on a clean clone of commit 0167e83, which differs from 70bdbff in documents alone, under `taskset -c 2,3`, with an empty HOME and CI=true, while a run of `bash .ci/run` at 70bdbff used two other cores for its first 3 minutes. It passed, with 960 unit tests and one listed miss. The 8T block was timed afterwards in the same clone under the same taskset, with nothing else running.

| block | wall time | budget |
| --- | --- | --- |
| whole run | 20 min 18 s, 32 min 24 s of CPU | |
| 8T block | 2 min 58 s: 37 s of tests and 2 min 21 s of signoff | 15 min |
| 6T block | 17 min 20 s | 20 min |

Its signoff run of signoff/sram6t.toml printed drc 16 s, lvs 10 s, pex 17 s, spec 349 s and faults 212 s. The run at 70bdbff on cores 0 and 1, which shared the machine with `mold signoff` on four cores and `make array64`, `make area`, `make rules-figures` and `make column-hand` on two more, took 22 min 37 s.
