# a sizing file as mold select writes it
set beta 3
set pu 1
set wpg 0.15um
set l 0.13um
