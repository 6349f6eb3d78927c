# Written by hand until mold select runs on the sweep; beta 2 with the default ratios.
set beta 2
set pu 1
set wpg 0.15um
set l 0.13um
