* aarripple_ldo: 1.20 V regulator macro

* The loop is cut at the pass gate only in the loop testbench, so ldo_core
* brings both sides of that net out and the macro joins them.
.subckt ldo_core VIN VOUT VSS VREF IBIAS DVDD TM_EN SINK_HI WIN_HI WIN_LO GATE_EA GATE_PASS

* regulation loop
xea VIN VREF FB GATE_EA NB VSS ldo_ea
xpass VIN GATE_PASS VOUT NW VSS ldo_pass
xbff VIN VOUT NW IBFF NB VSS ldo_bff
xdiv VOUT FB TAP_HI TAP_LO VSS ldo_divider

* bias
xbias VIN IBIAS NB TM_EN ISINK ICMP_HI ICMP_LO IBFF VSS ldo_bias

* test mode
xsink VOUT ISINK TM_EN SINK_HI DVDD VSS ldo_sink
xwin VIN TAP_HI TAP_LO VREF ICMP_HI ICMP_LO TM_EN WIN_HI WIN_LO DVDD VSS ldo_window
.ends ldo_core

.subckt aarripple_ldo VIN VOUT VSS VREF IBIAS DVDD TM_EN SINK_HI WIN_HI WIN_LO
xcore VIN VOUT VSS VREF IBIAS DVDD TM_EN SINK_HI WIN_HI WIN_LO GATE GATE ldo_core
.ends aarripple_ldo
