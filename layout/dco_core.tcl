# dco_core layout: Magic script on the kit's Magic tech (IHP SG13G2)
# make layout: magic -dnull -noconsole -rcfile $PDK_ROOT/.../ihp-sg13g2.magicrc layout/dco_core.tcl
# One flat cell of kit PCells (sg13g2:: generators) wired by rectangles; no router.
# M1 stubs and via1 to M2 rails; M3 jumpers and buses; M5/TopMetal1 for the MIM plates;
# TopMetal2 for the tank buses to the coil's ports outp (left) and outn (right).

# (DCO_NFINE and DCO_BITS draw a subset, as for a first DRC and LVS of one fine unit and one bit)
set OUT [expr {[info exists env(DCO_OUT)] ? $env(DCO_OUT) : "build/layout"}]
set NFINE [expr {[info exists env(DCO_NFINE)] ? $env(DCO_NFINE) : 64}]
set BITS [expr {[info exists env(DCO_BITS)] ? $env(DCO_BITS) : {0 1 2 3 4 5 6}}]

# ---- primitives (um, snapped to the 5 nm grid) ----
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc bx {x0 y0 x1 y1} { box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um }
set DRY 0   ;# 1: measure a unit cell without drawing it
set FLS {}  ;# mirrors (y = axis) applied to what is drawn, innermost first: a coarse row's
            ;# upper tier, then the second row of a pair
proc fy {y} { global FLS; foreach a $FLS { set y [expr {2.0 * $a - $y}] }; return $y }
proc R {layer x0 y0 x1 y1} {
  global DRY; if {$DRY} return
  set a [fy $y0]; set b [fy $y1]
  bx $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]; paint $layer
}
# a via centred at x y: lower metal grown in y, upper in x (one-direction overlap rules)
proc V {t x y {h 0.15}} {
  array set lo {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5 via6 m6}
  array set hi {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 via6 m7}
  set hx $h; set hy $h
  if {$t eq "via5"} { set hx 0.35; set hy 0.35 }
  if {$t eq "via6"} { set hx 1.0; set hy 1.0 }
  set gu [expr {$t eq "via5" ? 0.5 : 0.05}]
  if {$t eq "via6"} { set gu 0.05 }
  R $lo($t) [expr {$x-$hx-0.01}] [expr {$y-$hy-0.05}] [expr {$x+$hx+0.01}] [expr {$y+$hy+0.05}]
  R $hi($t) [expr {$x-$hx-$gu}] [expr {$y-$hy-($t eq "via5" ? $gu : 0)}] \
            [expr {$x+$hx+$gu}] [expr {$y+$hy+($t eq "via5" ? $gu : 0)}]
  R $t [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}
# a via stack from metal a to metal b (1..7) at x y
proc S {a b x y} { for {set i $a} {$i < $b} {incr i} { V via$i $x $y } }
# a port: label on metal in the top cell
proc P {net layer x0 y0 x1 y1} {
  global DRY; if {$DRY} return
  set a [fy $y0]; set b [fy $y1]
  bx $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]
  paint $layer
  label $net c $layer
  port make
}

# ---- kit devices (PCells generated once per size) ----
set CELLS [dict create]
proc pcell {dev args} {
  global CELLS
  set key "$dev $args"
  if {![dict exists $CELLS $key]} {
    dict set CELLS $key [magic::gencell_makecell sg13g2::$dev {*}$args]
    load dco_core
  }
  return [dict get $CELLS $key]
}
proc place {c x y} {
  global DRY FLS; if {$DRY} return
  box 0 0 0 0
  if {[llength $FLS] % 2} {
    getcell $c v child 0 0 parent [snap $x]um [snap [fy $y]]um
  } else {
    getcell $c child 0 0 parent [snap $x]um [snap [fy $y]]um
  }
}

