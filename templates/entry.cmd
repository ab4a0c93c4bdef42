meas tran t_enter when v({output})={v_band} {output_edge}=last
