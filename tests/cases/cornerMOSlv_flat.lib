* ============================================================================
* cornerMOSlv_flat.lib : lv MOS corners that all equal the typical one
* ============================================================================
* Test input written by snowdrift-derate for tests/test_spread.py. It is not part
* of the kit. Every section holds the kit's mos_tt parameters, so no corner moves
* the threshold or the current and no length root can exist.

.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_nmos_ctl    = 1.2080
  .param sg13g2_lv_nmos_rsw1   = 0.7200
  .param sg13g2_lv_nmos_muew   = 0.8500
  .param sg13g2_lv_nmos_dphibo = 0.9915
  .param sg13g2_lv_nmos_dphibl = 0.9693
  .param sg13g2_lv_nmos_dphibw = 0.9749
  .param sg13g2_lv_nmos_dphiblw= 0.9754
  .param sg13g2_lv_nmos_themuo = 0.8757
  .param sg13g2_lv_nmos_thesatl= 0.7850
  .param sg13g2_lv_nmos_thesatw= 1.5000
  .param sg13g2_lv_nmos_thesatlw= 0.6127
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .param sg13g2_lv_nmos_cjorbot= 1.0000
  .param sg13g2_lv_nmos_cjorsti= 1.0000
  .param sg13g2_lv_nmos_cjorgat= 1.0000

  .param sg13g2_lv_pmos_vfbo   = 1.0
  .param sg13g2_lv_pmos_ctl    = 1.9570
  .param sg13g2_lv_pmos_rsw1   = 0.7720
  .param sg13g2_lv_pmos_muew   = 1.0520
  .param sg13g2_lv_pmos_dphibo = 0.9050
  .param sg13g2_lv_pmos_dphibl = 0.8550
  .param sg13g2_lv_pmos_dphibw = -1.5800
  .param sg13g2_lv_pmos_dphiblw= 1.0000
  .param sg13g2_lv_pmos_themuo = 0.9580
  .param sg13g2_lv_pmos_thesatl= 0.5510
  .param sg13g2_lv_pmos_thesatw= 1.0800
  .param sg13g2_lv_pmos_thesatlw= 1.0000
  .param sg13g2_lv_pmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxovo = 1.0000
  .param sg13g2_lv_pmos_cjorbot= 1.0000
  .param sg13g2_lv_pmos_cjorsti= 1.0000
  .param sg13g2_lv_pmos_cjorgat= 1.0000

  .param sg13g2_lv_svaricap_lap   = 1.082
  .param sg13g2_lv_svaricap_toxo  = 1

  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_nmos_ctl    = 1.2080
  .param sg13g2_lv_nmos_rsw1   = 0.7200
  .param sg13g2_lv_nmos_muew   = 0.8500
  .param sg13g2_lv_nmos_dphibo = 0.9915
  .param sg13g2_lv_nmos_dphibl = 0.9693
  .param sg13g2_lv_nmos_dphibw = 0.9749
  .param sg13g2_lv_nmos_dphiblw= 0.9754
  .param sg13g2_lv_nmos_themuo = 0.8757
  .param sg13g2_lv_nmos_thesatl= 0.7850
  .param sg13g2_lv_nmos_thesatw= 1.5000
  .param sg13g2_lv_nmos_thesatlw= 0.6127
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .param sg13g2_lv_nmos_cjorbot= 1.0000
  .param sg13g2_lv_nmos_cjorsti= 1.0000
  .param sg13g2_lv_nmos_cjorgat= 1.0000

  .param sg13g2_lv_pmos_vfbo   = 1.0
  .param sg13g2_lv_pmos_ctl    = 1.9570
  .param sg13g2_lv_pmos_rsw1   = 0.7720
  .param sg13g2_lv_pmos_muew   = 1.0520
  .param sg13g2_lv_pmos_dphibo = 0.9050
  .param sg13g2_lv_pmos_dphibl = 0.8550
  .param sg13g2_lv_pmos_dphibw = -1.5800
  .param sg13g2_lv_pmos_dphiblw= 1.0000
  .param sg13g2_lv_pmos_themuo = 0.9580
  .param sg13g2_lv_pmos_thesatl= 0.5510
  .param sg13g2_lv_pmos_thesatw= 1.0800
  .param sg13g2_lv_pmos_thesatlw= 1.0000
  .param sg13g2_lv_pmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxovo = 1.0000
  .param sg13g2_lv_pmos_cjorbot= 1.0000
  .param sg13g2_lv_pmos_cjorsti= 1.0000
  .param sg13g2_lv_pmos_cjorgat= 1.0000

  .param sg13g2_lv_svaricap_lap   = 1.082
  .param sg13g2_lv_svaricap_toxo  = 1

  .include sg13g2_moslv_mod.lib
