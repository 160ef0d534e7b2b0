* Whole macro, sequencer in d_cosim, logic inputs with 10 ns edges
xdut vin vout 0 vref ibias dvdd tm_en sink_hi win_hi win_lo aarripple_ldo
.include fixture.sp
.include sequencer_cosim.sp

* logic inputs with 10 ns edges through their drivers
vclk clk_src 0 pulse(0 {dvdd} 0.5u 10n 10n 490n 1u)
rclk clk_src clk 200
cclk clk 0 5f
vrst rst_src 0 pwl(0 0 10u 0 10.01u {dvdd})
rrst rst_src rst_n 1k
vtm tm_src 0 pwl(0 0 2u 0 2.01u {dvdd})
rtm tm_src tm_en 1k

xseq clk rst_n tm_en win_hi win_lo sink_hi done pass dvdd ldo_sequencer_cosim
cdone done 0 20f
cpass pass 0 20f

