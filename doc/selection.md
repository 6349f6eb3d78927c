# Selection

## Constraints

The cell was selected for the constraints of the architecture, a Qcrit of at least 3 fC, a write time of at most 200 ps and a write power of at most 20 uW, with the default pick of the largest worst read SNM. The candidates were the five beta values of the default sweep, each with pu 1, a PG width of 0.15 um and a length of 0.13 um.

The sweep results came from `make sweep-timing` at commit 85de096, and the selection from `bin/mold select -qmin 3fC -tmax 200ps -pmax 20uW -results build/timing/parallel/sweep/results.csv` at commit 4b64e72. It wrote the same sizing/chosen.tcl, since renamed sizing/sram6t.tcl, and signoff/selection.toml as the earlier run on the results of `bin/mold sweep`, apart from the name of the results file.

## Schematic sweep

Each figure is the worst over the five process corners, the three supplies and the three temperatures, taken on the schematic.

| beta | read SNM (mV) | Qcrit (fC) | write time (ps) | write power (uW) | constraints met |
| --- | --- | --- | --- | --- | --- |
| 1 | 138.1 | 2.09 | 65.7 | 3.67 | write time, power |
| 1.5 | 141.7 | 2.46 | 79.7 | 4.38 | write time, power |
| 2 | 155.5 | 2.77 | 91.9 | 5.29 | write time, power |
| 2.5 | 168.9 | 3.06 | 104.0 | 6.25 | all |
| 3 | 180.6 | 3.34 | 115.9 | 7.26 | all |

Qcrit alone decides the feasible set, which is {2.5, 3}. Every beta meets the write time and power constraints with a wide margin. Beta 3 has the larger worst read SNM and was picked. With `-pick area` the same sweep gives beta 2.5.

The write power of the table counts the supply and both bit line drivers, as it has since commit e98ecc0. Its column comes from `bin/mold sweep -jobs 2` and `bin/mold select -qmin 3fC -tmax 200ps -pmax 20uW` on a clean clone at that commit, which found the same feasible set and the same pick, and every other column of the table unchanged. Before that commit the write power counted the cell's supply alone, and the same sweep gave 2.22, 2.67, 3.17, 3.71 and 4.27 uW from beta 1 to 3. The tables of the extracted cell below were measured before that commit, and their write power rows count the supply alone. The signoff run of `bash .ci/run` at commit e98ecc0 gives 9.005 uW for write_power_constraint, at sf, 1.32 V, 125 C, and 5.613 uW for the stretch row write_power, at sf, 1.08 V, 125 C, on the compacted cell.

## Extracted cell

The table below belongs to the drawing before commit a8eca03, where the leaf was narrowed to 2.295 um. At commits 1420de8 and a7ffd84 the selected cell was 2.31 um by 3.4 um, 7.854 um². Its figures were measured with `make signoff` on two clean clones, once at commit 1420de8, where signoff extracted the wiring capacitance alone, and once at commit a7ffd84, where `parasitics = "rc"` in signoff/sram6t.toml adds the wire resistance. The two trees differ in that line only. Each value is the worst over the corners and temperatures of its row.

| row | limit | capacitance only | with resistance | where |
| --- | --- | --- | --- | --- |
| read_snm_typical | at least 150 mV | 255.64 mV | 256.49 mV | tt, 1.2 V, 27 C |
| read_snm | at least 90 mV | 180.62 mV | 181.16 mV | fs, 1.08 V, 125 C |
| hold_snm | at least 250 mV | 384.71 mV | 386.02 mV | ff, 1.08 V, 125 C |
| write_trip | at least 150 mV | 242.60 mV | 242.60 mV | sf, 1.08 V, -40 C |
| read_snm_mc | at least 30 mV, mean less 3 sigma | 186.75 mV | 187.19 mV | tt, 1.08 V, 27 C, 40 samples |
| bitcell_area | at most 8 um² | 7.854 um² | 7.854 um² | |
| read_snm_guarantee_tt | at least 196.5 mV | 206.52 mV | 207.08 mV | tt, 1.08 V, 125 C |
| read_snm_guarantee_ss | at least 218.6 mV | 228.58 mV | 229.06 mV | ss, 1.08 V, 125 C |
| read_snm_guarantee_ff | at least 176.7 mV | 186.67 mV | 187.29 mV | ff, 1.08 V, 125 C |
| read_snm_guarantee_sf | at least 223.6 mV | 233.56 mV | 234.10 mV | sf, 1.08 V, 125 C |
| read_snm_guarantee_fs | at least 170.6 mV | 180.62 mV | 181.16 mV | fs, 1.08 V, 125 C |
| qcrit_constraint | at least 3 fC | 4.002 fC | 4.002 fC | fs, 1.08 V, 125 C |
| write_time_constraint | at most 200 ps | 148.64 ps | 149.18 ps | ss, 1.08 V, 125 C |
| write_power_constraint | at most 20 uW | 5.396 uW | 5.393 uW | sf, 1.32 V, 125 C |
| qcrit (stretch) | at least 3 fC | 4.002 fC | 4.002 fC | fs, 1.08 V, 125 C |
| write_time (stretch) | at most 200 ps | 148.64 ps | 149.18 ps | ss, 1.08 V, 125 C |
| write_power (stretch) | at most 20 uW | 3.550 uW | 3.550 uW | sf, 1.08 V, -40 C |
| leakage (stretch) | at most 500 pA | 25.930 pA | 25.931 pA | tt, 1.2 V, 27 C |
| retention_voltage (stretch) | at most 400 mV | 150 mV | 150 mV | fs, 1.08 V, -40 C |

