* ----------------------------------------------------------------------
* reference.cmd    Reference run of a constraint transfer
* ----------------------------------------------------------------------
tran {step} {t_stop_run} 0 {max_step}
meas tran v_start find v({output}) at={t_check}
meas tran t_enter when v({output})={v_band} {output_edge}=last
meas tran v_end find v({output}) at={stop}
