sg13g2_lgcp_1 setup of a rising GATE against the CLK rise
* ----------------------------------------------------------------------
* lgcp_setup_rise.sp    Independent setup deck of sg13g2_lgcp_1
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4

* ramps of 18.6 ps from 20 to 80 %, 31 ps from rail to rail
.param vdd     = 1.2
.param ramp    = 31p
.param t_clock = 3n
.param offset  = 100p
.param early   = 0
.param gap     = 0.5n
.param held    = 1

* The trial puts the GATE 50 % point OFFSET before the CLK 50 % point.
* The reference ends the GATE ramp 2 ns before CLK starts to rise.
.param gate_trial = {t_clock - offset - ramp / 2}
.param gate_early = {t_clock - ramp / 2 - 2n - ramp}
.param gate_start = {early * gate_early + (1 - early) * gate_trial}

* Unless GATE is held low from the start, a trial starts it high and
* brings it low GAP before the earlier of the CLK and GATE edges. The
* reference run holds it low.
.param old_end    = {min(t_clock - ramp / 2, gate_start) - gap}
.param old_start  = {old_end - ramp}
.param gate_high  = {vdd * (1 - held) * (1 - early)}

* CLK low from the start, so the latch is open and follows GATE
xdut gclk clk gate vdd vss sg13g2_lgcp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pwl(0 0 {t_clock - ramp / 2} 0 {t_clock + ramp / 2} {vdd})
vgate gate 0 pwl(0 {gate_high} {old_start} {gate_high} {old_end} 0 {gate_start} 0 {gate_start + ramp} {vdd})
cgclk gclk 0 1f

* band edge 1.08 V is 90 % of VDD, the window ends at 5 ns, 2 ns after
* the CLK 50 % point
.control
* reference run
alterparam early = 1
reset
tran 0.1p 5.05n 0 1p
meas tran out_start_ref find v(gclk) at=0.5n
meas tran clk_mid_ref when v(clk)=0.6 rise=1
meas tran out_enter when v(gclk)=1.08 rise=last
meas tran out_end_ref find v(gclk) at=5n
let reference = out_enter - clk_mid_ref
set reference_time = "$&reference"
echo reference = $reference_time

* Trial at the deck offset. A min measurement starts at the first time
* point after t_judge and misses the edge of the window, so the value at
* t_judge is read as well and the lower of the two is kept.
alterparam early = 0
reset
tran 0.1p 5.05n 0 1p
meas tran out_start find v(gclk) at=0.5n
meas tran clk_mid when v(clk)=0.6 rise=1
let t_judge = clk_mid + 1.1 * $reference_time
meas tran out_window min v(gclk) from=$&t_judge to=5n
meas tran out_judge find v(gclk) at=$&t_judge
let out_low = (out_window + out_judge - abs(out_window - out_judge)) / 2
print t_judge out_low
.endc

.end
