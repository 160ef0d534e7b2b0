* aarripple_ldo: 1.20 V regulator macro

* The loop is cut at the pass gate only in the loop testbench, so ldo_core
* brings both sides of that net out and the macro joins them.
.subckt ldo_core VIN VOUT VSS VREF IBIAS DVDD TM_EN SINK_HI WIN_HI WIN_LO GATE_EA GATE_PASS

* regulation loop, the amplifier on the soft-started reference with its
* stage two returned through the in-rush limit
xss VIN VREF VREF_SS TAP_LIM SL NB VSS ldo_softstart
xea VIN VREF_SS FB GATE_EA NB SL VSS ldo_ea
xpass VIN GATE_PASS VOUT NW VSS ldo_pass
* The pass device's n-well junction to the substrate, which Magic does not
* extract: 1983 um2 and 224 um of edge in the drawn cell, 0.25 pF at zero bias
* and 0.11 pF at 2.5 V by the kit's ddnwpsub data. It is a capacitor here,
* because that diode model stalled the fallback operating point at slow.
xnwjunction NW VSS cparasitic C=0.2p
xbff VIN VOUT NW IBFF NB VSS ldo_bff
xdiv VOUT FB TAP_HI TAP_LO TAP_LIM VSS ldo_divider

* bias
xbias VIN IBIAS NB TM_EN ISINK ICMP_HI ICMP_LO IBFF VSS ldo_bias

* test mode
xsink VOUT ISINK TM_EN SINK_HI DVDD VSS ldo_sink
xwin VIN TAP_HI TAP_LO VREF ICMP_HI ICMP_LO TM_EN WIN_HI WIN_LO DVDD VSS ldo_window
.ends ldo_core

.subckt aarripple_ldo VIN VOUT VSS VREF IBIAS DVDD TM_EN SINK_HI WIN_HI WIN_LO
xcore VIN VOUT VSS VREF IBIAS DVDD TM_EN SINK_HI WIN_HI WIN_LO GATE GATE ldo_core
.ends aarripple_ldo
