# MIMSA sense core: pitch-matched column (mux, preamp, latch) and the Vb generator beside it.
# Run by make layout: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/sense_core.tcl
drc off

proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# via cut with its two metals: metal1, 3 and 5 run across, metal2 and 4 up
proc via {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach layer [list m$n m[expr {$n + 1}]] {
        if {$layer eq "m1"} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        } elseif {$layer in {m3 m5}} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        } else {
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        }
    }
}
# stacked vias, with pads on the metals between that meet the minimum area
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from && $n % 2 == 0} { rect m$n [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
        if {$n > $from && $n % 2 == 1} { rect m$n [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] }
    }
}

# devices from the kit's generators, placed by the centre of their diffusion;
# gates are contacted on both sides in metal1 only, and every via is drawn here
array set device {}
array set generated {}
set gatespace 0.24
proc mos {name kind x y wf l nf {extra {}}} {
    global device generated gatespace
    set key "$kind $wf $l $nf $extra"
    if {![info exists generated($key)]} {
        set save [box values]
        set generated($key) [magic::gencell_makecell sg13g2::sg13_lv_${kind}mos w $wf l $l nf $nf \
            topc 1 botc 1 conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 \
            gate_to_polycont $gatespace {*}$extra]
        eval "box values $save"
    }
    box position [um $x] [um $y]
    getcell $generated($key) child 0 0
    identify $name
    set gap $gatespace
    if {$wf < 0.3 && $l < 0.3} { set gap [expr {$gap + (0.3 - $wf) / 2.0}] }
    set device($name) [dict create x $x y $y wf $wf nf $nf pitch [expr {$l + 0.38}] \
        gate [expr {$wf / 2.0 + $gap}]]
    foreach side {1 -1} {
        hwire m1 [gy $name $side] [expr {[gx $name 0] - 0.3}] [expr {[gx $name [expr {$nf - 1}]] + 0.3}] 0.21
    }
}
proc prop {name key} { global device; return [dict get $device($name) $key] }
proc col {name k} { return [expr {[prop $name x] + ($k - [prop $name nf] / 2.0) * [prop $name pitch]}] }
proc gx {name k} { return [expr {[col $name $k] + [prop $name pitch] / 2.0}] }
proc gy {name side} { return [expr {[prop $name y] + $side * [prop $name gate]}] }

# source or drain column k up or down to a metal3 track at y; the via sits off centre,
# away from the far gate bar, so that narrow devices keep metal2 clear of the gate vias
proc sd {name k y} {
    set x [col $name $k]
    set y0 [prop $name y]
    set shift [expr {max(0.0, [prop $name wf] / 2.0 - 0.175)}]
    set yv [expr {$y > $y0 ? $y0 + $shift : $y0 - $shift}]
    via 1 $x $yv
    if {[prop $name wf] < 0.5} {
        # too little metal1 on a narrow device's contact: widen it outwards
        hwire m1 $yv $x [expr {$k == 0 ? $x - 0.2 : $x + 0.2}] 0.21
    }
    vwire m2 $x $yv $y
    via 2 $x $y
}
# gate bar (side 1 top, -1 bottom) to a metal3 track at y, through a via at x on the bar
proc gate {name side x y} {
    set yb [gy $name $side]
    hwire m1 $yb [prop $name x] $x 0.21
    via 1 $x $yb
    vwire m2 $x $yb $y
    via 2 $x $y
}
proc track {y x1 x2} { hwire m3 $y $x1 $x2 }
# metal4 riser from y1 to y2, joined to the metal3 tracks listed
proc riser {x y1 y2 joins} {
    vwire m4 $x $y1 $y2
    foreach y $joins { via 3 $x $y }
}

