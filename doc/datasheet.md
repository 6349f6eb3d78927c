# sram6t datasheet

This page is generated; do not edit it. It is written by `mold datasheet` from build/signoff/sram6t/report.json, and `make datasheet` writes it again after a fresh run of signoff. The figures at each corner come from build/signoff/sram6t/spec/values.csv, which the same run of signoff wrote beside the report. A figure or row that the report lacks is written as missing.

## Sign-off

| item | value |
| --- | --- |
| command | `signoff run signoff/sram6t.toml` |
| commit | 70bdbff, with uncommitted changes |
| verdict | OPEN |

signoff ended its output with the line below.

    SIGNOFF OPEN sram6t (not signed off): 7 passed; open: lvs; not applicable: goals

## Cell

The sizing is that of sizing/sram6t.tcl, with every width on the 5 nm grid. The drawn width and height come from the plan of the Magic drawing code and the area from the report.

| quantity | value |
| --- | --- |
| beta, PD width over PG width | 3 |
| pu, PU width over PG width | 1 |
| PG width | 0.15 um |
| PD width | 0.45 um |
| PU width | 0.15 um |
| channel length | 0.13 um |
| drawn width x height | 2.24 x 3.245 um |
| area | 7.2688 um2 |

## Areas

| cell | area | area a bit |
| --- | --- | --- |
| sram6t_bitcell | 7.2688 um2 |  |
| sram6t_edge | 7.2688 um2 |  |
| sram6t_strap | 5.5552 um2 |  |
| sram6t_edge_row | 4.2224 um2 |  |
| sram6t_col16 | 407.57 um2 | 25.47 um2 |
| sram6t_array8 | 777.06 um2 | 12.14 um2 |
| sram6t_array16 | 2445.4 um2 | 9.55 um2 |

## Corners

| corner | process | VDD | temperature |
| --- | --- | --- | --- |
| typical | tt | 1.2 V | 27 C |
| tt_1v08 | tt | 1.08 V | 27 C |
| ss_1v08 | ss | 1.08 V | 27 C |
| ff_1v08 | ff | 1.08 V | 27 C |
| sf_1v08 | sf | 1.08 V | 27 C |
| fs_1v08 | fs | 1.08 V | 27 C |
| ss_1v08_hot | ss | 1.08 V | 125 C |
| ff_1v32_cold | ff | 1.32 V | -40 C |

## Specification

Each figure is the worst that signoff judged at the corner, over the sweep or the samples of the row there, and the column drawn holds a figure of the layout itself. The margin is the figure less the limit for a least value and the limit less the figure for a greatest one, so that a negative margin lies outside the limit. The least margin over the corners is given in the unit of the limit and in percent of it, at the place named, and a limit of 0 has no percentage. A row with a missing figure has no least margin.

| row | limit | typical | tt_1v08 | ss_1v08 | ff_1v08 | sf_1v08 | fs_1v08 | ss_1v08_hot | ff_1v32_cold | drawn | least margin | % of limit | at | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| read_snm_typical | at least 150 mV | 256.49 |  |  |  |  |  |  |  |  | 106.49 | 71.0 | typical | met |
| read_snm | at least 90 mV |  | 207.08 | 229.06 | 187.29 | 234.09 | 181.16 |  |  |  | 91.156 | 101.3 | fs_1v08 temp=125 | met |
| hold_snm | at least 250 mV |  | 409.83 | 433.15 | 386.02 | 418.33 | 392.91 |  |  |  | 136.02 | 54.4 | ff_1v08 temp=125 | met |
| write_trip | at least 150 mV |  | 301.59 | 272.58 | 330.61 | 242.6 | 361.59 |  |  |  | 92.598 | 61.7 | sf_1v08 temp=-40 | met |
| read_snm_mc | at least 30 mV |  | 187.14 |  |  |  |  |  |  |  | 157.14 | 523.8 | tt_1v08, 3sigma of 40 samples | met |
| bitline_differential | at least 100 mV |  |  |  |  |  |  | 982.49 |  |  | 882.49 | 882.5 | ss_1v08_hot | met |
| bitcell_area | at most 8 um2 |  |  |  |  |  |  |  |  | 7.2688 | 0.7312 | 9.14 | the bounding box of sram6t_bitcell | met |
| pattern_errors | at most 0 | 0 |  |  |  |  |  | 0 | 0 |  | 0 | - | typical | met |
| pattern_cycles | at least 16 | 32 |  |  |  |  |  | 32 | 32 |  | 16 | 100.0 | typical | met |
| read_snm_guarantee_tt | at least 196.5 mV |  | 207.08 |  |  |  |  |  |  |  | 10.582 | 5.39 | tt_1v08 temp=125 | met |
| read_snm_guarantee_ss | at least 218.6 mV |  |  | 229.06 |  |  |  |  |  |  | 10.459 | 4.78 | ss_1v08 temp=125 | met |
| read_snm_guarantee_ff | at least 176.7 mV |  |  |  | 187.29 |  |  |  |  |  | 10.588 | 5.99 | ff_1v08 temp=125 | met |
| read_snm_guarantee_sf | at least 223.6 mV |  |  |  |  | 234.09 |  |  |  |  | 10.495 | 4.69 | sf_1v08 temp=125 | met |
| read_snm_guarantee_fs | at least 170.6 mV |  |  |  |  |  | 181.16 |  |  |  | 10.556 | 6.19 | fs_1v08 temp=125 | met |
| qcrit_constraint | at least 3 fC |  | 4.106 | 4.044 | 4.163 | 4.182 | 4.002 |  |  |  | 1.002 | 33.4 | fs_1v08 temp=125 vdd=1.08 | met |
| write_time_constraint | at most 200 ps |  | 114.35 | 149.28 | 91.62 | 119.48 | 114.67 |  |  |  | 50.715 | 25.4 | ss_1v08 temp=125 vdd=1.08 | met |
| write_power_constraint | at most 20 uW |  | 8.377 | 8.135 | 8.807 | 9.005 | 8.021 |  |  |  | 10.995 | 55.0 | sf_1v08 temp=125 vdd=1.32 | met |

