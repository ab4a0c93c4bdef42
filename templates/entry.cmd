* ----------------------------------------------------------------------
* entry.cmd    Last entry of the output into its band
* ----------------------------------------------------------------------
meas tran t_enter when v({output})={v_band} {output_edge}=last
