amplifier of 60 dB with poles at 79.58 kHz and 200 MHz
vinp inp 0 dc 0.55 ac 1
lservo out inn 1g
cservo inn 0 1
gfirst 0 first inp inn 1m
rfirst first 0 1meg
cfirst first 0 2p
ebuffer buffer 0 first 0 1
rsecond buffer second 1k
csecond second 0 0.795775p
eout out 0 second 0 1
.end
