* instances that draw one shift for every size
Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
  + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm, (mm_ok != 1 ? 0 : 1))'
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
  + delvto='agauss(0, sg13g2_lv_pmos_delvto_mm, (mm_ok != 1 ? 0 : 1))'
