follower output that rises at 20 V/us and falls at 15 V/us
vout out 0 pwl(0 0.4 10n 0.4 25n 0.7 510n 0.7 530n 0.4 1000n 0.4)
.end
