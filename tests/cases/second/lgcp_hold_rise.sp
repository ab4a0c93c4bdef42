sg13g2_lgcp_1 hold of a rising GATE against the CLK rise, with GATE history
* ----------------------------------------------------------------------
* lgcp_hold_rise.sp    Independent hold deck of sg13g2_lgcp_1
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4

* GATE 18.6 ps from 20 to 80 %, 31 ps from rail to rail; CLK 516.36 ps,
* 860.6 ps from rail to rail
.param vdd       = 1.2
.param ramp_gate = 31p
.param ramp_clk  = 860.6p
.param t_clock   = 4n
.param offset    = 0
.param gap       = 0.5n
.param held      = 0

* The new GATE edge has its 50 % point OFFSET after the CLK 50 % point.
* Unless GATE is held low from the start, it falls from high to its old
* value low and ends GAP before the earlier of the CLK and new edges.
.param clk_start = {t_clock - ramp_clk / 2}
.param new_start = {t_clock + offset - ramp_gate / 2}
.param old_end   = {min(clk_start, new_start) - gap}
.param old_start = {old_end - ramp_gate}
.param gate_high = {vdd * (1 - held)}
.param t_check   = {min(clk_start, new_start)}
.param t_end     = {t_clock + 2n}

* CLK low from the start, so the latch is open and follows GATE
xdut gclk clk gate vdd vss sg13g2_lgcp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {clk_start} 0 {clk_start + ramp_clk} {vdd})
vgate gate 0 pwl(0 {gate_high} {old_start} {gate_high} {old_end} 0 {new_start} 0 {new_start + ramp_gate} {vdd})
cgclk gclk 0 1f

* GATE was low when CLK rose, so GCLK must stay below 10 % of VDD from
* the check to the end of the window
.tran 0.1p 6.05n 0 1p
.meas tran v_start find v(gclk) at={t_check}
.meas tran v_peak max v(gclk) from={t_check} to={t_end}

.end
