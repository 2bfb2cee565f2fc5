# dco_core layout: Magic script on the kit's Magic tech (IHP SG13G2)
# make layout: magic -dnull -noconsole -rcfile $PDK_ROOT/.../ihp-sg13g2.magicrc layout/dco_core.tcl
# One flat cell of kit PCells (sg13g2:: generators) wired by rectangles; no router.
# M1 stubs and via1 to M2 rails; M3 jumpers and buses; M5/TopMetal1 for the MIM plates;
# TopMetal2 for the tank buses to the coil's ports outp (left) and outn (right).

# (DCO_NFINE and DCO_BITS draw a subset, as for a first DRC and LVS of one fine unit and one bit)
set OUT [expr {[info exists env(DCO_OUT)] ? $env(DCO_OUT) : "build/layout"}]
set NFINE [expr {[info exists env(DCO_NFINE)] ? $env(DCO_NFINE) : 64}]
set BITS [expr {[info exists env(DCO_BITS)] ? $env(DCO_BITS) : {6 5 4 3 2 1 0}}]

# ---- primitives (um, snapped to the 5 nm grid) ----
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc bx {x0 y0 x1 y1} {
  box [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
      [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
}
set DRY 0   ;# 1: measure a device or unit without drawing it
proc R {layer x0 y0 x1 y1} { global DRY; if {$DRY} return; bx $x0 $y0 $x1 $y1; paint $layer }
# a via centred at x y: lower metal grown in y, upper in x (one-direction overlap rules)
proc V {t x y {h 0.15}} {
  array set lo {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5 via6 m6}
  array set hi {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 via6 m7}
  set hx $h; set hy $h
  if {$t eq "via5"} { set hx 0.35; set hy 0.35 }
  if {$t eq "via6"} { set hx 1.0; set hy 1.0 }
  set gu [expr {$t eq "via5" ? 0.5 : 0.05}]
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
  bx $x0 $y0 $x1 $y1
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
  global DRY; if {$DRY} return
  box 0 0 0 0
  getcell $c child 0 0 parent [snap $x]um [snap $y]um
}

# Rails of the current row: net -> y (bottom rails take S/D and taps, top rails gates). Rails
# are drawn afterwards from what lands on them (XU: "net|y" -> x of each stub and via), each
# only as long as its stubs need, a shared net's out to its bus.
set RB [dict create]
set RT [dict create]
set XU [dict create]
set LOC [dict create]   ;# "net|y" -> tag: a rail local to one unit (drawn apart from its neighbours')
proc use {net y x} {
  global XU DRY LOC
  if {$DRY} return
  if {[dict exists $LOC "$net|$y"]} { set net "$net#[dict get $LOC "$net|$y"]" }
  dict lappend XU "$net|$y" $x
}
proc stub {x ytop net {hw 0.13}} {
  global RB
  set y [dict get $RB $net]
  R m1 [expr {$x-$hw}] [expr {$y-0.15}] [expr {$x+$hw}] $ytop
  V via1 $x $y 0.15
  use $net $y $x
}
proc gstub {x ybot net} {
  global RT
  set y [dict get $RT $net]
  R m1 [expr {$x-0.1}] $ybot [expr {$x+0.1}] [expr {$y+0.15}]
  V via1 $x $y 0.15
  use $net $y $x
}
# finger pitch of a MOS PCell
proc fp {w l} { return [expr {$w < 0.3 ? $l + 0.44 : $l + 0.38}] }

# A MOS of nf fingers (w each) with its active's bottom on yb, centre x; gate contact on top.
# Its S/D columns take the nets of cols in turn (D S D ... for {D S}); each column's stub runs
# down to its rail, the gate's up. A PMOS gets its well and an n-tap on its right to net b (and
# one on its left too if it is wide: lt). Returns the right edge.
set OWNBAR 0   ;# 1: every MOS gets the poly bar below (the followers: no M1 gate bar on the tank)
proc mos {type w l nf x yb cols g {b ""} {lt 0}} {
  set weff [expr {$w < 0.3 ? 0.3 : $w}]
  set ac [expr {$yb + $weff / 2.0}]
  set p [fp $w $l]
  set own [expr {$w < 0.3 || $::OWNBAR}]
  if {$own} {
    # the PCell's own gate contact of a 0.15 um device sits 0.145 from its S/D metal (M1.b):
    # its fingers' poly is taken up to a bar with one contact of ours instead
    set at [expr {$ac + $weff / 2.0}]
    set c [pcell sg13_lv_$type w $w l $l nf $nf topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    place $c $x $ac
    set hl [expr {$l / 2.0}]
    for {set j 0} {$j < $nf} {incr j} {
      set gx [expr {$x + ($j + 0.5 - $nf / 2.0) * $p}]
      R poly [expr {$gx-$hl}] [expr {$at+0.05}] [expr {$gx+$hl}] [expr {$at+0.65}]
    }
    set g0 [expr {min($x + (0.5 - $nf / 2.0) * $p - $hl, $x - 0.15)}]
    R poly $g0 [expr {$at+0.3}] [expr {2.0 * $x - $g0}] [expr {$at+0.65}]
    R pc [expr {$x-0.08}] [expr {$at+0.4}] [expr {$x+0.08}] [expr {$at+0.56}]
    R m1 [expr {$x-0.13}] [expr {$at+0.4}] [expr {$x+0.13}] [expr {$at+0.56}]
  } else {
    set c [pcell sg13_lv_$type w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    place $c $x [expr {$ac + 0.095}]
  }
  set nc [llength $cols]
  for {set j 0} {$j <= $nf} {incr j} {
    set cx [expr {$x + ($j - $nf / 2.0) * $p}]
    stub $cx [expr {$yb + 0.2}] [lindex $cols [expr {$j % $nc}]]
  }
  if {$g ne ""} { gstub $x [expr {$own ? $ac + $weff / 2.0 + 0.45 : $ac + $w / 2.0 + 0.24}] $g }
  set xr [expr {$x + $nf * $p / 2.0 + 0.15}]
  if {$type eq "pmos"} {
    set xw [expr {$x - $nf * $p / 2.0 - 0.46}]
    set taps [list [expr {$xr + 0.55}]]
    if {$lt} { lappend taps [expr {$x - $nf * $p / 2.0 - 0.7}]; set xw [expr {$xw - 0.69}] }
    foreach tx $taps {
      R nsd [expr {$tx-0.15}] [expr {$ac-0.3}] [expr {$tx+0.15}] [expr {$ac+0.3}]
      R nsc [expr {$tx-0.08}] [expr {$ac-0.23}] [expr {$tx+0.08}] [expr {$ac+0.23}]
      R m1 [expr {$tx-0.13}] [expr {$ac-0.28}] [expr {$tx+0.13}] [expr {$ac+0.28}]
      stub $tx [expr {$ac}] $b
    }
    set xr [expr {$xr + 1.0}]
    # the well encloses the device by 0.31 and its n-taps by 0.24 (NW.e: a narrow device's taps)
    R nwell $xw [expr {min($yb - 0.31, $ac - 0.54)}] $xr [expr {max($yb + $weff + 0.31, $ac + 0.54)}]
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
# A device with its left edge at xl: an NMOS behind a substrate tap (and one after it if it is
# wider than 10 um: LU.b), a PMOS with its n-taps. Returns the right edge.
proc dev {type w l nf xl yb cols g {b ""}} {
  set p [fp $w $l]
  set hw [expr {$nf * $p / 2.0}]
  set wide [expr {2.0 * $hw > 10.0}]
  if {$type eq "nmos"} {
    ptap [expr {$xl + 0.4}] $yb
    set e [mos nmos $w $l $nf [expr {$xl + 1.2 + $hw}] $yb $cols $g]
    if {$wide} { ptap [expr {$e + 0.7}] $yb; set e [expr {$e + 0.95}] }
    return $e
  }
  return [mos pmos $w $l $nf [expr {$xl + ($wide ? 1.2 : 0.5) + $hw}] $yb $cols $g $b $wide]
}
# M3 jumper at x joining a net's rails at the given y (and on to yext, for a via stack up)
proc jumper {x net ys {yext ""}} {
  set yl [lsort -real [concat $ys $yext]]
  R m3 [expr {$x-0.2}] [expr {[lindex $yl 0]-0.2}] [expr {$x+0.2}] [expr {[lindex $yl end]+0.2}]
  foreach y $ys { V via2 $x $y; use $net $y $x }
}
# rails of the current row: bottom nets downward from yb, top nets upward from yt
# (a bottom net written NET:G stands G um further from its neighbour)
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

# ================= fine unit (one of 64): its line driver and the MOS capacitor on the tail ====
# MF's width by groups of four units (units 0-3 first), as the schematic: narrower mid-code, where
# the tail's df/dC_tail peaks
set FWG {0.55 0.53 0.51 0.51 0.50 0.49 0.49 0.49 0.49 0.49 0.49 0.50 0.52 0.54 0.56 0.58}
proc funit {x0 yb i} {
  global RB RT FWG
  set fw [lindex $FWG [expr {$i / 4}]]
  ptap [expr {$x0 + 0.4}] $yb
  set xn [expr {$x0 + 0.55 + 0.5 + [fp 1 0.13] / 2.0 + 0.15}]
  set e [mos nmos 1 0.13 1 $xn $yb {fg vss} fin]
  set xp [expr {$e + 0.5 + [fp 2 0.13] / 2.0 + 0.46}]
  set e [mos pmos 2 0.13 1 $xp $yb {fg vdd} fin vdd]
  set xf [expr {$e + 0.5 + [fp $fw 0.53] / 2.0 + 0.15}]
  set e [mos nmos $fw 0.53 1 $xf $yb {tail tail} fg]
  # its two S/D columns straight up to the row's M4 tail rail over it
  set hp [expr {[fp $fw 0.53] / 2.0}]
  foreach cx [list [expr {$xf - $hp}] [expr {$xf + $hp}]] {
    S 2 4 $cx [dict get $RB tail]
    lappend ::TX $cx
  }
  set xj [expr {$e + 0.5}]
  jumper $xj fg [list [dict get $RB fg] [dict get $RT fg]]
  # local segments: fg (bottom, top) and the input fine<i> (top, labelled)
  set y [dict get $RB fg]; R m2 [expr {$xn-0.5}] [expr {$y-0.15}] [expr {$xj+0.25}] [expr {$y+0.15}]
  set y [dict get $RT fg]; R m2 [expr {$xf-0.25}] [expr {$y-0.15}] [expr {$xj+0.25}] [expr {$y+0.15}]
  set y [dict get $RT fin]
  P fine$i m2 [expr {$xn-0.25}] [expr {$y-0.15}] [expr {$xp+0.25}] [expr {$y+0.15}]
  return [expr {$xj + 0.6}]
}

# ================= coarse bank: an array of identical unit cells =================
# 127 units (bit k: 2^k of them) and one empty end slot, NU a row in NA rows. A unit holds one of
# each bank device of the schematic's m = 2^k (CA, CB, MS, MA, MB, MUA, MUB, MVFP, MVFN, MVSP,
# MVSN), drawn by one procedure (cunit) with the same wiring, so that every unit's switch nodes
# carry the same capacitance. A bit's units share its nets (sa, sb, cg, tpp, tpn) on rails that
# run unit to unit along a row; the rows of bits 6 and 5 join at the array's left edge. The latch
# and drivers (one column a bit) lie below the array, off the tank strips.
set CMU 1.74         ;# unit cap_cmim side (um): the on-off step against the fine range at slow
set TIEW 0.3         ;# off-state tie PMOS width (um): its channel's gate capacitance moves with the MOS corner
set UW 10.0          ;# unit pitch: row M's wells (tpp, tpn) 1.8 from the next unit's (NW.b1)
set NU 16            ;# units a row
set NA 8             ;# rows: bit 6 in rows 0-3, bit 5 in 4-5, bit 4 in 6, bits 3 to 0 in 7
set XA [expr {-$NU * $UW / 2.0}]            ;# the array's left edge
set SLOT {}
foreach k {6 5 4 3 2 1 0} { for {set i 0} {$i < (1 << $k)} {incr i} { lappend SLOT $k } }
lappend SLOT -1                              ;# the last slot: no devices, the shared rails only
# join columns left of the array: a bit's rows joined, the drivers' lines in
set JX [dict create sa [expr {$XA - 0.6}] sb [expr {$XA - 1.4}] tpp [expr {$XA - 2.2}] \
  tpn [expr {$XA - 3.0}] cg4 [expr {$XA - 3.8}] cg5 [expr {$XA - 4.6}] cg6 [expr {$XA - 5.4}]]

# Latch and driver of each bit, below the array: one column a bit (bit 6 left), one device a row,
# each device one PCell of 2^k fingers (the schematic's m = 2^k; LVS merges the fingers).
# name type w l S/D columns gate body bottom-rails
set ROWS {
  {MLN1 nmos 0.5  0.13 {cni vss} coarse {}  {cni vss}}
  {MLN2 nmos 0.5  0.13 {cx cni}  ck     {}  {cx cni vss}}
  {MDN  nmos 1    0.13 {cg vss}  cx     {}  {cg vss}}
  {MLP1 pmos 0.8  0.13 {cpi vdd} coarse vdd {cpi vdd}}
  {MLP2 pmos 0.8  0.13 {cx cpi}  ckb    vdd {cx cpi vdd}}
  {MDP  pmos 2    0.13 {cg vdd}  cx     vdd {cg vdd}}
}
set GLOB {vss vdd vbias ck ckb}
# M3 jumper columns right of a bit's devices
set JCOL {coarse 0 cni 1 cg 2 cpi 3 cx 4}
proc bnet {n k} { global GLOB; return [expr {$n in $GLOB ? $n : "$n$k"}] }

# latch columns: margin, devices, jumpers
set LM 0.6
set DRY 1
set BW 0.0
set BCOL [dict create]
foreach k $BITS {
  set n [expr {1 << $k}]
  set dmax 0.0
  foreach r $ROWS {
    lassign $r nm type w l cols g b
    rails 0 3 {vss vdd cx cni cpi cg} {vbias coarse ck ckb cx}
    set RB [dict merge $RB $RT]; set RT $RB
    set dmax [expr {max($dmax, [dev $type $w $l $n 0 0 $cols $g $b])}]
  }
  set xj0 [expr {$LM + $dmax + 0.6}]
  set wcol [expr {$xj0 + 3.2 + 0.45 + 0.6}]
  dict set BCOL $k [list $BW $xj0 $wcol]
  set BW [expr {$BW + $wcol}]
}
set DRY 0
set XBK [expr {$XA - 6.0}]                   ;# the bank's left edge (join columns)
set FUW 7.29                                  ;# fine unit width (funit)
set FPR 16                                    ;# fine units a row (four rows)
set FW [expr {$FPR * $FUW}]
set XL [expr {min($XBK, -$FW / 2.0) - 1.2}]   ;# shared M3 buses, leftwards from here
set XB [expr {-$XL + 6.4 + 4.5}]              ;# tank TopMetal2 buses at -XB (outp) and +XB (outn)
set BUSN {vss vdd vbias ck ckb}
proc busx {net} { global XL BUSN; return [expr {$XL - 1.6 * [lsearch $BUSN $net]}] }
set YTOP 8.0

# ================= core: pair and tail, common centroid =================
# MTa | M1a M2a M2b M1b | MTb: each device split in halves mirrored about x = 0, so the pair
# (ABBA) and the tail share one centroid; drains on bottom rails, cross-coupled gates on top.
# outp and outn rails apart (vss, vbias between them), each only where its drains and gates are,
# then up to TopMetal1 at the core's ends and straight out to its bus (mirror images)
rails 0 3.0 {outp vss outn tail} {outp vbias outn} 1.0
foreach sx {-1 1} {
  mos nmos 2 0.13 6 [expr {$sx * 6.24}] 0 {outp tail} outn   ;# M1 half: 6 of 12 fingers
  mos nmos 2 0.13 6 [expr {$sx * 2.38}] 0 {outn tail} outp   ;# M2 half
  mos nmos 1.5 0.5 25 [expr {$sx * 19.87}] 0 {tail vss} vbias ;# MT half: 25 of 50 fingers
  ptap [expr {$sx * 31.72}] 0
}
ptap 0 0                                                    ;# the pair's centre (LU.b)
set XU [dict create]
foreach side {b t} {
  foreach sx {-1 1} net {outp outn} {
    set y [rail $net $side [expr {$sx < 0 ? -34.0 : -8.5}] [expr {$sx < 0 ? 8.5 : 34.0}] 0.5]
    S 2 6 [expr {$sx * 33.5}] $y
    R m6 [expr {$sx < 0 ? -$XB : 33.5}] [expr {$y - 1.0}] [expr {$sx < 0 ? -33.5 : $XB}] [expr {$y + 1.0}]
    V via6 [expr {$sx * $XB}] $y
  }
}
foreach net {vss vbias} side {b t} {
  set x [busx $net]
  set y [rail $net $side [expr {$x - 0.5}] 32.2 0.5]
  V via2 $x $y
}
set ytail [rail tail b -32.2 32.2 0.5]
set yvss [dict get $RB vss]
set XT 0.3                                  ;# the tail's one link down to the fine rows

# Cfixed on the tail (top plate tail on TopMetal1, bottom plate vss on M5 to the vss rail): the
# drawn wiring's remainder of the 120 fF the tail was sized for (doc/attempts/tail_wiring.md)
set ycf -11.0
set CFS 3.2                                 ;# CF's side: 15.4 fF
set xcf -1.5                                ;# under the TopMetal1 strip
place [pcell cap_cmim w $CFS l $CFS] $xcf $ycf
S 2 6 -1.5 $ytail
R m6 -2.5 $ycf -0.5 $ytail
R m5 -7.9 [expr {$ycf - 0.5}] [expr {$xcf - $CFS / 2.0}] [expr {$ycf + 0.5}]
S 3 5 -7.5 $ycf
R m3 -7.7 $ycf -7.3 $yvss
V via2 -7.5 $yvss

# ================= fine units: four rows of 16 below the core, on the tail =================
# the tail on one M4 rail a row, over the MOS capacitors, only as long as they need
# (doc/attempts/tail_wiring.md)
set XU [dict create]
for {set fr 0} {$fr < 4} {incr fr} {
  set yb [expr {-22.0 - 9.0 * $fr}]
  rails $yb [expr {$yb + 3.1}] {vss vdd fg} {fin fg}
  set yt4 [expr {$yb + 0.245}]              ;# M4 tail rail over the MOS capacitors: its via stacks 0.185 from a 0.49u gate contact (M1.b)
  dict set RB tail $yt4
  set TX {}
  for {set u 0} {$u < $FPR} {incr u} {
    set i [expr {$fr * $FPR + $u}]
    if {$i < $NFINE} { funit [expr {-$FW / 2.0 + $u * $FUW}] $yb $i }
  }
  foreach net {vss vdd} {
    set x [busx $net]
    set y [rail $net b [expr {$x - 0.5}] [expr {$FW / 2.0}]]
    V via2 $x $y
  }
  set TX [lsort -real [concat $TX $XT]]
  R m4 [expr {[lindex $TX 0] - 0.2}] [expr {$yt4 - 0.15}] [expr {[lindex $TX end] + 0.2}] [expr {$yt4 + 0.15}]
}
# the tail's link from the core down to the fine rows' M4 rails, at the centre (x = 0 is a
# units' boundary), up to the core's M2 rail
R m4 [expr {$XT - 0.2}] [expr {$yt4 - 0.15}] [expr {$XT + 0.2}] [expr {$ytail + 0.2}]
S 2 4 $XT $ytail
set XU [dict create]

# ================= coarse bank =================
set YA -55.0                                  ;# the array's top
set UH 16.0                                   ;# unit height (rows M, F)
# Rails of a unit's row, renamed for bit k; a rail drawn over the unit's width (a bit's rails run
# on unit to unit), or, for a net written NET*, only between its own stubs and jumper. The rails'
# ys go to UY (net -> ys) for the unit's jumpers.
proc urails {x0 yb yt bot top k tag} {
  global RB RT UY UW LOC
  set b {}; set loc {}
  foreach n $bot {
    if {[string match {*\**} $n]} { set n [string map {* ""} $n]; lappend loc [lindex [split $n :] 0] }
    lappend b $n
  }
  rails $yb $yt $b $top
  foreach d {RB RT} {
    set o [set $d]; set $d [dict create]
    dict for {net y} $o {
      set bn [bnet $net $k]
      dict set $d $bn $y
      dict lappend UY $net $y
      if {$net in $loc} { dict set LOC "$bn|$y" $tag; continue }
      use $bn $y [expr {$x0 + 0.5}]
      use $bn $y [expr {$x0 + $UW - 0.45}]
    }
  }
}
# One unit cell of bit k, its top left at x0 yu (x from x0, um), two rows:
#   M: MUA 1.615 (well tpp), MA 3.75, MS 4.91, MB 6.07, MUB 7.5 (well tpn): sa's devices left of
#      MS's gate, sb's right, each side joined by a short local M2 segment (no rail), whose via
#      stack rises to its MIM's M5 plate; cg on the top rail, vss, tpp, tpn on rails below
#   F: MVSP 2.02, MVFP 4.6, MVSN 6.13, MVFN 9.5 (the followers' gates on own poly bars)
# CA (1.6, on sa's segment's y) and CB (7.2, 3.6 um lower) lie over the rows; their TopMetal1
# strips (outp, outn) run along the row 1.8 apart; MVFP rises 4.5 um to outp's strip between the
# plates, MVFN 0.9 um to outn's beyond CB. A bit's units join sa and sb on M5 (a strip from each
# CA plate rightwards, from each CB plate leftwards, bridged to a neighbour of the same bit), so
# that the switch nodes have no long rail or jumper; tpp, tpn, cg run on rails and join once a
# bit (the left edge, or a bit's first unit, first = 1: tpp 3.6, tpn 7.0, the driver's line 0.5).
proc cunit {x0 yu k tag {first 0} {prev 0} {next 0}} {
  global RB RT UY OWNBAR LOC UW
  set UY [dict create]
  # row M
  set yt [expr {$yu - 0.45}]; set yb [expr {$yt - 5.9}]
  urails $x0 $yb $yt {sa* sb* vss tpp tpn} {cg} $k $tag
  set yca [dict get $RB sa$k]
  set ysb [dict get $RB sb$k]
  set ycb [expr {$yca - 3.6}]
  mos pmos $::TIEW 0.13 1 [expr {$x0 + 1.615}] $yb [list tpp$k sa$k] cg$k tpp$k
  mos nmos 0.3 0.13 1 [expr {$x0 + 3.75}] $yb [list sa$k vss] cg$k
  mos nmos 5 0.13 1 [expr {$x0 + 4.91}] $yb [list sa$k sb$k] cg$k
  mos nmos 0.3 0.13 1 [expr {$x0 + 6.07}] $yb [list sb$k vss] cg$k
  mos pmos $::TIEW 0.13 1 [expr {$x0 + 7.5}] $yb [list sb$k tpn$k] cg$k tpn$k
  S 2 5 [expr {$x0 + 2.9}] $yca
  use sa$k $yca [expr {$x0 + 2.9}]
  S 2 5 [expr {$x0 + 5.5}] $ysb
  use sb$k $ysb [expr {$x0 + 5.5}]
  # row F
  set yt [expr {[lindex [lsort -real [dict values $RB]] 0] - 1.2}]; set yb [expr {$yt - 1.7}]
  urails $x0 $yb $yt {tpp tpn vdd vss} {vbias} $k $tag
  dev nmos 0.15 0.8 1 [expr {$x0 + 0.2}] $yb [list tpp$k vss] vbias
  mos nmos 0.15 0.8 1 [expr {$x0 + 6.13}] $yb [list tpn$k vss] vbias
  set OWNBAR 1
  mos nmos 0.3 0.13 1 [expr {$x0 + 4.6}] $yb [list vdd tpp$k] ""
  mos nmos 0.3 0.13 1 [expr {$x0 + 9.5}] $yb [list vdd tpn$k] ""
  set OWNBAR 0
  # the followers' risers: gate pad, M3 up to the strip, via stack to TopMetal1
  set yg [expr {$yb + 0.78}]
  foreach dx {4.6 9.5} ys [list $yca $ycb] {
    set x [expr {$x0 + $dx}]
    V via1 $x $yg; V via2 $x $yg
    R m3 [expr {$x - 0.2}] [expr {$yg - 0.2}] [expr {$x + 0.2}] [expr {$ys + 0.2}]
    S 3 6 $x $ys
  }
  # a bit's first unit in the last row: tpp, tpn joined across the rows
  if {$first} {
    foreach {net dx} {tpp 3.6 tpn 7.0} { jumper [expr {$x0 + $dx}] $net$k [dict get $UY $net] }
  }
  # the MIMs (CMU um, top plate on the tank strip) on their M5 plates; CB's plate up to sb's stack
  R m5 [expr {$x0 + 0.11}] [expr {$yca - 1.49}] [expr {$x0 + 3.3}] [expr {$yca + 1.49}]
  R m5 [expr {$x0 + 5.71}] [expr {$ycb - 1.49}] [expr {$x0 + 8.69}] [expr {$ycb + 1.49}]
  R m5 [expr {$x0 + 5.2}] [expr {$ycb}] [expr {$x0 + 5.9}] [expr {$ysb + 0.35}]
  place [pcell cap_cmim w $::CMU l $::CMU wmin 1.14 lmin 1.14] [expr {$x0 + 1.6}] $yca
  place [pcell cap_cmim w $::CMU l $::CMU wmin 1.14 lmin 1.14] [expr {$x0 + 7.2}] $ycb
  # sa's and sb's M5 strips, bridged to a neighbour of the same bit
  set ysa [expr {$yca + 1.1}]; set ysbs [expr {$ycb - 1.1}]
  R m5 [expr {$x0 + 3.0}] [expr {$ysa - 0.25}] [expr {$x0 + $UW - 0.2}] [expr {$ysa + 0.25}]
  if {$next} { R m5 [expr {$x0 + $UW - 0.3}] [expr {$ysa - 0.25}] [expr {$x0 + $UW + 0.3}] [expr {$ysa + 0.25}] }
  R m5 [expr {$x0 + 0.2}] [expr {$ysbs - 0.25}] [expr {$x0 + 6.0}] [expr {$ysbs + 0.25}]
  if {$prev} { R m5 [expr {$x0 - 1.4}] [expr {$ysbs - 0.25}] [expr {$x0 + 0.3}] [expr {$ysbs + 0.25}] }
  set LOC [dict create]
}
# the last slot: the shared rails run on over it (the last unit sees the others' surroundings)
proc cempty {x0 yu} {
  global UW SHY
  foreach {net dy} $SHY {
    set y [expr {$yu + $dy}]
    use $net $y [expr {$x0 + 0.45}]; use $net $y [expr {$x0 + $UW - 0.45}]
  }
}

# the array; the rail ys of each row's first unit, for the joins
set RYA [dict create]
for {set s 0} {$s < $NU * $NA} {incr s} {
  set a [expr {$s / $NU}]; set i [expr {$s % $NU}]
  set k [lindex $SLOT $s]
  set x0 [expr {$XA + $i * $UW}]; set yu [expr {$YA - $a * $UH}]
  if {$k < 0} { cempty $x0 $yu; continue }
  set pv [expr {$i > 0 && [lindex $SLOT [expr {$s - 1}]] == $k}]
  set nx [expr {$i < $NU - 1 && [lindex $SLOT [expr {$s + 1}]] == $k}]
  cunit $x0 $yu $k u$s [expr {$a == $NA - 1 && $s == [lsearch $SLOT $k]}] $pv $nx
  if {$i == 0} { dict set RYA $a $UY }
  if {$s == 0} {
    set SHY {}
    foreach net {vss vdd vbias} { foreach y [dict get $UY $net] { lappend SHY $net [expr {$y - $yu}] } }
  }
}
# the tank strips on TopMetal1 along each row's MIMs: outp to the left bus, outn to the right
set xae [expr {$XA + $NU * $UW}]
for {set a 0} {$a < $NA} {incr a} {
  set yca [expr {$YA - $a * $UH - 7.3}]; set ycb [expr {$YA - $a * $UH - 10.9}]
  R m6 -$XB [expr {$yca - 0.9}] $xae [expr {$yca + 0.9}]
  V via6 -$XB $yca
  R m6 $XA [expr {$ycb - 0.9}] $XB [expr {$ycb + 0.9}]
  V via6 $XB $ycb
}
set YSTRIP [expr {$YA - ($NA - 1) * $UH - 10.9}]   ;# the lowest strip
set yarr [expr {$YA - $NA * $UH}]                   ;# the array's bottom
# joins at the left edge: bits 6 (rows 0-3) and 5 (rows 4-5) join sa and sb by M5 from the rows'
# first plates to an M3 column; bits 6, 5, 4 join tpp, tpn (both rails a row) and cg, which goes
# on down to the drivers' channel
set YCH [dict create]
foreach k {6 5 4 3 2 1 0} i {0 1 2 3 4 5 6} { dict set YCH $k [expr {$yarr - 1.0 - 0.8 * $i}] }
foreach k {6 5} rows {{0 1 2 3} {4 5}} {
  foreach net {sa sb} dy {-6.2 -12.0} x1 {0.11 0.2} {
    set xj [dict get $JX $net]
    set ys {}
    foreach a $rows {
      set y [expr {$YA - $a * $UH + $dy}]
      lappend ys $y
      R m5 [expr {$xj - 0.4}] [expr {$y - 0.25}] [expr {$XA + $x1 + 0.3}] [expr {$y + 0.25}]
      S 3 5 $xj $y
    }
    R m3 [expr {$xj - 0.2}] [expr {[lindex $ys end] - 0.2}] [expr {$xj + 0.2}] [expr {[lindex $ys 0] + 0.2}]
  }
}
foreach k {6 5 4} rows {{0 1 2 3} {4 5} {6}} {
  foreach {net idxs} {tpp {0 1} tpn {0 1} cg 0} {
    set xj [dict get $JX [expr {$net eq "cg" ? "cg$k" : $net}]]
    set ys {}
    foreach a $rows {
      foreach idx $idxs {
        set y [lindex [dict get [dict get $RYA $a] $net] $idx]
        lappend ys $y
        use $net$k $y $xj
      }
    }
    jumper $xj $net$k $ys [expr {$net eq "cg" ? [dict get $YCH $k] : ""}]
  }
}
# feed points of the drivers' lines: bits 4-6 their join column, bits 0-3 their first unit's cg jumper
set XFEED [dict create]
set YFEED [dict create]
foreach k {6 5 4} { dict set XFEED $k [dict get $JX cg$k] }
foreach k {3 2 1 0} {
  set s [lsearch $SLOT $k]
  set a [expr {$s / $NU}]; set i [expr {$s % $NU}]
  dict set XFEED $k [expr {$XA + $i * $UW + 0.5}]
  dict set YFEED $k [lindex [dict get [dict get $RYA 7] cg] 0]
}

# ---- latch and drivers: one column a bit, below the array and its channel ----
set yrow [expr {$yarr - 1.0 - 0.8 * 7 - 1.2}]      ;# the first row's top rail
set RY [dict create]                               ;# bit -> net -> rail y
set yb 0
foreach r $ROWS {
  lassign $r nm type w l cols g b bot
  set wt [expr {max($w, 0.35) + 0.9}]
  set yb [expr {$yrow - $wt}]
  rails $yb $yrow $bot [list $g]
  foreach k $BITS {
    set n [expr {1 << $k}]
    lassign [dict get $BCOL $k] xc xj0
    set x0 [expr {$XA + $xc}]
    set rb $RB; set rt $RT
    set RB [dict create]; set RT [dict create]
    dict for {net y} $rb { dict set RB [bnet $net $k] $y; dict set RY $k $net $y [bnet $net $k] }
    dict for {net y} $rt { dict set RT [bnet $net $k] $y; dict set RY $k $net $y [bnet $net $k] }
    set bcols {}
    foreach c $cols { lappend bcols [bnet $c $k] }
    dev $type $w $l $n [expr {$x0 + $LM}] $yb $bcols [bnet $g $k] [expr {$b eq "" ? "" : [bnet $b $k]}]
    set RB $rb; set RT $rt
  }
  set ylo [lindex [lsort -real [dict values $RB]] 0]
  set yrow [expr {$ylo - 1.2}]
}
set ybank [expr {$yrow - 1.0}]
foreach k $BITS {
  lassign [dict get $BCOL $k] xc xj0 wcol
  set x0 [expr {$XA + $xc}]
  set ys [dict create]
  dict for {net yy} [dict get $RY $k] {
    dict for {y bn} $yy { dict lappend ys $net $y }
  }
  set ych [dict get $YCH $k]
  dict for {net col} $JCOL {
    if {![dict exists $ys $net]} continue
    set x [expr {$x0 + $xj0 + 0.8 * $col}]
    jumper $x $net$k [dict get $ys $net] [expr {$net eq "cg" ? $ych : ""}]
  }
  # the driver's line cg up the channel on M4 to its feed point
  set xd [expr {$x0 + $xj0 + 1.6}]
  set xf [dict get $XFEED $k]
  V via3 $xd $ych
  V via3 $xf $ych
  R m4 [expr {min($xd, $xf) - 0.2}] [expr {$ych - 0.2}] [expr {max($xd, $xf) + 0.2}] [expr {$ych + 0.2}]
  if {[dict exists $YFEED $k]} {
    R m3 [expr {$xf - 0.2}] [expr {$ych - 0.2}] [expr {$xf + 0.2}] [expr {[dict get $YFEED $k] + 0.2}]
    V via2 $xf [dict get $YFEED $k]
  }
  # the bit's input
  set y [lindex [dict get $ys coarse] 0]
  P coarse$k m2 [expr {$x0 + $xj0 - 0.3}] [expr {$y - 0.15}] [expr {$x0 + $xj0 + 0.3}] [expr {$y + 0.15}]
}

# ================= clock buffer (cclk -> ckb -> ck), below the bank =================
set yb [expr {$ybank - 6.0}]
rails $yb [expr {$yb + 5.1}] {vss vdd ckb ck} {cclk ckb}
set x0 $XBK
ptap [expr {$x0 + 0.4}] $yb
set e [mos nmos 3 0.13 2 [expr {$x0 + 1.2 + [fp 3 0.13]}] $yb {ckb vss} cclk]
set e [mos nmos 2 0.13 4 [expr {$e + 0.65 + 2 * [fp 2 0.13]}] $yb {ck vss} ckb]
set e [mos pmos 3 0.13 4 [expr {$e + 0.96 + 2 * [fp 3 0.13]}] $yb {ckb vdd} cclk vdd]
set e [mos pmos 4 0.13 4 [expr {$e + 0.46 + 2 * [fp 4 0.13]}] $yb {ck vdd} ckb vdd]
jumper [expr {$e + 0.6}] ckb [list [dict get $RB ckb] [dict get $RT ckb]]
set y [dict get $RT cclk]
P cclk m2 $x0 [expr {$y - 0.15}] [expr {$x0 + 1.0}] [expr {$y + 0.15}]
use cclk $y $x0
set ybuf [expr {$yb - 3.5}]

# ================= fixed tank capacitance =================
# CSP/CSN: NCS MIM units a side in three columns beside the tank buses, outwards; top plates on
# TopMetal1 strips to the buses, bottom plates (cfp/cfn) one M5 region a side (33.6 um wide),
# over the MOS capacitors MCP/MCN (NGC fingers of 5.125u each, source-drain-body vss), whose
# gates reach the plate by via stacks; the schematic's m of CSP and ng of MCP
set NCS 8
set NGC 16
set NRCS [expr {($NCS + 2) / 3}]
set ycs0 -6.0
set XUs $XU
foreach sx {-1 1} net {cfp cfn} {
  set xin [expr {$sx * ($XB + 8.0)}]
  for {set i 0} {$i < $NCS} {incr i} {
    place [pcell cap_cmim w 10 l 10] [expr {$xin + $sx * 11.3 * ($i % 3)}] [expr {$ycs0 - 11.6 * ($i / 3)}]
  }
  set xo [expr {$xin + $sx * 22.6}]
  R m5 [expr {$xin - $sx * 5.6}] [expr {$ycs0 + 5.6}] [expr {$xo + $sx * 5.6}] [expr {$ycs0 - 11.6 * ($NRCS - 1) - 5.6}]
  # each row's units joined by TopMetal1 bars 1.64 um high (the units' plates 1.7 um apart: no
  # TopMetal1 over the M5 plate between them), 1.75 um clear of the bands' and the pair's plates
  # at the bus (TM1.b), and a TopMetal2 stub from the bus
  for {set r 0} {$r < $NRCS} {incr r} {
    set y [expr {$ycs0 - 11.6 * $r}]
    R m6 [expr {$sx * ($XB + 2.8)}] [expr {$y - 0.82}] [expr {$xo}] [expr {$y + 0.82}]
    R m6 [expr {$sx * ($XB + 2.8)}] [expr {$y - 1.05}] [expr {$sx * ($XB + 5.0)}] [expr {$y + 1.05}]
    V via6 [expr {$sx * ($XB + 3.9)}] $y
    R m7 [expr {$sx * $XB}] [expr {$y - 1.1}] [expr {$sx * ($XB + 5.0)}] [expr {$y + 1.1}]
  }
  # MCP/MCN under the plate (its last row: no rails there), at -66 or higher
  set xm [expr {$xin + $sx * 11.3}]
  set yb [expr {max(-66.0, $ycs0 - 11.6 * ($NRCS - 1) - 10.0)}]
  set YMC $yb
  rails $yb [expr {$yb + 6.225}] {vss} [list $net] 0.6
  mos nmos 5.125 0.5 $NGC $xm $yb [list vss vss] $net
  ptap [expr {$xm - 18.4}] $yb
  ptap [expr {$xm + 18.4}] $yb
  set y [dict get $RT $net]
  R m2 [expr {$xm - 18.0}] [expr {$y - 0.15}] [expr {$xm + 18.0}] [expr {$y + 0.15}]
  foreach dx {-15 -5 5 15} { S 2 5 [expr {$xm + $dx}] $y }
  set y [dict get $RB vss]
  set xv [expr {-$sx * [busx vss]}]
  R m2 [expr {min($xm - 19.0, $xv - 0.5)}] [expr {$y - 0.15}] [expr {max($xm + 19.0, $xv + 0.5)}] [expr {$y + 0.15}]
  V via2 $xv $y
  # cfp/cfn down to the bias resistors (M3 outside the plate's column, then along the bottom)
  set xr [expr {$xo + $sx * 7.5}]
  set yr [dict get $RT $net]
  R m2 [expr {$xm}] [expr {$yr - 0.15}] [expr {$xr}] [expr {$yr + 0.15}]
  V via2 $xr $yr
  dict set CFX $net $xr
  dict set CFY $net $yr
}
set XU $XUs

# Bias of the MOS capacitors' gates: RBP, RBN (rppd) from cfb; RD1/RD2 (rhigh) divide vdd to cfb
set ytr [expr {$ybuf - 4.0}]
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
  use $top $y $x
  set y [dict get $RB $bot]
  R m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $ybe
  V via1 $x $y 0.15
  use $bot $y $x
}
res rppd 10 -3.0 cfp cfb     ;# RBP
res rppd 10 3.0 cfn cfb      ;# RBN
res rhigh 6.8 -9.0 vdd cfb   ;# RD1
res rhigh 27.2 9.0 cfb vss   ;# RD2
jumper 12.0 cfb [list [dict get $RB cfb] [dict get $RT cfb]]
foreach net {cfp cfn} {
  set x [dict get $CFX $net]
  set y [dict get $RT $net]
  R m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {[dict get $CFY $net] + 0.2}]
  V via2 $x $y
  use $net $y $x
}
use vdd [dict get $RT vdd] [busx vdd]
use vss [dict get $RB vss] [busx vss]
set ycfb [dict get $RB cfb]
use cfb $ycfb 114.5

# MCB: the divider's decoupling (16 x 5 fingers of 10/10 on cfb) as 40 devices of 2 fingers,
# four rows of ten, a substrate tap beside each (latch-up: LU.b, 20 um to a tap)
for {set r 0} {$r < 4} {incr r} {
  set yb [expr {$ybot - 4.0 - 13.0 * ($r + 1) + 2.0}]
  rails $yb [expr {$yb + 11.1}] {vss} {cfb}
  for {set i 0} {$i < 10} {incr i} {
    set x [expr {-112.5 + 22.5 * $i}]
    ptap $x $yb
    mos nmos 10 10 2 [expr {$x + 11.25}] $yb {vss vss} cfb
  }
  ptap 112.5 $yb
  set y [dict get $RB vss]
  foreach x [list [busx vss] [expr {-[busx vss]}]] { V via2 $x $y; use vss $y $x }
  set y [dict get $RT cfb]
  V via2 114.0 $y
  use cfb $y 114.0
}
R m3 113.8 [expr {$y - 0.2}] 114.2 [expr {$ycfb + 0.2}]
V via2 114.0 $ycfb
set YBOT [expr {$yb - 2.0}]

# ================= rails =================
# every rail as long as what lands on it; a shared net's from its bus
dict for {key xs} $XU {
  lassign [split $key |] net y
  set xs [lsort -real $xs]
  set a [expr {[lindex $xs 0] - 0.25}]; set b [expr {[lindex $xs end] + 0.25}]
  if {$net in $BUSN} { set a [expr {min($a, [busx $net] - 0.5)}]; V via2 [busx $net] $y }
  if {$b - $a < 0.6} { set b [expr {$a + 0.6}] }
  R m2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
}

# ================= buses and ports =================
foreach net $BUSN {
  set x [busx $net]
  R m3 [expr {$x - 0.5}] $YBOT [expr {$x + 0.5}] $YTOP
}
set x [expr {-[busx vss]}]
R m3 [expr {$x - 0.5}] $YBOT [expr {$x + 0.5}] [expr {$YMC + 6.0}]     ;# vss on the right, for MCN
P vss m3 [expr {[busx vss] - 0.5}] [expr {$YTOP - 1.0}] [expr {[busx vss] + 0.5}] $YTOP
P vdd_dco m3 [expr {[busx vdd] - 0.5}] [expr {$YTOP - 1.0}] [expr {[busx vdd] + 0.5}] $YTOP
P vbias m3 [expr {[busx vbias] - 0.5}] [expr {$YTOP - 1.0}] [expr {[busx vbias] + 0.5}] $YTOP
foreach sx {-1 1} net {outp outn} {
  set x [expr {$sx * $XB}]
  R m7 [expr {$x - 2.0}] [expr {min($ycs0 - 11.6 * 7, $YSTRIP) - 1.5}] [expr {$x + 2.0}] [expr {$YTOP + 4.0}]
  P $net m7 [expr {$x - 2.0}] $YTOP [expr {$x + 2.0}] [expr {$YTOP + 4.0}]
}

# ================= out =================
select top cell
puts "dco_core: [box values] (um), bank [expr {$NU * $UW}] x [expr {$YA - $ybank}], XB $XB"
file mkdir $OUT
gds write $OUT/dco_core.gds
quit -noprompt
