# CONVENTIONS
# side a at negative x, side b its mirror about x = 0
# M1 inside devices, M2 horizontal, M3 vertical trunks, M4 to capacitor top plates

set out [expr {[info exists env(AQ_VI_OUT)] ? $env(AQ_VI_OUT) : "build/layout"}]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag aq_vi.gds] { file delete $f }
# the generators expect the default units; our own drawing is in microns
set defunits [units]
units microns

# GEOMETRY HELPERS
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0,$x1)}]] [g [expr {min($y0,$y1)}]] [g [expr {max($x0,$x1)}]] [g [expr {max($y0,$y1)}]]
    paint $layer
}
proc hw {layer y x0 x1 {w 0.4}} { rect $layer [expr {min($x0,$x1) - $w/2}] [expr {$y - $w/2}] [expr {max($x0,$x1) + $w/2}] [expr {$y + $w/2}] }
proc vw {layer x y0 y1 {w 0.5}} { rect $layer [expr {$x - $w/2}] [expr {min($y0,$y1) - $w/2}] [expr {$x + $w/2}] [expr {max($y0,$y1) + $w/2}] }

# the M1 pad runs along a strip (v) or along a gate row (h)
proc v1 {x y {d v}} {
    if {$d eq "v"} { rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}] } \
    else { rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}] }
    rect m2 [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc pin {name layer x y} {
    box values [g [expr {$x-0.1}]] [g [expr {$y-0.1}]] [g [expr {$x+0.1}]] [g [expr {$y+0.1}]]
    label $name c $layer
    port make
}

# inner nets get plain labels so that benches can probe them
proc tag {name layer x y} {
    box values [g [expr {$x-0.1}]] [g [expr {$y-0.1}]] [g [expr {$x+0.1}]] [g [expr {$y+0.1}]]
    label $name c $layer
}

# DEVICES
# makedev builds a generator cell and measures it; mos places it centred at x, y
proc makedev {gen params} {
    global cellsize defunits
    units {*}$defunits
    set c [magic::gencell_makecell sky130::$gen {*}$params]
    units microns
    if {![info exists cellsize($c)]} {
        load aq_vi_scratch
        box values 0 0 0 0
        getcell $c child 0 0 parent 0 0
        set b [box values]
        set cellsize($c) [list [expr {[lindex $b 2]}] [expr {[lindex $b 3]}]]
        delete
    }
    return $c
}
# guard ring contacts on M1: l on the west side and r on the east side (well ties), b on the south side, none when the substrate ties it
set ringm1 [dict create l {viagl 100} r {viagr 100} b {viagb 100} n {}]
set mosbase {guard 1 full_metal 1}
proc mosparams {w l nf ring extra} {
    global mosbase ringm1
    return [dict merge $mosbase [dict get $ringm1 $ring] [list w $w l $l nf $nf] $extra]
}
proc mos {inst gen w l nf x y {ring l} {extra {}}} {
    global dev cellsize
    set c [makedev $gen [mosparams $w $l $nf $ring $extra]]
    load aq_vi
    box values 0 0 0 0
    getcell $c child 0 0 parent [g $x]um [g $y]um
    identify $inst
    select clear
    lassign $cellsize($c) hx hy
    set gp [expr {[string match *pfet* $gen] ? 0.32 : 0.275}]
    set dev($inst) [dict create x $x y $y w $w l $l nf $nf hx $hx hy $hy gp $gp]
}
proc dv {inst key} { global dev; return [dict get $dev($inst) $key] }
# strip k (0..nf) and finger k (0..nf-1) centres
proc sx {inst k} { expr {[dv $inst x] + ($k - [dv $inst nf] / 2.0) * ([dv $inst l] + 0.29)} }
proc fx {inst k} { expr {[dv $inst x] + ($k - ([dv $inst nf] - 1) / 2.0) * ([dv $inst l] + 0.29)} }
proc gtop {inst} { expr {[dv $inst y] + [dv $inst w] / 2.0 + [dv $inst gp]} }
proc gbot {inst} { expr {[dv $inst y] - [dv $inst w] / 2.0 - [dv $inst gp]} }
proc ringb {inst} { expr {[dv $inst y] - [dv $inst hy] + 0.265} }
proc ringl {inst} { expr {[dv $inst x] - [dv $inst hx] + 0.265} }
proc left {inst} { expr {[dv $inst x] - [dv $inst hx]} }
proc right {inst} { expr {[dv $inst x] + [dv $inst hx]} }

# strap: vias on the listed strips at height y0 + yoff, one M2 bar, via2 onto the trunk at xt
proc strap {inst strips yoff {xt ""}} {
    set y [expr {[dv $inst y] + $yoff}]
    set xs {}
    foreach k $strips { set x [sx $inst $k]; lappend xs $x; v1 $x $y v }
    if {$xt ne ""} { lappend xs $xt }
    hw m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    if {$xt ne ""} { v2 $xt $y }
    return $y
}
# gate row: M1 across fingers f0..f1 on the top (t) or bottom (b) contacts, one via at xv, M2 bar to xt
proc gate {inst side f0 f1 xv {xt ""}} {
    set y [expr {$side eq "t" ? [gtop $inst] : [gbot $inst]}]
    set gw [expr {[dv $inst l] / 2.0 - 0.02}]
    rect m1 [expr {[fx $inst $f0] - $gw}] [expr {$y - 0.115}] [expr {[fx $inst $f1] + $gw}] [expr {$y + 0.115}]
    v1 $xv $y h
    if {$xt ne ""} { hw m2 $y $xv $xt; v2 $xt $y } else { hw m2 $y $xv $xv }
    return $y
}
# dummy finger f tied to its outer strip k through its top gate contact
proc dummy {inst f k} {
    set y [gtop $inst]
    set x [sx $inst $k]
    rect m1 [expr {$x - 0.115}] [expr {[dv $inst y] + [dv $inst w] / 2.0 - 0.2}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    rect m1 $x [expr {$y - 0.115}] [fx $inst $f] [expr {$y + 0.115}]
}
# well tie: the left guard ring to strip 0
proc welltie {inst {h 0.3}} {
    set y [dv $inst y]
    rect m1 [expr {[ringl $inst] - 0.1}] [expr {$y - $h}] [expr {[sx $inst 0] + 0.1}] [expr {$y + $h}]
}
proc trunk {x y0 y1} { vw m3 $x $y0 $y1 0.5 }

# ROWS
# one row of instances left to right with a gap, centred on x = 0 unless placed by hand
proc rowsize {specs gap} {
    global cellsize mosbase
    set wsum 0; set hmax 0
    foreach s $specs {
        lassign $s inst gen w l nf ring
        set c [makedev $gen [mosparams $w $l $nf $ring {}]]
        lassign $cellsize($c) hx hy
        set wsum [expr {$wsum + 2 * $hx}]
        set hmax [expr {max($hmax, $hy)}]
    }
    return [list [expr {$wsum + $gap * ([llength $specs] - 1)}] $hmax]
}
proc row {specs gap ytop} {
    global cellsize mosbase
    lassign [rowsize $specs $gap] wtot hmax
    set x [expr {-$wtot / 2.0}]
    set yc [expr {$ytop - $hmax}]
    foreach s $specs {
        lassign $s inst gen w l nf ring
        set c [makedev $gen [mosparams $w $l $nf $ring {}]]
        lassign $cellsize($c) hx hy
        mos $inst $gen $w $l $nf [expr {$x + $hx}] $yc $ring
        set x [expr {$x + 2 * $hx + $gap}]
    }
    return [expr {$yc - $hmax}]
}

load aq_vi_scratch
load aq_vi
set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set NL sky130_fd_pr__nfet_01v8_lvt
set G 1.6   ;# gap between instances
set CH 4.0  ;# gap between rows that carries cross wires

# R1 OUTPUT MIRRORS
# each side two devices, input Mmin (A, 28 fingers, sources sma) and output Mmout (B, 30 fingers, sources sqa), in two rows of 29 fingers
# the devices share no strip, so each group of fingers is its own diffusion, and neighbouring groups share one side of their guard rings
# a group is its device, its fingers and the role of its first strip (D drain, S source); each inner source strip serves two fingers
# the second row is the first turned by 180 degrees, which puts both devices' centroids on the middle of the pair of rows
set mmw 2; set mml 1   ;# w and l of one finger
proc turn {groups} {
    set out {}
    foreach {d n f} $groups {
        if {$n % 2} { set f [expr {$f eq "D" ? "S" : "D"}] }
        set out [linsert $out 0 $d $n $f]
    }
    return $out
}
set mmg(a1) {A 7 D B 8 D A 7 D B 7 D}
set mmg(a2) [turn $mmg(a1)]
# side b is the mirror of side a
set mmg(b1) [turn $mmg(a1)]
set mmg(b2) [turn $mmg(a2)]
# one row of groups, its inner edge G from the axis; the inner group's ring carries M1 for the well tie
set ringov 0.53
proc mmrow {s r ytop} {
    global mmg mmw mml P G cellsize ringov mmi mmwid
    set ng [expr {[llength $mmg($s$r)] / 3}]
    set specs {}
    set wtot [expr {-$ringov * ($ng - 1)}]
    set k 0
    foreach {d n f} $mmg($s$r) {
        set inner [expr {$s eq "a" ? $k == $ng - 1 : $k == 0}]
        set ring [expr {$inner ? ($s eq "a" ? "r" : "l") : "n"}]
        set c [makedev $P [mosparams $mmw $mml $n $ring {}]]
        lassign $cellsize($c) hx hy
        lappend specs [list $d $n $f $ring $hx]
        set wtot [expr {$wtot + 2 * $hx}]
        incr k
    }
    set mmwid $wtot
    set x [expr {$s eq "a" ? -$G - $wtot : $G}]
    set yc [expr {$ytop - $hy}]
    set mmi($s$r) {}
    set k 0
    foreach sp $specs {
        lassign $sp d n f ring hx
        mos MM$s$r$k $P $mmw $mml $n [expr {$x + $hx}] $yc $ring
        lappend mmi($s$r) [list MM$s$r$k $d $f]
        set x [expr {$x + 2 * $hx - $ringov}]
        incr k
    }
    return [expr {$yc - $hy}]
}
set y1 0.0
mmrow a 1 $y1
set ybot [mmrow b 1 $y1]
mmrow a 2 [expr {$ybot - $G}]
set ybot [mmrow b 2 [expr {$ybot - $G}]]
# R2 MIRROR CASCODES
set y2 [expr {$ybot - $G}]
set ybot [row [list [list MCOa $PL 10 0.5 16 b] [list MCIa $PL 10 0.5 16 b] [list MCIb $PL 10 0.5 16 b] [list MCOb $PL 10 0.5 16 b]] $G $y2]
# R3 TOP SOURCES: four devices of 20 fingers, drains abbaabbaab and baabbaabba in turn
set mtw 25; set mtl 4
set y3 [expr {$ybot - $G}]
set ybot $y3
foreach i {MT1 MT2 MT3 MT4} {
    set ybot [row [list [list $i $P $mtw $mtl 20 l]] $G [expr {$ybot - $G}]]
}

# trunk positions
set X(vdda) 0.0; set X(vssa) 0.0
set X(a) -2.0;   set X(b) 2.0
set X(xa) -4.0;  set X(xb) 4.0
set X(fa) -6.0;  set X(fb) 6.0
set X(pa) -10.0; set X(pb) 10.0
set X(qa) -24.0; set X(qb) 24.0
set X(ma) -34.0; set X(mb) 34.0
set X(inp) -14.0; set X(inn) 14.0
set X(ga) -15.0; set X(gb) 15.0
set X(cga) -12.0; set X(cgb) 12.0
set X(vbn) 10.0
set X(biasa) -29.0; set X(biasb) 29.0
set X(vbp2a) -31.0; set X(vbp2b) 31.0
set X(vdd2a) -36.0; set X(vdd2b) 36.0

# R1 wiring
proc evens {n} { set l {}; for {set k 0} {$k <= $n} {incr k 2} { lappend l $k }; return $l }
proc odds {n} { set l {}; for {set k 1} {$k <= $n} {incr k 2} { lappend l $k }; return $l }
# four M2 tracks along each row, from the top sqa, qa, sma, pa; the pitch clears a via2 pad on the middle tracks
set mmp 0.53
set mmt [dict create sq [expr {1.5 * $mmp}] q [expr {0.5 * $mmp}] sm [expr {-0.5 * $mmp}] p [expr {-1.5 * $mmp}]]
# sma and sqa leave each row on its outer end and join the other row's on M3 links between the mirror and its degeneration
foreach s {a b} sg {-1 1} {
    set xl($s,sm) [expr {$sg * ($G + $mmwid + 0.9)}]
    set xl($s,sq) [expr {$sg * ($G + $mmwid + 1.9)}]
}
foreach s {a b} {
    foreach r {1 2} {
        foreach net {sq q sm p} { set mx($net) {} }
        foreach grp $mmi($s$r) {
            lassign $grp i d f
            for {set k 0} {$k <= [dv $i nf]} {incr k} {
                set drain [expr {($k % 2 == 0) == ($f eq "D")}]
                if {$d eq "A"} { set net [expr {$drain ? "p" : "sm"}] } else { set net [expr {$drain ? "q" : "sq"}] }
                lappend mx($net) [sx $i $k]
            }
        }
        set i0 [lindex $mmi($s$r) 0 0]
        set i1 [lindex $mmi($s$r) end 0]
        set yc [dv $i0 y]
        foreach net {sq q sm p} {
            set ytr($net) [expr {$yc + [dict get $mmt $net]}]
            foreach x $mx($net) { v1 $x $ytr($net) v }
        }
        foreach net {q p} {
            set x0 [tcl::mathfunc::min $X($net$s) {*}$mx($net)]
            set x1 [tcl::mathfunc::max $X($net$s) {*}$mx($net)]
            hw m2 $ytr($net) $x0 $x1 0.36
            v2 $X($net$s) $ytr($net)
        }
        foreach net {sm sq} {
            set x0 [tcl::mathfunc::min $xl($s,$net) {*}$mx($net)]
            set x1 [tcl::mathfunc::max $xl($s,$net) {*}$mx($net)]
            hw m2 $ytr($net) $x0 $x1 0.36
            v2 $xl($s,$net) $ytr($net)
            set ylink($s,$net,$r) $ytr($net)
        }
        # gate ma: one M1 bar over every group's top contacts
        set yg [gtop $i0]
        set gw [expr {$mml / 2.0 - 0.02}]
        set xg1 [fx $i1 [expr {[dv $i1 nf] - 1}]]
        rect m1 [expr {[fx $i0 0] - $gw}] [expr {$yg - 0.115}] [expr {$xg1 + $gw}] [expr {$yg + 0.115}]
        set xv [expr {$s eq "a" ? [fx $i0 0] : $xg1}]
        v1 $xv $yg h
        hw m2 $yg $xv $X(m$s)
        v2 $X(m$s) $yg
        # well tie: the inner ring side, on M1, to the vdda trunk on the axis
        set xr [expr {$s eq "a" ? [right $i1] - 0.265 : [left $i0] + 0.265}]
        v1 $xr $yc v
        hw m2 $yc $xr $X(vdda)
        v2 $X(vdda) $yc
        if {$r == 1} { set ym($s) $yg; set yr1_vdda $yc; set yr1_q($s) $ytr(q); set yr1_p($s) $ytr(p) }
    }
    foreach net {sm sq} { vw m3 $xl($s,$net) $ylink($s,$net,1) $ylink($s,$net,2) }
}

# R1 MIRROR DEGENERATION
# beside each side's mirror one array of 31 strips w = 1, l = 70: a dummy at each end, between them sqa and sma in turn
# (15 and 14), so both centroids sit on the middle strip; the node heads face the mirror on the first row's sqa and sma
# tracks, and the vdda heads at the foot join the outer vdda trunk
set dsw 1.0; set dsl 70.0; set dsn 31
set c [makedev sky130_fd_pr__res_high_po_0p35 [list w $dsw l $dsl nx $dsn guard 1 viagl 100 viagr 100]]
lassign $cellsize($c) dhx dhy
# top of the strips' bodies: the sqa pads sit 1.56 above it and the sma pads 0.5, both in the heads
set dtop [expr {$ylink(a,sq,1) - 1.56}]
set dbot [expr {$dtop - $dsl}]
set ydv [expr {$dbot - 1.0}]
load aq_vi
foreach s {a b} sg {-1 1} {
    set xd($s) [expr {$sg * ($G + $mmwid + 3.0 + $dhx)}]
    getcell $c child 0 0 parent [g $xd($s)]um [g [expr {($dtop + $dbot) / 2.0}]]um
    identify RS$s
}
select clear
proc dx {s i} { global xd dsw dsn; expr {$xd($s) + ($i - ($dsn - 1) / 2.0) * ($dsw + 0.48)} }
foreach s {a b} sg {-1 1} {
    set xq {}; set xm {}; set xv {}
    for {set i 1} {$i < $dsn - 1} {incr i} {
        if {$i % 2} { lappend xq [dx $s $i]; v1 [dx $s $i] $ylink($s,sq,1) v } else { lappend xm [dx $s $i]; v1 [dx $s $i] $ylink($s,sm,1) v }
        lappend xv [dx $s $i]
        v1 [dx $s $i] $ydv v
    }
    hw m2 $ylink($s,sq,1) $xl($s,sq) [expr {$s eq "a" ? [lindex $xq 0] : [lindex $xq end]}] 0.36
    hw m2 $ylink($s,sm,1) $xl($s,sm) [expr {$s eq "a" ? [lindex $xm 0] : [lindex $xm end]}] 0.36
    set x0 [expr {$s eq "a" ? [lindex $xv 0] : [lindex $xv end]}]
    hw m2 $ydv $x0 $X(vdd2$s)
    v2 $X(vdd2$s) $ydv
    # dummies to the guard ring (substrate, vssa)
    set xring [expr {$xd($s) - $dhx + 0.265}]
    set xring2 [expr {$xd($s) + $dhx - 0.265}]
    foreach yy [list [expr {$dtop + 1.0}] [expr {$dbot - 1.0}]] {
        rect m1 [expr {$xring - 0.1}] [expr {$yy - 0.3}] [dx $s 0] [expr {$yy + 0.3}]
        rect m1 [expr {$xring2 + 0.1}] [expr {$yy - 0.3}] [dx $s [expr {$dsn - 1}]] [expr {$yy + 0.3}]
    }
}

# R2 wiring: input cascode S pa (even) D ma (odd), output cascode S qa D out
foreach s {a b} {
    set yp2 [strap MCI$s {0 2 4 6 8 10 12 14 16} 3.0 $X(p$s)]
    set ym2 [strap MCI$s {1 3 5 7 9 11 13 15} -3.0 $X(m$s)]
    set yq2 [strap MCO$s {0 2 4 6 8 10 12 14 16} 1.0 $X(q$s)]
    set yo2 [strap MCO$s {1 3 5 7 9 11 13 15} -1.0]
    trunk $X(p$s) $yr1_p($s) $yp2
    trunk $X(q$s) $yr1_q($s) $yq2
    set yout($s) $yo2
}
pin outn_i m2 [sx MCOa 1] $yout(a)
pin outp_i m2 [sx MCOb 1] $yout(b)
# shared gate row vcp and the bottom guard rings (vdda) of the four cascodes
set yvcp [gtop MCIa]
foreach i {MCOa MCIa MCIb MCOb} { gate $i t 0 15 [fx $i 8] }
hw m2 $yvcp [fx MCOa 8] [fx MCOb 8]
pin vcp m2 [fx MCIa 8] $yvcp
set yr2 [ringb MCIa]
foreach i {MCOa MCIa MCIb MCOb} { foreach xv [list [sx $i 1] [sx $i 15]] { v1 $xv $yr2 h } }
hw m2 $yr2 [sx MCOa 1] [sx MCOb 15]
v2 $X(vdda) $yr2

# R3 wiring: each gate row joins the two vbp trunks that run down to the boosters' tail sources
foreach i {MT1 MT2 MT3 MT4} pa {{1 7 9 15 17} {3 5 11 13 19} {1 7 9 15 17} {3 5 11 13 19}} pb {{3 5 11 13 19} {1 7 9 15 17} {3 5 11 13 19} {1 7 9 15 17}} {
    set ymts [strap $i [evens 20] 6.0 $X(vdda)]
    set ymtv($i) $ymts
    set ymta [strap $i $pa 0.0 $X(a)]
    set ymtb [strap $i $pb -6.0 $X(b)]
    set yg [gate $i t 0 19 [fx $i 10]]
    hw m2 $yg $X(vbp2a) $X(vbp2b)
    v2 $X(vbp2a) $yg
    v2 $X(vbp2b) $yg
    welltie $i
    if {$i eq "MT1"} { set yvbp $yg; set ymta1 $ymta; set ymtb1 $ymtb; pin vdda m2 [sx $i 0] $ymts }
}
pin vbp m2 [fx MT1 10] $yvbp
trunk $X(vdda) $yr1_vdda $ymts

# R4 DEGENERATION
# six strips w = 1: dummy, A, B, B, A, dummy; each half is two strips in parallel (w = 2 in all)
set rw 1.0; set rl 29.6; set rnx 6
set c [makedev sky130_fd_pr__res_high_po_0p35 [list w $rw l $rl nx $rnx guard 1 viagl 100 viagr 100]]
lassign $cellsize($c) rhx rhy
set y4 [expr {$ybot - $CH - $rhy}]
load aq_vi
getcell $c child 0 0 parent 0um [g $y4]um
identify RDEG
select clear
proc rx {i} { global rw rnx; expr {($i - ($rnx - 1) / 2.0) * ($rw + 0.48)} }
set rtop [expr {$y4 + $rl / 2.0}]
set rbot [expr {$y4 - $rl / 2.0}]
# heads: top pads a (strips 1 4) and b (2 3), bottom pads rmid (1 to 4)
set ya4 [expr {$rtop + 0.45}]
set yb4 [expr {$rtop + 1.55}]
set ymid [expr {$rbot - 1.0}]
foreach i {1 4} { v1 [rx $i] $ya4 v }
hw m2 $ya4 [rx 1] [rx 4]
v2 $X(a) $ya4
foreach i {2 3} { v1 [rx $i] $yb4 v }
hw m2 $yb4 [rx 2] $X(b)
v2 $X(b) $yb4
foreach i {1 2 3 4} { v1 [rx $i] $ymid v }
hw m2 $ymid [rx 1] [rx 4]
# dummies to the guard ring (substrate, vssa)
set rrl [expr {-$rhx + 0.265}]
foreach yy [list [expr {$rtop + 1.0}] [expr {$rbot - 1.0}]] {
    rect m1 [expr {$rrl - 0.1}] [expr {$yy - 0.3}] [rx 0] [expr {$yy + 0.3}]
    rect m1 [expr {-$rrl + 0.1}] [expr {$yy - 0.3}] [rx 5] [expr {$yy + 0.3}]
}
set ybot [expr {$y4 - $rhy}]

# R5 M2 QUAD: common centroid, TL and BR are M2a, TR and BL are M2b
# per half n real fingers 1..n between strips 1..n+1, dummy fingers 0 and n+1 at the ends
# odd strips and strip 0 source, even strips drain; each dummy tied to the net of its inner strip
set m2w 15; set m2l 1; set m2n {5 5 5 5}
set y5 [expr {$ybot - $CH}]
proc quad {name w l ns ytop} {
    global PL G
    lassign $ns ntl ntr nbl nbr
    set ymid [row [list [list ${name}TL $PL $w $l [expr {$ntl + 2}] l] [list ${name}TR $PL $w $l [expr {$ntr + 2}] l]] $G $ytop]
    return [row [list [list ${name}BL $PL $w $l [expr {$nbl + 2}] l] [list ${name}BR $PL $w $l [expr {$nbr + 2}] l]] $G [expr {$ymid - $G}]]
}
proc halfdev {i soff doff xs xd} {
    set n [expr {[dv $i nf] - 2}]
    set S {0}; set D {}
    for {set k 1} {$k <= $n + 1} {incr k} { if {$k % 2} { lappend S $k } else { lappend D $k } }
    if {($n + 1) % 2} { lappend S [expr {$n + 2}] } else { lappend D [expr {$n + 2}] }
    set ys [strap $i $S $soff $xs]
    set yd [strap $i $D $doff $xd]
    dummy $i 0 0
    dummy $i [expr {$n + 1}] [expr {$n + 2}]
    welltie $i
    return [list $ys $yd]
}
# real gates: top or bottom contact row, via at the finger nearest the trunk's side
proc realgate {i side end xt} {
    set n [expr {[dv $i nf] - 2}]
    return [gate $i $side 1 $n [fx $i [expr {$end eq "l" ? 1 : $n}]] $xt]
}
set ybot [quad Q2 $m2w $m2l $m2n $y5]
set ymid5 [expr {[dv Q2TL y] - [dv Q2TL hy]}]
lassign [halfdev Q2TL 4.0 -2.0 $X(a) $X(xa)] q2_a1 q2_xa1
lassign [halfdev Q2TR 4.0 -2.0 $X(b) $X(xb)] q2_b1 q2_xb1
lassign [halfdev Q2BL 4.0 -2.0 $X(b) $X(xb)] q2_b2 q2_xb2
lassign [halfdev Q2BR 2.0 -4.0 $X(a) $X(xa)] q2_a2 q2_xa2
set yga1 [realgate Q2TL t l $X(ga)]
set ygb1 [realgate Q2TR t r $X(gb)]
set ygb2 [realgate Q2BL t l $X(gb)]
set yga2 [realgate Q2BR b r $X(ga)]
trunk $X(a) $ymta1 $q2_a2
trunk $X(b) $ymtb1 $q2_b2

# R6 M1 QUAD: same arrangement and sizes, S xa/xb, D fa/fb, G inp/inn
# fingers a side m1nf, the larger half above
set m1w 15; set m1l 1.5; set m1nf 15
set m1n [list [expr {($m1nf + 1) / 2}] [expr {($m1nf + 1) / 2}] [expr {$m1nf / 2}] [expr {$m1nf / 2}]]
set y6 [expr {$ybot - $CH}]
set ybot [quad Q1 $m1w $m1l $m1n $y6]
set ymid6 [expr {[dv Q1TL y] - [dv Q1TL hy]}]
lassign [halfdev Q1TL 4.0 -2.0 $X(xa) $X(fa)] q1_xa1 q1_fa1
lassign [halfdev Q1TR 4.0 -2.0 $X(xb) $X(fb)] q1_xb1 q1_fb1
lassign [halfdev Q1BL 4.0 -2.0 $X(xb) $X(fb)] q1_xb2 q1_fb2
lassign [halfdev Q1BR 2.0 -4.0 $X(xa) $X(fa)] q1_xa2 q1_fa2
set yinp1 [realgate Q1TL t l $X(inp)]
set yinn1 [realgate Q1TR t r $X(inn)]
set yinn2 [realgate Q1BL t l $X(inn)]
set yinp2 [realgate Q1BR b r $X(inp)]
trunk $X(xa) $q2_xa1 $q1_xa2
trunk $X(xb) $q2_xb1 $q1_xb2

# R5 SIDES: pseudo-resistor Mpr (pfet, well on its bias node) and QFG short Msh beside the M2 quad
set X(vba) -25.0; set X(vbb) 25.0
set X(qfa) -27.0; set X(qfb) 27.0
set xpr [expr {[left Q2TL] - 5.0}]
set xsh [expr {$xpr - 6.0}]
set ypr [expr {$y5 - 10.0}]
set ysh [expr {$ypr - 5.0}]
foreach s {a b} sg {-1 1} {
    mos Mpr$s $P 0.42 0.15 1 [expr {$sg * -$xpr}] $ypr l
    mos Msh$s $NL 0.6 1 1 [expr {$sg * -$xsh}] $ysh n
}
foreach s {a b} {
    # Mpr: strip 0 and well on the bias node pba, strip 1 and gate ga
    set i Mpr$s
    welltie $i 0.1
    dummy $i 0 1
    # the bottom gate contact alone is below the minimum M1 area
    set yb [gbot $i]
    rect m1 [expr {[fx $i 0] - 0.145}] [expr {$yb - 0.2}] [expr {[fx $i 0] + 0.145}] [expr {$yb + 0.115}]
    set yg [gtop $i]
    v1 [fx $i 0] $yg h
    hw m2 $yg [fx $i 0] $X(g$s)
    v2 $X(g$s) $yg
    # the bias bar sits low and narrow to clear the gate bar above it
    set ypv($s) [expr {[dv $i y] - 0.03}]
    v1 [sx $i 0] $ypv($s) v
    hw m2 $ypv($s) [sx $i 0] $X(bias$s) 0.3
    v2 $X(bias$s) $ypv($s)
    # Msh: the strip towards the axis is ga, the outer strip vb, gate qfg_short
    set j Msh$s
    set yd [dv $j y]
    if {$s eq "a"} { set kin 1; set kout 0 } else { set kin 0; set kout 1 }
    v1 [sx $j $kin] $yd v
    hw m2 $yd [sx $j $kin] $X(g$s)
    v2 $X(g$s) $yd
    v1 [sx $j $kout] $yd v
    hw m2 $yd [sx $j $kout] $X(vb$s)
    v2 $X(vb$s) $yd
    set ysg($s) [gate $j t 0 0 [fx $j 0] $X(qf$s)]
}
# ga and gb trunks: M2 quad gates, Mpr, Msh
trunk $X(ga) $yga1 $ysh
trunk $X(gb) $ygb1 $ysh
set yg1 [expr {$y5 + 1.3}]
set yg2 [expr {$y5 + 2.7}]
foreach s {a b} {
    trunk $X(qf$s) $yg2 $ysg($s)
    v2 $X(vb$s) $yg1
    v2 $X(qf$s) $yg2
}
hw m2 $yg1 $X(vba) $X(vbb)
hw m2 $yg2 $X(qfa) $X(qfb)
pin vb m2 0 $yg1
pin qfg_short m2 0 $yg2

# R7 FOLD CASCODES AND BOOSTERS
# cascodes centred on the fa and fb trunks; per side from the outside in: tail Mbt, load pair Mbl/Mbo, input pair Mbr/Mbf
# cascode: w and l of one finger, and the finger count
set fcw 10; set fcl 0.25; set fcn 10
# tail: w and l of one finger, and the finger count
set btw 25; set btl 4; set btn 12
# input pair Mbr and Mbf, and load pair Mbl and Mbo: w and l of one finger
set brw 8; set brl 2
set blw 4; set bll 4
set NR sky130_fd_pr__nfet_01v8
set c [makedev $NL [mosparams $fcw $fcl $fcn n {}]]
set crf [makedev $P [mosparams $brw $brl 2 b {}]]
set clo [makedev $NR [mosparams $blw $bll 2 b {}]]
set cbt [makedev $P [mosparams $btw $btl $btn l {}]]
set chy [expr {max([lindex $cellsize($c) 1], [lindex $cellsize($cbt) 1])}]
set y7 [expr {$ybot - $G - $chy}]
mos MCASa $NL $fcw $fcl $fcn -7.0 $y7 n
mos MCASb $NL $fcw $fcl $fcn 7.0 $y7 n
set xrf [expr {[lindex $cellsize($crf) 0] + 15.5}]
set xlo [expr {$xrf + [lindex $cellsize($crf) 0] + $G + [lindex $cellsize($clo) 0]}]
set xbt [expr {$xlo + [lindex $cellsize($clo) 0] + $G + [lindex $cellsize($cbt) 0]}]
foreach s {a b} sg {-1 1} {
    mos Mbrf$s $P $brw $brl 2 [expr {$sg * $xrf}] $y7 b
    mos Mblo$s $NR $blw $bll 2 [expr {$sg * $xlo}] $y7 b
    mos Mbt$s $P $btw $btl $btn [expr {$sg * $xbt}] $y7 l
}
# strips facing each other carry da; side b is the mirror, so its strip roles swap ends
#            Mbrf: da sa cg    fingers: vcn f       Mblo: cg vssa da
set yvs7 [expr {$y7 - 7.0}]
set role(a) {rf_d 0 rf_c 2 rf_vcn 0 rf_f 1 lo_c 0 lo_d 2}
set role(b) {rf_d 2 rf_c 0 rf_vcn 1 rf_f 0 lo_c 2 lo_d 0}
foreach s {a b} {
    set r $role($s)
    set rf Mbrf$s; set lo Mblo$s; set bt Mbt$s
    # fold node into the input pair's bottom gate contact, on the cascode's fa strap row
    set yf [gate $rf b [dict get $r rf_f] [dict get $r rf_f] [fx $rf [dict get $r rf_f]] $X(f$s)]
    set yf7($s) [strap MCAS$s [evens $fcn] [expr {$yf - $y7}] $X(f$s)]
    # ma: strap across the cascode's drains, then on M4 over the boosters onto the mirror trunk
    set ym7($s) [strap MCAS$s [odds $fcn] 0.0]
    set xm7 [sx MCAS$s [expr {$s eq "a" ? 1 : $fcn - 1}]]
    v2 $xm7 $ym7($s)
    v3 $xm7 $ym7($s)
    hw m4 $ym7($s) $xm7 $X(m$s) 0.6
    v3 $X(m$s) $ym7($s)
    # tail: vdda and the well on strip 0, the pair's source sa on strip 1, gate vbp
    set yv [strap $bt [evens $btn] 3.0 $X(vdd2$s)]
    set yvt($s) $yv
    set xg [expr {$s eq "a" ? [fx $bt 0] : [fx $bt [expr {$btn - 1}]]}]
    set ybg [gate $bt t 0 [expr {$btn - 1}] $xg $X(vbp2$s)]
    # sa: the pair's source strip down to its guard ring (its well), and along the ring row to the tail
    set yr [ringb $rf]
    set xs [sx $rf 1]
    v1 $xs [expr {$y7 - 0.9}] v
    vw m2 $xs [expr {$y7 - 0.9}] $yr 0.36
    v1 $xs $yr h
    set tails {}
    for {set k 1} {$k <= $btn} {incr k 2} { v1 [sx $bt $k] $yr v; lappend tails [sx $bt $k] }
    hw m2 $yr $xs [tcl::mathfunc::min {*}$tails]
    hw m2 $yr $xs [tcl::mathfunc::max {*}$tails]
    set ysar($s) $yr
    # da between the facing strips, the load's gates tied to its da strip
    set yd [expr {$y7 - 0.5}]
    v1 [sx $rf [dict get $r rf_d]] $yd v
    v1 [sx $lo [dict get $r lo_d]] $yd v
    hw m2 $yd [sx $rf [dict get $r rf_d]] [sx $lo [dict get $r lo_d]]
    set ydd($s) $yd
    gate $lo t 0 1 [fx $lo 0]
    dummy $lo [expr {[dict get $r lo_d] == 0 ? 0 : 1}] [dict get $r lo_d]
    # load source vssa: middle strip down to the guard ring, and on M3 below the cascodes to the vssa trunk
    set yl [ringb $lo]
    v1 [sx $lo 1] $yd v
    vw m2 [sx $lo 1] $yd $yl 0.36
    v1 [sx $lo 1] $yl h
    v2 [sx $lo 1] $yl
    vw m3 [sx $lo 1] $yl $yvs7 0.5
    v2 [sx $lo 1] $yvs7
    hw m2 $yvs7 [sx $lo 1] $X(vssa)
    # cascode gate cg: both outer strips to the trunk, and the trunk up to the cascode's gate row
    set yc [expr {$y7 + 0.5}]
    v1 [sx $rf [dict get $r rf_c]] $yc v
    v1 [sx $lo [dict get $r lo_c]] $yc v
    hw m2 $yc [sx $lo [dict get $r lo_c]] $X(cg$s)
    v2 $X(cg$s) $yc
    set ycg($s) $yc
    set xg [expr {$s eq "a" ? [fx MCAS$s 0] : [fx MCAS$s [expr {$fcn - 1}]]}]
    set ycg2($s) [gate MCAS$s t 0 [expr {$fcn - 1}] $xg $X(cg$s)]
    # at L = 0.25 the generator contacts the fingers' gates at the top and bottom in turn
    set ycg3 [gate MCAS$s b 0 [expr {$fcn - 1}] $xg $X(cg$s)]
    trunk $X(cg$s) $ycg3 $ycg2($s)
    # input pair's top contact of the other finger: vcn
    set yvcn [gate $rf t [dict get $r rf_vcn] [dict get $r rf_vcn] [fx $rf [dict get $r rf_vcn]]]
    set xvcn($s) [fx $rf [dict get $r rf_vcn]]
    welltie $bt
    # the outer trunk takes vdda from the top sources' straps
    foreach i {MT1 MT2 MT3 MT4} { v2 $X(vdd2$s) $ymtv($i) }
    trunk $X(vdd2$s) $ymtv(MT1) $yv
    trunk $X(vbp2$s) $yvbp $ybg
}
hw m2 $yvcn $xvcn(a) $xvcn(b)
pin vcn m2 0 $yvcn
foreach s {a b} { trunk $X(m$s) $ym($s) $ym7($s) }
set ybot [expr {$y7 - $chy}]

# R8 FOLD SINKS: rows of 20 fingers, ten a side in each, even strips vssa
# odd strips are drains, abbaabbaab and baabbaabba in turn from the top row
# each row is three groups of 6, 8 and 6 fingers that share their guard ring sides, since the middle of a 29.25 um
# finger is more than 15 um from the ring's top and bottom taps (LU.2); the side taps keep every strip within reach
set skw 29.25; set skl 3; set sknf 20
set skg {6 8 6}
set da8 {1 7 9 15 17}
set db8 {3 5 11 13 19}
set nsink [expr {$sknf / 10}]
# substrate rings overlap by their width where two groups meet
set skov 0.42
proc sinkrow {r ytop} {
    global skg skw skl skov NL cellsize sk
    set wtot [expr {-$skov * ([llength $skg] - 1)}]
    foreach n $skg {
        set c [makedev $NL [mosparams $skw $skl $n b {}]]
        lassign $cellsize($c) hx hy
        set wtot [expr {$wtot + 2 * $hx}]
    }
    set x [expr {-$wtot / 2.0}]
    set yc [expr {$ytop - $hy}]
    set sk($r) {}
    set k0 0
    set g 0
    foreach n $skg {
        set c [makedev $NL [mosparams $skw $skl $n b {}]]
        set hx [lindex $cellsize($c) 0]
        mos SINK$r$g $NL $skw $skl $n [expr {$x + $hx}] $yc b
        lappend sk($r) [list SINK$r$g $k0 $n]
        set x [expr {$x + 2 * $hx - $skov}]
        set k0 [expr {$k0 + $n}]
        incr g
    }
    return [expr {$yc - $hy}]
}
# strip k (0..20) of row r, as one or, where two groups meet, two x; finger f (0..19)
proc skx {r k} {
    global sk
    set xs {}
    foreach grp $sk($r) {
        lassign $grp i k0 n
        if {$k >= $k0 && $k <= $k0 + $n} { lappend xs [sx $i [expr {$k - $k0}]] }
    }
    return $xs
}
proc skfx {r f} {
    global sk
    foreach grp $sk($r) {
        lassign $grp i k0 n
        if {$f >= $k0 && $f < $k0 + $n} { return [fx $i [expr {$f - $k0}]] }
    }
}
proc skstrap {r strips yoff xt} {
    global sk
    set y [expr {[dv [lindex $sk($r) 0 0] y] + $yoff}]
    set xs [list $xt]
    foreach k $strips { foreach x [skx $r $k] { lappend xs $x; v1 $x $y v } }
    hw m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    v2 $xt $y
    return $y
}
set ytop [expr {$ybot - $CH}]
set y8 $ytop
for {set r 1} {$r <= $nsink} {incr r} {
    set ybot [sinkrow $r $ytop]
    set ytop [expr {$ybot - $G}]
    set yv [skstrap $r [evens 20] 6.0 $X(vssa)]
    if {$r % 2} { set pa $da8; set pb $db8 } else { set pa $db8; set pb $da8 }
    set ysa [skstrap $r $pa 0.0 $X(fa)]
    set ysb [skstrap $r $pb -6.0 $X(fb)]
    # gate vbn: one M1 bar over every group's top contacts
    set i0 [lindex $sk($r) 0 0]
    set yg [gtop $i0]
    set gw [expr {$skl / 2.0 - 0.02}]
    rect m1 [expr {[skfx $r 0] - $gw}] [expr {$yg - 0.115}] [expr {[skfx $r 19] + $gw}] [expr {$yg + 0.115}]
    v1 [skfx $r 19] $yg h
    hw m2 $yg [skfx $r 19] $X(vbn)
    v2 $X(vbn) $yg
    set yvbn($r) $yg
    # substrate tie: the bottom guard ring to vssa
    set ysr [ringb $i0]
    v1 $X(vssa) $ysr h
    v2 $X(vssa) $ysr
    if {$r == 1} { set ysv $yv }
}
trunk $X(vbn) $yvbn(1) $yvbn($nsink)
pin vbn m2 [skfx 1 19] $yvbn(1)
trunk $X(vssa) $ysv $ysr
pin vssa m2 [lindex [skx 1 0] 0] $ysv
trunk $X(fa) $q1_fa1 $ysa
trunk $X(fb) $q1_fb1 $ysb

# CAPACITORS
# batteries beside the quads, mirrored, bootstrap capacitors above them, input filters below and tail capacitors under the booster tails; sides of each square
set cbw 89; set ciw 21; set csw 22
set cb [makedev sky130_fd_pr__cap_mim_m3_1 [list w $cbw l $cbw bconnect 0]]
set ci [makedev sky130_fd_pr__cap_mim_m3_1 [list w $ciw l $ciw bconnect 0]]
set cs [makedev sky130_fd_pr__cap_mim_m3_1 [list w $csw l $csw bconnect 0]]
lassign $cellsize($cb) bhx bhy
lassign $cellsize($ci) ihx ihy
lassign $cellsize($cs) shx shy
# the widest device row of side a sets the core's edge
set core 0.0
foreach i [array names dev] { set core [expr {max($core, -[left $i])}] }
set xcb [expr {$core + 3.0 + $bhx}]
set xci [expr {$core + 3.0 + $ihx}]
set xcs [expr {$core + 3.0 + $shx}]
set ycb [expr {$y6 + 2.0}]
set ycv [expr {$y8 + 1.5}]
set yci $ycv
set yct [expr {$y8 - $shy}]
# bootstrap capacitors above the batteries, and above them the bootstrap resistors:
# one snake of 50 strips w = 0.35, l = 50 each, for the five 500 um segments of the schematic
set rbw 0.35; set rbl 50.0; set rbnx 50
set crb [makedev sky130_fd_pr__res_high_po_0p35 [list w $rbw l $rbl nx $rbnx snake 1 guard 1]]
lassign $cellsize($crb) rbhx rbhy
set xrb [expr {$core + 3.0 + $rbhx}]
set ycba [expr {$ycb + $bhy + 3.0 + $shy}]
set yrb [expr {$ycba + $shy + 3.0 + $rbhy}]
load aq_vi
# the generator puts the bottom plate's M4 contact strip on the east side: turn side a so it faces out
foreach s {a b} sg {-1 1} o {180 0} {
    getcell $cb $o child 0 0 parent [g [expr {$sg * $xcb}]]um [g $ycb]um
    identify Cbat$s
    getcell $ci $o child 0 0 parent [g [expr {$sg * $xci}]]um [g $yci]um
    identify Cin$s
    getcell $cs $o child 0 0 parent [g [expr {$sg * $xcs}]]um [g $ycba]um
    identify Cb$s
    getcell $crb child 0 0 parent [g [expr {$sg * $xrb}]]um [g $yrb]um
    identify Rb$s
    getcell $cs $o child 0 0 parent [g [dv Mbt$s x]]um [g $yct]um
    identify Ct$s
}
select clear
# Rb terminals: li pads at the foot of the outer strips, brought up to M1 and M2
# the strip nearer the core ends on the bias node, the outer one on vb
set xt [expr {($rbnx - 1) / 2.0 * ($rbw + 0.48)}]
set yfoot [expr {$yrb - $rbl / 2.0}]
set ybias [expr {$yfoot + 1.7}]
set yvb [expr {$yfoot + 0.5}]
foreach s {a b} sg {-1 1} {
    set xin [expr {$sg * ($xrb - $xt)}]
    set xout [expr {$sg * ($xrb + $xt)}]
    foreach x [list $xin $xout] y [list $ybias $yvb] net [list bias$s vb$s] {
        rect m1 [expr {$x - 0.175}] [expr {$y - 0.3}] [expr {$x + 0.175}] [expr {$y + 0.3}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        v1 $x $y v
        hw m2 $y $x $X($net)
        v2 $X($net) $y
    }
    # bootstrap capacitor: top plate (bias node) on M4 to its trunk, bottom plate joined to the battery's on M3
    set edge [expr {$sg * ($xcs - $shx)}]
    set ytc [expr {$ycba + 5.0}]
    hw m4 $ytc [expr {$edge + $sg * 3.0}] $X(bias$s) 1.0
    v3 $X(bias$s) $ytc
    rect m3 [expr {$edge + $sg * 0.5}] [expr {$ycb + $bhy - 1.0}] [expr {$edge + $sg * 2.0}] [expr {$ycba - $shy + 1.0}]
    trunk $X(bias$s) $ybias $ypv($s)
    trunk $X(vb$s) $yvb $ysh
}
# top plates on M4 towards the trunks, bottom plates by an M3 stub and an M2 bar
set yta [expr {$ycb + 10.0}]
set yba [expr {$y6 + 1.3}]
set ybb [expr {$y6 + 2.7}]
foreach s {a b} sg {-1 1} o {b a} {
    set edge [expr {$sg * ($xcb - $bhx)}]
    hw m4 $yta [expr {$edge + $sg * 3.0}] $X(g$s) 1.0
    v3 $X(g$s) $yta
    set yb [expr {$s eq "a" ? $yba : $ybb}]
    set xs [expr {$edge - $sg * 1.0}]
    hw m3 $yb [expr {$edge + $sg * 0.5}] $xs 1.0
    v2 $xs $yb
    hw m2 $yb $xs $X(x$o)
    v2 $X(x$o) $yb
}
foreach s {a b} { trunk $X(g$s) $yga1 [expr {min($yga2, $yta, $ysh)}] }
foreach s {a b} sg {-1 1} n {inp inn} {
    set edge [expr {$sg * ($xci - $ihx)}]
    set yt [expr {$yci + 5.0}]
    hw m4 $yt [expr {$edge + $sg * 3.0}] $X($n) 1.0
    v3 $X($n) $yt
    set yi1 [expr {$s eq "a" ? $yinp1 : $yinn1}]
    trunk $X($n) $yi1 $yt
    set xs [expr {$edge - $sg * 1.0}]
    hw m3 $ycv [expr {$edge + $sg * 0.5}] $xs 1.0
    v2 $xs $ycv
    pin $n m3 $X($n) $yt
}
hw m2 $ycv [expr {-$xci + $ihx - 1.0}] [expr {$xci - $ihx + 1.0}]
# tail capacitors: top plate up to the tail's sa bar on M3, bottom plate on the vdda trunk, which runs on down past the tail
foreach s {a b} sg {-1 1} {
    set xct [dv Mbt$s x]
    set yt [expr {$yct + $shy + 1.5}]
    vw m4 $xct $yct $yt 1.0
    v3 $xct $yt
    trunk $xct $yt $ysar($s)
    v2 $xct $ysar($s)
    set edge [expr {$xct - $sg * $shx}]
    trunk $X(vdd2$s) $yvt($s) $yct
    hw m3 $yct $X(vdd2$s) [expr {$edge + $sg * 0.5}] 1.0
}
trunk $X(vssa) $yvs7 $ysv
v2 $X(vssa) $ycv
v2 $X(vssa) $yvs7
# booster compensation: a 5 um square above each load pair, top plate (cga) on M4 over to the cascode gate trunk,
# bottom plate on M3 down to the load's vssa strip
set ccw 5
set cc [makedev sky130_fd_pr__cap_mim_m3_1 [list w $ccw l $ccw bconnect 0]]
lassign $cellsize($cc) chx chy
load aq_vi
foreach s {a b} o {180 0} {
    set xcc [sx Mblo$s 1]
    set ycc [expr {[dv Mblo$s y] + [dv Mblo$s hy] + 1.5 + $chy}]
    getcell $cc $o child 0 0 parent [g $xcc]um [g $ycc]um
    identify Cc$s
    select clear
    hw m4 $ycc $xcc $X(cg$s) 1.0
    v3 $X(cg$s) $ycc
    trunk $X(cg$s) $ycg2($s) $ycc
    vw m3 $xcc [ringb Mblo$s] $ycc 0.5
}

# INNER NET LABELS
foreach s {a b} {
    tag $s m2 [rx [expr {$s eq "a" ? 1 : 2}]] [expr {$s eq "a" ? $ya4 : $yb4}]
    tag x$s m3 $X(x$s) [expr {($q2_xa1 + $q1_xa2) / 2.0}]
    tag g$s m3 $X(g$s) [expr {($yga1 + $yga2) / 2.0}]
    tag f$s m3 $X(f$s) [expr {($yf7($s) + $ysa) / 2.0}]
    tag m$s m3 $X(m$s) [expr {($ym($s) + $ym7($s)) / 2.0}]
    tag p$s m3 $X(p$s) [expr {($yr1_p($s) + $yp2) / 2.0}]
    tag q$s m3 $X(q$s) [expr {($yr1_q($s) + $yq2) / 2.0}]
    tag sm$s m3 $xl($s,sm) [expr {($ylink($s,sm,1) + $ylink($s,sm,2)) / 2.0}]
    tag sq$s m3 $xl($s,sq) [expr {($ylink($s,sq,1) + $ylink($s,sq,2)) / 2.0}]
}
tag rmid m2 0 $ymid
foreach s {a b} {
    tag pb$s m3 $X(bias$s) [expr {($ybias + $ypv($s)) / 2.0}]
    tag cg$s m3 $X(cg$s) [expr {($ycg($s) + $ycg2($s)) / 2.0}]
    tag s$s m2 [sx Mbrf$s 1] [expr {$y7 - 1.5}]
    tag d$s m2 [expr {([sx Mbrf$s 1] + [sx Mblo$s 1]) / 2.0}] $ydd($s)
}

# SAVE
select top cell
save aq_vi
gds write aq_vi.gds
quit -noprompt
