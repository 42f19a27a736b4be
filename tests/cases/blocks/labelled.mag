magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -200 100 -100 152
<< labels >>
rlabel metal2 -200 100 -100 152 0 IN
port 1 nsew
<< end >>