# Rails of the current row: net -> y (bottom rails take S/D and taps, top rails gates)
set RB [dict create]
set RT [dict create]
proc stub {x ytop net {hw 0.13}} {
  global RB
  set y [dict get $RB $net]
  R m1 [expr {$x-$hw}] [expr {$y-0.15}] [expr {$x+$hw}] $ytop
  V via1 $x $y 0.15
}
set TANK [dict create]   ;# tank gates of the current row: net -> y of its TopMetal1 strip
proc gstub {x ybot net} {
  global RT TANK
  if {[dict exists $TANK $net]} {
    # a follower's gate straight to its own TopMetal1 strip (no M2 tank rail): a strip above
    # the device by M1, one below it by M3 from just over the gate
    set y [dict get $TANK $net]
    if {$y > $ybot} {
      R m1 [expr {$x-0.1}] $ybot [expr {$x+0.1}] [expr {$y+0.2}]
      S 1 6 $x $y
    } else {
      set ym [expr {$ybot + 0.6}]
      R m1 [expr {$x-0.1}] $ybot [expr {$x+0.1}] [expr {$ym+0.2}]
      S 1 3 $x $ym
      R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$ym+0.2}]
      S 3 6 $x $y
    }
    return
  }
  set y [dict get $RT $net]
  R m1 [expr {$x-0.1}] $ybot [expr {$x+0.1}] [expr {$y+0.15}]
  V via1 $x $y 0.15
}

