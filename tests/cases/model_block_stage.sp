model_block_stage: a transconductor into R and C, gain -100 and its pole at 159.155 kHz
vin in 0 dc 0 ac 1
gstage out 0 in 0 1m
rload out 0 100k
cload out 0 10p

.control
set num_threads=1
ac dec 5 1k 10meg
wrdata model_block_stage_ac.txt v(out)
.endc
.end
