sg13g2_dfrbp_2 recovery of a rising RESET_B against the CLK rise
* ----------------------------------------------------------------------
* dfrbp_recovery_rise.sp    Independent recovery deck of sg13g2_dfrbp_2
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4

* ramps of 18.6 ps from 20 to 80 %, 31 ps from rail to rail
.param vdd     = 1.2
.param ramp    = 31p
.param t_clock = 8n
.param offset  = 150p
.param early   = 0
.param gap     = 0.5n
.param held    = 1

* D is high, so the clock edge after the release stores a 1 where the
* reset held a 0, and Q must rise.
* The trial puts the RESET_B 50 % point OFFSET before the CLK 50 % point.
* The reference ends the RESET_B ramp 2 ns before CLK starts to rise.
.param rst_trial = {t_clock - offset - ramp / 2}
.param rst_early = {t_clock - ramp / 2 - 2n - ramp}
.param rst_start = {early * rst_early + (1 - early) * rst_trial}

* Unless RESET_B is held low from the start, it rises 1 ns before its
* old-value edge, falls as that edge, ending GAP before the earlier of the
* CLK and RESET_B edges, and rises again at the trial. The reference
* holds it low until its release.
.param old_end   = {min(t_clock - ramp / 2, rst_start) - gap}
.param old_start = {old_end - ramp}
.param up_start  = {(1 - held) * (1 - early) * (old_start - 1n - ramp) + (held + early - held * early) * 4.5n}
.param up_end    = {up_start + ramp}
.param pulse_end = {(1 - held) * (1 - early) * old_start + (held + early - held * early) * (4.5n + ramp + 1p)}
.param pulse_top = {(1 - held) * (1 - early) * vdd}

xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_2
vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 {vdd}
* a clock pulse at 1 ns, while the reset holds Q low, then the trial edge
vclk clk 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0 {t_clock - ramp / 2} 0 {t_clock + ramp / 2} {vdd})
vrst reset_b 0 pwl(0 0 {up_start} 0 {up_end} {pulse_top} {pulse_end} {pulse_top} {pulse_end + ramp} 0 {rst_start} 0 {rst_start + ramp} {vdd})
cq q 0 1f
cqn q_n 0 1f

* the window ends 2 ns after the CLK 50 % point
.control
* reference run
alterparam early = 1
reset
tran 0.1p 10.05n 0 2p
meas tran out_start_ref find v(q) at=7n
meas tran clk_mid_ref when v(clk)=0.6 rise=2
meas tran out_enter when v(q)=1.08 rise=last
meas tran out_end_ref find v(q) at=10n
let reference = out_enter - clk_mid_ref
set reference_time = "$&reference"
echo reference = $reference_time

* Trial at the deck offset. A min measurement starts at the first time
* point after t_judge and misses the edge of the window, so the value at
* t_judge is read as well and the lower of the two is kept.
alterparam early = 0
reset
tran 0.1p 10.05n 0 2p
meas tran out_start find v(q) at=7n
meas tran clk_mid when v(clk)=0.6 rise=2
let t_judge = clk_mid + 1.1 * $reference_time
meas tran out_window min v(q) from=$&t_judge to=10n
meas tran out_judge find v(q) at=$&t_judge
let out_low = (out_window + out_judge - abs(out_window - out_judge)) / 2
print t_judge out_low
.endc

.end
