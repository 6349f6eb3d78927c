# Written by mold select from build/sweep_sram8t/results.csv; do not edit.
# constraints: Qcrit at least 3 fC, write time at most 200 ps, write power at most 20 uW; pick area
set beta 2.5
set pu 1
set wpg 0.15um
set l 0.13um
set wread 0.2um
