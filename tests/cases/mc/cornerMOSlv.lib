* A corner library with a mismatch section for mos_ss only, for the section
* tests of mold mc; it holds no models.
.LIB mos_tt
.ENDL mos_tt

.LIB mos_ss
.ENDL mos_ss

.LIB mos_ss_mismatch
.ENDL mos_ss_mismatch
