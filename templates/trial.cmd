* ----------------------------------------------------------------------
* trial.cmd    Start and end state of a constraint trial
* ----------------------------------------------------------------------
tran {step} {t_stop_run} 0 {max_step}
meas tran v_start find v({output}) at={t_check}
meas tran v_end find v({output}) at={stop}
