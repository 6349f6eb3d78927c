# mold

mold sizes 6T SRAM bitcells on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V) from stated constraints and draws the chosen cell under logic rules. The bitcell is extracted with the resistance and capacitance of its wiring and signed off with `signoff`. The design is described in doc/design_review.rst together with the findings of its review, and the open items are listed in signoff/pending.

## Set-up

The machine provides Tcl 8.6 with tcltest, Magic, ngspice, KLayout, netgen and the IHP SG13G2 kit under PDK_ROOT. The project also needs `signoff`, the sign-off command of the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands run the project from a clean clone.

    make          # draws the bitcell on the default sizing
    make test     # runs every test, then signoff run signoff/sram6t.toml

`bash .ci/run` installs what the project needs, runs `make test` and prints signoff/pending.

## Commands

`bin/mold` runs the subcommands of the Tcl ensemble `mold`, which is loaded with `package require mold`.

| command | what it does | output |
| --- | --- | --- |
| `mold leaf [-beta B] [-pu P] [-wpg 0.15um] [-l 0.13um] [-kit ihp-sg13g2] [-chosen sizing/chosen.tcl] [-build build]` | draws sram6t_bitcell in Magic and writes its schematic from the same sizing | build/mag, build/gds, build/cells |
| `mold select [-qmin 3fC] [-tmax 200ps] [-pmax 20uW] [-results build/sweep/results.csv] [-pick snm\|area] [-choose] [-chosen sizing/chosen.tcl] [-rows signoff/selection.toml]` | finds the sizings that meet the constraints at their worst swept condition, and with `-choose` records the pick | the feasible set and the pick; with `-choose` also sizing/chosen.tcl and signoff/selection.toml |
| `mold sweep [-beta {1 1.5 2 2.5 3}] [-pu 1] [-wpg 0.15um] [-l 0.13um] [-corners {mos_tt mos_ss mos_ff mos_sf mos_fs}] [-vdd {1.08 1.2 1.32}] [-temp {-40 27 125}] [-rise {2ps 5ps}] [-fall {20ps 50ps}] [-jobs N] [-build build]` | simulates every combination of sizing and condition on the schematic | build/sweep/results.csv, a summary table |
| `mold mc [-beta B] [-pu P] [-wpg 0.15um] [-l 0.13um] [-chosen sizing/chosen.tcl] [-runs 40] [-first 1] [-seed 7] [-corner mos_tt] [-vdd 1.08] [-temp 27] [-jobs N] [-build build]` | simulates read SNM, hold SNM and write trip of one sizing over mismatch | build/mc/results.csv, build/mc/summary.txt |

Without `-beta` the whole sizing of the `-chosen` file is drawn or simulated (beta, pu, PG width and length), and `-pu`, `-wpg` and `-l` are refused, so that the cell is the selected one. With `-beta` the other ratios default to pu 1, 0.15 um and 0.13 um. Widths and lengths need their unit. PG has the width `-wpg`, PD has beta times that width, and PU has pu times it. Every width is snapped to the 5 nm grid, and the snapped value is the one reported. An unknown option, a kit other than ihp-sg13g2, a value without its unit and a width under the kit's 0.15 um stop the command with a message that names the option.

## Sweep

`mold sweep` takes every option as a list, and every combination of beta, pu, PG width and length is sized by the rules of `mold leaf`. Corners are the process corners of cornerMOSlv.lib, VDD is in volts and temperature in degrees Celsius, both as plain numbers. `-rise` and `-fall` give the Qcrit pulses in pairs, and the smallest charge over all pulses is reported. `-jobs` is the number of ngspice runs at a time and defaults to the core count. All options are checked before the first simulation.

One deck is written for each point in build/sweep/CORNER/pN/, where N numbers the points of the corner, and it runs there with the kit's .spiceinit and one ngspice thread. The deck loads the corner's models once and holds one cell, whose sources take their values from parameters, and its control script runs each analysis with `alterparam` and `reset`. The decks wait in one queue in the order of the results, and each worker takes the next deck as soon as its own is done, so that all `-jobs` workers stay busy until the queue is empty. Every analysis of a point is the one of the matching bench in benches/, and the figures are taken by the same code. The output is kept in sweep.log in the same folder. Each finished point prints one progress line, and the end of the sweep prints the worst figures of each sizing. A point fails when ngspice prints an error, exits with an error, runs an analysis at another temperature or leaves a curve out, or when a sweep does not start and end in its intended states. Each failure is printed with its corner and log, the rows that did finish go to results.partial.csv, and the command exits non-zero.

