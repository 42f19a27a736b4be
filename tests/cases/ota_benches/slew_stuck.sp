follower output that never reaches 60% of the step
vout out 0 pwl(0 0.4 10n 0.4 30n 0.55 510n 0.55 525n 0.4 1000n 0.4)
.end
