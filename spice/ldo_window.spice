* ldo_window: two comparators on the divider taps
.subckt ldo_window VIN TAP_HI TAP_LO VREF ICMP_HI ICMP_LO TM_EN WIN_HI WIN_LO DVDD VSS
* VOUT above +3 %
xhi VIN TAP_HI VREF ICMP_HI TM_EN WIN_HI DVDD VSS ldo_comp
* VOUT below -3 %
xlo VIN VREF TAP_LO ICMP_LO TM_EN WIN_LO DVDD VSS ldo_comp
.ends ldo_window
