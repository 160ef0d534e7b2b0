* ldo_sequencer in d_cosim, with bridges at DVDD logic levels
* Needs the global parameter dvdd and build/rtl/ldo_sequencer.vvp (make sequencer-cosim).

.subckt ldo_sequencer_cosim CLK RST_N TM_EN WIN_HI WIN_LO SINK_HI DONE PASS DVDD

* input thresholds at half of the DVDD node
rmid_top DVDD mid 1meg
rmid_bottom mid 0 1meg
aclk [%vd(CLK mid)] [clk_d] seq_input
arst [%vd(RST_N mid)] [rst_n_d] seq_input
atm [%vd(TM_EN mid)] [tm_en_d] seq_input
ahi [%vd(WIN_HI mid)] [win_hi_d] seq_input
alo [%vd(WIN_LO mid)] [win_lo_d] seq_input

* port order of the module: inputs, then outputs, as declared
alogic [clk_d rst_n_d tm_en_d win_hi_d win_lo_d] [sink_hi_d done_d pass_d] seq_logic

* output drivers, 200 Ohm to the pins
asink [sink_hi_d] [sink_drive] seq_output
adone [done_d] [done_drive] seq_output
apass [pass_d] [pass_drive] seq_output
rsink sink_drive SINK_HI 200
rdone done_drive DONE 200
rpass pass_drive PASS 200

* in_low equal to in_high leaves no unknown band, so a slow clock edge can
* never reach the module as 0-x-1, which Verilog would take as two rising edges
.model seq_input adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
.model seq_output dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ input_load=1f t_rise=5n t_fall=5n
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ldo_sequencer.vvp"]

.ends ldo_sequencer_cosim
