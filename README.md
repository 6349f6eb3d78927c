# mold

mold sizes 6T and 8T SRAM bitcells on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V) from stated constraints and draws the chosen cell under logic rules, together with a dummy edge leaf, an edge row leaf and a strap row. `mold tile` places the leaves into arrays and writes each array's GDS, SPICE netlist, LEF and behavioural Verilog model. The leaves, the 16-row column and the 8x8 and 16x16 arrays are extracted with the resistance and capacitance of their wiring and signed off with `signoff`. The 8T read-decoupled cell of the next release is sized on its schematic and signed off there until its leaves are drawn. The design is described in doc/design_review.rst together with the findings of its review, and the open items are listed in signoff/pending.

## Set-up

The machine provides Tcl 8.6 with tcltest and tcllib, gnuplot, Python 3.11 or later with tomllib, Magic, ngspice, KLayout, netgen and the IHP SG13G2 kit under PDK_ROOT. The project also needs `signoff`, the sign-off command of the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

signoff runs three engines on the layouts. DRC is the kit's KLayout deck. LVS is Magic's extraction of the flattened layout matched by netgen, and the kit's KLayout LVS deck is not run by signoff or by the project. The extracted netlists with resistance and capacitance that the benches simulate are Magic's as well.

Two commands run the project from a clean clone.

    make          # draws the leaves on the default sizing, tiles the three arrays and writes the 8T schematic
    make test     # runs every test and the own rule scripts, then signoff run on signoff/sram6t.toml and signoff/sram8t.toml

`bash .ci/run` installs what the project needs, runs `make test` and prints signoff/pending.

`make datasheet` runs `bin/mold signoff`, which runs `signoff run signoff/sram6t.toml` and writes doc/datasheet.md from its report, as the section Datasheet describes, and then the sweep at 1.08 V, 400 Monte Carlo samples and the plots of that run. The datasheet gives the figures of the block at each corner and their margins to the limits.

A failing test case that stands in signoff/pending as mold:test:NAME is a listed miss. tests/all.tcl prints it apart and does not count it as failed, and fails the run once the case passes, so that its row is removed.

## Commands

`bin/mold` runs the subcommands of the Tcl ensemble `mold`, which is loaded with `package require mold`. `bin/mold -h` lists the commands, and `bin/mold CMD -h` prints every option of a command with its default, range, unit and meaning, from the same table in mold/options.tcl that the option parser reads.

| command | what it does | output |
| --- | --- | --- |
| `mold leaf` | draws sram6t_bitcell, sram6t_edge, sram6t_strap and sram6t_edge_row in Magic and writes their schematics from the same sizing; for the 8T it writes the bitcell schematic alone | build/mag, build/gds, build/cells |
| `mold tile` | tiles the leaves of the build folder into an array with its edge ring, and with strap rows at the pitch that the reckoned supply drop sets | build/gds/NAME.gds, build/cells/NAME.spice, build/lef/NAME.lef, build/verilog/NAME.v, build/tile/NAME/ |
| `mold select` | finds the sizings that meet the constraints at their worst swept condition, and with `-choose` records the pick | the feasible set and the pick; with `-choose` also the cell's sizing file and signoff rows |
| `mold sweep` | simulates every combination of sizing and condition on the schematic | build/sweep/results.csv, a summary table |
| `mold mc` | simulates read SNM, hold SNM and write trip of one sizing over mismatch | build/mc/results.csv, build/mc/summary.txt |
| `mold signoff` | runs `signoff run` on a configuration unchanged, prints its output, ends with its status and then writes the datasheet from the fresh report | the output of signoff, its last line, commit and command beside the report, doc/datasheet.md |
| `mold datasheet` | writes the datasheet from a report of signoff | doc/datasheet.md |

Every command takes `-cell sram6t` or `-cell sram8t`, sram6t by default, so that each 6T command and file is as it was without it. A cell that mold does not know is refused with the names of those it knows.

Options take the form `-name value`. A list, as the sweep takes for each option, is one word to the shell, so bash needs quotes where tclsh takes braces.

    bin/mold sweep -beta "1 2 3" -temp "-40 125"        # from bash
    mold sweep -beta {1 2 3} -temp {-40 125}             # from tclsh, after package require mold

Without `-beta` the whole sizing of the `-chosen` file is drawn or simulated (beta, pu, PG width and length), and `-pu`, `-wpg` and `-l` are refused, so that the cell is the selected one. With `-beta` the other ratios take the defaults that `bin/mold leaf -h` prints. Widths and lengths need their unit. PG has the width `-wpg`, PD has beta times that width, and PU has pu times it. Every width is snapped to the 5 nm grid, and the snapped value is the one reported.

### Ranges

Every physical option has a range, and each end belongs to it. The leaf, the sweep and Monte Carlo refuse a value outside it before any work, as they do a sizing file that holds one, and the message names the command, the option, the value and the range. The selector refuses a results table with a sizing outside the ranges of beta, pu, PG width and length, naming the data row and the column. These four ranges are the drawable range. `mold leaf` draws its four leaves clean in Magic's rule check at every combination of them, and a size inside them that fails the check is a defect of the generator.

| quantity | options | range | source |
| --- | --- | --- | --- |
| beta | `-beta` | 1 to 3 | what the leaf generator draws |
| pu | `-pu` | 1 to 2 | what the leaf generator draws |
| PG width | `-wpg` | 0.15 to 0.40 um | the kit's least width, and what the leaf generator draws |
| channel length | `-l` | 0.13 to 0.20 um | the kit's least length, and what the leaf generator draws |
| supply | `-vdd` | 1.0 to 1.5 V | the most is the maximum drain-source voltage of the lv devices in the header of the kit's cornerMOSlv.lib, and the least the lowest supply tried at which every bench of the sweep decided |
| temperature | `-temp` | -40 to 125 C | the range over which the kit's process specification (section 1.2, Process Control) extracts its temperature coefficients |
| array size | `-rows`, `-cols` | 2 to 64 rows, an even number, and 1 to 64 columns | what mold tile builds |

The kit states no least supply. At 1.0 V and at 1.5 V every point of `bin/mold sweep -beta "1 3" -corners "mos_tt mos_ss mos_ff mos_sf mos_fs" -vdd "1.0 1.5" -temp "-40 125"` gave all its figures at commit 5dffb15, while at 0.9 V the Qcrit bench of the beta 3 cell at mos_ss and -40 C ended undecided in the same sweep with `-corners "mos_ss mos_sf mos_fs" -vdd "0.9 1.0" -temp -40`.

An unknown option, an option without its value, a kit other than ihp-sg13g2, a value without its unit, a number that is none (nan, inf) and an empty list stop the command with a message that names the option. An unknown command is named, with `bin/mold -h` as the way to the list.

## Cells

A cell is a row of the table in mold/cells.tcl, which gives its ports, its devices, the options of its sizing, the writer of its bitcell schematic, the figures that its sweep adds to those of the 6T, its sizing file, the signoff rows that the selector writes for it, its signoff configuration, its datasheet, the selector's default pick and its leaves. The schematic writer, the sweep, the selector, Monte Carlo and the sign-off commands read the cell from that table.

| cell | ports | sizing | sizing file | selector's rows | configuration | default pick |
| --- | --- | --- | --- | --- | --- | --- |
| sram6t | BL, BLB, WL, VDD, VSS | beta, pu, PG width, length | sizing/sram6t.tcl | signoff/selection.toml | signoff/sram6t.toml | snm |
| sram8t | WBL, WBLB, RBL, WWL, RWL, VDD, VSS | beta, pu, PG width, length, wread | sizing/sram8t.tcl | signoff/sram8t.selection.toml | signoff/sram8t.toml | area |

The 8T is the 6T core written through WWL on WBL and WBLB, with a read stack of two NMOS devices of width wread: RPD with its gate on QB and its source on VSS, and RPG with its gate on RWL between RPD and RBL. Selecting one cell writes only that cell's sizing file and rows. The 8T has no leaves yet, so `mold leaf -cell sram8t` writes build/cells/sram8t_bitcell.spice alone, `make` writes it from sizing/sram8t.tcl, and `mold tile -cell sram8t` is refused. cells/sram8t_bitcell.spice is the committed copy, which the rebuilt check of signoff/sram8t.toml compares.

## Sweep

`mold sweep` takes every option as a list, and every combination of beta, pu, PG width and length is sized by the rules of `mold leaf`. Corners are the process corners of cornerMOSlv.lib, VDD is in volts and temperature in degrees Celsius, both as plain numbers. `-rise` and `-fall` give the Qcrit pulses in pairs, and the smallest charge over all pulses is reported. `-jobs` is the number of ngspice runs at a time and defaults to the core count. All options are checked before the first simulation.

