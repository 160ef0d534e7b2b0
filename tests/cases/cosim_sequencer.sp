ldo_sequencer in d_cosim, reset release to the pass bit with the window held low

.param dvdd=1.2
.include $ROOT/benches/include/sequencer_cosim.sp

vdvdd dvdd 0 {dvdd}
vhalf half 0 {dvdd/2}

* 1 MHz clock and reset through 1 kOhm, 20 ns edges, release between clock edges
vclk clk_source 0 pulse(0 {dvdd} 1u 20n 20n 480n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 5.5u 0 5.52u {dvdd})
rrst rst_source rst_n 1k
vtm tm_source 0 {dvdd}
rtm tm_source tm_en 1k

* comparators report VOUT inside the window
rwin_hi win_hi 0 1k
rwin_lo win_lo 0 1k

xseq clk rst_n tm_en win_hi win_lo sink_hi done pass dvdd ldo_sequencer_cosim

* pin loads, about a gate each
cclk clk 0 20f
crst rst_n 0 20f
csink sink_hi 0 20f
cdone done 0 20f
cpass pass 0 20f

.control
set num_threads=1
save clk rst_n sink_hi done pass half
tran 5n 100u
meas tran clock_10 when v(clk)=v(half) rise=10
meas tran clock_11 when v(clk)=v(half) rise=11
meas tran release_at when v(rst_n)=v(half) rise=1
meas tran pass_at when v(pass)=v(half) rise=1
meas tran pass_level find v(pass) at=99u
meas tran half_level find v(half) at=99u
let pass = pass_level gt half_level
let period = clock_11 - clock_10
let cycles = (pass_at - release_at) / period
print pass
print cycles
.endc

.end
