# Selection

## Constraints

The cell was selected for the constraints of the architecture, a Qcrit of at least 3 fC, a write time of at most 200 ps and a write power of at most 20 uW, with the default pick of the largest worst read SNM. The candidates were the five beta values of the default sweep, each with pu 1, a PG width of 0.15 um and a length of 0.13 um.

The sweep results came from `make sweep-timing` at commit 85de096, and the selection from `bin/mold select -qmin 3fC -tmax 200ps -pmax 20uW -results build/timing/parallel/sweep/results.csv` at commit 4b64e72. It wrote the same sizing/chosen.tcl and signoff/selection.toml as the earlier run on the results of `bin/mold sweep`, apart from the name of the results file.

## Schematic sweep

Each figure is the worst over the five process corners, the three supplies and the three temperatures, taken on the schematic.

| beta | read SNM (mV) | Qcrit (fC) | write time (ps) | write power (uW) | constraints met |
| --- | --- | --- | --- | --- | --- |
| 1 | 138.1 | 2.09 | 65.7 | 2.22 | write time, power |
| 1.5 | 141.7 | 2.46 | 79.7 | 2.67 | write time, power |
| 2 | 155.5 | 2.77 | 91.9 | 3.17 | write time, power |
| 2.5 | 168.9 | 3.06 | 104.0 | 3.71 | all |
| 3 | 180.6 | 3.34 | 115.9 | 4.27 | all |

Qcrit alone decides the feasible set, which is {2.5, 3}. Every beta meets the write time and power constraints with a wide margin. Beta 3 has the larger worst read SNM and was picked. With `-pick area` the same sweep gives beta 2.5.

## Extracted cell

The selected cell is 2.31 um by 3.4 um, 7.854 um². The project's rows that the selector wrote were measured on the extracted cell with `make signoff` at commit 4b64e72.

| row | limit | worst extracted value | where |
| --- | --- | --- | --- |
| read_snm_guarantee_tt | at least 196.5 mV | 206.5 mV | tt, 1.08 V, 125 C |
| read_snm_guarantee_ss | at least 218.6 mV | 228.6 mV | ss, 1.08 V, 125 C |
| read_snm_guarantee_ff | at least 176.7 mV | 186.7 mV | ff, 1.08 V, 125 C |
| read_snm_guarantee_sf | at least 223.6 mV | 233.6 mV | sf, 1.08 V, 125 C |
| read_snm_guarantee_fs | at least 170.6 mV | 180.6 mV | fs, 1.08 V, 125 C |
| qcrit_constraint | at least 3 fC | 4.002 fC | fs, 1.08 V, 125 C |
| write_time_constraint | at most 200 ps | 148.6 ps | ss, 1.08 V, 125 C |
| write_power_constraint | at most 20 uW | 5.40 uW | sf, 1.32 V, 125 C |

The read SNM of the extracted cell lies within 0.1 mV of the schematic's at each worst corner, so each guarantee row is met by its 10 mV guard band. Qcrit is larger on the extracted cell than on the schematic (4.0 against 3.34 fC), because the wiring adds capacitance to Q and QB. For the same reason the write time grows from 115.9 to 148.6 ps and the write power from 4.27 to 5.40 uW.