One deck is written for each point in build/sweep/CORNER/pN/, where N numbers the points of the corner, and it runs there with the kit's .spiceinit and one ngspice thread. The deck loads the corner's models once and holds one cell, whose sources take their values from parameters, and its control script runs each analysis with `alterparam` and `reset`. The decks wait in one queue in the order of the results, and each worker takes the next deck as soon as its own is done, so that all `-jobs` workers stay busy until the queue is empty. Every analysis of a point is the one of the matching bench in benches/, and the figures are taken by the same code. The output is kept in sweep.log in the same folder. Each finished point prints one progress line, and the end of the sweep prints the worst figures of each sizing. A point fails when ngspice prints an error, exits with an error, runs an analysis at another temperature or leaves a curve out, or when a sweep does not start and end in its intended states. Each failure is printed with its corner and log, and the command exits non-zero.

The row of each finished point is added to build/sweep/results.partial.csv before its progress line is printed, in the order in which the points finish, so that a sweep that fails, is stopped or is killed keeps every point that it counted. When all points have finished, the sweep writes the complete results in queue order under a temporary name in the same folder, renames them over results.csv and removes results.partial.csv. Until then results.csv holds the earlier complete run, if there is one, byte for byte. A failed sweep names the file that holds its finished points and says whether results.csv is kept from an earlier run. A sweep that finds the results.partial.csv of an earlier run says so with its count of rows and replaces it, so those rows must be copied before the next run if they are wanted.

| column | unit | content |
| --- | --- | --- |
| corner | | process corner |
| beta, pu | | ratios of the sizing |
| wpg_um, wpd_um, wpu_um, l_um | um | snapped widths of PG, PD and PU, and the length |
| vdd_v, temp_c | V, C | supply and temperature |
| read_snm_mv, hold_snm_mv | mV | SNM of the read and hold butterflies, smaller lobe |
| write_trip_mv | mV | the smaller of the two sides' trips, as in the write_trip bench |
| svnm_mv, wtv_mv | mV | N-curve voltages from A to B and from B to C |
| sinm_ua, wti_ua | uA | N-curve peak currents between A and B and between B and C, as magnitudes |
| current_ratio | | saturation current of PD over that of PG, both at VGS = VDS = VDD |
| qcrit_fc, qcrit_rise_ps, qcrit_fall_ps | fC, ps | smallest critical charge over the pulses, and the pulse that gave it |
| write_time_ps, write_power_uw | ps, uW | write of 1 into Q, as in the write bench |
| leakage_pa | pA | standby current, the larger of the two stored values |
| drv_mv | mV | retention voltage |

The 8T sweep, `mold sweep -cell sram8t`, takes `-wread` as a list, 0.2, 0.3 and 0.4 um by default, and adds wread_um after l_um as a sized column. Its write port takes the 6T's nets, and its read port idles with RWL at 0 and RBL at VDD. Every figure of the table above is then that of the 8T, the read SNM taken half-selected with WWL on and WBL and WBLB at VDD, and the leakage counts RBL as a third bit line. Two columns follow at the end of each row.

| column | unit | content |
| --- | --- | --- |
| read_current_ua | uA | current drawn from RBL with RWL and RBL at VDD and 0 on Q |
| rbl_leakage_pa | pA | current drawn from RBL with RWL at 0, RBL at VDD and 0 on Q, so that RPD is on |

The 8T's results go to build/sweep_sram8t/ and its Monte Carlo runs to build/mc_sram8t/, so that the 6T's stay where they were.

The N-curve is the current into Q while Q is swept from 0 to VDD with the wordline on and both bit lines at VDD. A and C are its stable zeros and B the metastable one. C is the end of the sweep when the current stays negative up to VDD. `make sweep` runs the default sweep.

The sweep simulates the schematic, whose models estimate the wiring with their pre-layout parameters. The extracted cell is slower. At tt, 1.08 V, 27 C the write time of the beta 2 cell is 65 ps on the schematic (`mold sweep -beta 2 -corners mos_tt -vdd 1.08 -temp 27`) and 91 ps on the extracted cell (`make signoff`), both at commit 04f997a, so a constraint on the write time that the sweep meets by a small margin has to be confirmed on the layout.

## Monte Carlo

`mold mc` simulates one sizing at one corner, supply and temperature with the kit's mismatch, so that the spread of a candidate can be seen before it is drawn. Each sample gives read SNM, hold SNM and write trip, taken by the analyses and the code of the sweep. The corner's section with mismatch (mos_tt_mismatch for mos_tt) is loaded, and a corner whose library has no such section is refused. The sizing must lie within the ranges of the leaf above. `mold mc -cell sram8t` samples the 8T with its wread, `-wread`, whose read SNM is the half-selected one, and writes to build/mc_sram8t/.

Sample k of seed S runs with the ngspice seed 100000 S + k, so every sample has its own seed, a run of 4 samples gives the first 4 of a run of 400, and `-first k -runs 1` repeats sample k alone. The seed is a whole number from 0 to 21473 and the samples are numbered from 1 to 99999, so that every ngspice seed fits a signed 32-bit number, which is how ngspice reads it. ngspice drops a larger seed with a warning and then draws a new mismatch at every reset, so the figures of one sample would come from different cells. Every warning of ngspice that it dropped an option is an error of the run. Each sample is one deck in build/mc/samplek/, in the queue and on the workers of the sweep, and each finished sample prints a progress line. The results go to build/mc/results.csv in sample order, with the columns sample, seed, read_snm_mv, hold_snm_mv and write_trip_mv. build/mc/summary.txt gives, for each figure, the mean, σ with the divisor n − 1, the mean less 3σ and the smallest value with its sample. The finished samples go to build/mc/results.partial.csv as the points of the sweep do, and results.csv and summary.txt are renamed into place together when all samples have finished. A sample that fails ends the command non-zero, and a run that fails or is killed leaves results.csv and summary.txt of the earlier complete run as they were. `make mc` runs 40 samples and `make mc-long` 400, both at the chosen sizing, and doc/mc.md records the figures of `make mc-long`. Its histogram of read SNM is one of the plots that `make plots` draws, as described under Plots.

## Selection

`mold select` reads the sweep results, or any table with the columns beta, read_snm_mv, qcrit_fc, write_time_ps and write_power_uw. Every field other than the corner is a finite decimal number. An empty field, nan, inf or a number too large for a double stops the selector with the file, line and column, as it does in the data files of ngspice. A comment line `# empty means not measured: NAME, NAME` lets the named columns hold empty fields, except the corner, the sizing, the supply and the temperature, and a candidate with such a point is never feasible. A candidate is one full sizing (beta, pu, PG width and length, where the table has these columns), and only the corner, supply and temperature vary within it. For each candidate the selector takes the smallest Qcrit, the largest write time and the largest write power over its rows, and builds the set of candidates that meet each constraint. The feasible set is the intersection of the three sets, and no column is assumed to be monotonic in beta. The constraints need their units with an SI prefix, as in 3fC, 200ps and 20uW. A bound is inclusive, and a figure equal to it meets it in any prefix. Every value with a unit is converted by shifting its decimal point as a string, so that 1700aC, 1.7fC and 0.0017pC give the same number as the 1.70 of a table, bit for bit, and no tolerance is applied.

Among the feasible candidates the default pick is the one with the largest worst read SNM, and `-pick area` takes the smallest drawn cell. The command prints the table of candidates, the feasible set and the pick, and it writes nothing, so any table can be queried without changing the chosen cell. It exits 0 when the query was answered, also when the feasible set is `none`.

With `-choose` the pick goes to the cell's sizing file, sizing/sram6t.tcl for the 6T, which `mold leaf` reads, and the selector also writes the cell's rows, signoff/selection.toml for the 6T, which signoff/sram6t.toml includes, with the project's rows for the pick. `-choose` is refused for a table without the corner, vdd_v and temp_c columns of the sweep results, because the rows below need them.

| row | figure | limit | where |
| --- | --- | --- | --- |
| read_snm_guarantee_tt to read_snm_guarantee_fs | snm.read_snm_mv | the pick's worst swept read SNM over temperature at 1.08 V, less 10 mV | each process corner at 1.08 V, at the temperatures at which the results hold the pick there |
| qcrit_constraint | qcrit.qcrit_fc | -qmin | every process corner, every swept supply and temperature |
| write_time_constraint | write.write_time_ps | -tmax | the same |
| write_power_constraint | write.write_power_uw | -pmax | the same |

These rows are measured on the extracted cell, so the drawn cell must deliver what the sizing promised. When no candidate is feasible, `-choose` leaves both files as they were, says so and exits non-zero. Otherwise it writes each file to a temporary file in the file's own folder and renames both only when both are complete. Each folder must exist and be writable, and a missing folder is not created. A failed check or write leaves both files as they were. `make select` runs the default sweep and the selection with `-choose`.

### 8T selection

