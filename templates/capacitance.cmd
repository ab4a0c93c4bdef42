* ----------------------------------------------------------------------
* capacitance.cmd    Input charge of one rising and one falling swing
* ----------------------------------------------------------------------
tran {step} {t_stop_run} 0 {max_step}
meas tran q_rise integ i(v{input}) from={t_rise} to={t_rise_end}
meas tran q_fall integ i(v{input}) from={t_fall} to={t_fall_end}