| column | unit | content |
| --- | --- | --- |
| corner | | process corner |
| beta, pu | | ratios of the sizing |
| wpg_um, wpd_um, wpu_um, l_um | um | snapped widths of PG, PD and PU, and the length |
| vdd_v, temp_c | V, C | supply and temperature |
| read_snm_mv, hold_snm_mv | mV | SNM of the read and hold butterflies, smaller lobe |
| write_trip_mv | mV | BL voltage at which Q and QB cross, BL swept down from VDD with the wordline on |
| svnm_mv, wtv_mv | mV | N-curve voltages from A to B and from B to C |
| sinm_ua, wti_ua | uA | N-curve peak currents between A and B and between B and C, as magnitudes |
| current_ratio | | saturation current of PD over that of PG, both at VGS = VDS = VDD |
| qcrit_fc, qcrit_rise_ps, qcrit_fall_ps | fC, ps | smallest critical charge over the pulses, and the pulse that gave it |
| write_time_ps, write_power_uw | ps, uW | write of 1 into Q, as in the write bench |
| leakage_pa | pA | standby current, the larger of the two stored values |
| drv_mv | mV | retention voltage |

The N-curve is the current into Q while Q is swept from 0 to VDD with the wordline on and both bit lines at VDD. A and C are its stable zeros and B the metastable one. C is the end of the sweep when the current stays negative up to VDD. `make sweep` runs the default sweep.

The sweep simulates the schematic, whose models estimate the wiring with their pre-layout parameters. The extracted cell is slower. At tt, 1.08 V, 27 C the write time of the beta 2 cell is 65 ps on the schematic (`mold sweep -beta 2 -corners mos_tt -vdd 1.08 -temp 27`) and 91 ps on the extracted cell (`make signoff`), both at commit 04f997a, so a constraint on the write time that the sweep meets by a small margin has to be confirmed on the layout.

## Monte Carlo

`mold mc` simulates one sizing at one corner, supply and temperature with the kit's mismatch, so that the spread of a candidate can be seen before it is drawn. Each sample gives read SNM, hold SNM and write trip, taken by the analyses and the code of the sweep. The corner's section with mismatch (mos_tt_mismatch for mos_tt) is loaded, and a corner whose library has no such section is refused. The beta must lie within the range of the default sweep, 1 to 3.

Sample k of seed S runs with the ngspice seed 100000 S + k, so every sample has its own seed, a run of 4 samples gives the first 4 of a run of 400, and `-first k -runs 1` repeats sample k alone. The seed is a whole number from 0 to 42948 and the samples are numbered from 1 to 99999, so that every ngspice seed fits in 32 bits. Each sample is one deck in build/mc/samplek/, in the queue and on the workers of the sweep, and each finished sample prints a progress line. The results go to build/mc/results.csv in sample order, with the columns sample, seed, read_snm_mv, hold_snm_mv and write_trip_mv. build/mc/summary.txt gives, for each figure, the mean, σ with the divisor n − 1, the mean less 3σ and the smallest value with its sample. A sample that fails leaves the finished rows in results.partial.csv, writes no summary and ends the command non-zero. `make mc` runs 40 samples and `make mc-long` 400, both at the chosen sizing, and doc/mc.md records the figures of `make mc-long`.

## Selection

`mold select` reads the sweep results, or any table with the columns beta, read_snm_mv, qcrit_fc, write_time_ps and write_power_uw. A candidate is one full sizing (beta, pu, PG width and length, where the table has these columns), and only the corner, supply and temperature vary within it. For each candidate the selector takes the smallest Qcrit, the largest write time and the largest write power over its rows, and builds the set of candidates that meet each constraint. The feasible set is the intersection of the three sets, and no column is assumed to be monotonic in beta. The constraints need their units with an SI prefix, as in 3fC, 200ps and 20uW. A bound is inclusive, and a figure equal to it meets it in any prefix. Every value with a unit is converted by shifting its decimal point as a string, so that 1700aC, 1.7fC and 0.0017pC give the same number as the 1.70 of a table, bit for bit, and no tolerance is applied.

Among the feasible candidates the default pick is the one with the largest worst read SNM, and `-pick area` takes the smallest drawn cell. The command prints the table of candidates, the feasible set and the pick, and it writes nothing, so any table can be queried without changing the chosen cell. It exits 0 when the query was answered, also when the feasible set is `none`.

With `-choose` the pick goes to sizing/chosen.tcl, which `mold leaf` reads, and the selector also writes signoff/selection.toml, which signoff/sram6t.toml includes, with the project's rows for the pick. `-choose` is refused for a table without the corner, vdd_v and temp_c columns of the sweep results, because the rows below need them.