proc ptap {x y1 y2} {
    rect psc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect psd [expr {$x - 0.15}] [expr {$y1 - 0.07}] [expr {$x + 0.15}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x - 0.08}] [expr {$y1 - 0.05}] [expr {$x + 0.08}] [expr {$y2 + 0.05}]
}
proc ntap {x y1 y2} {
    rect nsc [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect nsd [expr {$x - 0.15}] [expr {$y1 - 0.07}] [expr {$x + 0.15}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x - 0.08}] [expr {$y1 - 0.05}] [expr {$x + 0.08}] [expr {$y2 + 0.05}]
}
proc hptap {y x1 x2} {
    rect psc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect psd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# track positions: a channel is filled from its lower side, 0.42 um a track
proc channel {start names} {
    global t
    set y $start
    foreach name $names {
        if {$name eq "-"} {
            set y [expr {$y + 0.21}]
        } else {
            set t($name) $y
            set y [expr {$y + 0.42}]
        }
    }
    return [expr {$y - 0.42}]
}
proc above {top wf} { global gatespace; return [expr {$top + 0.6 + $wf / 2.0 + $gatespace}] }
proc below {y wf} { global gatespace; return [expr {$y + $wf / 2.0 + $gatespace + 0.6}] }


# ---- pitch-matched column: four bit-line pairs at 3.2 um
#
# column pitch 3.2 um: a thin 6T under logic rules (pass gate 0.30/0.13, pull-down 0.45/0.13,
# pull-up 0.15/0.13) spans two pull-down actives, two pull-up actives in the middle well,
# 0.31 um of well spacing on each side of both well edges and 0.21 um of active spacing,
# about 3.16 um across the word line; its row pitch is 1.10 um
set pitch 3.2
set width [expr {4 * $pitch}]
set middle [expr {$width / 2.0}]
proc bl {k} { global pitch; return [expr {$k * $pitch + 0.8}] }
proc blb {k} { global pitch; return [expr {$k * $pitch + 2.4}] }
proc cmid {k} { global pitch; return [expr {$k * $pitch + 1.6}] }
proc mirror {x} { global width; return [expr {$width - $x}] }

load sense_column -silent
box values 0 0 0 0

# rows from the bottom: latch outputs (n, p), latch core (p, n), preamp (n, p), read mux, write mux;
# tracks of the rows on both sides of a channel are kept apart where their stubs could meet
set top [channel 0.3 {vss0 nq0 q0}]
set row(out_n) [above $top 1.2]
set top [channel [below $row(out_n) 1.2] {sae1 sn1 nq1}]
set row(out_p) [above $top 1.0]
set top [channel [below $row(out_p) 1.0] {vdd2 q2 - top3 sn3 snb3}]
set row(core_p) [above $top 2.0]
set top [channel [below $row(core_p) 2.0] {saeb4 sn4 snb4 sae4}]
set row(core_n) [above $top 2.0]
set top [channel [below $row(core_n) 2.0] {tail5 sn5 snb5 - rst xfer}]
set row(switch) [above $top 1.0]
set top [channel [below $row(switch) 1.0] {vss6 sn6 - dl vb}]
set row(transfer) [above $top 2.0]
set top [channel [below $row(transfer) 2.0] {rdl rdlb}]
set row(read) [above $top 1.0]
set top [channel [below $row(read) 1.0] {rselb0 rselb1 rselb2 rselb3 - wsel0 wsel1 wsel2 wsel3}]
set row(write) [above $top 1.5]
set top [channel [below $row(write) 1.5] {wdl wdlb}]
set row(tie) [expr {$top + 0.6}]
set height [expr {$row(tie) + 0.4}]

# write mux: nmos, bit line on one column, write line on the other
for {set k 0} {$k < 4} {incr k} {
    mos write$k n [expr {[bl $k] + 0.255}] $row(write) 1.5 0.13 1
    mos writeb$k n [expr {[blb $k] - 0.255}] $row(write) 1.5 0.13 1
    sd write$k 1 $t(wdl)
    sd writeb$k 0 $t(wdlb)
    via 1 [bl $k] $row(write)
    via 1 [blb $k] $row(write)
    hwire m1 [gy write$k -1] [prop write$k x] [prop writeb$k x] 0.21
    gate write$k -1 [cmid $k] $t(wsel$k)
}

# read mux: pmos, two fingers around the bit line, which runs on to the top edge
for {set k 0} {$k < 4} {incr k} {
    mos read$k p [bl $k] $row(read) 1.0 0.13 2
    mos readb$k p [blb $k] $row(read) 1.0 0.13 2
    foreach c {0 2} {
        sd read$k $c $t(rdl)
        sd readb$k $c $t(rdlb)
    }
    via 1 [bl $k] $row(read)
    via 1 [blb $k] $row(read)
    hwire m1 [gy read$k 1] [prop read$k x] [prop readb$k x] 0.21
    gate read$k 1 [cmid $k] $t(rselb$k)
    vwire m2 [bl $k] $row(read) $height
    vwire m2 [blb $k] $row(read) $height
}

# transfer pair, mirrored: line columns up, drain columns down, gate at the outer end
foreach {side name line} {-1 transfer rdl 1 transferb rdlb} {
    mos $name p [expr {$middle + $side * 1.8}] $row(transfer) 2.0 0.13 4
    foreach c {0 2 4} { sd $name $c $t($line) }
    foreach c {1 3} { sd $name $c $t(dl) }
    gate $name -1 [col $name [expr {$side < 0 ? 0 : 4}]] $t(vb)
}

# transfer switch and reset, mirrored
foreach {side switch reset} {-1 switch reset 1 switchb resetb} {
    mos $switch n [expr {$middle + $side * 1.8}] $row(switch) 1.0 0.13 2
    mos $reset n [expr {$middle + $side * 3.5}] $row(switch) 0.5 0.13 1
    foreach c {0 2} { sd $switch $c $t(sn6) }
    sd $switch 1 $t(dl)
    sd $reset [expr {$side < 0 ? 1 : 0}] $t(sn6)
    sd $reset [expr {$side < 0 ? 0 : 1}] $t(vss6)
    gate $switch -1 [prop $switch x] $t(xfer)
    gate $reset -1 [prop $reset x] $t(rst)
}

# latch core: cross-coupled pairs common-centroid a b b a (a drives SN, b drives SNB),
# header and tail split in two at the ends; drains on the outer column of each device
foreach {name offset drain gatenet} {a1 -1.8 sn snb4 b1 -0.6 snb sn4 b2 0.6 snb sn4 a2 1.8 sn snb4} {
    set x [expr {$middle + $offset}]
    set outer [expr {$offset < 0 ? 0 : 1}]
    mos pair_n$name n $x $row(core_n) 2.0 0.13 1
    mos pair_p$name p $x $row(core_p) 2.0 0.13 1
    sd pair_n$name $outer $t(${drain}5)
    sd pair_n$name [expr {1 - $outer}] $t(tail5)
    sd pair_p$name $outer $t(${drain}3)
    sd pair_p$name [expr {1 - $outer}] $t(top3)
    gate pair_n$name -1 $x $t($gatenet)
    gate pair_p$name 1 $x $t($gatenet)
}
foreach {name offset} {a -3.0 b 3.0} {
    set x [expr {$middle + $offset}]
    set outer [expr {$offset < 0 ? 0 : 1}]
    mos tail$name n $x $row(core_n) 1.0 0.13 1
    mos head$name p $x $row(core_p) 2.0 0.13 1
    foreach c {0 1} {
        sd tail$name $c $t(tail5)
        sd head$name $c $t(top3)
    }
    gate tail$name -1 $x $t(sae4)
    gate head$name 1 $x $t(saeb4)
}

# output stage: sae inverter in the middle, nand and inverter mirrored on each side
mos sae_n n $middle $row(out_n) 0.5 0.13 1
mos sae_p p $middle $row(out_p) 1.0 0.13 1
sd sae_n 0 $t(q0)
sd sae_n 1 $t(vss0)
sd sae_p 0 $t(q2)
sd sae_p 1 $t(vdd2)
gate sae_n 1 $middle $t(sae1)
gate sae_p -1 $middle $t(sae1)
foreach side {-1 1} suffix {"" b} {
    set outer [expr {$side < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    foreach {name kind offset wf outer_track inner_track gatenet} {
        nand_sae_p p 1.5 0.3 q2 vdd2 sae1   nand_sn_p p 2.9 0.6 q2 vdd2 sn1   out_p p 4.3 1.0 q2 vdd2 nq1
        nand_sae_n n 1.5 0.8 q0 vss0 sae1   nand_sn_n n 2.9 1.2 nq0 q0 sn1    out_n n 4.3 0.5 q0 vss0 nq1} {
        set x [expr {$middle + $side * $offset}]
        mos $name$suffix $kind $x $row([expr {$kind eq "p" ? "out_p" : "out_n"}]) $wf 0.13 1
        sd $name$suffix $outer $t($outer_track)
        sd $name$suffix $inner $t($inner_track)
        set via_x $x
        # the narrow nand pmos takes its gate via beside it, clear of its own columns
        if {$name eq "nand_sae_p"} { set via_x [expr {$x - $side * 0.7}] }
        gate $name$suffix [expr {$kind eq "p" ? -1 : 1}] $via_x $t($gatenet)
    }
}

# tracks; the complement side is the mirror image where a net has both
track $t(vss0) 0.3 [mirror 0.3]
foreach {y x1 x2} [list $t(nq0) 3.245 4.5  $t(q0) 1.845 2.7  $t(q0) 3.755 4.645  $t(sn1) 3.3 4.0  $t(nq1) 2.1 4.5 \
        $t(q2) 1.845 2.7  $t(q2) 3.245 4.645  $t(top3) 0.75 3.145  $t(tail5) 0.3 3.145  $t(sn6) 3.155 5.11  $t(dl) 4.09 5.11] {
    track $y $x1 $x2
    track $y [mirror $x2] [mirror $x1]
}
foreach y [list $t(q0) $t(q2)] { track $y 5.75 $middle }
foreach y [list $t(rselb0) $t(rselb1) $t(rselb2) $t(rselb3) $t(wsel0) $t(wsel1) $t(wsel2) $t(wsel3)] {
    track $y 0.1 [mirror 0.1]
}
# strobes only as long as their gates need
track $t(sae1) 4.9 [mirror 4.9]
track $t(rst) 2.9 [mirror 2.9]
track $t(xfer) 4.6 [mirror 4.6]
track $t(vdd2) 0.75 [mirror 0.75]
track $t(top3) 3.655 [mirror 3.655]
track $t(tail5) 3.655 [mirror 3.655]
foreach n {3 5} { track $t(sn$n) 4.0 8.455; track $t(snb$n) 5.545 8.8 }
track $t(sn4) 4.0 7.0
track $t(snb4) 4.6 8.8
track $t(saeb4) 3.4 [mirror 3.4]
track $t(sae4) 3.4 [mirror 3.4]
track $t(vss6) 0.3 [mirror 0.3]
track $t(vb) 3.58 $width
track $t(rdl) 0.29 10.91
track $t(rdlb) 1.89 12.51
track $t(wdl) 0.1 10.91
track $t(wdlb) 0.1 12.49

# metal4 risers: supplies at both edges, SN and SNB beside the pairs, outputs, strobes
foreach x [list 0.3 [mirror 0.3]] { riser $x $t(vss0) $row(tie) [list $t(vss0) $t(tail5) $t(vss6)] }
foreach x [list 0.75 [mirror 0.75]] { riser $x $row(out_p) $row(transfer) [list $t(vdd2) $t(top3)] }
foreach side {-1 1} {
    set sn [expr {$side < 0 ? "sn" : "snb"}]
    riser [expr {$middle + $side * 2.4}] $t(sn1) $t(sn6) [list $t(sn1) $t(${sn}3) $t(${sn}4) $t(${sn}5) $t(sn6)]
    riser [expr {$middle + $side * 3.7}] $t(q0) $t(q2) [list $t(q0) $t(q2)]
    riser [expr {$middle + $side * 1.9}] $t(nq0) $t(q2) [list $t(nq0) $t(nq1) $t(q2)]
}
riser $middle $t(q0) $t(saeb4) [list $t(q0) $t(q2) $t(saeb4)]
riser 5.5 $t(sae1) $t(sae4) [list $t(sae1) $t(sae4)]

# ties at both edges, one a row, and a substrate strip above the write mux
foreach x [list 0.3 [mirror 0.3]] {
    foreach r {out_n core_n switch} {
        ptap $x [expr {$row($r) - 0.5}] [expr {$row($r) + 0.5}]
        stack $x $row($r) 1 4
    }
    stack $x $row(tie) 1 4
}
foreach x [list 0.75 [mirror 0.75]] {
    foreach r {out_p core_p transfer} {
        ntap $x [expr {$row($r) - 0.5}] [expr {$row($r) + 0.5}]
        stack $x $row($r) 1 4
    }
}
hptap $row(tie) 0.3 [mirror 0.3]

# wells: latch pmos rows, and read mux with transfer pair; the read mux well
# overhangs the column edge by 0.2 um, where a neighbouring column's well meets it
rect nwell 0 [expr {$row(out_p) - 1.0}] $width [expr {$row(core_p) + 1.35}]
rect nwell -0.2 [expr {$row(transfer) - 1.35}] [expr {$width + 0.2}] [expr {$row(read) + 0.85}]

# sense capacitors over the latch and switch rows, mirrored: top plate to the SN riser
# through a TopMetal1 tab, bottom plate to the ground riser at the edge
set save [box values]
set cs [magic::gencell_makecell sg13g2::cap_cmim w 4.4 l 4.4 doports 0]
eval "box values $save"
set ycap [expr {($row(core_n) + $row(switch)) / 2.0}]
foreach side {-1 1} {
    set x [expr {$middle + $side * 3.1}]
    box position [um $x] [um $ycap]
    getcell $cs child 0 0
    set riser_x [expr {$middle + $side * 2.4}]
    set tab_y [expr {$ycap - 3.35}]
    rect via5 [expr {$riser_x - 0.31}] [expr {$tab_y - 0.31}] [expr {$riser_x + 0.31}] [expr {$tab_y + 0.31}]
    rect m6 [expr {$riser_x - 0.82}] [expr {$tab_y - 0.82}] [expr {$riser_x + 0.82}] [expr {$ycap + 2.0}]
    via 4 $riser_x $tab_y
    set edge [expr {$middle + $side * 6.1}]
    rect m5 [expr {$middle + $side * 6.25}] [expr {$ycap - 0.5}] [expr {$middle + $side * 5.8}] [expr {$ycap + 0.5}]
    via 4 $edge $ycap
}


# ---- Vb generator, one a bank, beside the column; drawn at its own origin
load vbgen -silent
box values 0 0 0 0

set top [channel 0.4 {b0_vss b0_nb b0_ns b0_pb}]
set row(bm1) [above $top 0.5]
set top [channel [below $row(bm1) 0.5] {b1_nb}]
set row(bm2) [above $top 0.5]
set top [channel [below $row(bm2) 0.5] {b2_vss b2_nb b2_ns b2_pb}]
set row(bm3) [above $top 0.5]
set top [channel [below $row(bm3) 0.5] {b3_nb}]
set row(bm4) [above $top 0.5]
set top [channel [below $row(bm4) 0.5] {b4_vss b4_nb b4_ns b4_pb - d_vss d_q d_r d_s}]
set row(d_n) [above $top 0.5]
set top [channel [below $row(d_n) 0.5] {d_a d_b d_c}]
set row(d_p) [above $top 2.5]
set top [channel [below $row(d_p) 2.5] {t_vddb t_2 t_3 t_vb}]
set vb_width 55.0
set vb_height 27.2

# beta multiplier, 1:4: four rows of b a b with six, three and six fingers, common-centroid;
# b (M2) has its sources on NS, a (M1) is the diode; a's columns swap in the middle two rows,
# which share a channel
foreach r {bm1 bm2 bm3 bm4} gateside {1 -1 1 -1} sdtrack {b0 b2 b2 b4} gatetrack {b1 b1 b3 b3} {
    mos ${r}_b1 n 22.64 $row($r) 0.5 2 6
    mos ${r}_a n 34.25 $row($r) 0.5 2 3
    mos ${r}_b2 n 45.86 $row($r) 0.5 2 6
    foreach d {b1 b2} {
        for {set c 0} {$c <= 6} {incr c} {
            sd ${r}_$d $c $t(${sdtrack}_[expr {$c % 2 ? "pb" : "ns"}])
        }
        gate ${r}_$d $gateside [prop ${r}_$d x] $t(${gatetrack}_nb)
    }
    set flip [expr {$r in {bm2 bm3}}]
    for {set c 0} {$c <= 3} {incr c} {
        sd ${r}_a $c $t(${sdtrack}_[expr {($c + $flip) % 2 ? "vss" : "nb"}])
    }
    gate ${r}_a $gateside 34.25 $t(${gatetrack}_nb)
}
foreach n {b0 b2 b4} {
    track $t(${n}_vss) 14.1 54.1
    track $t(${n}_nb) 30.23 37.82
    track $t(${n}_ns) 13.2 53.0
    track $t(${n}_pb) 17.88 50.62
}
foreach n {b1 b3} { track $t(${n}_nb) 22.64 45.86 }

# divider and sink resistor: rhigh of one unit length, R4 as six units in series
set save [box values]
set unit [magic::gencell_makecell sg13g2::rhigh w 0.5 l 9.5 bar 0 guard 0 vias 0 doports 0]
set r2 [magic::gencell_makecell sg13g2::rhigh w 0.5 l 6.76 bar 0 guard 0 vias 0 doports 0]
set r3 [magic::gencell_makecell sg13g2::rhigh w 0.5 l 5.41 bar 0 guard 0 vias 0 doports 0]
eval "box values $save"
set rbottom [expr {$t(b0_pb) + 0.8}]
foreach name {r1 r4a r4b r4c r4d r4e r4f r3 r2} def [list $unit $unit $unit $unit $unit $unit $unit $r3 $r2] \
        l {9.5 9.5 9.5 9.5 9.5 9.5 9.5 5.41 6.76} i {0 1 2 3 4 5 6 7 8} {
    set x [expr {1.2 + 1.4 * $i}]
    box position [um $x] [um [expr {$rbottom + $l / 2.0 + 0.28}]]
    getcell $def child 0 0
    identify $name
    set res($name) [list $x [expr {$rbottom + $l + 0.56}]]
}
proc head {name end} {
    global res rbottom
    return [list [lindex $res($name) 0] [expr {$end eq "top" ? [lindex $res($name) 1] : $rbottom}]]
}
foreach {a b end} {r1 r4a bottom r4b r4c bottom r4d r4e bottom r4f r3 bottom r4a r4b top r4c r4d top r4e r4f top} {
    lassign [head $a $end] xa ya
    lassign [head $b $end] xb yb
    hwire m1 $ya $xa $xb 0.21
}
foreach {name end y} [list r1 bottom $t(b0_vss) r3 bottom $t(b0_nb) r2 bottom $t(b0_pb) \
        r1 top $t(d_vss) r3 top 10.5 r2 top 10.5] {
    lassign [head $name $end] x yh
    rect m1 [expr {$x - 0.23}] [expr {$yh - 0.13}] [expr {$x + 0.23}] [expr {$yh + 0.13}]
    via 1 $x $yh
    vwire m2 $x $yh $y
    via 2 $x $y
}
track $t(b0_vss) 1.2 14.1
track $t(b0_nb) 11.0 13.65
track $t(b0_pb) 12.4 14.6
track $t(d_vss) 1.2 13.2
track 10.5 11.0 12.75

# replica, mirror and eco switch: nmos row below, pmos row (VDDB well) above
mos m10 n 17.0 $row(d_n) 0.5 2 1
mos m14 n 21.0 $row(d_n) 0.15 0.13 1
mos m12 p 16.5 $row(d_p) 2.5 0.13 4
mos m11 p 20.0 $row(d_p) 2.0 0.13 4
mos m13 p 22.8 $row(d_p) 0.3 0.13 1
mos m3 p 26.0 $row(d_p) 2.0 2 1
mos m4 p 29.6 $row(d_p) 2.0 2 1
sd m10 0 $t(d_q)
sd m10 1 $t(d_vss)
sd m14 0 $t(d_q)
sd m14 1 $t(d_vss)
gate m10 1 17.0 $t(d_c)
gate m14 1 21.7 $t(d_a)
foreach c {0 2 4} { sd m12 $c $t(t_vddb); sd m11 $c $t(t_3) }
foreach c {1 3} { sd m12 $c $t(t_2); sd m11 $c $t(t_2) }
sd m13 0 $t(t_2)
sd m13 1 $t(t_vddb)
sd m3 0 $t(t_2)
sd m3 1 $t(t_vddb)
sd m4 0 $t(t_vddb)
sd m4 1 $t(t_3)
gate m12 -1 16.5 $t(d_b)
gate m11 -1 19.0 $t(d_a)
gate m13 -1 23.5 $t(d_a)
gate m3 -1 26.0 $t(d_b)
gate m4 -1 29.6 $t(d_b)

# start-up: M6 senses the core current, M5 injects until then, M7-M9 hold SUB
mos m5 n 27.0 $row(d_n) 0.3 0.5 1
# a narrow long gate: its contact is shortened to keep clear of the diffusion contacts
mos m7 n 34.0 $row(d_n) 0.15 8 1 {polycov 50}
mos m9 n 41.0 $row(d_n) 0.3 0.5 1
mos m6 p 34.0 $row(d_p) 2.0 2 1
mos m8 p 38.0 $row(d_p) 0.3 0.5 1
sd m5 0 $t(d_q)
sd m5 1 $t(d_r)
sd m7 0 $t(d_s)
sd m7 1 $t(d_vss)
sd m9 0 $t(d_q)
sd m9 1 $t(d_vss)
sd m6 0 $t(t_3)
sd m6 1 $t(t_vddb)
sd m8 0 $t(t_3)
sd m8 1 $t(t_vddb)
gate m5 1 27.0 $t(d_a)
gate m7 1 31.0 $t(d_a)
gate m9 1 41.0 $t(d_c)
gate m6 -1 34.0 $t(d_b)
gate m8 -1 38.0 $t(d_c)
track $t(d_q) 40.0 40.56
track $t(d_a) 27.0 40.0
track $t(d_c) 36.5 41.0
track $t(d_s) 29.81 36.5
track $t(t_3) 32.81 36.5
track $t(t_3) 37.56 40.0
riser 36.5 $t(d_s) $t(t_3) [list $t(d_s) $t(d_c) $t(t_3)]
riser 40.0 $t(d_q) $t(t_3) [list $t(d_q) $t(d_a) $t(t_3)]

track $t(d_vss) 14.1 54.1
track $t(d_q) 15.81 19.0
track $t(d_q) 20.745 22.0
track $t(d_q) 26.56 38.27
track $t(d_r) 27.44 30.23
track $t(d_a) 0 19.0
track $t(d_a) 21.7 23.5
track $t(d_b) 16.5 22.0
track $t(d_b) 26.0 38.27
track $t(d_c) 17.0 30.23
track $t(t_vddb) 14.6 54.55
track $t(t_2) 12.75 17.01
track $t(t_2) 19.0 20.51
track $t(t_2) 22.0 22.545
track $t(t_2) 24.81 38.27
track $t(t_3) 13.65 28.5
track $t(t_3) 30.23 30.79
track $t(t_vb) 19.0 29.5

# risers; the caps' top plates are reached through TopMetal1 tabs above the plates
set island [expr {$vb_height + 0.55}]
riser 12.75 10.5 $t(t_2) [list 10.5 $t(t_2)]
riser 13.2 $t(b0_ns) $t(d_vss) [list $t(b0_ns) $t(b2_ns) $t(b4_ns) $t(d_vss)]
riser 13.65 $t(b0_nb) $island [list $t(b0_nb) $t(t_3)]
riser 19.0 $t(d_q) $t(t_vb) [list $t(d_q) $t(d_a) $t(t_2) $t(t_vb)]
riser 22.0 $t(d_q) $t(t_2) [list $t(d_q) $t(d_b) $t(t_2)]
riser 29.5 $t(t_vb) $island [list $t(t_vb)]
riser 30.23 $t(b0_nb) $t(t_3) [list $t(b0_nb) $t(b1_nb) $t(b2_nb) $t(b3_nb) $t(b4_nb) $t(d_r) $t(d_c) $t(t_3)]
riser 38.27 $t(b0_pb) $t(t_2) [list $t(b0_pb) $t(b2_pb) $t(b4_pb) $t(d_q) $t(d_b) $t(t_2)]
foreach x {14.1 54.1} { riser $x $t(b0_vss) $row(d_n) [list $t(b0_vss) $t(b2_vss) $t(b4_vss) $t(d_vss)] }
riser 14.6 $t(b0_pb) $t(t_vddb) [list $t(b0_pb) $t(t_vddb)]
riser 54.55 $row(d_p) $t(t_vddb) [list $t(t_vddb)]
stack 28.5 $t(t_3) 3 5

# ties at both ends of each row
foreach x {14.1 54.1} {
    foreach r {bm1 bm2 bm3 bm4 d_n} {
        ptap $x [expr {$row($r) - 0.4}] [expr {$row($r) + 0.4}]
        stack $x $row($r) 1 4
    }
}
# substrate strips in the gate channels, so that no n+ of the multiplier is far from a tie
foreach n {b1 b3} {
    hptap $t(${n}_nb) 14.1 54.1
    foreach x {14.1 54.1} { stack $x $t(${n}_nb) 1 4 }
}
foreach x {14.6 54.55} {
    ntap $x [expr {$row(d_p) - 0.8}] [expr {$row(d_p) + 0.8}]
    stack $x $row(d_p) 1 4
}
rect nwell 14.2 [expr {$row(d_p) - 1.75}] $vb_width [expr {$row(d_p) + 1.75}]

# decoupling caps over the whole cell: C1 (VTAP to VSS) left, C2 (VB to VTAP) right
set save [box values]
set cbig [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26 doports 0]
eval "box values $save"
foreach x {13.6 41.4} tab {13.65 29.5} {
    box position [um $x] [um 13.6]
    getcell $cbig child 0 0
    rect via5 [expr {$tab - 0.31}] [expr {$island - 0.31}] [expr {$tab + 0.31}] [expr {$island + 0.31}]
    rect m6 [expr {$tab - 0.82}] [expr {$island + 0.82}] [expr {$tab + 0.82}] 24.0
    via 4 $tab $island
}
foreach y {3.0 8.0} { via 4 14.1 $y }


# ---- the core: column at the origin, generator beside it with its VB track in line
load sense_core -silent
box values 0 0 0 0
box position 0 0
getcell sense_column child 0 0
set gen_x 14.0
set gen_y [expr {$t(vb) - $t(d_a)}]
box position [um $gen_x] [um $gen_y]
getcell vbgen child 0 0
track $t(vb) $width [expr {$gen_x + 0.5}]

# one ground: the column's edge riser to the generator's VSS plate in metal5
rect m5 12.35 9.5 [expr {$gen_x + 1.0}] 10.5
foreach y {9.75 10.25} { via 4 [mirror 0.3] $y }

# labels on metal: ports, the nets that benches probe, and the generator's inner nodes
proc port_label {name layer x y} { pin $name $layer $x $y; port make }
for {set k 0} {$k < 4} {incr k} {
    port_label BL$k m2 [bl $k] [expr {$height - 0.2}]
    port_label BLB$k m2 [blb $k] [expr {$height - 0.2}]
    port_label RSELB$k m3 0.2 $t(rselb$k)
    port_label WSEL$k m3 0.2 $t(wsel$k)
}
foreach {name layer x y} [list WDL m3 0.2 $t(wdl)  WDLB m3 0.2 $t(wdlb)  RST m3 3.0 $t(rst) \
        XFER m3 4.7 $t(xfer)  SAE m3 5.0 $t(sae1)  Q m3 2.0 $t(q0)  QB m3 [mirror 2.0] $t(q0) \
        VB m3 13.4 $t(vb)  VDD m4 0.75 10.0  VSS m4 0.3 10.0 \
        ECO m3 [expr {$gen_x + 22.6}] [expr {$gen_y + $t(d_a)}] \
        VTAP m4 [expr {$gen_x + 13.65}] [expr {$gen_y + 5.0}] \
        VDDB m4 [expr {$gen_x + 14.6}] [expr {$gen_y + 5.0}]] {
    port_label $name $layer $x $y
}
foreach {name layer x y} [list SN m4 [expr {$middle - 2.4}] 10.0  SNB m4 [expr {$middle + 2.4}] 10.0 \
        RDL m3 0.4 $t(rdl)  RDLB m3 [mirror 0.4] $t(rdlb) \
        xvb.sub m4 [expr {$gen_x + 40.0}] [expr {$gen_y + $t(d_a)}] \
        xvb.pb m4 [expr {$gen_x + 38.27}] [expr {$gen_y + $t(d_b)}] \
        xvb.nb m4 [expr {$gen_x + 30.23}] [expr {$gen_y + $t(d_c)}]] {
    pin $name $layer $x $y
}

gds write sense_core_magic
quit -noprompt