`mold select -cell sram8t` reads build/sweep_sram8t/results.csv by default, and the table must hold wread_um, which a 6T selection refuses. A candidate is a full sizing with its wread, so that the worst is never taken over read stacks that will not be built. The default pick is the smallest estimated cell, and `-pick snm` takes the largest worst read SNM as for the 6T. `-choose` writes sizing/sram8t.tcl and signoff/sram8t.selection.toml, which signoff/sram8t.toml includes.

Until the 8T leaf is drawn, its size is the estimate of mold/magic/sram8t.tcl, computed from the plan of the 6T bitcell of the same beta, pu, PG width and length. It follows the floorplan of the design, with the read stack in a strip of its own above the pull-up, outside the n-well, the n-well tie moved out of the rows above the pull-up strip, and RBL on Metal2 beside BLB.

| quantity | estimate |
| --- | --- |
| width | the 6T's position of QB + Mn.a / 2 + 2 Mn.b + Mn.a, so that RBL keeps the Metal2 space from BLB and from the next cell's word line stack |
| height | the 6T's height, less the rows above the pull-up strip, plus NW.c + the larger of 0.30 um and wread + Gat.c + Cnt.a + 2 Cnt.d + Gat.b / 2, for the well's space to the read diffusion, the read strip, the gate end cap, the RWL pad and half the poly space to the mirrored row |

At the pick, beta 2.5 with wread 0.2 um, the estimate is 2.5 x 3.6 um = 9.0 um2, over the 8 um2 of the area row, which stays open in signoff/pending. doc/selection.md gives the sweep and the figures.

## Leaves

`mold leaf` draws four leaves from one sizing, each with its schematic from the writer in mold/schematic.tcl. Every shape stays inside the leaf's box, so the box is the pitch. The edge leaf, the strap row and the edge row leaf have the bitcell's width, and the edge leaf also its height.

| leaf | contents | ports |
| --- | --- | --- |
| sram6t_bitcell | the 6T cell with its own substrate tie and n-well tie | BL, BLB, WL, VDD, VSS, and the labelled nodes Q and QB |
| sram6t_edge | the bitcell's diffusion, poly and bit line wiring, with the word line poly and Q on VSS and QB on VDD | BL, BLB, VDD, VSS |
| sram6t_strap | a VDD strap over an n-well tie on each side and a VSS strap over a substrate tie in the middle, with the bit lines and both supply lines passing on Metal2 | VDD, VSS |
| sram6t_edge_row | the half of the edge leaf next to the bitcells, cut at its n-well edge, with every device held off at VSS | BL, BLB, VDD, VSS |

Rows of leaves abut mirrored about their horizontal edge. Two rows meet either at their n-well side, where the wells merge, or at their bit line side, where the bit line contacts of both rows share one diffusion. Each contact lies 0.09 um and each via 0.11 um from the edge, half the kit's spaces, and the substrate tie lies 0.105 um from it, half the diffusion space. Columns abut without mirroring. The word line pad sits on the left side of each cell only, and the word line poly runs to the right side, where it meets the pad of the next leaf, so that the poly of a row is one line. The word line runs on Metal3 through every leaf. The bitcell joins its poly to the Metal3 line through its pad, while the edge leaf leaves both its poly and its Metal3 strip to the row, since at the ends of a bitcell row they carry the word line of that row.

In the edge leaf Q is tied to VSS and QB to VDD, so that the inverters' off devices are held off. The pull-down of Q and the pull-up of QB have source and drain on one rail, and LVS drops them as shorted devices. The access devices of an edge leaf sit on the word line of its row. At the ends of a bitcell row they open with the row and connect the dummy bit lines to the tied nodes. The edge rows of an array are made of the edge row leaf, which ties its own word line to VSS. The edge leaf carries a VDD line on Metal2 along its left side, fed from its supply rail, which joins the rails of all rows in the edge columns of an array.

The edge row leaf stands above and below the bitcell rows of an array. It keeps what lies next to the bitcells, at the bitcell's positions: the shared bit line contacts, the substrate tie, the word line poly with its pad, the access legs and the pull-down strip. It ends at the bitcell's n-well edge, 1.885 um at the chosen sizing against 3.245 um for the edge leaf, where a strap row abuts it. A poly bar above the strip joins both inverter gates, and Metal1 ties that bar, the word line pad and both storage nodes on the strip to the ground column, so that its four devices are off with every terminal but the bit line contacts at VSS. It has no Metal3. A VDD line on Metal2 at its left side carries the supply of the edge columns through the edge row to the strap row, and touches nothing else in the leaf.
The cell's width and height are sums of slices, each a rule of the kit or a sum of rules, a device width or the length. The rule values are named once, in the table of mold/magic/common.tcl, and doc/bitcell_slices.md lists the slices at beta 2 and 3, written by doc/bitcell_slices.tcl from the procedure that gives the drawn positions. At beta 3 the bitcell measures 2.24 x 3.245 um, 7.2688 um2 against the limit of 8 um2, and 2.24 x 3.095 um at beta 2. doc/selection.md gives the run that measured it and the figures before and after the cell was compacted from 2.295 x 3.40 um. Before commit a8eca03 the bitcell was 2.31 um wide, as `bin/mold leaf` at commit a7ffd84 prints. The strap row is 2.48 um tall, as `mold leaf` prints in `bash .ci/run` at commit 5dffb15.

### Sizes across the range

The slices that depend on the sizing are worked out from the rules of the table, so that every size of the drawable range draws clean.

| sizing | what moves | rule |
| --- | --- | --- |
| PG wider than a contacted diffusion, 0.30 um | The access leg grows outward, away from the inverter gate's end cap, and the bit line and all right of it move right by the excess, which widens the cell by as much. | Gat.d from the pad to the leg |
| PG wider than the contact leaves room for | The substrate tie narrows to keep pSD.j + pSD.c1 from the access gate, down to its contact's width, and grows taller for Act.d. Its implant keeps pSD.j from the gate. | pSD.j, pSD.c1, Act.d |
| a long gate on a PD or PU narrower than a contacted diffusion | The ground column moves out, so that the strip's contact keeps Cnt.c from the part that keeps the gate width for Gat.d. | Gat.d, Cnt.c, Cnt.f |
| a length of an odd number of grid steps | The gates are placed by their edges, which stay on the 5 nm grid. | the grid |

tests/leaf_grid.test draws every size in tests/cases/leaf/grid.txt, the 16 corners of the range and 17 sizes inside it, each in a process of its own and as many at a time as there are cores. Each size must pass Magic's rule check, its extracted bitcell must hold the six devices of the schematic at the sizing's widths and length, and its extracted edge row leaf the ports BL, BLB, VDD and VSS and its four devices, the edge row leaf being as tall as the bitcell's n-well edge.

mold leaf makes every view in build/leaf.new/ and moves the four leaves' .mag, GDS and schematic into build/mag, build/gds and build/cells only when all four leaves pass Magic's rule check. A sizing with an error leaves no view of its own, and the views of an earlier clean run stay as they were. Magic's script and log of each leaf stay in build/mag.

The .mag of each leaf gives the same GDS as the one that mold leaf writes, so a designer who opens a leaf in Magic and writes its GDS gets what signoff judged. The substrate tie's pSD mask hint is therefore given to Magic's `property` as four separate values in um, which Magic keeps in the .mag. Given as one string, it reached the GDS of the drawing run but was saved empty, and a GDS written from the .mag lacked 0.08985 um2 of pSD at the bitcell's tie. tests/mag_gds.test draws the leaves at the default sizing and at both far corners of the drawable range, writes each leaf's GDS from its .mag in Magic and requires tests/gds_xor.py to find no difference in shapes or labels against mold leaf's GDS on any layer. The XOR script has its own cases on the layouts of tests/cases/mag_gds/.

doc/area_table.md gives the drawn bitcell at beta 1 to 3 and PG widths of 0.15, 0.20 and 0.30 um, with pu 1 and the shortest length. `make area` writes it with doc/area_table.tcl, which draws each sizing and stops if Magic's drawn size differs from the plan. `mold select -pick area` takes its area from that plan. `make area-row`, part of `make test`, compares the table's row of the chosen sizing with the bitcell area in signoff's report with rules/area_row.tcl.

`make corners` draws the two far corners of the drawable range, tiles each into an 8x8 array and runs DRC with the kit's KLayout deck and LVS with device sizes through signoff/leaf_corners.toml.

| corner | beta | pu | PG width | length | bitcell | DRC | LVS |
| --- | --- | --- | --- | --- | --- | --- | --- |
| least | 1 | 1 | 0.15 um | 0.13 um | 2.24 x 3.095 um | pass | pass |
| most | 3 | 2 | 0.40 um | 0.20 um | 2.34 x 4.795 um | pass | pass |

