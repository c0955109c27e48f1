# run by make from build/layout, which it fills with row.gds and the .mag cells; every size is in um

snap internal
drc off

proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a 0.16 um cut of any contact type, centred
proc cut {type x y} {
    r $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc via1 {x y} {
    r m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    r m2 [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
    r v1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# contact column over a source or drain from y1 to y2, metal1 included
proc column {type x y1 y2} {
    set count [expr {max(1, int(($y2 - $y1 - 0.14 + 0.18) / 0.34))}]
    set pitch 0.34
    set first [expr {($y1 + $y2) / 2.0 - ($count - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        cut $type $x [expr {$first + $i * $pitch}]
    }
    r m1 [expr {$x - 0.08}] [expr {$first - 0.13}] [expr {$x + 0.08}] \
        [expr {$first + ($count - 1) * $pitch + 0.13}]
}

# narrow device: 0.3 um contact pads kept 0.07 um clear of the gate end caps
proc pad {diff type x y} {
    r $diff [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.30}]
    column $type $x $y [expr {$y + 0.30}]
}

# frame of the row
set W 2.79
set vss   {-0.46 -0.16}
set vgnd  {0.05 0.33}
set wl    {0.46 0.64}
set vpwr  {2.90 3.18}
set vdda  {3.40 3.70}
set well  {1.80 4.00}
set top   {5.25 5.55}
set ny 0.20
set py 4.10
set npc 1.55
set ppc 3.70
set track(seld) 2.05
set track(sel)  2.46
set track(selb) 2.87
set track(wlb)  3.28
set track(vgnd) 0.40
set track(wl)   0.82
set track(vpwr) 4.35

# bitcell: both halves come from one drawing, the right one mirrored about the cell centre
load bitcell
proc half {side} {
    global W
    if {$side > 0} {
        proc X {x} {return $x}
    } else {
        proc X {x} {global W; return [expr {$W - $x}]}
    }
    proc R {layer x1 y1 x2 y2} {
        set a [X $x1]; set b [X $x2]
        r $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
    }

    # pull-down and access, one n strip
    R ndiff -0.15 1.00 0.72 1.30
    R ndiff 0.72 1.00 0.99 1.15
    R ndiff 0.99 1.00 1.29 1.30
    R poly 0.22 0.82 0.35 2.75
    R poly 0.79 0.46 0.92 1.33
    cut ndc [X 0.00] 1.15
    cut ndc [X 0.57] 1.15
    cut ndc [X 1.14] 1.15

    # pull-up
    R pdiff -0.15 2.42 0.15 2.72
    R pdiff 0.15 2.42 0.42 2.57
    R pdiff 0.42 2.42 0.72 2.72
    cut pdc [X 0.00] 2.57
    cut pdc [X 0.57] 2.57

    # storage node, rails and bitline
    R m1 0.49 1.02 0.65 2.70
    R m1 -0.08 0.05 0.08 1.28
    R m1 -0.08 2.44 0.08 3.18
    R m1 1.01 0.95 1.27 1.35
    R v1 1.04 1.05 1.24 1.25
    R m2 1.04 -0.46 1.24 4.00
}
half 1
half -1

# cross-coupling: the gate of each half reaches over to the other storage node
r poly 0.55 1.53 [expr {$W - 0.22}] 1.83
r poly 0.22 2.03 [expr {$W - 0.55}] 2.33
cut pc 0.70 1.68
r m1 0.49 1.60 0.83 1.76
cut pc [expr {$W - 0.70}] 2.18
r m1 [expr {$W - 0.83}] 2.10 [expr {$W - 0.49}] 2.26
r nwell -0.46 [lindex $well 0] [expr {$W + 0.46}] [lindex $well 1]
save bitcell

# substrate and well ties under the VSS and VDDA rails
load tap
r psd 0.25 -0.46 0.95 -0.16
cut psc 0.40 -0.31
cut psc 0.80 -0.31
r nsd 0.25 3.40 0.95 3.70
cut nsc 0.40 3.55
cut nsc 0.80 3.55
r m1 0.30 -0.46 0.90 -0.16
r m1 0.30 3.40 0.90 3.70
r nwell 0.00 [lindex $well 0] 1.20 [lindex $well 1]
save tap

# wordline driver
load wldriver
set a 0.60

# selb inverter
r ndiff $a $ny [expr {$a + 1.21}] [expr {$ny + 0.30}]
column ndc [expr {$a + 0.15}] $ny [expr {$ny + 0.30}]
column ndc [expr {$a + 1.06}] $ny [expr {$ny + 0.30}]
r poly [expr {$a + 0.34}] 0.02 [expr {$a + 0.47}] 1.70
r poly [expr {$a + 0.74}] 0.02 [expr {$a + 0.87}] 4.43
r poly [expr {$a + 0.00}] 1.40 [expr {$a + 0.87}] 1.70
cut pc [expr {$a + 0.15}] $npc
r m1 [expr {$a + 0.02}] 1.42 [expr {$a + 0.28}] 2.61
via1 [expr {$a + 0.15}] $track(sel)
r pdiff [expr {$a + 0.67}] $py [expr {$a + 0.94}] [expr {$py + 0.15}]
pad pdiff pdc [expr {$a + 0.52}] $py
pad pdiff pdc [expr {$a + 1.09}] $py
r m1 [expr {$a + 0.95}] 0.22 [expr {$a + 1.22}] 4.38
via1 [expr {$a + 1.085}] $track(selb)
r m1 [expr {$a + 0.07}] [lindex $vss 0] [expr {$a + 0.23}] 0.45
r m1 [expr {$a + 0.44}] 4.12 [expr {$a + 0.60}] [lindex $top 1]

# hold-back delay: three series pull-ups, one pull-down, gate load
set b [expr {$a + 1.64}]
r pdiff [expr {$b + 0.30}] $py [expr {$b + 1.35}] [expr {$py + 0.15}]
pad pdiff pdc [expr {$b + 0.15}] $py
pad pdiff pdc [expr {$b + 1.50}] $py
foreach x {0.37 0.76} {
    r poly [expr {$b + $x}] 3.55 [expr {$b + $x + 0.13}] 4.43
}
r poly [expr {$b + 1.15}] 0.02 [expr {$b + 1.28}] 4.43
r poly [expr {$b + 0.37}] 3.55 [expr {$b + 1.28}] 3.85
cut pc [expr {$b + 0.63}] $ppc
r m1 [expr {$b + 0.50}] 2.72 [expr {$b + 0.76}] 3.83
via1 [expr {$b + 0.63}] $track(selb)
r ndiff [expr {$b + 1.08}] $ny [expr {$b + 1.35}] [expr {$ny + 0.15}]
pad ndiff ndc [expr {$b + 0.93}] $ny
pad ndiff ndc [expr {$b + 1.50}] $ny
r m1 [expr {$b + 1.37}] 0.22 [expr {$b + 1.63}] 4.38
via1 [expr {$b + 1.50}] $track(seld)
r m1 [expr {$b + 0.07}] 4.12 [expr {$b + 0.23}] [lindex $top 1]
r m1 [expr {$b + 0.85}] [lindex $vss 0] [expr {$b + 1.01}] 0.45

# gate load, four 1 um fingers with source and drain on VSS
set n3 [expr {$b + 2.00}]
r ndiff $n3 $ny [expr {$n3 + 2.34}] [expr {$ny + 1.00}]
foreach x {0.15 0.66 1.17 1.68 2.19} {
    column ndc [expr {$n3 + $x}] $ny [expr {$ny + 1.00}]
    r m1 [expr {$n3 + $x - 0.08}] [lindex $vss 0] [expr {$n3 + $x + 0.08}] 0.30
}
foreach x {0.34 0.85 1.36 1.87} {
    r poly [expr {$n3 + $x}] 0.02 [expr {$n3 + $x + 0.13}] 1.70
}
r poly [expr {$n3 + 0.10}] 1.40 [expr {$n3 + 2.00}] 1.70
cut pc [expr {$n3 + 0.25}] $npc
r m1 [expr {$b + 1.37}] 1.47 [expr {$n3 + 0.38}] 1.63

# nand2 of SEL and the delayed SEL
set c [expr {$n3 + 3.19}]
r pdiff [expr {$c + 0.27}] $py [expr {$c + 1.11}] [expr {$py + 0.15}]
pad pdiff pdc [expr {$c + 0.12}] $py
pad pdiff pdc [expr {$c + 0.69}] $py
pad pdiff pdc [expr {$c + 1.26}] $py
r ndiff $c $ny [expr {$c + 1.38}] [expr {$ny + 0.30}]
column ndc [expr {$c + 0.15}] $ny [expr {$ny + 0.30}]
column ndc [expr {$c + 1.23}] $ny [expr {$ny + 0.30}]
r poly [expr {$c + 0.34}] 0.02 [expr {$c + 0.47}] 4.43
r poly [expr {$c + 0.91}] 0.02 [expr {$c + 1.04}] 4.43
r poly [expr {$c - 0.45}] 1.40 [expr {$c + 0.47}] 1.70
cut pc [expr {$c - 0.30}] $npc
r m1 [expr {$c - 0.43}] 1.42 [expr {$c - 0.17}] 2.61
via1 [expr {$c - 0.30}] $track(sel)
r poly [expr {$c + 0.91}] 1.40 [expr {$c + 1.38}] 1.70
cut pc [expr {$c + 1.23}] $npc
r m1 [expr {$c + 1.10}] 1.42 [expr {$c + 1.36}] 2.20
via1 [expr {$c + 1.23}] $track(seld)
r m1 [expr {$c + 1.15}] [lindex $vss 0] [expr {$c + 1.31}] 0.45
r m1 [expr {$c + 0.02}] 0.22 [expr {$c + 0.28}] 3.43
via1 [expr {$c + 0.15}] $track(wlb)
r m1 [expr {$c + 0.56}] 3.13 [expr {$c + 0.82}] 4.38
via1 [expr {$c + 0.69}] $track(wlb)
r m1 [expr {$c + 0.04}] 4.12 [expr {$c + 0.20}] [lindex $top 1]
r m1 [expr {$c + 1.18}] 4.12 [expr {$c + 1.34}] [lindex $top 1]

# wordline driver stage
set d [expr {$c + 1.91}]
r pdiff $d $py [expr {$d + 1.21}] [expr {$py + 0.30}]
column pdc [expr {$d + 0.15}] $py [expr {$py + 0.30}]
column pdc [expr {$d + 1.06}] $py [expr {$py + 0.30}]
r poly [expr {$d + 0.34}] 3.55 [expr {$d + 0.47}] 4.78
r poly [expr {$d + 0.74}] 0.02 [expr {$d + 0.87}] 4.78
r poly [expr {$d + 0.34}] 3.55 [expr {$d + 0.87}] 3.85
cut pc [expr {$d + 0.55}] $ppc
r m1 [expr {$d + 0.42}] 3.13 [expr {$d + 0.68}] 3.83
via1 [expr {$d + 0.55}] $track(wlb)
r ndiff [expr {$d + 0.67}] $ny [expr {$d + 0.94}] [expr {$ny + 0.15}]
pad ndiff ndc [expr {$d + 0.52}] $ny
pad ndiff ndc [expr {$d + 1.09}] $ny
r m1 [expr {$d + 0.94}] 0.22 [expr {$d + 1.21}] 4.58
via1 [expr {$d + 1.075}] $track(wl)
r m1 [expr {$d + 0.07}] 4.12 [expr {$d + 0.23}] [lindex $top 1]
r m1 [expr {$d + 0.44}] [lindex $vss 0] [expr {$d + 0.60}] 0.45

# VDD rail with its well ties
set wend [expr {$d + 1.55}]
r nwell [expr {$a - 0.20}] 3.60 $wend 5.85
r m1 [expr {$a - 0.20}] [lindex $top 0] $wend [lindex $top 1]
r nsd [expr {$a + 0.05}] [lindex $top 0] [expr {$wend - 0.30}] [lindex $top 1]
for {set x [expr {$a + 0.20}]} {$x < $wend - 0.50} {set x [expr {$x + 0.60}]} {
    cut nsc $x 5.40
}
save wldriver

# rail switches and clamps
load rowrail
set e [expr {$d + 2.64}]

# head clamp, two diodes in series, the one on VPWR narrower
r pdiff [expr {$e + 0.30}] $py [expr {$e + 0.87}] [expr {$py + 0.20}]
r pdiff [expr {$e + 0.87}] $py [expr {$e + 1.14}] [expr {$py + 0.15}]
pad pdiff pdc [expr {$e + 0.15}] $py
pad pdiff pdc [expr {$e + 0.72}] $py
pad pdiff pdc [expr {$e + 1.29}] $py
r poly [expr {$e + 0.37}] 3.55 [expr {$e + 0.50}] 4.48
r poly [expr {$e + 0.94}] 3.55 [expr {$e + 1.07}] 4.48
r poly [expr {$e + 0.37}] 3.55 [expr {$e + 0.76}] 3.85
cut pc [expr {$e + 0.61}] $ppc
r m1 [expr {$e + 0.53}] 3.57 [expr {$e + 0.80}] 4.38
r poly [expr {$e + 0.94}] 3.55 [expr {$e + 1.44}] 3.85
cut pc [expr {$e + 1.29}] $ppc
r m1 [expr {$e + 1.16}] 3.57 [expr {$e + 1.42}] 4.62
via1 [expr {$e + 1.29}] $track(vpwr)
r m1 [expr {$e + 0.07}] 4.12 [expr {$e + 0.23}] [lindex $top 1]

# foot clamp, two diodes in series
r ndiff $e $ny [expr {$e + 1.32}] [expr {$ny + 0.40}]
column ndc [expr {$e + 0.15}] $ny [expr {$ny + 0.40}]
column ndc [expr {$e + 0.66}] $ny [expr {$ny + 0.40}]
column ndc [expr {$e + 1.17}] $ny [expr {$ny + 0.40}]
r poly [expr {$e + 0.34}] 0.02 [expr {$e + 0.47}] 1.70
r poly [expr {$e + 0.85}] 0.02 [expr {$e + 0.98}] 1.70
r poly [expr {$e + 0.22}] 1.40 [expr {$e + 0.52}] 1.70
cut pc [expr {$e + 0.37}] $npc
r m1 [expr {$e + 0.24}] 1.47 [expr {$e + 0.74}] 1.63
r m1 [expr {$e + 0.58}] 0.27 [expr {$e + 0.74}] 1.63
r poly [expr {$e + 0.85}] 1.40 [expr {$e + 1.32}] 1.70
cut pc [expr {$e + 1.17}] $npc
r m1 [expr {$e + 1.04}] 0.25 [expr {$e + 1.30}] 1.68
via1 [expr {$e + 1.17}] $track(vgnd)
r m1 [expr {$e + 0.07}] [lindex $vss 0] [expr {$e + 0.23}] 0.50

# head switch, two fingers of each stacked device, HSW joined on metal2
set f [expr {$e + 1.94}]
r pdiff $f $py [expr {$f + 2.34}] [expr {$py + 0.75}]
foreach x {0.15 0.66 1.17 1.68 2.19} {
    column pdc [expr {$f + $x}] $py [expr {$py + 0.75}]
}
foreach x {0.34 0.85 1.36 1.87} {
    r poly [expr {$f + $x}] 3.55 [expr {$f + $x + 0.13}] 5.03
}
r poly [expr {$f + 0.34}] 3.55 [expr {$f + 2.00}] 3.85
cut pc [expr {$f + 0.66}] $ppc
r m1 [expr {$f + 0.53}] 2.72 [expr {$f + 0.79}] 3.83
via1 [expr {$f + 0.66}] $track(selb)
foreach x {0.15 2.19} {
    r m1 [expr {$f + $x - 0.08}] 4.12 [expr {$f + $x + 0.08}] [lindex $top 1]
}
foreach x {0.66 1.68} {
    r m1 [expr {$f + $x - 0.13}] 4.12 [expr {$f + $x + 0.13}] 5.00
    via1 [expr {$f + $x}] 4.85
}
r m2 [expr {$f + 0.56}] 4.75 [expr {$f + 1.78}] 4.95
r m1 [expr {$f + 1.04}] 4.12 [expr {$f + 1.30}] 4.72
via1 [expr {$f + 1.17}] $track(vpwr)

# foot switch, the same arrangement, STACK joined on metal2
r ndiff $f $ny [expr {$f + 2.34}] [expr {$ny + 1.00}]
foreach x {0.15 0.66 1.17 1.68 2.19} {
    column ndc [expr {$f + $x}] $ny [expr {$ny + 1.00}]
}
foreach x {0.34 0.85 1.36 1.87} {
    r poly [expr {$f + $x}] 0.02 [expr {$f + $x + 0.13}] 1.70
}
r poly [expr {$f + 0.34}] 1.40 [expr {$f + 2.00}] 1.70
cut pc [expr {$f + 1.17}] $npc
r m1 [expr {$f + 1.04}] 1.42 [expr {$f + 1.30}] 2.61
via1 [expr {$f + 1.17}] $track(sel)
foreach x {0.15 2.19} {
    r m1 [expr {$f + $x - 0.13}] 0.22 [expr {$f + $x + 0.13}] 1.16
    via1 [expr {$f + $x}] $track(vgnd)
}
foreach x {0.66 1.68} {
    r m1 [expr {$f + $x - 0.13}] 0.22 [expr {$f + $x + 0.13}] 1.40
    via1 [expr {$f + $x}] 1.25
}
r m2 [expr {$f + 0.56}] 1.15 [expr {$f + 1.78}] 1.35
r m1 [expr {$f + 1.09}] [lindex $vss 0] [expr {$f + 1.25}] 0.30
save rowrail

# the row
load row
set t0 [expr {$f + 2.94}]
set x0 [expr {$t0 + 1.60}]
set tmid [expr {$x0 + 8 * $W}]
set x8 [expr {$tmid + 1.20}]
set tend [expr {$x8 + 8 * $W}]
set xend [expr {$tend + 1.20}]

getcell wldriver child 0 0 parent 0 0
getcell rowrail child 0 0 parent 0 0
foreach x [list $t0 $tmid $tend] {
    getcell tap child 0 0 parent [format %.3fum $x] 0
}

# odd cells mirrored, so that neighbours share their rail contacts
for {set j 0} {$j < 16} {incr j} {
    set x [expr {$j < 8 ? $x0 + $j * $W : $x8 + ($j - 8) * $W}]
    set cellx($j) $x
    if {$j % 2} {
        getcell bitcell h child [format %.3fum $W] 0 parent [format %.3fum $x] 0
    } else {
        getcell bitcell child 0 0 parent [format %.3fum $x] 0
    }
}

# rails and wordline along the row
r m1 0.40 [lindex $vss 0] $xend [lindex $vss 1]
r psd 0.50 [lindex $vss 0] [expr {$t0 - 0.20}] [lindex $vss 1]
for {set x 0.70} {$x < $t0 - 0.40} {set x [expr {$x + 0.60}]} {
    cut psc $x -0.31
}
r m1 $t0 [lindex $vgnd 0] $xend [lindex $vgnd 1]
r m1 $t0 [lindex $vpwr 0] $xend [lindex $vpwr 1]
r m1 $t0 [lindex $vdda 0] $xend [lindex $vdda 1]
r poly [expr {$t0 + 0.30}] [lindex $wl 0] $xend [lindex $wl 1]
r nwell [expr {$t0 - 0.50}] [lindex $well 0] $xend [lindex $well 1]

# VDDA for the rail switches, joined to the cells' rail at the first tie
r nwell [expr {$e - 0.31}] 3.60 [expr {$t0 + 1.60}] 5.85
r m1 [expr {$e - 0.20}] [lindex $top 0] [expr {$t0 + 1.40}] [lindex $top 1]
r m1 [expr {$t0 + 1.14}] [lindex $vdda 0] [expr {$t0 + 1.40}] [lindex $top 1]
r nsd [expr {$e - 0.05}] [lindex $top 0] [expr {$t0 + 1.30}] [lindex $top 1]
for {set x [expr {$e + 0.10}]} {$x < $t0 + 1.20} {set x [expr {$x + 0.60}]} {
    cut nsc $x 5.40
}

# long tracks between the driver, the rail switches and the cells
r m2 0.10 [expr {$track(sel) - 0.10}] [expr {$f + 1.27}] [expr {$track(sel) + 0.10}]
r m2 [expr {$a + 0.985}] [expr {$track(selb) - 0.10}] [expr {$f + 0.76}] [expr {$track(selb) + 0.10}]
r m2 [expr {$b + 1.40}] [expr {$track(seld) - 0.10}] [expr {$c + 1.33}] [expr {$track(seld) + 0.10}]
r m2 [expr {$c + 0.05}] [expr {$track(wlb) - 0.10}] [expr {$d + 0.65}] [expr {$track(wlb) + 0.10}]
r m2 [expr {$d + 0.975}] [expr {$track(wl) - 0.10}] [expr {$t0 + 0.55}] [expr {$track(wl) + 0.10}]
r m2 [expr {$e + 1.07}] [expr {$track(vgnd) - 0.10}] [expr {$t0 + 0.95}] [expr {$track(vgnd) + 0.10}]
r m2 [expr {$e + 1.19}] [expr {$track(vpwr) - 0.10}] [expr {$t0 + 0.95}] [expr {$track(vpwr) + 0.10}]

# first tie: wordline contact, VGND and VPWR dropped onto their rails
set xw [expr {$t0 + 0.45}]
r poly [expr {$xw - 0.15}] [lindex $wl 0] [expr {$xw + 0.15}] 0.76
cut pc $xw 0.61
r m1 [expr {$xw - 0.13}] 0.53 [expr {$xw + 0.13}] 0.97
via1 $xw $track(wl)
set xg [expr {$t0 + 0.85}]
via1 $xg 0.19
r m2 [expr {$xg - 0.15}] 0.09 [expr {$xg + 0.15}] 0.50
via1 $xg 3.04
r m2 [expr {$xg - 0.10}] 2.94 [expr {$xg + 0.10}] 4.45

# ports
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
pin SEL m2 0.10 [expr {$track(sel) - 0.10}] 0.40 [expr {$track(sel) + 0.10}]
for {set j 0} {$j < 16} {incr j} {
    set left [expr {$cellx($j) + 1.04}]
    set right [expr {$cellx($j) + $W - 1.24}]
    if {$j % 2} {set bl $right; set blb $left} else {set bl $left; set blb $right}
    pin BL$j m2 $bl 3.70 [expr {$bl + 0.20}] 4.00
}
for {set j 0} {$j < 16} {incr j} {
    set left [expr {$cellx($j) + 1.04}]
    set right [expr {$cellx($j) + $W - 1.24}]
    if {$j % 2} {set blb $left} else {set blb $right}
    pin BLB$j m2 $blb 3.70 [expr {$blb + 0.20}] 4.00
}
pin WL m2 [expr {$t0 + 0.10}] [expr {$track(wl) - 0.10}] [expr {$t0 + 0.30}] [expr {$track(wl) + 0.10}]
pin VPWR m1 [expr {$xend - 0.60}] [lindex $vpwr 0] $xend [lindex $vpwr 1]
pin VGND m1 [expr {$xend - 0.60}] [lindex $vgnd 0] $xend [lindex $vgnd 1]
pin VDDA m1 [expr {$xend - 0.60}] [lindex $vdda 0] $xend [lindex $vdda 1]
pin VDD m1 0.40 [lindex $top 0] 1.00 [lindex $top 1]
pin VSS m1 0.40 [lindex $vss 0] 1.00 [lindex $vss 1]

# storage nodes, named as the schematic's cell instances name them
for {set j 0} {$j < 16} {incr j} {
    set left [expr {$cellx($j) + 0.49}]
    set right [expr {$cellx($j) + $W - 0.65}]
    if {$j % 2} {set q $right; set qb $left} else {set q $left; set qb $right}
    foreach {name x} [list Q $q QB $qb] {
        r m1 $x 1.80 [expr {$x + 0.16}] 1.96
        box [format %.3fum $x] 1.80um [format %.3fum [expr {$x + 0.16}]] 1.96um
        label XCELL${j}_$name c m1
    }
}

save row
gds write row.gds
puts "row [box values]"
select top cell
puts "bbox [box values]"
quit -noprompt