### Stretch rows

These rows are measured and printed, and gate nothing.

| row | limit | typical | tt_1v08 | ss_1v08 | ff_1v08 | sf_1v08 | fs_1v08 | least margin | % of limit | at | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| qcrit | at least 3 fC |  | 4.106 | 4.044 | 4.163 | 4.182 | 4.002 | 1.002 | 33.4 | fs_1v08 temp=125 | met |
| write_time | at most 200 ps |  | 114.35 | 149.28 | 91.62 | 119.48 | 114.67 | 50.715 | 25.4 | ss_1v08 temp=125 | met |
| write_power | at most 20 uW |  | 5.193 | 5.01 | 5.482 | 5.613 | 4.951 | 14.387 | 71.9 | sf_1v08 temp=125 | met |
| leakage | at most 500 pA | 25.931 |  |  |  |  |  | 474.07 | 94.8 | typical | met |
| retention_voltage | at most 400 mV |  | 80 | 90 | 80 | 100 | 150 | 250 | 62.5 | fs_1v08 temp=-40 | met |

### Rows

| row | figure | cell | at each corner | netlist | about |
| --- | --- | --- | --- | --- | --- |
| read_snm_typical | snm.read_snm_mv | sram6t_bitcell |  | layout | read static noise margin, nested square on the read butterfly |
| read_snm | snm.read_snm_mv | sram6t_bitcell | temp -40, 27, 125 | layout | read static noise margin, nested square on the read butterfly |
| hold_snm | snm.hold_snm_mv | sram6t_bitcell | temp -40, 27, 125 | layout | hold static noise margin, nested square on the hold butterfly |
| write_trip | write_trip.write_trip_mv | sram6t_bitcell | temp -40, 27, 125 | layout | bitline voltage at which the cell flips, bitline swept down with the wordline on |
| read_snm_mc | snm.read_snm_mv | sram6t_bitcell | 40 mismatch samples, 3sigma | layout | read static noise margin over mismatch, mean less three sigma |
| bitline_differential | column.bl_diff_mv | sram6t_col16 |  | layout | bitline differential 1 ns after wordline rise, extracted 16-row column |
| bitcell_area | sram6t_bitcell.area_um2 |  |  | layout | bitcell area as drawn under logic rules |
| pattern_errors | pattern.bit_errors | sram6t_array8 |  | layout | checkerboard and inverse written and read on the extracted 8x8 array |
| pattern_cycles | pattern.cycles | sram6t_array8 |  | layout | access cycles that the pattern test completed |
| qcrit | qcrit.qcrit_fc | sram6t_bitcell | temp -40, 27, 125 | layout | critical charge at the node storing 1, double-exponential pulse |
| write_time | write.write_time_ps | sram6t_bitcell | temp -40, 27, 125 | layout | 10 to 90 percent swing of the storage node written from 0 to 1 |
| write_power | write.write_power_uw | sram6t_bitcell | temp -40, 27, 125 | layout | average supply power over one write cycle |
| leakage | leakage.leakage_pa | sram6t_bitcell |  | layout | standby supply current of one cell holding data |
| retention_voltage | drv.drv_mv | sram6t_bitcell | temp -40, 27, 125 | layout | lowest supply at which the cell still holds both states |
| read_snm_guarantee_tt | snm.read_snm_mv | sram6t_bitcell | temp -40, 27, 125 | layout | read SNM that the sizing promised at tt, its worst swept value over temperature at 1.08 V less 10 mV |
| read_snm_guarantee_ss | snm.read_snm_mv | sram6t_bitcell | temp -40, 27, 125 | layout | read SNM that the sizing promised at ss, its worst swept value over temperature at 1.08 V less 10 mV |
| read_snm_guarantee_ff | snm.read_snm_mv | sram6t_bitcell | temp -40, 27, 125 | layout | read SNM that the sizing promised at ff, its worst swept value over temperature at 1.08 V less 10 mV |
| read_snm_guarantee_sf | snm.read_snm_mv | sram6t_bitcell | temp -40, 27, 125 | layout | read SNM that the sizing promised at sf, its worst swept value over temperature at 1.08 V less 10 mV |
| read_snm_guarantee_fs | snm.read_snm_mv | sram6t_bitcell | temp -40, 27, 125 | layout | read SNM that the sizing promised at fs, its worst swept value over temperature at 1.08 V less 10 mV |
| qcrit_constraint | qcrit.qcrit_fc | sram6t_bitcell | vdd 1.08, 1.2, 1.32; temp -40, 27, 125 | layout | critical charge that the sizing was selected for |
| write_time_constraint | write.write_time_ps | sram6t_bitcell | vdd 1.08, 1.2, 1.32; temp -40, 27, 125 | layout | write time that the sizing was selected for |
| write_power_constraint | write.write_power_uw | sram6t_bitcell | vdd 1.08, 1.2, 1.32; temp -40, 27, 125 | layout | write power that the sizing was selected for |