The verdicts are those of `make corners` at commit 44660f5. In each run the kit's deck passed the bitcell, the edge leaf, the strap row and the array, and LVS matched the bitcell, the edge leaf and the array with their device sizes. LVS stopped on the strap row as it does in signoff/sram6t.toml, which the pending list holds as a tool row. The 8x8 array measures 22.4 x 35.91 um with 2 strap rows at the least corner and 23.4 x 64.98 um with 3 strap rows at the most, where the strap pitch is 4 rows. Before the implant of the substrate tie kept pSD.j from the access gate, the kit's deck failed the bitcell and the edge leaf of the most corner on pSD.j, which Magic's deck does not check on an implant.

signoff's LVS stops on the strap row with "the schematic holds no device", since the strap is wells, ties and wires by design. The item stands in signoff/pending with a reason that starts with 'tool:'. In its place tests/leaf.test extracts the strap with Magic and requires its two supplies on separate ports and no device, and the wiring of the straps is matched in the LVS of sram6t_col16.

## Arrays

`mold tile -rows R -cols C` reads the four leaves from build/mag and build/gds and places them as below, from the bottom.

1. A strap row.
2. For each group of at most the strap pitch of bitcell rows, an edge row, the group and another edge row, then a strap row.

Each bitcell row has an edge leaf at its left and right end, and an edge row or a strap row spans the whole width, corners included, so that every bitcell has a bitcell, an edge leaf or an edge row leaf on each of its eight sides. An edge row is a row of edge row leaves. Within a group the rows alternate between unmirrored and mirrored from row 0, and every edge row turns its bit line side to the group and its cut n-well edge to the strap row. The strap rows lie at the two ends of the array, and between groups only where the supply drop asks for them, as the section on the strap pitch gives. Rows therefore come in pairs, and an odd count is refused. The size must lie in the ranges given under Commands. A size outside them, a count that is not a whole number, an unknown option, a missing leaf GDS or .mag file, and a leaf GDS that Magic cannot read or whose box differs from its .mag stop the command with a message.

The views and the .mag are written into build/tile/NAME.new/ and renamed into place only when all of them are complete, so that a run that is refused, fails or is killed leaves no view of the new array and keeps those of an earlier run of the same name as they were. A failed run leaves only Magic's script and log in build/tile/NAME.new/, which the message names, and a killed run leaves that folder as it was. The next run of the same name that passes its checks removes it.

The array is named sram6t_colR for one column, sram6t_arrayR when rows and columns are equal and sram6t_arrayRxC otherwise, unless `-name` gives another. Its .mag in build/tile/NAME/ places the leaves by their boxes and labels the ports in the top cell: WLr on Metal3 over the left edge leaf of row r, BLc and BLBc on Metal2 over the lowest strap row, and the supplies on Metal2 in every strap row, VSS on the ground line of every column and VDD on the supply line of both edge columns. The supply labels lie one grid step inside the outer edge of the lowest and the highest strap row, and inside the lower edge of a strap row between groups, below the strap's vias, so that each names a line and not a via. The top cell also labels QB of the bitcell of row r and column c as xbit_r_c_qb on its Metal1, a net name and no port, so that a bench can read each cell's state on a layout that no longer matches its schematic. Magic reads the leaves from their GDS and writes build/gds/NAME.gds and the LEF. The netlist, build/cells/NAME.spice, is typed out from the same placement and is the LVS reference, and the Verilog model, build/verilog/NAME.v, is written from the same ports. The ports of every view are BL0, BLB0 and so on for each column, WL0 and so on for each row, then VDD and VSS. The dummy cells in the edge columns connect to bit lines of their own, DUMMY_BL_LEFT and so on, which no port reaches.

`make tile` builds the three arrays of the specification, and `make views` copies their netlists to cells/, their LEF to lef/ and their models to verilog/. signoff's rebuilt check compares each committed view with the one just built. DRC, LVS and RC extraction of each array are those of `signoff run`. Density and fill are left to the finished tile that holds an array and its periphery, so no array is marked for signoff's density rules.

| array | bitcells | drawn size | LEF size | strap rows | drawn um2 a bit |
| --- | --- | --- | --- | --- | --- |
| sram6t_col16 | 16 x 1 | 6.72 x 60.65 um | 6.72 x 64.26 um | 2 | 25.47 |
| sram6t_array8 | 8 x 8 | 22.40 x 34.69 um | 22.56 x 37.80 um | 2 | 12.14 |
| sram6t_array16 | 16 x 16 | 40.32 x 60.65 um | 40.32 x 64.26 um | 2 | 9.55 |

Before the edge row leaf and the strap pitch of the supply, with full edge leaves in the edge rows and a strap row every 8 rows, the same arrays measured 6.72 x 72.34, 22.40 x 37.41 and 40.32 x 72.34 um, 30.38, 13.09 and 11.39 um2 a bit, in the signoff run of `bash .ci/run` at commit b2808c0. doc/area_table.md gives the sizes and areas a bit of each array with those of its LEF.

### Strap pitch

Every bitcell, edge leaf and edge row leaf carries a substrate tie of its own, so that no N+ of an array lies further than 1.163 um from a tie, as rules/latchup.py measures with every tie counted, and LU.b of 20 um sets no strap pitch. The supply sets it. Each strap row holds the supply through its pins, and `mold tile` reckons with mold/supply.tcl the drop at the farthest cell, on VSS for a read of a whole row and on VDD for a write of a whole row. The array takes the fewest groups of rows, each at most the pitch and the pitch even, at which both drops stay at most 5 mV. Strap rows stand at the two ends always. An array that no pitch keeps within 5 mV is refused with both drops at a strap row every 2 rows.

The reckoning is static. Every bitcell row is taken in turn as the accessed row, and each of its cells draws its current at the row's centre.

| supply | path |
| --- | --- |
| VSS | the cell's Via1 onto its column's ground line on Metal2, 0.20 um wide, which runs to the centre of the nearest strap row below and above, the two lengths in parallel |
| VDD | the row's supply rail on Metal1, 0.16 um high, fed at both ends through the Via1 of an edge leaf from the supply lines of the edge columns on Metal2, 0.21 um wide, each of which runs to the nearest strap row below and above. The voltages of the rail's nodes are solved along the row |

The strap rows also join the lines of all columns. Under the even load of a whole-row access they carry little current across, and the reckoning leaves them out, which can only raise its figure.

| quantity | value | source |
| --- | --- | --- |
| Metal1 sheet resistance | 110 mohm/sq at 27 C, TC1 3400 ppm/K | SG13G2 Process Specification, section 2.13, targets |
| Metal2 sheet resistance | 88 mohm/sq at 27 C, TC1 3500 ppm/K | the same |
| Via1 resistance | 9 ohm, with Metal2's TC1, as the document gives none for vias | the same, section 2.14 |
| temperature | 125 C, a factor of 1.333 on Metal1 and 1.343 on Metal2 and Via1 | |
| read current | 35.0 uA a cell | the column bench's read_current_ua at ss, 1.08 V, 125 C, 34.7 uA, rounded up |
| write current | 2.75 uA a cell | the write bench's supply_current_ua at ss, 1.08 V, 125 C, 2.727 uA, rounded up |

The two bench figures are those of the signoff run of `bin/mold signoff -config signoff/sram6t.toml -out doc/datasheet.md` at commit 70bdbff, and `make column-hand` at the same commit gives the same read current. The read current is that of the column with both bit lines held at VDD, 1 ns after the wordline's 50 % point. `make supply-currents`, part of `make test` after signoff, compares the same two figures of the signoff run with the reckoning's currents and fails when either passes them. The write current is the average over the write bench's cycle of 1 ns. Its peak, 18.0 uA at the same corner, is left out, as is the array's own capacitance on its supply, which carries a peak that short. At the other process corners the write draws up to 3.25 uA, at sf, which would put a strap row every 2 rows into a 64x64 array. rules/supply_currents.tcl reads both figures from the post.log of their bench in the run folder, with the reader that doc/plots.tcl uses. Its tests in tests/supply_currents.test pass figures equal to the reckoning's, fail a read or a write current 0.001 uA past it with the other within, and exit 2 on a missing post.log, a figure that is no number, a post.log without the figure and one that prints it twice.

| array | strap rows | VSS drop, read | VDD drop, write |
| --- | --- | --- | --- |
| sram6t_col16 | 2 | 0.72 mV | 0.03 mV |
| sram6t_array8 | 2 | 0.59 mV | 0.24 mV |
| sram6t_array16 | 2 | 0.72 mV | 0.65 mV |
| sram6t_array64 | 5 | 0.72 mV | 4.76 mV |

