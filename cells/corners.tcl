# ----------------------------------------------------------------------
# corners.tcl    Kit corners, model sections and cell lists
# ----------------------------------------------------------------------

typ_1p20V_25C {
    section  mos_tt
    liberty  sg13g2_stdcell_typ_1p20V_25C.lib
    cells    {sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2 sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1}
    sample   {sg13g2_dlhq_1}
}
