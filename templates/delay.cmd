* ----------------------------------------------------------------------
* delay.cmd    Delay and output slew of one run
* ----------------------------------------------------------------------
tran {step} {t_stop_run} 0 {max_step}
meas tran v_start find v({output}) at={t_check}
meas tran delay trig v({input}) val={v_input} {input_edge}=1 td={t_edge} targ v({output}) val={v_output} {output_edge}=1 td={t_edge}
meas tran slew trig v({output}) val={v_slew_first} {output_edge}=1 td={t_edge} targ v({output}) val={v_slew_second} {output_edge}=1 td={t_edge}
meas tran v_end find v({output}) at={stop}