The figures are those that `make tile` and `make array64` print at commit 70bdbff, and doc/rules.md gives the row and column of the farthest cell for the three arrays of the specification. A read of the whole row fed only from the left column of the lowest strap row, as the array's single VSS pin gave before every column had one, drops about 5.6 mV along the strap's Metal1 rail of a 16-column array, by a study's reckoning. tests/supply.test holds the reckoning against hand figures for the 16-row column, the read within 10 % of the current through the via and the two lengths of ground line in parallel and the write within 10 % of the two feeds of the rail in parallel. A read current whose drop is 5.01 mV at the ends' pitch takes a strap row in the middle, and 4.99 mV does not, and the same holds for the write on a 16x16 array. With groups of 2 and 6 rows in either order, the farthest cell is found in the group of 6.

`make array64` tiles a 64x64 array of the chosen sizing and runs DRC and LVS on it through signoff/array64.toml. It is not part of CI. The array takes a strap row every 16 rows, 5 in all, for the write's drop on VDD. Its three strap rows between groups carry their supply pins inside the block, where the LEF's obstruction covers Metal2 and Metal3 around them. The reckoning takes every strap row to hold the supply, which needs the chip's supply to reach those pins from above, and nothing in the block or its LEF draws or checks that connection, so the 64x64 array is a study of density, DRC and LVS and not yet a block to place.

| array | drawn size | strap rows | um2 a bit | DRC | LVS | run time |
| --- | --- | --- | --- | --- | --- | --- |
| sram6t_array64 | 147.84 x 235.16 um | 5 | 8.49 | pass | pass, the strap row aside | 2 min 39 s |

The figures are those of `make array64` at commit 70bdbff. DRC passes the four leaves and the array, and LVS matches the bitcell, both edge leaves and the array with their device sizes. LVS stops on the strap row as it does in signoff/sram6t.toml, so the run ends with SIGNOFF PARTIAL, its one open item a tool row of signoff/pending. `make array64` draws the leaves and tiles the array in build/array64, apart from the arrays of the specification. The run time is the whole of `make array64` on one core of the 8-core machine, the drawing of the leaves included, and doc/performance.md gives the run. With strap rows at the ends alone the 64x64 array would measure 147.84 x 216.41 um, 7.81 um2 a bit, and drop 6.7 mV on VDD in a whole-row write.

### LEF

Magic writes the LEF with `lef write -hide` after the GDS. The block is CLASS BLOCK with its origin at the layout's lower left corner. Each signal port has one pin on the metal that carries it at the array's edge, and each supply a pin on each of its lines in every strap row, and an obstruction covers the rest of GatPoly, Metal1, Metal2 and Metal3 with the kit's spacing around the pins.

| pins | metal | where |
| --- | --- | --- |
| WL0 and up | Metal3 | over the left edge leaf of each row, from the left edge |
| BL0, BLB0 and up | Metal2 | over the lowest strap row and edge row, from the lower edge |
| VDD | Metal2 | the supply line of both edge columns in every strap row, from the lower and the upper edge |
| VSS | Metal2 | the ground line of every column in every strap row, from the lower and the upper edge |

The size is the drawn size rounded up to whole sites of the kit's standard-cell site CoreSite, 0.48 x 3.78 um, read from the kit's standard-cell LEF, so that the block takes whole site columns and rows beside standard cells. The margin lies at the top and the right of the layout. Magic writes the statement NOWIREEXTENSIONATPIN, which OpenROAD calls obsolete since LEF 5.6, and `mold tile` drops it. `mold tile` refuses a LEF that lacks a pin of a port or gives another size.

The arrays have no Liberty view, so tests/lef.test reads the kit's technology and standard-cell LEF and the array's LEF into OpenROAD and builds its floorplan from DEF, with rows of CoreSite 20 um around the block and no netlist to link. The block is placed on the site grid with `place_inst` and passes `check_placement` with no warning or error, for each of the three arrays. OpenROAD's macro placer, `place_macro`, warns with MPL-0002 that it aligned only 3 of the 16 bit line pins and 1 of the 8 word line pins of sram6t_array8 to the routing tracks, in tests/lef.test on the drawing of 2.24 x 3.245 um. The bit lines lie on the bitcell's pitch of 2.24 um and the word lines on its height of 3.245 um, while the kit's Metal2 and Metal3 tracks lie 0.48 and 0.42 um apart. That case stays in the tests as a listed miss with its row in signoff/pending. The periphery that abuts the lowest strap row is to carry the pins that a router reaches.

### Verilog model

The model holds one bit per cell and judges each column's pair while a word line is raised. It is plain Verilog-2005 with the LEF's port names, bit lines inout and word lines and supplies input.

| condition | effect |
| --- | --- |
| every word line at 0 | the model drives no bit line |
| one word line at 1, the pair driven to 0 and 1 or to 1 and 0 | the cell takes the value of BL |
| one word line at 1, both lines released (z) | the model drives BL with the cell and BLB with its complement until the word line falls |
| one word line at 1, the pair driven to 1 and 1 | the cell holds, as in a half-selected read |
| one word line at 1, one line driven and the other released, the pair at 0 and 0, or x on a line | the cell becomes X |
| a drive against the model's read, precharge included | the cell becomes X and the pair resolves to x |
| two or more word lines at 1, or one at x or z | every cell of those rows becomes X and the model drives x on every pair |
| VDD not at 1 or VSS not at 0 | every cell becomes X and the model releases every pair |

The model cannot tell its own drive from that of the periphery on the same line. It therefore decides a read when the word line rises on a released pair or the pair is released under a raised word line, and when the word line moves straight from one row to another it releases its drive and judges the column 1 ps later. The periphery must therefore lower the word line before it precharges.

tests/verilog.test runs tests/cases/verilog/array8_tb.v under Icarus Verilog with `-g2005`. The testbench writes the checkerboard, in which cell r, c holds (r + c) mod 2, into every row of sram6t_array8, reads each row back, does the same with the inverse and then shows each X case, 33 checks in all. A second testbench expects the checkerboard after the inverse was written and must be judged as failing. Yosys reads the models of the three arrays with `read_verilog`, `hierarchy -check` and `proc`, and reports no error. `make pattern-model` runs benches/pattern_tb.v, the sequence of the pattern bench, through the model of sram6t_array8 and compares each word that it reads with the word that the pattern bench sensed at the typical corner in the last `signoff run`. The test command runs it after signoff.

### Rule scripts

`make rules` runs the own rule scripts, and `make test` runs them before `signoff run`. The latch-up and wide-metal scripts run on the GDS of every leaf and every array, and the other three on every array. Each measures what signoff does not, beside the kit's deck that signoff runs.

| script | check | fails on |
| --- | --- | --- |
| rules/latchup.py | LU.b: every part of N+ outside an n-well lies within 20 um of a contacted substrate tie, every tie counted | N+ beyond 20 um of every tie, N+ with no tie |
| rules/wide_metal.py | M1.e, M1.f, M2.e to M5.f and TM2.bR: the least space beside a wide line over a parallel run, on each metal | a space below its rule |
| rules/edge_ring.py | every bitcell instance in the top cell has a bitcell or edge leaf instance exactly one pitch away on each of its eight sides, which closes the ring at the corners, or an edge row leaf against its upper or lower edge on the three sides above or below it, and no two leaves overlap | a missing or shifted leaf, an edge row leaf at the left or right side, an overlap, a leaf below the top cell |
| rules/lef_match.py | the LEF's size is the least whole number of sites of the kit's CoreSite that holds the GDS's box, and its origin is the layout's | a size that is smaller, larger or off the site grid, a moved origin |
| rules/floating_nets.tcl | Magic extracts the top cell flat, with the labels of the top cell alone, and every net reaches a device terminal or carries the label of a LEF pin | a floating net, named by its label or by Magic's name for it, with its layer and place |

`make rules-figures` writes doc/rules.md with doc/rules.tcl, the latch-up and wide-metal figures of every leaf and array with the places where they stand, and the supply drop that `mold tile` reckoned for each array, naming the commit of the run.

signoff's lef check judges the rest of the LEF: the block's size and site, each pin on its own net's metal, and all metal under a pin or an obstruction. lef_match.py keeps only the least whole-site size and the origin, which that check does not ask for.

The KLayout scripts exit 1 on a failure and 2 on an input they cannot judge: a missing, empty or unreadable GDS, a GDS without the named top cell or with no or several top cells, a missing or garbled LEF, and a layer file of the kit that lacks a layer. Both new scripts take the GDS and its top cell's name and read the layer numbers from the kit's layer properties, sg13g2.lyp.