## Pending items

These items of the report failed and stand on the pending list, which gives the reason.

| item | reason |
| --- | --- |
| sram6t:lvs:sram6t_strap | tool: signoff's lvs stops with "the schematic holds no device" on the strap row, which is wells, ties and wires by design; the strap's own extraction test (its supplies apart, no device) stands in, and the strap's wiring is matched in the LVS of sram6t_col16 |

## Open rows of the project

These rows of signoff/pending name what is not built or not met yet besides the items above, each with its reason.

| row | reason |
| --- | --- |
| leaf_corners:lvs:sram6t_strap | tool: the same stop of signoff's lvs on the strap row as in sram6t:lvs:sram6t_strap, in the far-corner runs of make corners, which are not part of CI; the strap's own extraction test stands in |
| array64:lvs:sram6t_strap | tool: the same stop of signoff's lvs on the strap row as in sram6t:lvs:sram6t_strap, in the run of make array64, which is not part of CI; the strap's own extraction test stands in, and the strap's wiring is matched in the LVS of sram6t_array64 |
| mold:test:lef-openroad-tracks | OpenROAD's place_macro warns MPL-0002 on sram6t_array8, with 3 of its 16 bit line pins and 1 of its 8 word line pins on the routing tracks: the bit lines lie on the bitcell's pitch of 2.24 um and the word lines on 3.245 um, off the kit's 0.48 um and 0.42 um tracks; the arrays are placed with place_inst, and the periphery that abuts the bottom strap row is to carry the pins that a router reaches |
| mold:study:corner_crossings | each block's shortest bench has not been run at the crossings that the ranges allow, slow and cold and fast and hot at low supply |
| sram8t:spec:read_snm_typical | met on the schematic; the row holds the extracted sram8t_bitcell, whose leaf is not drawn yet |
| sram8t:spec:read_snm | met on the schematic; the row holds the extracted sram8t_bitcell, whose leaf is not drawn yet |
| sram8t:spec:hold_snm | met on the schematic; the row holds the extracted sram8t_bitcell, whose leaf is not drawn yet |
| sram8t:spec:write_trip | met on the schematic; the row holds the extracted sram8t_bitcell, whose leaf is not drawn yet |
| sram8t:spec:read_snm_mc | met on the schematic; the row holds the extracted sram8t_bitcell, whose leaf is not drawn yet |
| sram8t:spec:read_snm_guarantee_* | met on the schematic; the selector's rows hold the extracted sram8t_bitcell, whose leaf is not drawn yet |
| sram8t:spec:*_constraint | met on the schematic; the selector's rows hold the extracted sram8t_bitcell, whose leaf is not drawn yet |
| sram8t:spec:read_margin | the rbl bench and the extracted sram8t_col16 that it reads are not built yet |
| sram8t:spec:bitcell_area | sram8t_bitcell is not drawn yet; the selector's estimate for the pick, beta 2.5 with wread 0.2 um, is 2.5 x 3.6 um = 9.0 um2, over the limit of 8 um2 |
| sram8t:spec:pattern_* | the 8T pattern bench and the extracted sram8t_array8 that it runs on are not built yet |
| sram_periph:spec:* | the periphery configuration and sram6t_slice16 are not built yet, so none of the 4 rows of the locked periphery limits is measured |
| mold:cell:sram8t | the 8T leaves sram8t_bitcell, sram8t_edge and sram8t_strap and the arrays sram8t_col16, sram8t_array8 and sram8t_array16 are not drawn yet; the cell is sized on its schematic |
| mold:cell:sramc | the SRAM-C cell, the 6T with a comb capacitor between Q and QB above it, is not sized or drawn yet, so none of the rows of the locked SRAM-C limits is measured and signoff/sramc.toml does not exist |
| mold:cell:periphery | the precharge and column-mux periphery with Liberty views is not designed yet |

## Plots

`make datasheet` draws these with gnuplot after the sign-off run, and each caption names its run.

![Read and hold butterflies at tt, 1.2 V, 27 C](butterfly_typical.svg)

![Read SNM against beta at 1.08 V](read_snm_beta.svg)

![Read SNM over mismatch](mc_read_snm.svg)

![Column read at ss, 1.08 V, 125 C](column_read.svg)
