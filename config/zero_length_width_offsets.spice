* Kit MOS mismatch without its length and width offsets
* A later .param wins in ngspice, so these replace the kit's dl and dw sigmas after its corner library.
.param sg13g2_lv_nmos_dw_mm = 0
.param sg13g2_lv_nmos_dl_mm = 0
.param sg13g2_lv_pmos_dw_mm = 0
.param sg13g2_lv_pmos_dl_mm = 0