rules/latchup.py takes N+ as Activ outside pSD and nSD:block, within the p-well, which is everything outside NWell and PWell:block, as the kit's deck derives them. A tie is P+ Activ in the p-well that holds a contact, so an uncontacted P+ area is not counted. The figure is the least radius by which the ties grow over all of the N+, found by bisection to 1 nm with a many-sided polygon inside the circle, so it is at most 3 nm above the true distance and never below it. The script prints it with a point of the farthest N+. A layout without N+ outside an n-well prints that it has nothing to judge. Its tests in tests/latchup.test write the layouts of tests/cases/latchup/ with tests/rule_layout.py: N+ 19.99 and 20.01 um from a tie, two N+ areas 5 and 7 um away in both orders, N+ in an n-well, an uncontacted P+ area, no tie and no N+. On the arrays of the beta 3 cell, the figure must lie within one grid step of the bitcell's own, worked out from the corners of its pull-down strip and tie in the drawing's plan, since every bitcell, edge leaf and edge row leaf carries its own tie.

rules/wide_metal.py takes the rule values and names once from the SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25, and reports the rules of Metal2 to Metal5 as M2.e to M5.f, as the kit's deck does. A line is wide where it stays after the metal is opened by half the rule's width, so a line of exactly that width is not wide. The space is measured square to the wide line's edges, to every edge of the same metal that faces one of them over a projection longer than the rule's run, out to ten times the rule's space. The script prints the least such space on each metal for each rule with its place, "no wide line" on a metal without one and "no neighbour within" the search distance where a wide line has none, never a figure of zero. TopMetal2 inside the inductor marker IND is not judged, as note 1 of TM2.bR says. A neighbour that steps nearer in pieces, each shorter than the run, is not judged, and neither is it by the kit's deck. The tests in tests/wide_metal.test write the layouts of tests/cases/wide_metal/ with tests/rule_layout.py. For M1.e, M1.f, M2.e, M3.f and TM2.bR they hold a neighbour 0.005 um inside and outside the space, a run and a width of exactly the threshold and 0.005 um more, and two violations of different size in both orders. Wide lines on every metal, a notch, a line and its neighbour in separate cells, IND, and the refused inputs have cases of their own, and the tiled sram6t_array8 must pass.

The edge-ring script reads the instances and their transforms from the GDS and not the tiler's placement. The edge row leaf, which `--row` names and which is sram6t_edge_row by default, is shorter than the bitcell. Above a bitcell, at its upper left and at its upper right, it counts when its box has the bitcell's width, its lower edge on the bitcell's upper edge and its left edge where the full neighbour's would be. Below the bitcell it counts in the same way with its upper edge on the bitcell's lower edge. A bitcell or a full edge leaf one pitch away still counts on these sides, so a full edge leaf may stand where an array has an edge row leaf. At the left and right sides of a bitcell only a bitcell or a full edge leaf counts. An edge row leaf without shapes stops the script, as a bitcell without shapes does. Its tests in tests/edge_ring.test build small layouts from the descriptions in tests/cases/edge_ring/ with tests/edge_ring_layout.py: a complete ring, the same with its rows as cell arrays, a missing side leaf, a missing corner leaf, an edge leaf and a bitcell each shifted by one grid step of 0.005 um, an overlap and a nested leaf. For the edge row leaf they hold a ring of edge rows, edge row leaves at the corners of a ring of full edge leaves, and a full edge leaf in place of an edge row leaf, all of which pass, and a missing edge row leaf, a missing corner, an edge row leaf shifted one grid step up, sideways or into a bitcell, one a grid step narrower than the bitcell, one at a bitcell's left side, a nested one and one without shapes, all of which fail.

rules/floating_nets.tcl takes the LEF and the GDS, in the order of lef_match.py, and runs Magic in batch with the kit's start-up file in a work folder, build/nets/NAME unless `-work` gives another. A GDS carries no mark of a port, so the pins of the LEF are the ports. The script exits 1 on a floating net and 2 on an input it cannot judge: a missing or unreadable GDS or LEF, a LEF pin without its END, a GDS with no or several top cells or whose top cell is not the LEF's macro, an extraction with no device or with a line that it cannot read, a label on two separate nets, whose device terminals cannot be told apart, and a missing Magic or kit. Its tests in tests/nets.test write the hand-made layouts of tests/cases/nets/ to GDS with Magic. A transistor with a net that reaches only a port and one that reaches only a device passes. The same fails without the pin, or with the drain one grid step short of the gate, and so does a floating strip with or without a label. The tests also tile sram6t_col16 and sram6t_array8, which pass, and sram6t_array8 with a strip of Metal3 added in its top cell that touches nothing, which fails on that strip.

rules/area_row.tcl takes the area table, signoff's report and the sizing file, finds the table's one row of that sizing and compares its area with the report's sram6t_bitcell.area_um2. The table prints the product of two lengths on the grid in full, so the two must agree to 5e-7 um2. The script exits 1 when they differ and 2 on an input it cannot judge: a missing or garbled table, report or sizing file, a table row that does not hold seven numbers, a sizing with no row or with several, and a report without the figure. tests/area_row.test runs it on the inputs of tests/cases/area/, among them reports 0.0001 um2 above and below the row and a sizing whose row is smaller, with the table in both orders.

## Benches

The benches in benches/ are plain ngspice decks that `signoff` runs on the extracted cells at the corners of the specification. Each one writes its curves or prints its records, and `tclsh benches/post.tcl NAME` takes the figures from them with the code in mold/.

| bench | condition | figures |
| --- | --- | --- |
| snm | one storage node forced and swept, the other read, then the other way round, wordline off and on | hold_snm_mv, read_snm_mv |
| write_trip | wordline on, BLB at VDD and BL swept down from VDD with Q holding 1, then BL at VDD and BLB swept down with QB holding 1 | write_trip_mv, the smaller side, as the SNM is the smaller lobe; write_trip_bl_mv and write_trip_blb_mv |
| qcrit | a double-exponential current drawn from Q holding 1, bisection on the charge from 0.5 to 20 fC in 12 steps, for pulses of 2/20 ps and 5/50 ps | qcrit_fc, the smaller of the two |
| write | 1 written into Q with BL at VDD and BLB at 0, wordline on from 100 to 620 ps | write_time_ps (10 to 90 % of Q), write_power_uw (the energy of the supply and both bit line drivers over the 1 ns cycle from 100 ps), supply_current_ua and supply_peak_ua (the average and the largest current from VDD over the same cycle) |
| leakage | wordline off, both bit lines at VDD, each stored value | leakage_pa, the larger current drawn from the supply and both bit lines |
| drv | the hold butterfly at 57 supplies from 40 to 600 mV | drv_mv, the lowest supply from which the hold SNM stays above zero |
| column | a read of row 15 of sram6t_col16, for each stored value | bl_diff_mv, t_100mv_ps, read_current_ua, bl_diff_one_mv, bl_diff_zero_mv |
| pattern | the checkerboard and its inverse written and read on sram6t_array8 | bit_errors, cycles, read_errors, disturbed_cells, min_differential_mv |

A result that depends on the stored state is accepted only when the run starts and ends in the intended states. Each side of the write trip needs the node that stores 1 at least VDD/2 above the other at its first point, at least VDD/2 below it at its last and one sign change between them. Each Qcrit pulse must leave the cell holding at its lower bracket and flipped at its upper one, every bisection step must end at least VDD/2 one way or the other, and the last bracket must be narrower than 1 % of the charge. The write must start with 0 and end with 1 on Q, and each leakage point must hold its value. Otherwise the bench prints no figure and exits non-zero.

The write power counts every source of the bench that feeds the cell. The bit line on the side of the rising node charges Q through the access device and carries the current of the fight with the pull-down. The word line's driver is left out, as it belongs to the row. supply_current_ua is the supply's share of the write energy divided by VDD and by the 1 ns cycle, and supply_peak_ua is the largest current drawn from VDD in the same cycle. A write whose average supply current is not drawn from VDD prints no figure and fails. supply_current_ua feeds the supply reckoning of the strap pitch, described under Arrays. tests/benches.test sets the energy against a hand figure at tt, 1.08 V, 27 C, VDD times the sum of two charges. The switched charge is what the cell's capacitances take from the VDD-level sources between the start and end states, found with ideal sources that ramp Q and QB in 200 and 400 ps, so that the DC currents of the forced cell, which grow with the ramp's length, drop out. The short-circuit share is the charge through meters in the source legs of the pull-down on Q and the pull-up on QB during the write, less those legs' part of the switched charge. The bench and the hand figure must agree within 15 %, on the beta 2 schematic and on its drawn and extracted leaf.

### Column read

The column bench runs on the extracted sram6t_col16 at ss, 1.08 V, 125 C, the corner of the bitline differential row. The accessed cell is in row 15, the row farthest from the bit line pins at the lowest strap, and every other row holds the opposite value, which gives the most leakage onto the bit line that must stay high. The bench elements are ideal and the column is not.

| element | value |
| --- | --- |
| precharge | an ideal switch from VDD to each bit line, open from 160 ps |
| wordline WL15 | 0 to VDD in 50 ps from 200 ps, so its 50 % point is at 225 ps; the other wordlines at 0 |
| load on each bit line | 5 fF for the column multiplexer and the sense amplifier |
| run | 1.4 ns, once with 1 and once with 0 on Q of row 15 |

