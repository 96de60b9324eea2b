# ============================================================
# slicer.tcl: StrongARM slicer layout, SKY130
# ============================================================

# grid
set pitch  0.48
set half   8.45
set ytail  1.3
set ypair  5.2
set ylatch 8.6
set yn     10.1
set yp     11.3
set yvdd   16.6
set ygate  10.45

# mirror and lift
set S 1
set lift 0

# box, mirrored by S and lifted
proc R {layer x1 y1 x2 y2} {
    set a [expr {$::S * $x1}]
    set b [expr {$::S * $x2}]
    if {$a > $b} {lassign [list $a $b] b a}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    set y1 [expr {$y1 + $::lift}]
    set y2 [expr {$y2 + $::lift}]
    box values [format %.3fum $a] [format %.3fum $y1] [format %.3fum $b] [format %.3fum $y2]
    paint $layer
}

# horizontal and vertical wires
proc hw {layer x1 x2 y w} {R $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]}
proc vw {layer x y1 y2 w} {R $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2}

# source/drain column
proc sd {cont x y1 y2} {
    R $cont [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    R li    [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
    R mcon  [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    R m1    [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# contacted finger row
proc fingers {diff cont x0 n y1 y2} {
    R $diff [expr {$x0 - 0.145}] $y1 [expr {$x0 + $n*$::pitch + 0.145}] $y2
    for {set i 0} {$i <= $n} {incr i} {sd $cont [expr {$x0 + $i*$::pitch}] $y1 $y2}
}

# poly gate
proc gate {x y1 y2} {vw poly $x $y1 $y2 0.15}

# box centred on x y, half sizes dx dy
proc C {layer x y dx dy} {
    R $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# poly contact, bare on li only
proc pcon {x y {bare 0}} {
    C poly $x $y 0.165 0.165
    C pc   $x $y 0.085 0.085
    C li   $x $y 0.165 0.085
    if {!$bare} {
        C mcon $x $y 0.085 0.085
        C m1   $x $y 0.16  0.115
    }
}

# li to metal1
proc lim1 {x y} {
    C li   $x $y 0.085 0.085
    C mcon $x $y 0.085 0.085
    C m1   $x $y 0.16  0.13
}

# vias
proc via1 {x y} {
    C m1   $x $y 0.16 0.13
    C m2   $x $y 0.16 0.16
    C via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    C m2   $x $y 0.185 0.16
    C m3   $x $y 0.165 0.165
    C via2 $x $y 0.14  0.14
}

# label and port
proc pin {name layer x y {port 1}} {
    C $layer $x $y 0.05 0.05
    label $name c $layer
    if {$port} {port make}
}

# tap row
proc taprow {diff cont x1 x2 y} {
    R $diff [expr {$x1 + 0.1}] [expr {$y + 0.05}] [expr {$x2 - 0.1}] [expr {$y + 0.43}]
    R $cont [expr {$x1 + 0.3}] [expr {$y + 0.155}] [expr {$x2 - 0.3}] [expr {$y + 0.325}]
    R li    [expr {$x1 + 0.22}] [expr {$y + 0.155}] [expr {$x2 - 0.22}] [expr {$y + 0.325}]
    R mcon  [expr {$x1 + 0.3}] [expr {$y + 0.155}] [expr {$x2 - 0.3}] [expr {$y + 0.325}]
    R m1    $x1 $y $x2 [expr {$y + 0.48}]
}

load slicer -quiet
box values 0 0 0 0

# ------------------------------------------------------------
# rails and taps
# ------------------------------------------------------------
taprow psd psc -$half $half 0

# ------------------------------------------------------------
# tail switch: clk gate row below
# ------------------------------------------------------------
fingers ndiff ndc -0.96 4 $ytail [expr {$ytail + 4.5}]
foreach x {-0.72 -0.24 0.24 0.72} {gate $x 0.86 [expr {$ytail + 4.63}]}
R poly -0.795 0.86 0.795 1.19
foreach x {-0.48 0.48} {pcon $x 1.025}
R m1 -0.64 0.91 0.64 1.14
via1 0 1.025
vw m2 0 0.865 1.685 0.32
via2 0 1.5
vw m3 0 1.335 13.515 0.33
foreach x {-0.48 0.48} {via1 $x 3.8}
foreach x {-1.7 1.7} {vw m1 $x 0 3.96 0.26; via1 $x 3.8}
hw m2 -1.86 1.86 3.8 0.32
foreach x {-0.96 0 0.96} {vw m1 $x [expr {$ytail + 4.5}] [expr {$ypair + 1.5}] 0.23}

# from here on 1.5 um up, above the tail switch
set lift 1.5
taprow nsd nsc -$half $half $yvdd
R nwell -8.65 [expr {$yp - 0.18}] 8.65 [expr {$yvdd + 0.66}]

# ------------------------------------------------------------
# input pair: dummy AA BB AA BB dummy
# ------------------------------------------------------------
set ytop [expr {$ypair + 2.5}]
fingers ndiff ndc -2.4 10 $ypair $ytop
for {set i 0} {$i < 10} {incr i} {
    set x [expr {-2.16 + $i*$pitch}]
    gate $x [expr {$ypair - 0.13}] [expr {$ytop + 0.13}]
    R nfetlvt [expr {$x - 0.075}] $ypair [expr {$x + 0.075}] $ytop
}
set yb [expr {$ypair - 0.275}]
set yt [expr {$ytop + 0.275}]
foreach {x1 x2 xc} {-1.755 -1.125 -1.44  0.165 0.795 0.48} {
    R poly $x1 [expr {$yb - 0.165}] $x2 [expr {$yb + 0.165}]
    pcon $xc $yb
    via1 $xc $yb
}
hw m2 -1.6 0.64 $yb 0.32
foreach {x1 x2 xc} {-0.795 -0.165 -0.48  1.125 1.755 1.44} {
    R poly $x1 [expr {$yt - 0.165}] $x2 [expr {$yt + 0.165}]
    pcon $xc $yt
    via1 $xc $yt
}
hw m2 -0.64 1.6 $yt 0.32

# dummies, every terminal on tail
foreach s {-1 1} {
    pcon [expr {$s*2.16}] $yt
    vw m1 [expr {$s*2.4}] $ytop [expr {$yt + 0.115}] 0.23
}

foreach x {-2.4 -1.92 -0.96 0 0.96 1.92 2.4} {via1 $x 5.6}
hw m2 -2.56 2.56 5.6 0.32
foreach x {-1.44 0.48} {via1 $x 6.45}
hw m2 -1.6 0.64 6.45 0.32
foreach x {-0.48 1.44} {via1 $x 7.3}
hw m2 -0.64 1.6 7.3 0.32
via2 -0.96 6.45
via2 0.96 7.3
vw m3 -0.96 6.285 12.165 0.33
vw m3 0.96 7.135 12.165 0.33

# ------------------------------------------------------------
# one half: latch, precharge, buffers, NAND
# ------------------------------------------------------------
proc side {} {
    global ylatch yn yp yvdd ygate
    set ylt [expr {$ylatch + 1.5}]

    # cross nfet under cross pfet
    fingers ndiff ndc -3.6 2 $ylatch $ylt
    gate -3.36 [expr {$ylatch - 0.13}] 11.145
    gate -2.88 [expr {$ylatch - 0.13}] [expr {$yp + 1.13}]
    R poly -3.765 10.815 -2.805 11.145
    pcon -3.6 10.98
    foreach x {-3.6 -2.64} {via1 $x 9.35}
    hw m2 -3.76 -0.96 9.35 0.32
    via2 -0.96 9.35
    vw m1 -3.12 $yn $yp 0.23
    via1 -3.12 8.85
    hw m2 -4.27 -2.96 8.85 0.32
    vw m2 -4.11 8.69 10.61 0.32

    # cross pfet and its precharge
    fingers pdiff pdc -3.12 1 $yp [expr {$yp + 1}]
    R pdiff -2.725 $yp -2.015 [expr {$yp + 2.5}]
    R pdiff -2.785 [expr {$yp + 1.27}] -2.015 [expr {$yp + 2.5}]
    sd pdc -2.16 $yp [expr {$yp + 2.5}]
    sd pdc -2.64 [expr {$yp + 1.27}] [expr {$yp + 2.5}]
    gate -2.4 10.815 [expr {$yp + 2.63}]
    pcon -2.4 10.98
    foreach x {-3.12 -2.16} {via1 $x 11.8}
    hw m2 -3.28 -2.0 11.8 0.32

    # trp precharge
    fingers pdiff pdc -1.44 1 $yp [expr {$yp + 2.5}]
    gate -1.2 10.815 [expr {$yp + 2.63}]
    R poly -1.275 10.815 -0.795 11.145
    pcon -0.96 10.98
    via1 -0.96 11.55
    vw m2 -0.96 11.39 12.16 0.32
    via2 -0.96 12.0
    foreach {x y} {-2.64 12.3 -1.44 13.8} {vw m1 $x $y $yvdd 0.23}

    # buffers, n and p sharing gates
    set ytap 5.2
    taprow psd psc -8.3 -4.0 $ytap
    vw m1 -8.15 [expr {-$::lift}] [expr {$ytap + 0.48}] 0.3
    foreach {x wn wp} {-4.56 0.84 4  -5.6 2 2} {
        fingers ndiff ndc [expr {$x - 0.24}] 1 [expr {$yn - $wn}] $yn
        fingers pdiff pdc [expr {$x - 0.24}] 1 $yp [expr {$yp + $wp}]
        gate $x [expr {$yn - $wn - 0.13}] [expr {$yp + $wp + 0.13}]
        pcon $x $ygate 1
        hw li $x [expr {$x + 0.535}] $ygate 0.17
        lim1 [expr {$x + 0.45}] $ygate
        vw m1 [expr {$x - 0.24}] $yn $yp 0.23
        vw m1 [expr {$x + 0.24}] [expr {$ytap + 0.48}] [expr {$yn - $wn}] 0.23
        vw m1 [expr {$x + 0.24}] [expr {$yp + $wp}] $yvdd 0.23
    }
    via1 -4.11 $ygate
    hw m1 -5.31 -4.685 $ygate 0.26

    # NAND, qb gate outside
    R ndiff -8.065 [expr {$yn - 2}] -6.255 $yn
    sd ndc -7.92 [expr {$yn - 2}] $yn
    sd ndc -6.4 [expr {$yn - 2}] $yn
    fingers pdiff pdc -7.92 1 $yp [expr {$yp + 1}]
    fingers pdiff pdc -6.88 1 $yp [expr {$yp + 5}]
    foreach {x wp} {-7.68 1 -6.64 5} {
        gate $x [expr {$yn - 2.13}] [expr {$yp + $wp + 0.13}]
        pcon $x $ygate 1
        hw li $x [expr {$x + 0.535}] $ygate 0.17
        lim1 [expr {$x + 0.45}] $ygate
    }
    hw m1 -6.35 -5.725 $ygate 0.26
    vw m1 -7.92 $yn $yp 0.23
    vw m1 -6.4 [expr {$ytap + 0.48}] [expr {$yn - 2}] 0.23
    vw m1 -7.44 [expr {$yp + 1}] $yvdd 0.23
    vw m1 -6.88 [expr {$yp + 5}] $yvdd 0.23
    foreach x {-7.92 -6.4} {via1 $x 11.55}
    hw m2 -8.08 -6.24 11.55 0.32
    via1 -7.23 $ygate
    via2 -7.23 10.76

    # pull-down of the other output, two fingers under the NAND
    fingers ndiff ndc -7.92 2 5.95 6.95
    foreach x {-7.68 -7.2} {gate $x 5.82 7.43}
    R poly -7.755 7.1 -6.835 7.43
    pcon -7.0 7.265
    via1 -7.0 7.265
    hw m2 -7.16 -4.64 7.265 0.32
    vw m2 -4.8 7.105 10.01 0.32
    via1 -4.8 9.85
    vw m1 -7.44 6.95 10.45 0.23
    foreach x {-7.92 -6.96} {vw m1 $x [expr {$ytap + 0.48}] 5.95 0.23}
}

side
set S -1
side
set S 1

# ------------------------------------------------------------
# cross-coupling, clk to precharge
# ------------------------------------------------------------
foreach x {-3.6 3.6} {
    via1 $x 10.98
    vw m2 $x 10.415 11.14 0.32
    via2 $x 10.6
}

# sn and rn crossover
foreach x {-2.6 2.6} {
    via2 $x 11.8
    vw m3 $x 11.635 12.8 0.33
}
foreach x {-3.6 3.6} {vw m3 $x 10.435 13.7 0.33}
hw m3 -2.765 -0.735 12.65 0.3
via2 -0.9 12.65
vw m2 -0.9 12.49 13.71 0.37
hw m2 -1.085 1.085 13.55 0.32
via2 0.9 13.55
hw m3 0.735 3.765 13.55 0.3
hw m3 -3.765 0.365 13.55 0.3
vw m3 0.2 12.5 13.7 0.33
hw m3 0.035 2.765 12.65 0.3

R m1 -2.56 10.865 2.56 11.095
vw m1 0 10.865 11.58 0.26
via1 0 11.45
vw m2 0 11.29 12.01 0.32
via2 0 11.85

# ------------------------------------------------------------
# q over the top, qb through the middle
# ------------------------------------------------------------
vw m2 -6.4 11.55 12.2 0.32
via2 -6.4 12.2
vw m3 -6.4 12.2 14.35 0.33
hw m3 -6.565 7.395 14.2 0.3
vw m3 7.23 10.76 14.35 0.33

# qb under the metal3 columns
via1 7.92 9.5
vw m2 7.92 9.34 10.01 0.32
via2 7.92 9.85
hw m3 3.235 8.085 9.85 0.3
via2 3.4 9.85
hw m2 -3.585 3.585 9.85 0.32
via2 -3.4 9.85
hw m3 -7.395 -3.235 9.85 0.3
vw m3 -7.23 9.685 10.76 0.33

# ------------------------------------------------------------
# labels
# ------------------------------------------------------------
pin inp m2 -0.5 $yb
pin inn m2 0.5 $yt
pin clk m3 0 3.0
pin trp m3 -0.96 8.0
pin trn m3 0.96 8.0
pin q m3 0 14.2
pin qb m2 0 9.85
pin vdd m1 0 [expr {$yvdd + 0.24}]
pin sn m1 -3.12 10.3 0
pin rn m1 3.12 10.3 0
set lift 0
pin vss m1 0 0.24

select top cell
file mkdir build/layout
gds write build/layout/slicer.gds
quit -noprompt