# A MOS of nf fingers (w each) with its active's bottom on yb, centre x; gate contact on top.
# Columns alternate D S D ...; each column's stub runs down to its rail, the gate's up.
# A PMOS gets its well and an n-tap on its right to net b. Returns the right edge.
proc mos {type w l nf x yb d g s {b ""}} {
  set weff [expr {$w < 0.3 ? 0.3 : $w}]
  set ac [expr {$yb + $weff / 2.0}]
  if {$w < 0.3} {
    # the PCell's own gate contact of a 0.15 um device sits 0.145 from its S/D metal (M1.b):
    # its poly is taken up to a contact of ours instead
    set c [pcell sg13_lv_$type w $w l $l nf $nf topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    place $c $x $ac
    set hl [expr {$l / 2.0}]
    R poly [expr {$x-$hl}] [expr {$ac+0.2}] [expr {$x+$hl}] [expr {$ac+0.8}]
    R pc [expr {$x-0.08}] [expr {$ac+0.55}] [expr {$x+0.08}] [expr {$ac+0.71}]
    R m1 [expr {$x-0.13}] [expr {$ac+0.55}] [expr {$x+0.13}] [expr {$ac+0.71}]
  } else {
    set c [pcell sg13_lv_$type w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    place $c $x [expr {$ac + 0.095}]
  }
  set p [expr {$l + 0.38}]
  if {$nf == 1 && $w < 0.3} { set p [expr {$l + 0.44}] }
  for {set j 0} {$j <= $nf} {incr j} {
    set cx [expr {$x + ($j - $nf / 2.0) * $p}]
    stub $cx [expr {$yb + 0.2}] [expr {$j % 2 == 0 ? $d : $s}]
  }
  gstub $x [expr {$ac + ($w < 0.3 ? 0.6 : $w / 2.0 + 0.24)}] $g
  set xr [expr {$x + $nf * $p / 2.0 + 0.15}]
  if {$type eq "pmos"} {
    set tx [expr {$xr + 0.55}]
    R nsd [expr {$tx-0.15}] [expr {$ac-0.3}] [expr {$tx+0.15}] [expr {$ac+0.3}]
    R nsc [expr {$tx-0.08}] [expr {$ac-0.23}] [expr {$tx+0.08}] [expr {$ac+0.23}]
    R m1 [expr {$tx-0.13}] [expr {$ac-0.28}] [expr {$tx+0.13}] [expr {$ac+0.28}]
    stub $tx [expr {$ac}] $b
    set xr [expr {$tx + 0.45}]
    R nwell [expr {$x - $nf * $p / 2.0 - 0.46}] [expr {$yb - 0.31}] $xr [expr {$yb + $weff + 0.31}]
  }
  return $xr
}
# substrate tap to vss at x, on the row's baseline
proc ptap {x yb} {
  R psd [expr {$x-0.2}] $yb [expr {$x+0.2}] [expr {$yb+0.7}]
  R psc [expr {$x-0.08}] [expr {$yb+0.1}] [expr {$x+0.08}] [expr {$yb+0.6}]
  R m1 [expr {$x-0.13}] [expr {$yb+0.05}] [expr {$x+0.13}] [expr {$yb+0.65}]
  stub $x [expr {$yb + 0.1}] vss
}
# M3 jumper joining a net's bottom and top rails at x
proc jump {x net} {
  global RB RT
  set y0 [dict get $RB $net]; set y1 [dict get $RT $net]
  R m3 [expr {$x-0.2}] [expr {$y0-0.2}] [expr {$x+0.2}] [expr {$y1+0.2}]
  V via2 $x $y0; V via2 $x $y1
}
# rails of the current row: bottom nets downward from yb, top nets upward from yt
# (a bottom net written NET:G stands G um further from its neighbour: the switch nodes)
proc rails {yb yt bot top {pitch 0.6}} {
  global RB RT
  set RB [dict create]; set RT [dict create]
  set y [expr {$yb - 0.35}]
  foreach n $bot {
    lassign [split $n :] n g
    set y [expr {$y - $pitch - ($g eq "" ? 0 : $g)}]
    dict set RB $n $y
  }
  set i 0
  foreach n $top { dict set RT $n [expr {$yt + $pitch * $i}]; incr i }
}
proc rail {net side x0 x1 {w 0.3}} {
  global RB RT
  set y [dict get [expr {$side eq "b" ? $RB : $RT}] $net]
  R m2 $x0 [expr {$y - $w/2.0}] $x1 [expr {$y + $w/2.0}]
  return $y
}

load dco_core

# ---- floorplan constants ----
set UPR 8                   ;# coarse unit cells a row (bit k takes ceil(2^k/8) rows)
set FPR 32                  ;# fine units a row (two rows)

# ================= coarse unit cell (one of 2^k of bit k) =================
# Two tiers facing one stack of gate rails: tier A (the switch MS between CA and CB, the shunts
# MA/MB, the PMOS ties MUA/MUB in wells on their followers' nodes, the followers and sinks) over
# its S/D rails; tier B (the bit's latch, a clocked inverter on ck/ckb, and its driver) mirrored
# above, its S/D rails on top. Every node of the unit is shared with its bit's other units by the
# rails (LVS merges them into the schematic's m = 2^k devices; DR-32). The switch and follower
# nodes (sa sb tpp tpn) lie nearest tier A, 1 to 2 um apart: their capacitance shrinks the
# bank's on/off ratio. The MIMs lie below on two TopMetal1 strips (outp, outn).
set ABOT {sa sb:2.0 tpp:1.0 tpn:1.0 vss:1.0 vdd}
set MID {cg vbias cx ckb ck coarse}           ;# gate rails, bottom up (A's nearest A)
set BBOT {cni cpi cx cg vss vdd}
set TAX 5.4                                   ;# tier B's mirror axis above tier A's baseline
proc ndx {e gap w l nf} {         ;# centre of the next NMOS after edge e
  set p [expr {$l + 0.38}]; if {$nf == 1 && $w < 0.3} { set p [expr {$l + 0.44}] }
  return [expr {$e + $gap + $nf * $p / 2.0 + 0.15}]
}
proc pdx {e gap w l nf} {         ;# centre of the next PMOS (its well's left edge after e)
  set p [expr {$l + 0.38}]
  return [expr {$e + $gap + $nf * $p / 2.0 + 0.46}]
}
# the rails of a coarse row, in the row's own y: dict A:net / M:net / B:net -> y
proc crails {yb} {
  global ABOT MID BBOT TAX RB RT
  set yt [expr {$yb + 3.6}]
  set rr [dict create]
  rails $yb $yt $ABOT $MID
  dict for {n y} $RB { dict set rr A:$n $y }
  dict for {n y} $RT { dict set rr M:$n $y }
  rails $yb $yt $BBOT {}
  dict for {n y} $RB { dict set rr B:$n [expr {2.0 * ($yb + $TAX) - $y}] }
  return $rr
}
# rails dicts of one tier (RB, RT in that tier's own y)
proc tier {rr t yb} {
  global RB RT TAX
  set RB [dict create]; set RT [dict create]
  set m [expr {2.0 * ($yb + $TAX)}]
  dict for {k y} $rr {
    lassign [split $k :] s n
    if {$t eq "A"} {
      if {$s eq "A"} { dict set RB $n $y } elseif {$s eq "M"} { dict set RT $n $y }
    } else {
      if {$s eq "B"} { dict set RB $n [expr {$m - $y}] } elseif {$s eq "M"} { dict set RT $n [expr {$m - $y}] }
    }
  }
}
proc cunit {x0 yb rr alt} {
  global FLS TAX TANK
  # tier A: shunts and switch (sa | sb), the ties, followers and sinks mirrored p | n
  tier $rr A $yb
  ptap [expr {$x0 + 0.4}] $yb
  set e [expr {$x0 + 0.55}]
  set e [mos nmos 0.3 0.13 1 [ndx $e 0.5 0.3 0.13 1] $yb sa cg vss]
  set e [mos nmos 2.5 0.13 2 [ndx $e 0.5 2.5 0.13 2] $yb sa cg sb]
  set e [mos nmos 0.3 0.13 1 [ndx $e 0.5 0.3 0.13 1] $yb sb cg vss]
  set e [mos nmos 0.3 0.13 1 [ndx $e 0.5 0.3 0.13 1] $yb vdd outp tpp]
  set e [mos nmos 0.15 0.8 1 [ndx $e 0.5 0.15 0.8 1] $yb tpp vbias vss]
  set e [mos nmos 0.15 0.8 1 [ndx $e 0.5 0.15 0.8 1] $yb tpn vbias vss]
  set e [mos nmos 0.3 0.13 1 [ndx $e 0.5 0.3 0.13 1] $yb vdd outn tpn]
  set e [mos pmos 1 0.13 1 [pdx $e 0.5 1 0.13 1] $yb sa cg tpp tpp]
  set ea [mos pmos 1 0.13 1 [pdx $e 0.8 1 0.13 1] $yb sb cg tpn tpn]
  # tier B (mirrored about yb + TAX): latch and driver
  set save $FLS
  set FLS [linsert $FLS 0 [expr {$yb + $TAX}]]
  tier $rr B $yb
  ptap [expr {$x0 + 0.4}] $yb
  set e [expr {$x0 + 0.55}]
  set e [mos nmos 0.5 0.13 1 [ndx $e 0.5 0.5 0.13 1] $yb cni coarse vss]
  set e [mos nmos 0.5 0.13 1 [ndx $e 0.5 0.5 0.13 1] $yb cx ck cni]
  set e [mos nmos 1 0.13 1 [ndx $e 0.5 1 0.13 1] $yb cg cx vss]
  set e [mos pmos 0.8 0.13 1 [pdx $e 0.5 0.8 0.13 1] $yb cpi coarse vdd vdd]
  set e [mos pmos 0.8 0.13 1 [pdx $e 0.0 0.8 0.13 1] $yb cx ckb cpi vdd]
  set e [mos pmos 2 0.13 1 [pdx $e 0.0 2 0.13 1] $yb cg cx vdd vdd]
  set FLS $save
  # jumpers: cg and cx, gate rail to tier B's S/D rail
  set xj [expr {max($e, $ea) + 0.6}]
  foreach {x n} [list $xj cg [expr {$xj + 0.8}] cx] {
    set y0 [dict get $rr M:$n]; set y1 [dict get $rr B:$n]
    R m3 [expr {$x-0.2}] [expr {$y0-0.2}] [expr {$x+0.2}] [expr {$y1+0.2}]
    V via2 $x $y0; V via2 $x $y1
  }
  # sa and sb down to their MIMs (M5 bottom plates) on the strips, 3 um apart (their coupling
  # adds to the switch's off capacitance): a row's MIMs left of its jumpers, the mirrored row's
  # right of its own, so that a pair's MIMs interleave
  set xa [expr {$xj + 1.6 + 1.5 * $alt}]
  foreach {x net t} [list $xa sa outp [expr {$xa + 3.0}] sb outn] {
    set y0 [dict get $rr A:$net]; set yc [dict get $TANK $t]
    set xc [expr {$alt ? $x + 2.4 : $x - 2.4}]
    R m3 [expr {$x-0.2}] [expr {min($y0, $yc)-0.2}] [expr {$x+0.2}] [expr {max($y0, $yc)+0.2}]
    V via2 $x $y0
    S 3 5 $x $yc
    R m5 [expr {min($x, $xc)-0.3}] [expr {$yc-0.3}] [expr {max($x, $xc)+0.3}] [expr {$yc+0.3}]
    place [pcell cap_cmim w 1.78 l 1.78 wmin 1.14 lmin 1.14] $xc $yc
  }
  return [expr {$xj + 1.6 + 1.5 + 3.0 + 2.4 + 1.49 + 0.6}]
}

# ================= fine unit (one of 64): its line driver and the MOS capacitor on the tail ====
proc funit {x0 yb i} {
  global RB RT
  ptap [expr {$x0 + 0.4}] $yb
  set xn [ndx [expr {$x0 + 0.55}] 0.5 1 0.13 1]
  set e [mos nmos 1 0.13 1 $xn $yb fg fin vss]
  set xp [pdx $e 0.5 2 0.13 1]
  set e [mos pmos 2 0.13 1 $xp $yb fg fin vdd vdd]
  set xf [ndx $e 0.5 0.53 0.53 1]
  set e [mos nmos 0.53 0.53 1 $xf $yb tail fg tail]
  set xj [expr {$e + 0.5}]
  jump $xj fg
  # local segments: fg (bottom, top) and the input fine<i> (top, labelled)
  set y [dict get $RB fg]; R m2 [expr {$xn-0.5}] [expr {$y-0.15}] [expr {$xj+0.25}] [expr {$y+0.15}]
  set y [dict get $RT fg]; R m2 [expr {$xf-0.25}] [expr {$y-0.15}] [expr {$xj+0.25}] [expr {$y+0.15}]
  set y [dict get $RT fin]
  P fine$i m2 [expr {$xn-0.25}] [expr {$y-0.15}] [expr {$xp+0.25}] [expr {$y+0.15}]
  return [expr {$xj + 0.6}]
}

# ================= measure the unit cells =================
set DRY 1
set TANK [dict create outp -15.0 outn -5.0]
set UW [cunit 0 0 [crails 0] 0]
rails 0 3.1 {vss vdd tail:0.6 fg:0.6} {fin fg}
set FUW [funit 0 0 0]
set DRY 0
set TANK [dict create]

set BW [expr {$UPR * $UW}]                 ;# coarse bank width
set FW [expr {$FPR * $FUW}]                ;# fine row width
set XL [expr {-max($BW / 2.0, $FW / 2.0 + 1.5, 113.5) - 2.0}]   ;# shared M3 buses, leftwards from here (clear of every row)
set XR [expr {$BW / 2.0 + 1.5}]            ;# the bits' M3 joins, rightwards from here
set XB [expr {-$XL + 12.0}]                ;# tank TopMetal2 buses at -XB (outp) and +XB (outn)
set BUSN {vss vdd vbias ck ckb}
set JOIN {sa 0 sb 2.0 tpp 4.0 tpn 6.0 cni 7.0 cpi 7.8 cx 8.6 cg 9.4 coarse 10.2}
proc busx {net} { global XL BUSN; return [expr {$XL - 1.6 * [lsearch $BUSN $net]}] }
proc joinx {net} { global XR JOIN; return [expr {$XR + [dict get $JOIN $net]}] }
# a shared net's rail of the current row, out to its bus
proc brail {net side x1 {w 0.3}} {
  set x [busx $net]
  set y [rail $net $side [expr {$x - 0.5}] $x1 $w]
  V via2 $x $y
}
set YTOP 8.0

# ================= core: pair and tail, common centroid =================
# MTa | M1a M2a M2b M1b | MTb: each device split in halves mirrored about x = 0, so the pair
# (ABBA) and the tail share one centroid; drains on bottom rails, cross-coupled gates on top.
# outp and outn rails apart (vss, vbias between them), each only where its drains and gates are,
# then up to TopMetal1 at the core's ends and straight out to its bus (mirror images)
rails 0 3.0 {outp vss outn tail} {outp vbias outn} 1.0
foreach sx {-1 1} {
  mos nmos 2 0.13 6 [expr {$sx * 6.24}] 0 outp outn tail   ;# M1 half: 6 of 12 fingers
  mos nmos 2 0.13 6 [expr {$sx * 2.38}] 0 outn outp tail   ;# M2 half
  mos nmos 1.5 0.5 25 [expr {$sx * 19.87}] 0 tail vbias vss ;# MT half: 25 of 50 fingers
  ptap [expr {$sx * 31.72}] 0
}
ptap 0 0                                                    ;# the pair's centre (LU.b)
brail vss b 32.2 0.5
brail vbias t 32.2 0.5
foreach side {b t} {
  foreach sx {-1 1} net {outp outn} {
    set y [rail $net $side [expr {$sx < 0 ? -34.0 : -8.5}] [expr {$sx < 0 ? 8.5 : 34.0}] 0.5]
    S 2 6 [expr {$sx * 33.5}] $y
    R m6 [expr {$sx < 0 ? -$XB : 33.5}] [expr {$y - 1.0}] [expr {$sx < 0 ? -33.5 : $XB}] [expr {$y + 1.0}]
    V via6 [expr {$sx * $XB}] $y
  }
}
set ytail [rail tail b -32.2 32.2 0.5]
set XT 0.3                                  ;# the tail's one link down to the fine rows

# Cfixed on the tail (top plate tail on TopMetal1, bottom plate vss on M5 to the vss rail)
set ycf -11.0
place [pcell cap_cmim w 8 l 8] 0 $ycf
S 2 6 -1.5 $ytail
R m6 -2.5 $ycf -0.5 $ytail
R m5 -7.9 [expr {$ycf - 0.5}] -4.0 [expr {$ycf + 0.5}]
S 3 5 -7.5 $ycf
R m3 -7.7 $ycf -7.3 [dict get $RB vss]
V via2 -7.5 [dict get $RB vss]

# ================= fine units: two rows of 32 below the core =================
for {set fr 0} {$fr < 2} {incr fr} {
  set yb [expr {-22.0 - 9.0 * $fr}]
  rails $yb [expr {$yb + 3.1}] {vss vdd tail:0.6 fg:0.6} {fin fg}
  for {set u 0} {$u < $FPR} {incr u} {
    set i [expr {$fr * $FPR + $u}]
    if {$i < $NFINE} { funit [expr {-$FW / 2.0 + $u * $FUW}] $yb $i }
  }
  brail vss b [expr {$FW / 2.0}]
  brail vdd b [expr {$FW / 2.0}]
  set y [rail tail b [expr {-$FW / 2.0}] [expr {$FW / 2.0}]]
  V via2 $XT $y
}
# the tail's link from the core down to both fine rows, at the centre (x = 0 is a units' boundary)
R m3 [expr {$XT - 0.2}] [expr {$y - 0.2}] [expr {$XT + 0.2}] [expr {$ytail + 0.2}]
V via2 $XT $ytail

# ================= coarse bank: rows of 8 unit cells, bit 6 at the top =================
set rows {}
foreach k [lsort -integer -decreasing $BITS] {
  set n [expr {1 << $k}]
  for {set r 0} {$r * $UPR < $n} {incr r} {
    lappend rows [list $k $r [expr {min($UPR, $n - $r * $UPR)}]]
  }
}
# Rows come in pairs: the second of a pair is the first mirrored about the CA strip (FY), so
# every TopMetal1 strip but the end ones serves the MIMs of two rows (the tank's wiring halved).
set ri 0
set JY [dict create]
set ybank 0.0
set x0 [expr {-$BW / 2.0}]
proc hr {y x0 x1} { R m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
foreach row $rows {
  lassign $row k r n
  set alt [expr {$ri % 2}]
  set yb [expr {-51.0 - 50.6 * ($ri / 2)}]
  # the strips below tier A: the far one outp, the near one outn; a pair's second row is its
  # first mirrored about their midpoint (the roles of near and far swapped before the mirror)
  # (10 um apart: their coupling is differential), the near one over tier A's rails, the far
  # one over the mirrored row's: the followers' gate lines and the MIMs' jumpers stay short
  set yn [expr {$yb - 5.0}]; set yf [expr {$yb - 15.0}]
  set FLS [expr {$alt ? [list [expr {$yb - 10.0}]] : {}}]
  set TANK [expr {$alt ? [dict create outp $yn outn $yf] : [dict create outp $yf outn $yn]}]
  set rr [crails $yb]
  # a row of fewer units is centred on the units' grid (the single unit of bit 0 left of x = 0);
  # its strips reach both ways alike (sym), so outp and outn stay of one length
  set xs [expr {-$UW * (($n + 1) / 2)}]; set xe [expr {$xs + $n * $UW}]
  set sym [expr {max($n, 2) * $UW / 2.0}]
  for {set u 0} {$u < $n} {incr u} { cunit [expr {$xs + $u * $UW}] $yb $rr $alt }
  set one [expr {(1 << $k) <= $UPR}]
  dict for {key y} $rr {
    lassign [split $key :] t net
    if {$net in {vss vdd vbias ck ckb}} {
      # shared nets out to their buses on the left
      hr $y [expr {[busx $net] - 0.5}] $xe
      V via2 [busx $net] $y
    } elseif {"$t:$net" in {M:cg M:cx}} {
      hr $y $xs $xe
    } else {
      # the bit's own nets out to its joins on the right (a bit of one row needs none)
      hr $y $xs [expr {$one ? $xe : [joinx $net] + 0.5}]
      dict set JY $k $net $r [fy $y]
      if {$net eq "coarse" && $r == 0} {
        P coarse$k m2 $xs [expr {$y - 0.15}] [expr {$xs + 1.0}] [expr {$y + 0.15}]
      }
    }
  }
  # the tank: the MIMs' top plates and the followers' gates on TopMetal1 strips, each strip out to
  # its own bus only (outp left, outn right)
  set yA [dict get $TANK outp]; set yB [dict get $TANK outn]
  R m6 -$XB [expr {$yA - 0.82}] $sym [expr {$yA + 0.82}]
  V via6 -$XB $yA
  R m6 -$sym [expr {$yB - 0.82}] $XB [expr {$yB + 0.82}]
  V via6 $XB $yB
  foreach yy [list [expr {$yf - 1.6}] [expr {$yb + 15.0}]] { set ybank [expr {min($ybank, [fy $yy])}] }
  set FLS {}
  incr ri
}
# joins of a bit's rows (M3, one per net)
dict for {k nets} $JY {
  dict for {net ys} $nets {
    if {[dict size $ys] < 2} continue
    set x [joinx $net]
    set yl [lsort -real [dict values $ys]]
    R m3 [expr {$x - 0.2}] [expr {[lindex $yl 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $yl end] + 0.2}]
    foreach y $yl { V via2 $x $y }
  }
}
set TANK [dict create]

# ================= clock buffer (cclk -> ckb -> ck), below the bank =================
set yb [expr {$ybank - 9.0}]
rails $yb [expr {$yb + 5.1}] {vss vdd ckb ck} {cclk ckb}
ptap [expr {$x0 + 0.4}] $yb
set e [mos nmos 3 0.13 2 [ndx [expr {$x0 + 0.55}] 0.5 3 0.13 2] $yb ckb cclk vss]
set e [mos nmos 2 0.13 4 [ndx $e 0.5 2 0.13 4] $yb ck ckb vss]
set e [mos pmos 3 0.13 4 [pdx $e 0.5 3 0.13 4] $yb ckb cclk vdd vdd]
set e [mos pmos 4 0.13 4 [pdx $e 0.0 4 0.13 4] $yb ck ckb vdd vdd]
jump [expr {$e + 0.6}] ckb
foreach net {vss vdd ckb ck} { brail $net b [expr {$e + 1.0}] }
rail ckb t $x0 [expr {$e + 1.0}]
set y [rail cclk t $x0 [expr {$e + 1.0}]]
P cclk m2 $x0 [expr {$y - 0.15}] [expr {$x0 + 1.0}] [expr {$y + 0.15}]

# ================= fixed tank capacitance =================
# CSP/CSN: 23 MIM units a side (three rows of 8, from the tank buses inwards), top plates on
# TopMetal1 strips to the buses, bottom plates (cfp/cfn) one M5 region a side (under 35 um: Slt.i),
# with an M5 strip below for the MOS capacitors' gates; mirrored about x = 0
set yc1 [expr {$yb - 3.5 - 7.0}]
set ycs [list $yc1 [expr {$yc1 - 11.6}] [expr {$yc1 - 23.2}]]
set yc3 [lindex $ycs 2]
set ytm [expr {$yc3 - 5.6 - 2.0 - 1.25}]
foreach sx {-1 1} {
  set xs [expr {$sx * ($XB - 8.0)}]
  for {set i 0} {$i < 23} {incr i} {
    place [pcell cap_cmim w 10 l 10] [expr {$xs - $sx * 11.2 * ($i % 8)}] [lindex $ycs [expr {$i / 8}]]
  }
  set xe [expr {$xs - $sx * 11.2 * 7}]
  set xl [expr {min($xs, $xe) - 5.6}]; set xr [expr {max($xs, $xe) + 5.6}]
  R m5 $xl [expr {$yc3 - 5.6}] $xr [expr {$yc1 + 5.6}]
  R m5 [expr {min($xl, $sx * 20.0)}] [expr {$ytm - 1.25}] [expr {max($xr, $sx * 20.0)}] [expr {$ytm + 1.25}]
  foreach x [list $xl [expr {($xl + $xr) / 2.0 - 1.0}] [expr {$xr - 2.0}]] {
    R m5 $x [expr {$ytm + 1.0}] [expr {$x + 2.0}] [expr {$yc3 - 5.5}]
  }
  foreach y $ycs {
    R m6 [expr {$sx > 0 ? $xe - 4.8 : -$XB - 1.0}] [expr {$y - 4.8}] \
         [expr {$sx > 0 ? $XB + 1.0 : $xe + 4.8}] [expr {$y + 4.8}]
    V via6 [expr {$sx * $XB}] $y
  }
}
# MCP/MCN: the MOS capacitors on cfp/cfn, 40 fingers each, source-drain-body vss
set yb [expr {$ytm - 6.225}]
rails $yb $ytm {vss} {cfp} 0.6
dict set RT cfn $ytm
foreach sx {-1 1} net {cfp cfn} {
  mos nmos 5.125 0.5 40 [expr {$sx * 40.0}] $yb vss $net vss
  ptap [expr {$sx * 58.4}] $yb
  ptap [expr {$sx * 21.6}] $yb
  set y [rail $net t [expr {$sx > 0 ? 19.8 : -58.0}] [expr {$sx > 0 ? 58.0 : -19.8}]]
  foreach dx {-15 -5 5 15} { S 2 5 [expr {$sx * 40.0 + $dx}] $y }
}
brail vss b 59.0

# Bias of the MOS capacitors' gates: RBP, RBN (rppd) from cfb; RD1/RD2 (rhigh) divide vdd to cfb
set ytr [expr {$yb - 4.0}]
set ytop [expr {$ytr - 1.0}]
set ybot [expr {$ytop - 28.6}]
rails $ybot $ytr {cfb vss} {cfp cfn vdd cfb}
proc res {type l x top bot} {
  global RB RT
  set yc [expr {$::ytop - $l / 2.0 - 0.28}]
  place [pcell $type w 0.5 l $l bar 0 guard 0 vias 0] $x $yc
  set yt [expr {$yc + $l / 2.0 + 0.28}]; set ybe [expr {$yc - $l / 2.0 - 0.28}]
  set y [dict get $RT $top]
  R m1 [expr {$x - 0.13}] $yt [expr {$x + 0.13}] [expr {$y + 0.15}]
  V via1 $x $y 0.15
  set y [dict get $RB $bot]
  R m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $ybe
  V via1 $x $y 0.15
}
res rppd 10 -3.0 cfp cfb     ;# RBP
res rppd 10 3.0 cfn cfb      ;# RBN
res rhigh 6.8 -9.0 vdd cfb   ;# RD1
res rhigh 27.2 9.0 cfb vss   ;# RD2
jump 12.0 cfb
foreach sx {-1 1} net {cfp cfn} {
  set y [rail $net t [expr {$sx > 0 ? 2.5 : -20.2}] [expr {$sx > 0 ? 20.2 : -2.5}]]
  set x [expr {$sx * 20.0}]
  R m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ytm + 0.2}]
  V via2 $x $y; V via2 $x $ytm
}
brail vdd t -8.5
rail cfb t -9.5 12.5
brail vss b 9.5
set ycfb [rail cfb b -9.5 114.5]

# MCB: the divider's decoupling (16 x 5 fingers of 10/10 on cfb) as 40 devices of 2 fingers,
# four rows of ten, a substrate tap beside each (latch-up: LU.b, 20 um to a tap)
for {set r 0} {$r < 4} {incr r} {
  set yb [expr {$ybot - 4.0 - 13.0 * ($r + 1) + 2.0}]
  rails $yb [expr {$yb + 11.1}] {vss} {cfb}
  for {set i 0} {$i < 10} {incr i} {
    set x [expr {-112.5 + 22.5 * $i}]
    ptap $x $yb
    mos nmos 10 10 2 [expr {$x + 11.25}] $yb vss cfb vss
  }
  ptap 112.5 $yb
  brail vss b 113.0
  set y [rail cfb t -112.0 114.5]
  V via2 114.0 $y
}
R m3 113.8 [expr {$y - 0.2}] 114.2 [expr {$ycfb + 0.2}]
V via2 114.0 $ycfb
set YBOT [expr {$yb - 2.0}]

# ================= buses and ports =================
foreach net $BUSN {
  set x [busx $net]
  R m3 [expr {$x - 0.5}] $YBOT [expr {$x + 0.5}] $YTOP
}
P vss m3 [expr {[busx vss] - 0.5}] [expr {$YTOP - 1.0}] [expr {[busx vss] + 0.5}] $YTOP
P vdd_dco m3 [expr {[busx vdd] - 0.5}] [expr {$YTOP - 1.0}] [expr {[busx vdd] + 0.5}] $YTOP
P vbias m3 [expr {[busx vbias] - 0.5}] [expr {$YTOP - 1.0}] [expr {[busx vbias] + 0.5}] $YTOP
foreach sx {-1 1} net {outp outn} {
  set x [expr {$sx * $XB}]
  R m7 [expr {$x - 2.0}] [expr {$yc3 - 1.5}] [expr {$x + 2.0}] [expr {$YTOP + 4.0}]
  P $net m7 [expr {$x - 2.0}] $YTOP [expr {$x + 2.0}] [expr {$YTOP + 4.0}]
}

# ================= out =================
select top cell
puts "dco_core: [box values] (um), UW $UW FUW $FUW"
file mkdir $OUT
gds write $OUT/dco_core.gds
quit -noprompt
