* Test mode held off through the logic drivers' impedance
vtm tm_src 0 0
rtm tm_src tm_en 1k
vsinkhi sink_src 0 0
rsinkhi sink_src sink_hi 1k
