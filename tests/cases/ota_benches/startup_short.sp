ramped supply that ends 2% short of the held one
vdd vdd 0 1.8
rheld vdd 0 10k
vdd_ramp vdd_ramp 0 pwl(0 0 2u 1.8)
rramp vdd_ramp 0 10.2040816k
.end