.ENDL mos_ss

.LIB mos_ff
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_nmos_ctl    = 1.2080
  .param sg13g2_lv_nmos_rsw1   = 0.7200
  .param sg13g2_lv_nmos_muew   = 0.8500
  .param sg13g2_lv_nmos_dphibo = 0.9915
  .param sg13g2_lv_nmos_dphibl = 0.9693
  .param sg13g2_lv_nmos_dphibw = 0.9749
  .param sg13g2_lv_nmos_dphiblw= 0.9754
  .param sg13g2_lv_nmos_themuo = 0.8757
  .param sg13g2_lv_nmos_thesatl= 0.7850
  .param sg13g2_lv_nmos_thesatw= 1.5000
  .param sg13g2_lv_nmos_thesatlw= 0.6127
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .param sg13g2_lv_nmos_cjorbot= 1.0000
  .param sg13g2_lv_nmos_cjorsti= 1.0000
  .param sg13g2_lv_nmos_cjorgat= 1.0000

  .param sg13g2_lv_pmos_vfbo   = 1.0
  .param sg13g2_lv_pmos_ctl    = 1.9570
  .param sg13g2_lv_pmos_rsw1   = 0.7720
  .param sg13g2_lv_pmos_muew   = 1.0520
  .param sg13g2_lv_pmos_dphibo = 0.9050
  .param sg13g2_lv_pmos_dphibl = 0.8550
  .param sg13g2_lv_pmos_dphibw = -1.5800
  .param sg13g2_lv_pmos_dphiblw= 1.0000
  .param sg13g2_lv_pmos_themuo = 0.9580
  .param sg13g2_lv_pmos_thesatl= 0.5510
  .param sg13g2_lv_pmos_thesatw= 1.0800
  .param sg13g2_lv_pmos_thesatlw= 1.0000
  .param sg13g2_lv_pmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxovo = 1.0000
  .param sg13g2_lv_pmos_cjorbot= 1.0000
  .param sg13g2_lv_pmos_cjorsti= 1.0000
  .param sg13g2_lv_pmos_cjorgat= 1.0000

  .param sg13g2_lv_svaricap_lap   = 1.082
  .param sg13g2_lv_svaricap_toxo  = 1

  .include sg13g2_moslv_mod.lib
.ENDL mos_ff