The extracted netlist held 3.383 fF of wiring in both runs and 21 resistors with resistance. The storage nodes, bit lines and wordline saw 15 to 27 ohm each. The largest values, 0.5 to 8 kohm, lie in the body connections of the transistors, which carry only junction leakage. The read and hold SNM grow by up to 1.3 mV. The write time is the one figure that moved towards its limit, by 0.5 ps against a margin of 51 ps, apart from the leakage, which moved by 0.001 pA. The fault pd_half_width is still caught by read_snm_guarantee_fs, at 142.01 mV with resistance against 141.74 mV without.

On the drawing of 2.295 um by 3.40 um, the signoff run of `bash .ci/run` on a clean clone of commit 5dffb15 gave the values of the column with resistance, apart from the rows below. Its extracted netlist holds 3.129 fF of wiring and 21 resistors.

| row | commit 5dffb15 | where |
| --- | --- | --- |
| bitcell_area | 7.803 um² | |
| write_time_constraint, write_time (stretch) | 149.20 ps | ss, 1.08 V, 125 C |
| write_power_constraint | 5.396 uW | sf, 1.32 V, 125 C |
| write_power (stretch) | 3.552 uW | sf, 1.08 V, -40 C |

The read SNM of the extracted cell lies within 0.6 mV of the schematic's at each worst corner, so each guarantee row is met by its 10 mV guard band. Qcrit is larger on the extracted cell than on the schematic (4.0 against 3.34 fC), because the wiring adds capacitance to Q and QB. For the same reason the write time grows from 115.9 to 149.2 ps and the write power from 4.27 to 5.40 uW on that drawing.

## Compacted cell

Commit da8fde5 draws the cell of the same sizing in 2.24 um by 3.245 um at beta 3, and in 2.24 um by 3.095 um at beta 2, from the slices in doc/bitcell_slices.md. The n-well tie sits the implant's enclosure and space above the pull-up strip, the substrate tie and the word line keep their rules and no more, and the right edge lies at the n-well's enclosure of the diffusion, with the word line poly running on into the next leaf. The table gives every figure of the specification and of the selector's rows before and after, each the worst over the corners of its row. Before is the signoff run of `bash .ci/run` on a clean clone of commit 4ed3dae, and after the same run at commit da8fde5. Figures that moved by less than the last digit shown are given once.

| row | limit | before, 4ed3dae | after, da8fde5 | where |
| --- | --- | --- | --- | --- |
| bitcell_area | at most 8 um² | 7.803 um² | 7.2688 um² | the box of sram6t_bitcell |
| read_snm_typical | at least 150 mV | 256.49 mV | 256.49 mV | tt, 1.2 V, 27 C |
| read_snm | at least 90 mV | 181.16 mV | 181.16 mV | fs, 1.08 V, 125 C |
| hold_snm | at least 250 mV | 386.02 mV | 386.02 mV | ff, 1.08 V, 125 C |
| write_trip | at least 150 mV | 242.60 mV | 242.60 mV | sf, 1.08 V, -40 C |
| read_snm_mc | at least 30 mV | 187.19 mV | 187.14 mV | tt, 1.08 V, mean less 3σ of 40 samples |
| bitline_differential | at least 100 mV | 902.92 mV | 895.24 mV | ss, 1.08 V, 125 C, sram6t_col16 |
| column t_100mv_ps | | 110.24 ps | 114.83 ps | the same run of the column bench |
| pattern_errors | at most 0 | 0 | 0 | sram6t_array8 at three corners |
| pattern_cycles | at least 16 | 32 | 32 | the same |
| smallest pattern differential | | 494.91 mV | 500.43 mV | ss, 1.08 V, 125 C |
| read_snm_guarantee_fs | at least 170.6 mV | 181.16 mV | 181.16 mV | fs, 1.08 V, 125 C |
| read_snm_guarantee_ff | at least 176.7 mV | 187.29 mV | 187.29 mV | ff, 1.08 V, 125 C |
| read_snm_guarantee_tt | at least 196.5 mV | 207.08 mV | 207.08 mV | tt, 1.08 V, 125 C |
| read_snm_guarantee_ss | at least 218.6 mV | 229.06 mV | 229.06 mV | ss, 1.08 V, 125 C |
| read_snm_guarantee_sf | at least 223.6 mV | 234.10 mV | 234.10 mV | sf, 1.08 V, 125 C |
| qcrit_constraint, qcrit (stretch) | at least 3 fC | 4.002 fC | 4.002 fC | fs, 1.08 V, 125 C |
| write_time_constraint, write_time (stretch) | at most 200 ps | 149.20 ps | 149.29 ps | ss, 1.08 V, 125 C |
| write_power_constraint | at most 20 uW | 5.396 uW | 5.405 uW | sf, 1.32 V, 125 C |
| write_power (stretch) | at most 20 uW | 3.552 uW | 3.558 uW | sf, 1.08 V, -40 C |
| leakage (stretch) | at most 500 pA | 25.931 pA | 25.931 pA | tt, 1.2 V, 27 C |
| retention_voltage (stretch) | at most 400 mV | 150 mV | 150 mV | fs, 1.08 V, -40 C |

