amplifier whose gain falls toward the top of both sweeps
vinp inp 0 dc 0.55 ac 1
vshift out servo 0
lservo servo inn 1g
cservo inn 0 1

* transconductance 1 mS times exp(0.4 (0.35 - v)) at the input, so the
* common-mode gain is 1 dB below its peak at 0.35 + ln(10^0.05) / 0.4 = 0.6378 V
bpair 0 out i = -2.5m * (exp(0.4 * (0.35 - v(inp))) - exp(0.4 * (0.35 - v(inn))))

* load conductance 1 uS times exp(0.5 (v - 0.3)), so the output gain is 1 dB
* below its peak at 0.3 + ln(10^0.05) / 0.5 = 0.5303 V
bload out 0 i = 2u * (exp(0.5 * (v(out) - 0.3)) - exp(0.125))
.end
