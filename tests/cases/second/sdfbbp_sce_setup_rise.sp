sg13g2_sdfbbp_1 setup of a rising SCE against the CLK rise
* ----------------------------------------------------------------------
* sdfbbp_sce_setup_rise.sp    Independent SCE setup deck of sg13g2_sdfbbp_1
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option method=gear reltol=1e-4

* ramps of 18.6 ps from 20 to 80 %, 31 ps from rail to rail. A largest
* step of 1 ps ends the run with a time step too small at its stop time
* in ngspice 45, so 2 ps is taken.
.param vdd     = 1.2
.param ramp    = 31p
.param t_clock = 8n
.param offset  = 150p
.param early   = 0
.param gap     = 0.5n
.param held    = 1
.param dlevel  = 0

* D and SCD differ. SCE low selects D, whose level a CLK pulse at 1 ns
* writes; SCE high selects SCD, the opposite level, so Q must move.
.param d_v   = {vdd * dlevel}
.param scd_v = {vdd * (1 - dlevel)}

* The trial puts the SCE 50 % point OFFSET before the CLK 50 % point.
* The reference ends the SCE ramp 2 ns before CLK starts to rise.
.param sce_trial = {t_clock - offset - ramp / 2}
.param sce_early = {t_clock - ramp / 2 - 2n - ramp}
.param sce_start = {early * sce_early + (1 - early) * sce_trial}

* Unless SCE is held low from the write on, it rises 1 ns after the
* write, falls back GAP before the earlier of the CLK and SCE edges and
* rises again at the trial. The reference holds it low.
.param old_end   = {min(t_clock - ramp / 2, sce_start) - gap}
.param old_start = {old_end - ramp}
.param up_start  = {(1 - held) * (1 - early) * (old_start - 1n - ramp) + (held + early - held * early) * 4.5n}
.param up_end    = {up_start + ramp}
.param pulse_end = {(1 - held) * (1 - early) * old_start + (held + early - held * early) * (4.5n + ramp + 1p)}
.param pulse_top = {(1 - held) * (1 - early) * vdd}

xdut q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vreset reset_b 0 {vdd}
vset set_b 0 {vdd}
vd d 0 {d_v}
vscd scd 0 {scd_v}
vclk clk 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0 {t_clock - ramp / 2} 0 {t_clock + ramp / 2} {vdd})
vsce sce 0 pwl(0 0 {up_start} 0 {up_end} {pulse_top} {pulse_end} {pulse_top} {pulse_end + ramp} 0 {sce_start} 0 {sce_start + ramp} {vdd})
cq q 0 1f

* Q moves to SCD's level. The source ahead views it as a rise, Q for a
* rising Q (D low) and VDD less Q for a falling one, so one band edge of
* 1.08 V serves both.
brise rise 0 v = ({dlevel}) * ({vdd} - v(q)) + ({1 - dlevel}) * v(q)

* the window ends 2 ns after the CLK 50 % point
.control
* reference run
alterparam early = 1
reset
tran 0.1p 10.05n 0 2p
meas tran out_start_ref find v(rise) at=7n
meas tran clk_mid_ref when v(clk)=0.6 rise=2
meas tran out_enter when v(rise)=1.08 rise=last
meas tran out_end_ref find v(rise) at=10n
let reference = out_enter - clk_mid_ref
set reference_time = "$&reference"
echo reference = $reference_time

* Trial at the deck offset. A min measurement starts at the first time
* point after t_judge and misses the edge of the window, so the value at
* t_judge is read as well and the lower of the two is kept.
alterparam early = 0
reset
tran 0.1p 10.05n 0 2p
meas tran out_start find v(rise) at=7n
meas tran clk_mid when v(clk)=0.6 rise=2
let t_judge = clk_mid + 1.1 * $reference_time
meas tran out_window min v(rise) from=$&t_judge to=10n
meas tran out_judge find v(rise) at=$&t_judge
let out_low = (out_window + out_judge - abs(out_window - out_judge)) / 2
print t_judge out_low
.endc

.end