The extracted bitcell holds 3.104 fF of wiring after against 3.129 fF before, and 21 resistors in both. The figures of the cell alone hardly move, since its devices and its storage nodes keep their wiring. The column's bit line carries less wiring, 21.19 against 21.50 fF in `make column-hand` (see the README), but its time to 100 mV grew by 4.6 ps, and the bitline differential fell by 7.7 mV, against a margin of 795 mV. The word lines now reach the edge leaves' access devices through the poly, which is the likely cause, though it was not simulated apart. The three planted faults of the layout and the sizing were caught on the new drawing in the same run at da8fde5, with the patches of bl_q_short and poly_active_space drawn again for the new code.

## 8T cell

The 8T was selected for the same constraints with its default pick, the smallest estimated cell. The candidates were beta 1.5, 2, 2.5 and 3, each with pu 1, a PG width of 0.15 um, a length of 0.13 um and wread of 0.2, 0.3 and 0.4 um. The sweep was `bin/mold sweep -cell sram8t -beta "1.5 2 2.5 3" -wread "0.2um 0.3um 0.4um" -vdd 1.08 -jobs 6` at commit 98787a1, over the five process corners at 1.08 V and -40, 27 and 125 C, 180 points. The selection was `bin/mold select -cell sram8t -choose` on its results at the same commit, which wrote sizing/sram8t.tcl and signoff/sram8t.selection.toml.

Each figure is the worst over the corners and temperatures, taken on the schematic. The read SNM is half-selected, with WWL on and WBL and WBLB at VDD. The area is the estimate of the README's section on selection, since the 8T leaf is not drawn yet.

| beta | wread (um) | read SNM (mV) | Qcrit (fC) | write time (ps) | write power (uW) | estimated area (um2) | constraints met |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1.5 | 0.2 | 141.7 | 2.48 | 88.3 | 2.85 | 8.8125 | write time, power |
| 1.5 | 0.3 | 141.7 | 2.48 | 92.4 | 2.92 | 8.8125 | write time, power |
| 1.5 | 0.4 | 141.7 | 2.49 | 96.4 | 2.98 | 9.0625 | write time, power |
| 2 | 0.2 | 155.5 | 2.79 | 100.2 | 3.43 | 8.8125 | write time, power |
| 2 | 0.3 | 155.5 | 2.79 | 104.2 | 3.50 | 8.8125 | write time, power |
| 2 | 0.4 | 155.5 | 2.80 | 108.3 | 3.57 | 9.0625 | write time, power |
| 2.5 | 0.2 | 168.9 | 3.08 | 111.8 | 4.04 | 9.0000 | all |
| 2.5 | 0.3 | 168.9 | 3.09 | 115.5 | 4.12 | 9.0000 | all |
| 2.5 | 0.4 | 168.9 | 3.10 | 119.3 | 4.21 | 9.2500 | all |
| 3 | 0.2 | 180.6 | 3.37 | 123.2 | 4.67 | 9.1875 | all |
| 3 | 0.3 | 180.6 | 3.39 | 126.7 | 4.77 | 9.1875 | all |
| 3 | 0.4 | 180.6 | 3.40 | 130.2 | 4.87 | 9.4375 | all |

The write power column counts the supply and both bit line drivers. It comes from the same sweep command and `bin/mold select -cell sram8t` on a clean clone at commit e98ecc0, which found the same feasible set and the same pick, and every other column of the table unchanged. At commit 98787a1 the write power counted the cell's supply alone, from 1.80 to 2.90 uW.

Qcrit decides the feasible set again, beta 2.5 and 3. The estimate gives beta 2.5 with wread 0.2 and 0.3 um the same smallest area, 9.0 um2, and the tie goes to the smaller sizing, wread 0.2 um. Every candidate's estimate is over the 8 um2 of the 8T's area row, which stays open in signoff/pending until the leaf is drawn.

| figure of the pick, beta 2.5 and wread 0.2 um | value | where |
| --- | --- | --- |
| estimated area | 2.5 x 3.6 um = 9.0 um2 | |
| worst half-selected read SNM | 168.9 mV | fs, 125 C |
| worst hold SNM | 387.7 mV | ff, 125 C |
| worst Qcrit | 3.08 fC | ss, 125 C |
| read current | 24.10 uA | ss, 125 C |
| read bit line leakage of one unaccessed cell | 1540 pA | ff, 125 C |

