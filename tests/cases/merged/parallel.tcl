# Four nfets of 1 um by 0.15 um, all in one row with their gates, sources
# and bulk joined. The first three share their drain D, and the fourth has
# a drain D2 of its own.
crashbackups stop
drc off
cellname rename (UNNAMED) parallel
load parallel

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# bulk
rect pwell -1 -2.5 16 5
rect psubdiff -0.5 -2.2 15.5 -1.8
rect psubdiffcont -0.4 -2.085 -0.23 -1.915
rect locali -0.5 -2.2 0 -1.8
pin B locali -0.5 -2.2 0 -1.8

# devices
foreach device {0 1 2 3} {
    set x [expr {$device * 4}]
    rect ndiff $x 0 [expr {$x + 1.5}] 1
    rect poly [expr {$x + 0.675}] -0.3 [expr {$x + 0.825}] 2.3
    rect ndiffc [expr {$x + 0.2}] 0.415 [expr {$x + 0.37}] 0.585
    rect ndiffc [expr {$x + 1.13}] 0.415 [expr {$x + 1.3}] 0.585
    rect locali [expr {$x + 0.1}] -1.3 [expr {$x + 0.47}] 0.7
    rect locali [expr {$x + 1.03}] 0.3 [expr {$x + 1.4}] 3.3
}

# gates
rect poly 0.675 2.0 12.825 2.3
rect polycont 0.7 2.065 0.87 2.235
rect locali 0.6 1.95 0.97 2.35
pin G locali 0.6 1.95 0.97 2.35

# sources
rect locali 0.1 -1.3 12.47 -1.0
pin S locali 0.1 -1.3 0.47 -1.0

# drains
rect locali 1.03 3.0 9.4 3.3
pin D locali 1.03 3.0 1.4 3.3
pin D2 locali 13.03 3.0 13.4 3.3

gds write build/gds/parallel.gds
quit -noprompt
