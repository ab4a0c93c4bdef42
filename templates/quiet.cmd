* ----------------------------------------------------------------------
* quiet.cmd    Output excursion of a trial with no output edge
* ----------------------------------------------------------------------
tran {step} {t_stop_run} 0 {max_step}
meas tran v_start find v({output}) at={t_check}
meas tran v_high max v({output}) from={t_check} to={stop}
meas tran v_low min v({output}) from={t_check} to={stop}
