# Written by mold select from build/sweep/results.csv; do not edit.
# constraints: Qcrit at least 3 fC, write time at most 200 ps, write power at most 20 uW; pick snm
set beta 3
set pu 1
set wpg 0.15um
set l 0.13um
