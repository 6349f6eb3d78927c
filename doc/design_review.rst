Design review
=============

These tables answer the findings of the design review of the plan, the cases of its second review, the rows of its review of the thin-cell proposal and the rows of its review of the next release that are built. Each row names the test or run that covers it. A row whose part is not built yet says so, and its item stands in signoff/pending.

The second review's cases were found by reading the plan, and nothing in them was simulated by that review. Each case's rule was built into the part that it concerns, and the state column names the test or run.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Halving PD at beta 2 leaves every read SNM row of the specification met, so the fault pd_half_width is caught by no locked row.
     - high
     - ``mold select`` writes the project's own rows read_snm_guarantee_tt to read_snm_guarantee_fs into signoff/selection.toml, and the fault pd_half_width is held to the fs row.
     - the fault entry pd_half_width of ``signoff run``, which must fail spec:read_snm_guarantee_fs; tests/select.test select-guarantees. With the selected beta 3 cell the halved pull-down gives 142.0 mV at fs, 1.08 V, 125 C against the row's 170.6 mV, and the intact cell 181.2 mV (the signoff run of ``bash .ci/run``, commit 5dffb15). At commit 4b64e72, on the 2.31 um wide drawing and without wire resistance, ``make signoff`` gave 141.7 and 180.6 mV.
   * - 2
     - Under a planted layout fault signoff probes only nets labelled in the top cell, and the snm bench forces Q and QB.
     - high
     - Q and QB are labelled on Metal1 in sram6t_bitcell. The snm bench forces and reads them on the extracted netlist.
     - tests/leaf.test leaf-labels; the snm rows of ``signoff run`` on the layout netlist
   * - 3
     - The published tables hold one value per beta, so a selector that swaps min and max still gives the published sets.
     - high
     - tests/cases/select/conditions.csv holds two conditions per beta, whose best and worst Qcrit, write time and write power lie on both sides of the limits, and conditions_reversed.csv holds the same rows in the other order. Only the worst conditions give the set {2.5}.
     - tests/select.test select-cases-*; the fault entry select_min_max of ``signoff run``, whose patch swaps min and max in the selector
   * - 4
     - A selected beta other than that of a hand-written schematic makes LVS fail on every cell.
     - high
     - ``mold leaf`` writes cells/sram6t_bitcell.spice from the same sizing with its own writer (mold/schematic.tcl). The committed file is the LVS reference and is compared with the rebuilt one.
     - the rebuilt and lvs checks of ``signoff run``; tests/leaf.test leaf-schematic-sizes
   * - 5
     - With the machine's default PDK=sky130A the kit's .spiceinit loads the wrong OSDI files and every run fails.
     - medium
     - mold sets PDK_ROOT and PDK=ihp-sg13g2 for every ngspice it starts and checks the OSDI files first. The Makefile and .ci/run export both.
     - tests/ngspice.test ngspice-pdk-default, which runs the snm bench with PDK=sky130A
   * - 6
     - The bitline differential is taken with a fixed sign and checked by a hand calculation that is off by 2 to 4 times.
     - medium
     - benches/column.sp reads row 15 of the extracted sram6t_col16 with each stored value, takes the bit line on the side storing 1 less the side storing 0 and reports the smaller (mold/measure.tcl). The hand check sets the time to 100 mV against C x 0.1 V / I, with C summed from the extracted netlist, the access devices' junctions and the bench's load.
     - the bitline_differential row of ``signoff run``, 902.7 mV (``make signoff``, commit a8eca03); tests/column.test column-smaller-first and column-smaller-last; ``make column-hand`` at commit 43f120f, 110.2 ps on the bench against a hand figure of 88.5 ps, as the README's column read section records
   * - 7
     - A reversed Qcrit source never flips the cell, and the bisection reports its top bracket as a pass.
     - medium
     - The qcrit bench and the sweep accept a search only when the cell holds at the lower bracket and flips at the upper one, every step ends at least VDD/2 one way or the other, and the steps halve the bracket as the flips before them say (mold/measure.tcl).
     - tests/measure.test qcrit-lower-flips, qcrit-wrong-sense and qcrit-undecided; tests/benches.test qcrit-wrong-sense, which runs the bench with the source turned round
   * - 8
     - A node set on a missing node leaves a symmetric cell at Q = QB, and the write trip is found at BL = VDD.
     - medium
     - The write trip and the N-curve are accepted only when the sweep starts with the stored node at least VDD/2 above the other, ends at least VDD/2 below it and changes sign once (mold/trip.tcl, used by the write_trip post script and the sweep). mold::ngspice treats a warning about a node set or initial condition on a missing node as an error.
     - tests/ngspice.test ngspice-missing-node; tests/trip.test trip-start-* and ncurve-start-equal; tests/sweep.test sweep-guard-nodeset and sweep-guard-equal, which run the write_trip bench with a node set on a missing node and from Q = QB

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - No.
     - Case
     - Rule for the part when it is built
     - State
   * - 1
     - The user's Qcrit, write time and write power constraints are checked only against the locked limits, which are looser, and only at 1.08 V.
     - ``mold select`` writes project rows for Qcrit, write time and write power with the user's constraints as limits, at the swept conditions, beside the unchanged locked rows.
     - fixed: ``mold select`` writes qcrit_constraint, write_time_constraint and write_power_constraint into signoff/selection.toml with the user's constraints as limits, at every process corner and every swept supply and temperature, measured on the extracted cell. The locked rows are unchanged. tests/select.test select-command-pick. The case held: at tt, 1.08 V, 27 C the write time of the beta 2 cell is 65 ps on the schematic (``mold sweep -beta 2 -corners mos_tt -vdd 1.08 -temp 27``) and 91 ps extracted (``make signoff``), both at commit 04f997a.
   * - 2
     - The selector groups rows by beta alone, so the drawn cell can differ from the sized one in pu or PG width.
     - A candidate is a full sizing (beta, pu, PG width, length). The worst is taken over corner, VDD and temperature only, and chosen.tcl holds the full sizing that ``mold leaf`` reads.
     - fixed: ``mold sweep`` writes beta, pu, the PG, PD and PU widths and the length of every point, the selector takes one candidate per full sizing, and chosen.tcl holds the full sizing, which ``mold leaf`` draws whole. tests/select.test select-sizings, select-leaf-full-sizing and select-leaf-mixed
   * - 3
     - After a result of none, ``mold leaf`` draws the previously chosen cell and sign-off passes it.
     - Only ``mold select -choose`` writes chosen.tcl. On none it leaves the file as it was, says so and exits non-zero, so that ``make select`` stops before a leaf is drawn. The kept file names the constraints that its sizing was selected for, and the project's rows in signoff/selection.toml stay those of that sizing.
     - fixed: a query writes nothing and exits 0, and ``-choose`` with no feasible sizing exits non-zero and leaves chosen.tcl and selection.toml unchanged. Writing ``set solution none`` over a valid choice was given up, because any query of a published table then erased the chosen cell. tests/select.test select-query-none, select-choose-none and select-query-table-*
   * - 4
     - A 5/50 ps pulse overstates Qcrit against a 2/20 ps pulse (3.6 against 2.7 fC in the plan's budget), so a cell that upsets below 3 fC passes.
     - The qcrit bench and the sweep measure Qcrit with both pulses and report the smaller. The 3 fC limit stays, and a miss is listed.
     - fixed: benches/qcrit.sp searches the 2/20 ps and 5/50 ps pulses and reports the smaller charge, and ``mold sweep`` takes the pulses from -rise and -fall, by default the same two. tests/measure.test qcrit-smaller-* check the pick in both orders. The case held on the schematic: at ss, 1.08 V, 125 C the beta 2 cell gives 2.77 fC with 2/20 ps against 3.68 fC with 5/50 ps (``mold sweep -beta 2 -corners mos_ss -vdd 1.08 -temp 125`` with ``-rise 2ps -fall 20ps`` and with ``-rise 5ps -fall 50ps``, commit 04f997a). On the extracted cell the qcrit row is met, its smallest value 3.55 fC at fs, 1.08 V, 125 C (``make signoff``, commit 04f997a). The selected beta 3 cell gives 4.00 fC at the same corner (``make signoff``, commit 4b64e72).

Review of the thin-cell proposal
--------------------------------

These rows are those of the section "Review of the thin-cell proposal" in the Design review of the mold plan, numbered as there. The review withdrew a thin 6T cell with its own ties, and the tall cell was kept. Each row states the rule that the withdrawal left for the parts that are built and for the 8T leaf to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 13
     - signoff takes a leaf's area as the bounding box of every drawn layer and checks each leaf alone. NW.c and Cnt.c hold the thin cell's P+ contacts 0.38 um inside each row edge, and its word line pads and ties reach 0.15 to 0.18 um past the column edges, so that the thin cell clean alone measures 4.03 x 2.06 um, 8.30 um2 at beta 3, past the row of 8 um2.
     - high
     - The tall cell is kept. A leaf's area is its bounding box alone, over every layer that its GDS holds, implants that Magic derives from mask hints included, and every area budget is that of a leaf that is clean alone.
     - the bitcell_area row of ``signoff run``; tests/leaf_box.test leaf-box-beta3 and leaf-box-beta2, which require the box of each leaf's GDS over every layer to equal the size that ``mold leaf`` prints, with its lower left corner at 0,0
   * - 14
     - Beside a mirrored thin cell the edge leaf shares the word line pad, so an edge leaf that ties its poly to VSS shorts the row's word line to VSS at both sides of the array, and sram6t_col16 fails LVS.
     - high
     - Withdrawn with the thin cell. An edge leaf never ties to VSS a poly that reaches a bitcell's gate. The word line poly of the compacted tall cell runs through each row and meets the pad of the next leaf, so the edge leaf leaves its poly to the row: at the ends of a bitcell row it is that row's word line, and only in the edge rows, whose poly reaches no bitcell, is it tied to VSS, inside the edge row leaf.
     - the lvs check of ``signoff run`` on sram6t_col16, sram6t_array8 and sram6t_array16, whose schematics give each word line a port of its own apart from VSS; tests/edge_ring.test edge-ring-col16, edge-ring-array8 and edge-ring-array16, which require an edge leaf at both ends of every bitcell row of those arrays
   * - 15
     - The 8T estimate on the thin cell left no room for the write word line contact in the poly break between the read strip and the access strip, 0.73 um needed against 0.54 um, so that its width was short by at least 0.19 um.
     - medium
     - Withdrawn with the thin cell. The area of the 8T is estimated as the bounding box of a leaf clean alone, with its write and read word line contacts.
     - covered by nothing yet, since the 8T leaf is not drawn (mold:cell:sram8t in signoff/pending). The bitcell_area row of the 8T configuration in ``signoff run``, which stands in signoff/pending with the other 8T rows, and a leaf test that the estimated and drawn areas agree are to cover it once the leaf is built.
   * - 16
     - With mirrored columns the tiler placed each bit line and supply label at the unmirrored offset, so the labels of odd columns fell on bare space.
     - low
     - Withdrawn with the thin cell. Columns of the tall cell abut without mirroring, and the tiler places each label of a leaf through the transform of the leaf's use.
     - tests/tile.test tile-storage-labels, which requires the QB label of each bitcell of a 4 x 2 array at the leaf's label under its use's transform, in both orientations, and tile-supply-labels; tests/lef.test lef-pins-edges; the lvs check of ``signoff run`` on the three arrays, whose ports are the labels of the top cell

Review of the next release
--------------------------

These rows are those of the section "Review of the next release (8T cell and periphery)" in the Design review of the mold plan, numbered as there, as far as the 8T on its schematic covers them. Row 12 concerns the periphery, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 9
     - The 8T bitcell must meet the area row of 8 um2, and at the selector's default pick of the largest read SNM it would reach 8.5 to 10 um2.
     - high
     - The 8T is selected with ``-pick area`` by default, the smallest feasible cell by an estimate from the 6T plan (mold/magic/sram8t.tcl, stated in the README's section on 8T selection). The estimate at the pick, beta 2.5 with wread 0.2 um, is 9.0 um2, over the limit, so the row stays open until the leaf is drawn.
     - tests/sram8t.test sram8t-select-area and sram8t-select-snm; the bitcell_area row of ``signoff run signoff/sram8t.toml``, which stands in signoff/pending as sram8t:spec:bitcell_area with the estimate; doc/selection.md for the sweep at commit 98787a1. A leaf test that the estimated and drawn areas agree is to come with the leaf.
   * - 10
     - The 6T block, an 8T block of about the same time and the periphery would pass the 60-minute CI limit on 2 cores.
     - high
     - Each block has its own budget on 2 cores, 20 minutes for the 6T and 20 minutes for the 8T, measured with taskset on a clean clone.
     - doc/performance.md, section CI on 2 cores
   * - 11
     - One sizing file serves every cell, so that selecting the 8T redraws the 6T at the 8T's beta, and wread is recorded nowhere.
     - medium
     - One sizing file per cell, sizing/sram6t.tcl and sizing/sram8t.tcl with wread, and the selector's rows go only into the sized cell's configuration. A candidate is a full sizing with its wread.
     - tests/sram8t.test sram8t-choose-leaves-6t and sram8t-choose-leaves-8t, which compare both cells' sizing files, rows and configurations byte for byte after each -choose, and sram8t-select-sram8t_wread in both row orders


Review of the benches
---------------------

A review of the benches and their code, with ngspice runs on scratch copies, found five defects in figures that the project reports. Each row names the repair and the test that failed before it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - B1
     - The pattern bench took a read as right when its differential had the written sign and was not exactly 0. With the BL-side access device of cell (0,0) held off, coupling from the word line left 16.3 mV in the written direction and the bench counted no error.
     - high
     - A read bit is 1 or 0 only with at least 100 mV, the limit of the bitline differential row, in that direction, and x otherwise. The smallest differential is reported as before.
     - tests/pattern.test pattern-sense-*, two cells of one read in both orders; the fault access_off_pattern of ``signoff run``, which must fail spec:pattern_errors
   * - B2
     - Every cell started with 0 on Q, so half of the cells were only ever written from 0 to 1, and a cell that could not be written from 1 to 0 passed at (0,0). Row 7 was not checked after its read in cycle 15, because cycle 23 overwrites it first.
     - high
     - Each cell starts from the inverse of the first pattern written into it. Every row is checked halfway between the fall of the word line of cycle 15 and the rise of that of cycle 16.
     - tests/pattern.test pattern-bench-weak-write, on the schematic array at tt, 1.2 V, 27 C, and pattern-post-upset-last-row
   * - B3
     - ``mold mc -seed 30000`` gave ngspice seeds past a signed 32-bit number, which ngspice dropped with a warning, drawing a new mismatch at every reset, so the figures of one sample came from different cells.
     - high
     - The seed is at most 21473, so that seed 100000 S + k fits for every sample up to 99999, and every warning of a dropped option is an error of the run.
     - tests/options.test options-mc-seed-*; tests/mc.test mc-option-last, mc-option-seed-large and mc-ngspice-seed-past; tests/ngspice.test ngspice-option-dropped
   * - B4
     - The Monte Carlo write trip was taken on the BL side only, so a sample with a weaker BLB side reported the stronger side.
     - medium
     - The write trip of the sweep, ``mold mc`` and the write_trip benches is the smaller of the two sides, each swept from its own stored state.
     - tests/trip.test trip-both-sides-*, in both orders; tests/mc.test mc-trip-transient on each side of the weakest sample
   * - B5
     - The write power counted the cell's supply alone, although the bit line driver charges Q in the same write.
     - medium
     - The write power is the energy of every source that feeds the cell, the supply and both bit line drivers, over the cycle.
     - tests/measure.test write-power-bitline and write-power-sources; tests/benches.test write-power-hand and write-power-hand-drawn, against the switched charge and the short-circuit share
