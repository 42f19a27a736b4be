amplifier whose gain rises toward the top of both sweeps
vinp inp 0 dc 0.55 ac 1
vshift out servo 0
lservo servo inn 1g
cservo inn 0 1

* transconductance 1 mS times exp(0.4 (v - 0.75)) at the input, so the
* common-mode gain is 1 dB below its peak at 0.75 - ln(10^0.05) / 0.4 = 0.4622 V
bpair 0 out i = 2.5m * (exp(0.4 * (v(inp) - 0.75)) - exp(0.4 * (v(inn) - 0.75)))

* load conductance 1 uS times exp(0.5 (0.8 - v)), so the output gain is 1 dB
* below its peak at 0.8 - ln(10^0.05) / 0.5 = 0.5697 V
bload out 0 i = -2u * (exp(0.5 * (0.8 - v(out))) - exp(0.125))
.end