.LIB mos_sf
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_nmos_ctl    = 1.2080
  .param sg13g2_lv_nmos_rsw1   = 0.7200
  .param sg13g2_lv_nmos_muew   = 0.8500
  .param sg13g2_lv_nmos_dphibo = 0.9915
  .param sg13g2_lv_nmos_dphibl = 0.9693
  .param sg13g2_lv_nmos_dphibw = 0.9749
  .param sg13g2_lv_nmos_dphiblw= 0.9754
  .param sg13g2_lv_nmos_themuo = 0.8757
  .param sg13g2_lv_nmos_thesatl= 0.7850
  .param sg13g2_lv_nmos_thesatw= 1.5000
  .param sg13g2_lv_nmos_thesatlw= 0.6127
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .param sg13g2_lv_nmos_cjorbot= 1.0000
  .param sg13g2_lv_nmos_cjorsti= 1.0000
  .param sg13g2_lv_nmos_cjorgat= 1.0000

  .param sg13g2_lv_pmos_vfbo   = 1.0
  .param sg13g2_lv_pmos_ctl    = 1.9570
  .param sg13g2_lv_pmos_rsw1   = 0.7720
  .param sg13g2_lv_pmos_muew   = 1.0520
  .param sg13g2_lv_pmos_dphibo = 0.9050
  .param sg13g2_lv_pmos_dphibl = 0.8550
  .param sg13g2_lv_pmos_dphibw = -1.5800
  .param sg13g2_lv_pmos_dphiblw= 1.0000
  .param sg13g2_lv_pmos_themuo = 0.9580
  .param sg13g2_lv_pmos_thesatl= 0.5510
  .param sg13g2_lv_pmos_thesatw= 1.0800
  .param sg13g2_lv_pmos_thesatlw= 1.0000
  .param sg13g2_lv_pmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxovo = 1.0000
  .param sg13g2_lv_pmos_cjorbot= 1.0000
  .param sg13g2_lv_pmos_cjorsti= 1.0000
  .param sg13g2_lv_pmos_cjorgat= 1.0000

  .param sg13g2_lv_svaricap_lap   = 1.082
  .param sg13g2_lv_svaricap_toxo  = 1

  .include sg13g2_moslv_mod.lib
.ENDL mos_sf

.LIB mos_fs
  .param sg13g2_lv_nmos_vfbo   = 1.0
  .param sg13g2_lv_nmos_ctl    = 1.2080
  .param sg13g2_lv_nmos_rsw1   = 0.7200
  .param sg13g2_lv_nmos_muew   = 0.8500
  .param sg13g2_lv_nmos_dphibo = 0.9915
  .param sg13g2_lv_nmos_dphibl = 0.9693
  .param sg13g2_lv_nmos_dphibw = 0.9749
  .param sg13g2_lv_nmos_dphiblw= 0.9754
  .param sg13g2_lv_nmos_themuo = 0.8757
  .param sg13g2_lv_nmos_thesatl= 0.7850
  .param sg13g2_lv_nmos_thesatw= 1.5000
  .param sg13g2_lv_nmos_thesatlw= 0.6127
  .param sg13g2_lv_nmos_toxo   = 1.0000
  .param sg13g2_lv_nmos_toxovo = 1.0000
  .param sg13g2_lv_nmos_cjorbot= 1.0000
  .param sg13g2_lv_nmos_cjorsti= 1.0000
  .param sg13g2_lv_nmos_cjorgat= 1.0000

  .param sg13g2_lv_pmos_vfbo   = 1.0
  .param sg13g2_lv_pmos_ctl    = 1.9570
  .param sg13g2_lv_pmos_rsw1   = 0.7720
  .param sg13g2_lv_pmos_muew   = 1.0520
  .param sg13g2_lv_pmos_dphibo = 0.9050
  .param sg13g2_lv_pmos_dphibl = 0.8550
  .param sg13g2_lv_pmos_dphibw = -1.5800
  .param sg13g2_lv_pmos_dphiblw= 1.0000
  .param sg13g2_lv_pmos_themuo = 0.9580
  .param sg13g2_lv_pmos_thesatl= 0.5510
  .param sg13g2_lv_pmos_thesatw= 1.0800
  .param sg13g2_lv_pmos_thesatlw= 1.0000
  .param sg13g2_lv_pmos_toxo   = 1.0000
  .param sg13g2_lv_pmos_toxovo = 1.0000
  .param sg13g2_lv_pmos_cjorbot= 1.0000
  .param sg13g2_lv_pmos_cjorsti= 1.0000
  .param sg13g2_lv_pmos_cjorgat= 1.0000

  .param sg13g2_lv_svaricap_lap   = 1.082
  .param sg13g2_lv_svaricap_toxo  = 1

  .include sg13g2_moslv_mod.lib
.ENDL mos_fs