The differential is the bit line on the side storing 1 less the one on the side storing 0, taken 1 ns after the wordline's 50 % point. bl_diff_mv is the smaller of the two stored values, and t_100mv_ps, the time from the 50 % point until the differential first reaches 100 mV, the longer. bl_diff_one_mv and bl_diff_zero_mv give each value's differential. The column's VSS returns to ground through a 0 V source. The bench runs each stored value a second time with the precharge left on, so that both bit lines stay at VDD through the read. read_current_ua is the current that flows out of the column into VSS in that run 1 ns after the wordline's 50 % point, the larger of the two stored values. By then the current that charges the wordline's wiring and the current of the edge leaves' access devices on the dummy bit lines have settled, and what remains is the accessed cell's read current at its largest, with the bit line at VDD, and the leakage of the column. A current that does not flow out of the column, or a data file without it, fails the bench. Every cell must hold its value at every sample, with Q and QB at least VDD/2 apart at the first and last, or the bench prints no figure and fails. So does a differential that never reaches 100 mV within the run.

`make column-hand` sets the bench against hand figures. The bit line's capacitance is the sum of every capacitor on a piece of BL0 in the netlist of `signoff extract`, the junctions of the 20 access devices on BL0 at their extracted areas and at VDD, from an operating point of the kit's models, and the bench's load. The read current is that of an operating point of the bitcell schematic with both bit lines and the wordline at VDD and 0 on Q. The junction capacitance leaves out the devices' gate overlap. The hand time to 100 mV is C x 0.1 V / I, and the hand differential at 1 ns is I x 1 ns / C, which holds while the current stays as at the start. The bench's read current, taken with the bit lines held at VDD, is set against the same operating point. A ratio of bench to hand figure from 0.67 to 1.5 agrees, which a factor of 2 either way falls outside.

| quantity | value |
| --- | --- |
| wiring on BL0 | 16.66 fF |
| junctions of 18 access devices | 2.27 fF |
| load | 5.00 fF |
| total C | 23.94 fF |
| read current I | 32.93 uA |

| figure | bench | hand | ratio |
| --- | --- | --- | --- |
| t_100mv_ps | 103.1 ps | 72.7 ps | 1.42 |
| bl_diff_mv | 982.5 mV | 1375.5 mV | 0.71 |
| read_current_ua | 34.7 uA | 32.9 uA | 1.05 |

The figures were made by `make column-hand` at commit 70bdbff, on the column with edge row leaves and strap rows at its ends alone. Against the column of commit da8fde5, whose strap row in the middle and full edge leaves made BL0 11.69 um longer, the column lost 4.53 fF of wiring and two access devices on BL0, and its time to 100 mV fell from 114.8 to 103.1 ps. With the bit lines released, in a run of `make column-hand` on the working tree that became commit ab674db, before the held run was added, the column drew up to 101 uA into VSS at the end of the wordline's rise and 59 uA 5 ps after it, falling to 35 uA about 160 ps later. Meters in a copy of the extracted column of commit b2808c0 put about 42 uA of such a current on the wordline's wiring during its rise and about 18 uA on each of the two edge leaves' access devices on WL15, which move the dummy bit lines from their idle level of 0.21 V. Neither is the cell's read current, which is why the figure is taken with the bit lines held. At commit da8fde5, on the compacted cell with full edge rows and a strap every 8 rows, the bench gave 114.8 ps and 895.2 mV against hand figures of 87.2 ps and 1146.4 mV. At commit 43f120f, on the cell of 2.295 x 3.40 um, the bench gave 110.2 ps and 902.7 mV against hand figures of 88.5 ps and 1129.9 mV. The compacted column had less capacitance on BL0, and yet the bench's time to 100 mV grew by 4.6 ps. Each word line now also drives, through the poly, the access devices of the two edge leaves at its ends, which is the likely cause, though it was not simulated apart. The bench's longer time to 100 mV is close to the 25 ps that the wordline takes from its 50 % point to VDD, during which the access device does not yet conduct fully. Its differential at 1 ns is smaller than the hand figure, as the read current falls while the bit line drops.

### Pattern test

The pattern bench writes the checkerboard, in which cell r, c holds (r + c) mod 2 on Q, into every row of the extracted sram6t_array8, reads each row back, and does the same with the inverse, one word line per cycle. It runs at the three corners of the pattern rows, tt at 1.2 V and 27 C, ss at 1.08 V and 125 C, and ff at 1.32 V and -40 C. Every cell starts from the inverse of the checkerboard, the first pattern written into it, so that every cell is written from 1 to 0 and from 0 to 1. The precharge switches, the write drivers and the sense are ideal and in the bench, and the array is not.

| cycles | access |
| --- | --- |
| 0 to 7 | the checkerboard written into rows 0 to 7 |
| 8 to 15 | rows 0 to 7 read |
| 16 to 23 | the inverse written into rows 0 to 7 |
| 24 to 31 | rows 0 to 7 read |

| element | timing within the cycle |
| --- | --- |
| cycle | 1 ns at every corner |
| precharge | an ideal switch of 1 kOhm from VDD to each bit line, open from 150 to 800 ps with 20 ps edges |
| write drivers | ideal switches of 1 kOhm from the data and its complement to BL and BLB, closed while the precharge is open, in write cycles only; the data change at 800 ps of the cycle before |
| word line | 0 to VDD in 50 ps from 250 ps, so its 50 % point is at 275 ps, and back to 0 in 50 ps from 700 ps |
| strobe | 300 ps after the word line's 50 % point |
| load on each bit line | 5 fF for the column multiplexer and the sense amplifier |

The cycle follows from the column bench. Its slowest time to 100 mV is 114.8 ps, at ss, 1.08 V and 125 C on the 16-row column, whose bit lines carry twice the cells of this array. The strobe comes 2.6 times that time after the word line's 50 % point, and the word line stays up 150 ps after it. The bit lines then have 350 ps of precharge, from 800 ps to 150 ps of the next cycle.

The sense takes a read bit as 1 where BL less BLB is at least 100 mV at the strobe, the limit of the bitline differential row, as 0 where it is at most -100 mV, and as x between. A read bit that differs from the one last written is a read error, so a read is right only with 100 mV in the direction of the written bit. At every read strobe each cell of the other rows must hold its last written value, read from QB against VDD/2. Every cell must hold it again after the last read of the checkerboard, halfway from the fall of that word line to the rise of the next, since row 7 is written again before any later read, and at the end of the run. A cell that does not is a disturbed cell. bit_errors is the sum of read errors and disturbed cells, cycles the number of accesses that the run completed, and min_differential_mv the smallest differential at a strobe in the sense of the written bit, negative for a wrong read. The post script gives no figure and exits non-zero when an access of the sequence is missing from the data, when a word line rises out of the sequence, when another word line is high at a strobe, and when the data end before the last strobe. It writes the sensed words to pattern_reads.txt in its run folder.

| corner | bit errors | cycles | smallest differential at the strobe |
| --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0 | 32 | 888.5 mV |
| ss, 1.08 V, 125 C | 0 | 32 | 500.4 mV |
| ff, 1.32 V, -40 C | 0 | 32 | 1223.1 mV |

These figures come from the signoff run of `.ci/run` on a clean clone at commit e98ecc0, the first with every cell written both ways. At commit 8d27ea2, with every cell starting at 0 on Q, the same corners gave 878.1, 494.0 and 1215.0 mV. The deck uses KLU, a shunt of 1 TOhm from every node to ground and a largest step of 50 ps. doc/performance.md gives the runs that chose them and the comparison with the default solver and a 1 ps step.

tests/pattern.test judges hand-made outputs of the bench in tests/cases/pattern/, written by its generate.tcl. A correct run gives no error, one wrong bit in the first or the last read gives one, a cell of another row changed at one read gives one, and so does a cell of row 7 upset after its read in cycle 15. Two cells of one read with 99 and 101 mV, a wrong sign or exactly 0 in the written direction, in both orders, give one error at the weaker cell. The test also runs the bench on the schematic sram6t_array8 at tt, 1.2 V, 27 C with a cell at row 0, column 0 whose Q-side pull-up is widened to 1.5 um, so that it cannot be written from 1 to 0, and requires bit errors. A run that ends before its last read or its last strobe, a field that is no number and an empty file fail. The smallest differential is taken whether it comes first or last.

## Faults

Each planted fault is a patch under tests/faults/ that `signoff run` applies to a copy of the project before it builds and checks that copy. The patch begins by saying that it is a deliberate test bug.

