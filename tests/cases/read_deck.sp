* read: a deck of the read bench's shape, for the model's cut to the first reads of FAST
.include periphery.spice
.param eco=0
vclk clks 0 pulse(0 {vdd} 2n 50p 50p 5.95n 9n)
rclk clks clk 1k
.control
save $probes
tran 2n 4071n
set wr_singlescale
wrdata read_fast.txt $probes
alterparam eco=1
reset
tran 2n 4071n
wrdata read_eco.txt $probes
.endc
.end
