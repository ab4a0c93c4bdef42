sg13g2_dlhq_1 setup of a rising D against the GATE fall
* ----------------------------------------------------------------------
* dlhq_setup_rise.sp    Independent setup deck of sg13g2_dlhq_1
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4

* ramps of 18.6 ps from 20 to 80 %, 31 ps from rail to rail
.param vdd     = 1.2
.param ramp    = 31p
.param t_close = 3n
.param offset  = 100p
.param early   = 0

* The trial puts the D 50 % point OFFSET before the GATE 50 % point. The
* reference ends the D ramp 2 ns before GATE starts to fall.
.param d_trial = {t_close - offset - ramp / 2}
.param d_early = {t_close - ramp / 2 - 2n - ramp}
.param d_start = {early * d_early + (1 - early) * d_trial}

* GATE high from the start, so the latch is open and Q follows D
xdut q d gate vdd vss sg13g2_dlhq_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vgate gate 0 pwl(0 {vdd} {t_close - ramp / 2} {vdd} {t_close + ramp / 2} 0)
vd d 0 pwl(0 0 {d_start} 0 {d_start + ramp} {vdd})
cq q 0 1f

* band edge 1.08 V is 90 % of VDD, the window ends at 5 ns, 2 ns after
* the GATE 50 % point
.control
* reference run
alterparam early = 1
reset
tran 0.1p 5.05n 0 1p
meas tran out_start_ref find v(q) at=0.5n
meas tran d_mid_ref when v(d)=0.6 rise=1
meas tran out_enter when v(q)=1.08 rise=last
meas tran out_end_ref find v(q) at=5n
let reference = out_enter - d_mid_ref
set reference_time = "$&reference"
echo reference = $reference_time

* Trial at the deck offset. A min measurement starts at the first time
* point after t_judge and misses the edge of the window, so the value at
* t_judge is read as well and the lower of the two is kept.
alterparam early = 0
reset
tran 0.1p 5.05n 0 1p
meas tran out_start find v(q) at=0.5n
meas tran d_mid when v(d)=0.6 rise=1
let t_judge = d_mid + 1.1 * $reference_time
meas tran out_window min v(q) from=$&t_judge to=5n
meas tran out_judge find v(q) at=$&t_judge
let out_low = (out_window + out_judge - abs(out_window - out_judge)) / 2
print t_judge out_low
.endc

.end
