sg13g2_dfrbp_2 removal of a rising RESET_B against the CLK rise
* ----------------------------------------------------------------------
* dfrbp_removal_rise.sp    Independent removal deck of sg13g2_dfrbp_2
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4

* ramps of 18.6 ps from 20 to 80 %, 31 ps from rail to rail
.param vdd     = 1.2
.param ramp    = 31p
.param t_clock = 8n
.param offset  = -100p
.param gap     = 0.5n
.param held    = 1

* D is high, so a clock edge that the release lets through stores a 1,
* and Q must stay low. The RESET_B 50 % point comes OFFSET after the CLK
* 50 % point; a negative offset puts the release before the clock edge.
.param rst_start = {t_clock + offset - ramp / 2}

* Unless RESET_B is held low from the start, it rises 1 ns before its
* old-value edge and falls as that edge, ending GAP before the earlier of
* the CLK and RESET_B edges.
.param old_end   = {min(t_clock - ramp / 2, rst_start) - gap}
.param old_start = {old_end - ramp}
.param up_start  = {(1 - held) * (old_start - 1n - ramp) + held * 4.5n}
.param up_end    = {up_start + ramp}
.param pulse_end = {(1 - held) * old_start + held * (4.5n + ramp + 1p)}
.param pulse_top = {(1 - held) * vdd}

xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_2
vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 {vdd}
* a clock pulse at 1 ns, while the reset holds Q low, then the trial edge
vclk clk 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0 {t_clock - ramp / 2} 0 {t_clock + ramp / 2} {vdd})
vrst reset_b 0 pwl(0 0 {up_start} 0 {up_end} {pulse_top} {pulse_end} {pulse_top} {pulse_end + ramp} 0 {rst_start} 0 {rst_start + ramp} {vdd})
cq q 0 1f
cqn q_n 0 1f

* Q must stay in its low band from the write on to the end of the window,
* 2 ns after the CLK 50 % point
.control
tran 0.1p 10.05n 0 2p
meas tran out_start find v(q) at=4n
meas tran out_high max v(q) from=4n to=10n
meas tran out_end find v(q) at=10n
.endc

.end
