* ============================================================================
* cornerMOSlv_no_sf.lib : lv MOS corners lacking the mos_sf section
* ============================================================================
* Test input written by snowdrift-derate for tests/test_kit.py. It is not part
* of the kit. The spread stage must refuse this file before any deck is run,
* so the sections carry no parameters.

.LIB mos_tt
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .include sg13g2_moslv_mod.lib
.ENDL mos_ss

.LIB mos_ff
  .include sg13g2_moslv_mod.lib
.ENDL mos_ff

.LIB mos_fs
  .include sg13g2_moslv_mod.lib
.ENDL mos_fs
