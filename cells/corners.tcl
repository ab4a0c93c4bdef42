# ----------------------------------------------------------------------
# corners.tcl    Kit corners, models, supplies and cell lists
# ----------------------------------------------------------------------

typ_1p20V_25C {
    kit          ihp-sg13g2
    models       cornerMOSlv.lib
    section      mos_tt
    temperature  25
    vdd          1.20
    liberty      sg13g2_stdcell_typ_1p20V_25C.lib
    cells        {sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_inv_1
                  sg13g2_buf_1 sg13g2_nand2_1}
    sample       {{sg13g2_sdfbbp_1 setup_SCE_CLK_rise setup_SCE_CLK_fall capacitance} sg13g2_dlhq_1
                  {sg13g2_lgcp_1 delay_CLK_GCLK_combinational setup_GATE_CLK capacitance}}
}
