* ============================================================================
* cornerMOSlv_bad_include.lib : lv MOS corners naming a missing model file
* ============================================================================
* Test input written by snowdrift-derate for tests/test_spread.py. It is not
* part of the kit. Every section includes sg13g2_moslv_mdo.lib, which does not
* exist, so ngspice must stop at the include. The sections carry no parameters
* because the run never reaches the model cards.

.LIB mos_tt
  .include sg13g2_moslv_mdo.lib
.ENDL mos_tt

.LIB mos_ss
  .include sg13g2_moslv_mdo.lib
.ENDL mos_ss

.LIB mos_ff
  .include sg13g2_moslv_mdo.lib
.ENDL mos_ff

.LIB mos_sf
  .include sg13g2_moslv_mdo.lib
.ENDL mos_sf

.LIB mos_fs
  .include sg13g2_moslv_mdo.lib
.ENDL mos_fs