| row | figure | limit | where |
| --- | --- | --- | --- |
| read_snm_guarantee_tt to read_snm_guarantee_fs | snm.read_snm_mv | the pick's worst swept read SNM over temperature at 1.08 V, less 10 mV | each process corner at 1.08 V, -40, 27 and 125 C |
| qcrit_constraint | qcrit.qcrit_fc | -qmin | every process corner, every swept supply and temperature |
| write_time_constraint | write.write_time_ps | -tmax | the same |
| write_power_constraint | write.write_power_uw | -pmax | the same |

These rows are measured on the extracted cell, so the drawn cell must deliver what the sizing promised. When no candidate is feasible, `-choose` leaves both files as they were, says so and exits non-zero. `make select` runs the default sweep and the selection with `-choose`.

## Benches

The benches in benches/ are plain ngspice decks that `signoff` runs on the extracted cell at the corners of the specification. Each one writes its curves or prints its records, and `tclsh benches/post.tcl NAME` takes the figures from them with the code in mold/.

| bench | condition | figures |
| --- | --- | --- |
| snm | one storage node forced and swept, the other read, then the other way round, wordline off and on | hold_snm_mv, read_snm_mv |
| write_trip | wordline on, BLB at VDD, BL swept down from VDD with Q holding 1 | write_trip_mv |
| qcrit | a double-exponential current drawn from Q holding 1, bisection on the charge from 0.5 to 20 fC in 12 steps, for pulses of 2/20 ps and 5/50 ps | qcrit_fc, the smaller of the two |
| write | 1 written into Q with BL at VDD and BLB at 0, wordline on from 100 to 620 ps | write_time_ps (10 to 90 % of Q), write_power_uw (the cell's supply over the 1 ns cycle from 100 ps) |
| leakage | wordline off, both bit lines at VDD, each stored value | leakage_pa, the larger current drawn from the supply and both bit lines |
| drv | the hold butterfly at 57 supplies from 40 to 600 mV | drv_mv, the lowest supply from which the hold SNM stays above zero |

A result that depends on the stored state is accepted only when the run starts and ends in the intended states. The write trip needs Q less QB of at least VDD/2 at its first point, at most minus VDD/2 at its last and one sign change between them. Each Qcrit pulse must leave the cell holding at its lower bracket and flipped at its upper one, every bisection step must end at least VDD/2 one way or the other, and the last bracket must be narrower than 1 % of the charge. The write must start with 0 and end with 1 on Q, and each leakage point must hold its value. Otherwise the bench prints no figure and exits non-zero.

## Faults

Each planted fault is a patch under tests/faults/ that `signoff run` applies to a copy of the project before it builds and checks that copy. The patch begins by saying that it is a deliberate test bug.

| fault | what the patch does | build | must fail |
| --- | --- | --- | --- |
| pd_half_width | halves PD in the leaf sizing and in cells/sram6t_bitcell.spice | `make leaf` | spec:read_snm_guarantee_fs |
| bl_q_short | adds a via from BL on Metal2 to Q in the leaf layout | the leaf's GDS | lvs |
| poly_active_space | brings a cross-coupling poly pad 0.05 um from the pull-down diffusion | the leaf's GDS | drc |
| select_min_max | swaps min and max where the selector takes the worst condition | none | the selector tests |

`mold leaf` stops on any error in Magic's rule check, and both layout faults cause such errors. Their build therefore keeps the GDS that Magic wrote before the check, so that the DRC and LVS of `signoff` judge the faulty layout.

## Views

After a change of sizing, `make views` copies the generated schematic over cells/sram6t_bitcell.spice, which is the LVS reference. The rebuilt check of `signoff run` fails while the two differ.

## Layout of the repository

| path | contents |
| --- | --- |
| mold/ | the Tcl package: units, ngspice runner and workers, data files, SNM, write trip and N-curve measurement, schematic writer, leaf, sweep, select and mc commands |
| mold/magic/ | the Magic Tcl that draws the leaves |
| bin/mold | shell entry point |
| cells/ | generated schematics of the leaves |
| benches/ | ngspice decks for `signoff` and their post scripts |
| signoff/ | sram6t.toml, the copied limits, the rows that `mold select` wrote and the pending list |
| sizing/ | chosen.tcl, the sizing that `mold select` picked and `mold leaf` draws by default |
| tests/ | tcltest suites, with inputs written here in tests/cases/, the published tables in tests/fixtures/ and the planted faults in tests/faults/ |
| doc/ | the review table, the selection report, the Monte Carlo report with its figure generator and the performance record |

GDS, extraction output, waveforms and logs stay under build/ and are never committed.
