* ixora-latch pipeline deck: flop clock to the borrowing latch Q
* ----------------------------------------------------------------------
* pipeline.sp    Kit instances of the mapped latch pipeline
* ----------------------------------------------------------------------
.include {models}

* supply and held inputs
vvdd    vdd    0 {vdd}
vreset  rst_n  0 {vdd}
venable enable 0 {vdd}

* clock and data
vclk clk 0 pwl({clock})
vdin din 0 pwl({data})

* path instances, in path order
xlaunch launch launch_n clk din rst_n vdd 0 sg13g2_dfrbp_2
xlogic  logic  launch enable        vdd 0 sg13g2_nand2_1
xstage  stage  logic                vdd 0 sg13g2_inv_1
xdelay  late   stage                vdd 0 sg13g2_buf_1
xborrow borrow late clk vdd         vdd 0 sg13g2_dllrq_1

* loads
xhold dout borrow clk vdd 0 sg13g2_dlhq_1
cdout dout 0 {port_load}

.tran {step} {stop} 0 {max_step}
{measures}
.end