| fault | what the patch does | build | must fail |
| --- | --- | --- | --- |
| pd_half_width | halves PD in the leaf sizing and in cells/sram6t_bitcell.spice | `make leaf` | spec:read_snm_guarantee_fs |
| bl_q_short | adds a via from BL on Metal2 to Q at the pull-up contact of the bitcell, on a Metal1 pad drawn to the rules | `make leaf` and `make tile` | lvs |
| bl_q_short_pattern | the patch of bl_q_short | `make leaf` and `make tile` | spec:pattern_errors |
| access_off_pattern | places at row 0, column 0 of each array a copy of the bitcell whose BL-side access gate is cut from the word line and tied to ground by a Metal1 bar in the top cell | `make leaf` and `make tile` | spec:pattern_errors |
| poly_active_space | brings a cross-coupling poly pad 0.05 um from the pull-down diffusion, in the bitcell and the edge leaf | none | `mold leaf`, which must stop on the errors of Magic's rule check |
| select_min_max | swaps min and max where the selector takes the worst condition | none | the selector tests |

The short of BL to Q passes Magic's rule check, so mold leaf writes the faulty leaves and the LVS of `signoff` judges them. A spacing error never reaches signoff's DRC, because mold leaf writes no view of a leaf with errors. tests/leaf.test applies the patch of poly_active_space to a copy of the tool and requires that the refused run leaves no view in a new build folder and the earlier views unchanged in a used one.

Under the short of BL to Q the layout no longer matches its schematic, so signoff names the extracted nets by the labels of the top cell alone. The pattern bench reads only the ports and the QB labels, which the short leaves apart, and so it runs on that layout and counts its errors. The same holds for the access device held off. Its cell reads with BL at VDD on both sides of the written bit, and only the differential of 100 mV in the written direction tells such a read from a good one.

## Views

After a change of sizing or of the tiling, `make views` copies the generated schematics of the four leaves and the three arrays over those in cells/, which are the LVS references, and the arrays' LEF and Verilog models over those in lef/ and verilog/. The rebuilt check of `signoff run` fails while any pair differs.

## Datasheet

`mold signoff` runs `signoff run` on the configuration of `-config`, signoff/sram6t.toml by default, as it is and with no flag added, from the project's root. It prints signoff's output as it comes and exits with signoff's status, 0 for PASS and OPEN, 1 for FAIL and 2 for ERROR. `signoff run` empties build/signoff/NAME/ at its start, so mold writes three files beside the fresh report after the run.

| file | content |
| --- | --- |
| last_line.txt | the last line that signoff printed, which report.json does not hold |
| commit.txt | `git rev-parse --short HEAD` before the run, marked when the tree has uncommitted changes |
| command.txt | the command that made the report |

Whatever the verdict, `mold signoff` then runs `mold datasheet` on the report and writes `-out`, doc/datasheet.md by default. A configuration that signoff refuses leaves no fresh report and so no datasheet. A datasheet that cannot be written fails a run that signoff passed.

`mold datasheet` reads `-report`, build/signoff/sram6t/report.json by default, the files above beside it, and spec/values.csv, which the same run of signoff writes beside the report with every figure of every row at each place where it was judged. It reads the rows, limits and corners from `-config` and the files that it includes, with Python's tomllib, from $PYTHON_EXE or else python3.

| part | content |
| --- | --- |
| Sign-off | the command, the commit, the verdict, and signoff's last line quoted as it was printed |
| Cell | the sizing of `-chosen`, sizing/chosen.tcl by default, the drawn width and height from the plan of the drawing code, and the bitcell's area from the report |
| Areas | the area in the report of each cell of the configuration's library |
| Corners | process, supply and temperature of each corner of the configuration |
| Specification | a row per specification row with its limit, the worst figure at each corner over the row's sweep or samples there, the least margin over the corners in the unit of the limit and in percent of it, where it lies, and the status in the report, with the stretch rows in a table of their own |
| Pending items | each item of the report that failed and stands on the pending list, with its reason |
| Open rows of the project | the other rows of `-pending`, signoff/pending by default, each with its reason |
| Plots | the four plots of `make datasheet`, described below |

The margin is the figure less the limit for a least value and the limit less the figure for a greatest one, so that it is negative outside the limit. A figure that the report or spec/values.csv lacks is written as missing, and so is a row that the report lacks and the least margin of a row with a missing figure. The command stops and writes nothing on a missing or garbled report, a line of the pending list that is no row, a line of spec/values.csv that it cannot read, a last line of another verdict than the report's, a worst figure in spec/values.csv that differs from the report's figure, and a bitcell area in the report that the sizing of `-chosen` does not draw.

tests/datasheet.test runs `mold datasheet` on the fixtures of tests/cases/datasheet/, which their generator there trims from a complete run. They are a PASS report, an OPEN report with two pending items, a report with figures and rows missing, and a garbled report, and a report that is not there is tried as well. It checks the least margin on a least and a greatest bound just inside and just outside, and over unequal figures in both orders, and compares the least read SNM margin with the one taken from the text of report.json. It runs `mold signoff` on a copy of the configuration with an unknown key, which signoff refuses, and on a stand-in for signoff that copies a fixture as its report.

### Plots

`make plots` runs doc/plots.tcl, which draws the four plots below with gnuplot, from Debian's gnuplot-nox, and writes them as SVG into doc/. It reads a signoff run folder, sweep results at 1.08 V of one pu, PG width and length, as `bin/mold sweep -vdd 1.08` gives them, and the results of `bin/mold mc -runs 400` with their summary.txt. The make variables PLOTS_SIGNOFF, PLOTS_SWEEP and PLOTS_MC name them, by default build/signoff/sram6t, build/sweep/results.csv and build/mc/results.csv. PLOTS_RUN names the run by its commands and commit, and every plot gives it in its caption together with the generator. Each SVG also says in a comment that it is generated. The plots in doc/ are committed from one named run only.

| plot | content | source |
| --- | --- | --- |
| doc/butterfly_typical.svg | read and hold butterflies of the extracted bitcell at tt, 1.2 V, 27 C, with the largest square of each lobe | the snm bench at the corner typical, the squares from mold::snm |
| doc/read_snm_beta.svg | read SNM against beta for each process corner at 1.08 V, the worst over the swept temperatures | the sweep results |
| doc/mc_read_snm.svg | histogram of read SNM in bins of 2.5 mV, with the mean, the mean less 3σ and the limit of the row read_snm_mc | the Monte Carlo results |
| doc/column_read.svg | WL15, BL and BLB of the column bench at ss, 1.08 V, 125 C for each stored value, with the point where the bit lines first lie 100 mV apart | the column bench at ss_1v08_hot, the point from mold::measure |

The squares of the butterflies and the 100 mV points of the column are taken by the benches' code from the files that the plots draw, and the figures that they give must agree with the post.log of their bench to 0.001 in the printed unit. The script reads and checks every input before gnuplot runs. It stops with the file named on a missing input, a garbled line, a sweep that lacks a point of some corner, beta and temperature or holds more than one sizing, and samples at another condition than the corner of read_snm_mc. gnuplot writes into build/plots/, and the plots reach doc/ under temporary names that are renamed only when all four are drawn, so a failed run leaves the plots of the earlier one in place. tests/plots.test runs the script on the snm bench's curves from a signoff run, kept in tests/fixtures/plots/, and requires the smaller square of each butterfly that the plot draws to equal the bench's figure within 1 mV.

## Layout of the repository

| path | contents |
| --- | --- |
| mold/ | the Tcl package: options, units, ngspice runner and workers, data files, SNM, write trip, N-curve, column and pattern measurement, schematic writer, the leaf, tile, sweep, select, mc, signoff and datasheet commands, and the column's hand figures |
| mold/magic/ | the Magic Tcl that draws the leaves |
| bin/mold | shell entry point |
| cells/ | generated schematics of the leaves and of the three arrays |
| lef/, verilog/ | generated LEF and Verilog models of the three arrays |
| rules/ | the own rule scripts: latch-up reach, wide-metal spacing, the edge ring and the LEF's size in KLayout, the floating nets through Magic, and the area table's row against signoff's report |
| benches/ | ngspice decks for `signoff`, their post scripts, and the Verilog bench and script that compare the model with the pattern run |
| signoff/ | sram6t.toml, leaf_corners.toml for the far corners of the drawable range, the copied limits, the rows that `mold select` wrote and the pending list |
| sizing/ | chosen.tcl, the sizing that `mold select` picked and `mold leaf` draws by default |
| tests/ | tcltest suites, run by tests/all.tcl, with inputs written here in tests/cases/, the published tables in tests/fixtures/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, the review table, the bitcell's slice table and area table with their generators, the selection report, the Monte Carlo report, the generator of the plots and the plots, the column's hand check, the pattern bench's solver comparison, the rule scripts' figures with their generator and the performance record |

GDS, extraction output, waveforms and logs stay under build/ and are never committed.
