# core: the drawn error amplifier, pass stage and transient gate drive of bunker-rail
# (ota + pass + drive, ip/core.spice).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
#
# Run from the project root in a fresh Magic session (`make layout`). Writes build/layout/core.mag,
# the generated device cells beside it, and build/layout/core.gds. Devices come from the kit's
# generators (magic::gencell_makecell); everything else is painted here by hand.
#
# Floorplan (um, origin at the lower left corner):
#
#   y 282 +--------[VIN]------------[FB][VOUT]------------------------------------------+
#         |         |               shielded   | Cc: 9 x 50x50 MIM, top plates  |       |
#         |         | pass array: 4 rows x 51  | (m4) RZM, bottom plates (m3)   |       |
#         | [M3/M4] | VIN trunk     [VOUT trunk] VOUT, 1.2 um halo (capm.2b)  |       |
#     112 |  FB-+   start-up clamp row (MCL, MCD)                                     |
#     109 |  ===|= GATE bus (m3) over VIN bus (m2) =================================+  |
#         | [M1/M2] [CT] [MLK][drive PMOS rows ][CSL 50x50  ][CSLR 50x50 ] [Rz]-RZM(m4)|
#         |              [drive NMOS rows     ][sensor row ][CVB 32x32 ]              |
#         | [M5A-H][MTS][MTB][MRN][MRB1/2][MSWL MRNL][MRQ MRPQ][MSWQ MRNQ MRNQS]      |
#       0 +== VSS bus (m3) =============================================================+
#         0                                                                          277.5
#
# Layers: m1 and m2 inside the device rows, m3 for the trunks, buses and the drive's vertical
# net columns, m4 for the Cc top plates (RZM), the clamp's BST net, the drive's long runs
# (VOUT, RZM, NBIAS, BST, SL, SLR, VB), the VOUT port and FB with its VSS shields. The gate net
# (GATE) runs as an m3 spine over the pass rows' n-wells and VIN straps, and as an m3 bus over
# the VIN bus, so most of its wiring capacitance goes to VIN rather than to VSS. No strap crosses
# the matched gates of the pair and the mirror: their strips drop to tracks beyond the rows.
#
# Current density, 1 mA at 125 C. The kit's standard-cell tech LEF (sky130_fd_sc_hd, nom)
# gives at 90 C: met1, met2 2.8 mA/um; met3, met4 6.8 mA/um; via1 0.29 mA, via2 and via3
# 0.48 mA a cut. Assumed for 125 C: x0.5 (Black's law, n = 2, Ea ~0.5 eV), so 1.4 and
# 3.4 mA/um, 0.145 and 0.24 mA a cut. Straps and cuts as drawn: beside the VIN and VOUT
# straps below. The drive carries microamps: its wires are minimum-width tracks.

# ------------------------------------------------------------------ set-up and helpers
set root [pwd]
set out $root/build/layout
file mkdir $out
foreach f [glob -nocomplain $out/*.mag $out/*.gds $out/*.ext] { file delete $f }
cd $out
drc off
cellname rename "(UNNAMED)" core
units microns

proc f {v} { return [format %.3f $v] }
# Paint a rectangle (um).
proc R {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# A via with its two metals grown around it (the via rectangle is Magic's contact area).
array set VIALO {via1 metal1 via2 metal2 via3 metal3}
array set VIAHI {via1 metal2 via2 metal3 via3 metal4}
proc V {via x1 y1 x2 y2} {
    global VIALO VIAHI
    set e 0.06
    R $VIALO($via) [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    R $VIAHI($via) [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    R $via $x1 $y1 $x2 $y2
}
# A square via of side 0.4 centred at (x, y).
proc Vc {via x y} { V $via [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
# An m2 track (0.4 um) at y from x1 to x2, and an m3 column (0.5 um) at x from y1 to y2 with a
# via2 onto each track listed in ys.
proc H {y x1 x2} { R metal2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }
proc col {x y1 y2 ys} {
    R metal3 [expr {$x-0.25}] [expr {$y1-0.26}] [expr {$x+0.25}] [expr {$y2+0.26}]
    foreach y $ys { Vc via2 $x $y }
}
# Make a kit device cell (generator units wrapped, see tool-facts) and place its centre at (x, y).
proc dev {type x y args} {
    units internal
    set def [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    units microns
    select top cell
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $def child 0 0 parent [f $x]um [f $y]um
    select clear
    return $def
}
# Geometry of a generated g5v0d10v5 MOS row (nf fingers, topc only), relative to its centre.
proc sx {nf l k} { return [expr {($k - $nf/2.0) * ($l + 0.29)}] }        ;# strip k, k = 0..nf
proc gx {nf l j} { return [expr {($j - 0.5 - $nf/2.0) * ($l + 0.29)}] }  ;# gate j, j = 1..nf
# strip m1 spans y -w/2-0.18 .. w/2-0.18 (pfet), -w/2-0.155 .. w/2-0.155 (nfet);
# gate pad m1 y w/2+0.025 .. w/2+0.255 (pfet), w/2+0.005 .. w/2+0.235 (nfet), x gx +- (l/2-0.02);
# ring local interconnect starts at y w/2+0.75 (pfet), w/2+0.725 (nfet); the ring side that
# viagl/viagr covers with m1 is at x +-(nf (l+0.29)/2 + 0.67).
# Via1 rows on the strips of a set, between y1 and y2 (absolute).
proc stripvias {x0 nf l ks y1 y2} {
    foreach k $ks {
        set x [expr {$x0 + [sx $nf $l $k]}]
        V via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    }
}
# Join an end dummy's gate pad to its outer strip (m1), so that its gate, drain and source are
# one net and LVS drops it as a shorted dummy. side -1: gate 1 and strip 0; side +1: gate nf
# and strip nf. striptop and padlo are the strip's top and the pad's bottom (relative).
proc dummyjoin {x0 y0 nf l side striptop padlo} {
    set k [expr {$side < 0 ? 0 : $nf}]
    set x [expr {$x0 + [sx $nf $l $k]}]
    if {$side < 0} { set xa [expr {$x-0.115}]; set xb [expr {$x+0.6}] } else { set xa [expr {$x-0.6}]; set xb [expr {$x+0.115}] }
    R metal1 $xa [expr {$y0+$striptop-0.05}] $xb [expr {$y0+$padlo+0.08}]
}
# Tie a dummy gate to the guard ring through local interconnect (pad li up to the ring).
proc dummytie {x0 y0 nf l j padtop ringin} {
    set x [expr {$x0 + [gx $nf $l $j]}]
    R locali [expr {$x-$l/2.0}] [expr {$y0+$padtop-0.05}] [expr {$x+$l/2.0}] [expr {$y0+$ringin+0.05}]
}
# A rectilinear wire of width w through the points {x0 y0 x1 y1 ...}.
proc wire {layer w pts} {
    set h [expr {$w/2.0}]
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        R $layer [expr {min($xa,$xb)-$h}] [expr {min($ya,$yb)-$h}] [expr {max($xa,$xb)+$h}] [expr {max($ya,$yb)+$h}]
    }
}
# The points of a rectilinear path moved d to its left (d < 0: to its right).
proc offset {pts d} {
    set n [expr {[llength $pts]/2}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $pts [expr {2*$i}]]; set y [lindex $pts [expr {2*$i+1}]]
        set nx 0.0; set ny 0.0
        foreach {a b} [list [expr {$i-1}] $i $i [expr {$i+1}]] {
            if {$a < 0 || $b >= $n} continue
            set ux [expr {[lindex $pts [expr {2*$b}]] - [lindex $pts [expr {2*$a}]]}]
            set uy [expr {[lindex $pts [expr {2*$b+1}]] - [lindex $pts [expr {2*$a+1}]]}]
            set nx [expr {$nx - ($uy > 0 ? 1 : ($uy < 0 ? -1 : 0))}]
            set ny [expr {$ny + ($ux > 0 ? 1 : ($ux < 0 ? -1 : 0))}]
        }
        lappend out [expr {$x + $d*$nx}] [expr {$y + $d*$ny}]
    }
    return $out
}
proc range {a b {step 1}} { set r {}; for {set i $a} {$i <= $b} {incr i $step} { lappend r $i }; return $r }
# Join a gate pad to the strip at xs beside it (m1), side l: the pad is right of the strip, r:
# left of it. stop: the strip's top; ptop: the pad's top. The riser keeps 0.19 um from the
# neighbouring pad on the strip's other side.
proc link {xs stop ptop side} {
    set s [expr {$side eq "l" ? 1 : -1}]
    R metal1 [expr {$xs-$s*0.115}] [expr {$stop-0.3}] [expr {$xs+$s*0.3}] [expr {$stop+0.02}]
    R metal1 [expr {$xs+$s*0.025}] $stop [expr {$xs+$s*0.3}] $ptop
}
# Rename the elements of a list by a map {old new ...}; others stay.
proc rename {l m} { lmap e $l { expr {[dict exists $m $e] ? [dict get $m $e] : $e} } }

# A drive row: one generated g5v0d10v5 device of nf fingers (type pfet or nfet) centred at
# (x, y), its guard ring tied on side tie (l or r). strips: the net of each strip, left to
# right (nf + 1); gates: the net of each gate pad (nf), "NET<" or "NET>" also joins the pad to
# its left or right strip. Adjacent pads of one net are joined by an m1 bar. below and above
# are {net y ...}: each strip (and the ring, VIN or VSS) whose net is in below drops an m1 stub
# to an m2 track at that y under the row; each run of pads whose net is in above rises to a
# track over the row. Tracks span their stubs; longer runs are painted after the rows.
proc mos {type x y w l strips gates tie below above} {
    set nf [llength $gates]
    dev ${type}_g5v0d10v5 $x $y w $w l $l nf $nf m 1 guard 1 topc 1 botc 0 viag$tie 80
    if {$type eq "pfet"} { set d 0.18; set g 0.025; set rnet VIN } else { set d 0.155; set g 0.005; set rnet VSS }
    set sbot [expr {$y - $w/2.0 - $d}]; set stop [expr {$y + $w/2.0 - $d}]
    set pbot [expr {$y + $w/2.0 + $g}]; set ptop [expr {$pbot + 0.23}]
    set hp [expr {$l/2.0 - 0.02}]
    set taps {}
    for {set k 0} {$k <= $nf} {incr k} { lappend taps [expr {$x + [sx $nf $l $k]}] [lindex $strips $k] $sbot }
    lappend taps [expr {$x + ($tie eq "l" ? -1 : 1) * ($nf*($l+0.29)/2.0 + 0.67)}] $rnet $y
    set run {}
    foreach {xs net ytop} $taps {
        if {![dict exists $below $net]} continue
        set yb [dict get $below $net]
        R metal1 [expr {$xs-0.115}] [expr {$yb-0.19}] [expr {$xs+0.115}] [expr {$ytop+0.05}]
        V via1 [expr {$xs-0.13}] [expr {$yb-0.13}] [expr {$xs+0.13}] [expr {$yb+0.13}]
        dict lappend run $net $xs
    }
    # gate pads: links, bars over runs of one net, stubs up
    set segs {}
    for {set j 1} {$j <= $nf} {incr j} {
        set e [lindex $gates [expr {$j-1}]]
        set net [string trimright $e "<>"]
        set xg [expr {$x + [gx $nf $l $j]}]
        if {[string index $e end] eq "<"} {
            link [expr {$x + [sx $nf $l [expr {$j-1}]]}] $stop $ptop l
        } elseif {[string index $e end] eq ">"} {
            link [expr {$x + [sx $nf $l $j]}] $stop $ptop r
        }
        if {[llength $segs] && [lindex $segs end 0] eq $net} {
            lset segs end 2 $xg
        } else { lappend segs [list $net $xg $xg] }
    }
    set up {}
    foreach s $segs {
        lassign $s net x1 x2
        R metal1 [expr {$x1-$hp}] $pbot [expr {$x2+$hp}] $ptop
        if {![dict exists $above $net]} continue
        set yb [dict get $above $net]; set xm [expr {($x1+$x2)/2.0}]
        R metal1 [expr {$xm-0.115}] [expr {$ptop-0.05}] [expr {$xm+0.115}] [expr {$yb+0.19}]
        V via1 [expr {$xm-0.13}] [expr {$yb-0.13}] [expr {$xm+0.13}] [expr {$yb+0.13}]
        dict lappend up $net $xm
    }
    foreach {d tracks} [list $run $below $up $above] {
        dict for {net xs} $d {
            H [dict get $tracks $net] [expr {[tcl::mathfunc::min {*}$xs]-0.19}] [expr {[tcl::mathfunc::max {*}$xs]+0.19}]
        }
    }
}

# ------------------------------------------------------------------ floorplan (um)
set XP 62.0                 ;# centre of the pass rows and of the clamp row
set YP0 131.6               ;# centre of pass row 0
set DP 23.0                 ;# row pitch: VOUT strap between rows, n-wells 2.38 apart
set YC 115.6                ;# clamp row centre
set XM 10.0                 ;# mirror M3/M4, beside pass row 0
set XO 13.0                 ;# ota column: input pair and tail
set YPAIR 42.0
set YTAIL 20.0
set XCT 47.0; set YCT 77.0  ;# clamp capacitor CT
set XR 274.0; set YR 74.0   ;# Rz, east of CSLR
set CCX {130.0 183.0 236.0} ;# Cc unit centres
set CCY {152.0 204.0 256.0}
# Cc bottom plates end at y 281.2 and x 261.93: 1.2 um halo (capm.2b) to the edges
set TOP 282.5; set RIGHT 277.5
set PLT 281.2; set PLR 261.93
set XFB 26.5                ;# FB's vertical run, between the VIN trunk and the pass rows
# The transient gate drive's region (drawn in section 7).
set GD {64.0 6.0 272.6 107.0}

# ------------------------------------------------------------------ 1. pass array
# 204 fingers of the 18/1 unit, as 4 rows of 51 (one generated row each, shared diffusion,
# one device a finger). Even strips VIN (source), odd strips VOUT (drain). Per row: VIN strap
# (m2, upper half), m1 gate bar over the top gate pads, tied to the m3 gate spine at x = XP.
# The VOUT strips drop in m1 past the ring to a VOUT strap (m2) below the row, off the
# active area, so no VOUT metal lies over the fingers' gates (design review L3).
# The guard ring (n-tap, VIN) is tied on its left side.
set pnf 51
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$YP0 + $DP*$r}]
    dev pfet_g5v0d10v5 $XP $y w 18 l 1 nf $pnf m 1 guard 1 topc 1 botc 0 viagl 80
    # VIN strap: 0.25 mA a row. EM at 125 C (kit tech LEF x0.5): m2 8 um 11 mA,
    # via2 192 cuts 46 mA, via1 23 cuts a strip 3.3 mA (10 uA)
    R metal2 17.0 [expr {$y+0.6}] [expr {$XP+[sx $pnf 1 50]+0.4}] [expr {$y+8.6}]
    stripvias $XP $pnf 1 [range 0 50 2] [expr {$y+0.9}] [expr {$y+8.3}]
    set xr [expr {$XP - 34.04 + 0.475}]
    V via1 [expr {$xr-0.13}] [expr {$y+1.0}] [expr {$xr+0.13}] [expr {$y+7.5}]
    V via2 17.5 [expr {$y+1.5}] 22.5 [expr {$y+8.0}]
    # VOUT stubs and strap: 0.25 mA a row. EM at 125 C: stub m1 0.23 um 0.32 mA and via1
    # 4 cuts 0.58 mA (10 uA each); strap m2 2.3 um 3.2 mA; via2 60 cuts 14 mA
    foreach k [range 1 51 2] {
        set x [expr {$XP + [sx $pnf 1 $k]}]
        R metal1 [expr {$x-0.115}] [expr {$y-12.6}] [expr {$x+0.115}] [expr {$y-9.13}]
        V via1 [expr {$x-0.13}] [expr {$y-12.5}] [expr {$x+0.13}] [expr {$y-11.0}]
    }
    R metal2 [expr {$XP+[sx $pnf 1 1]-0.4}] [expr {$y-12.9}] 103.0 [expr {$y-10.6}]
    V via2 97.5 [expr {$y-12.7}] 102.5 [expr {$y-10.8}]
    # gate bar over all 51 pads, widened under the spine, via1 and via2 into the spine
    R metal1 [expr {$XP+[gx $pnf 1 1]-0.48}] [expr {$y+9.025}] [expr {$XP+[gx $pnf 1 $pnf]+0.48}] [expr {$y+9.255}]
    R metal1 [expr {$XP-2.0}] [expr {$y+9.025}] [expr {$XP+2.0}] [expr {$y+9.6}]
    V via1 [expr {$XP-1.5}] [expr {$y+9.15}] [expr {$XP-0.5}] [expr {$y+9.41}]
    R metal2 [expr {$XP-1.7}] [expr {$y+9.0}] [expr {$XP+1.7}] [expr {$y+9.6}]
    V via2 [expr {$XP+0.3}] [expr {$y+9.1}] [expr {$XP+1.3}] [expr {$y+9.5}]
}
set YPT [expr {$YP0 + 3*$DP}]
# VIN trunk (m3, left, to the top edge): 1 mA; EM at 125 C 6 um, 20 mA
R metal3 17.0 113.5 23.0 $TOP
# VOUT trunk (m3, right, into the Cc plate) and port (m4): 1 mA; EM at 125 C m3 8 um 27 mA,
# via3 120 cuts 29 mA, m4 4 um 14 mA
R metal3 97.0 118.5 105.0 [expr {$YPT+14.0}]
V via3 97.5 [expr {$YPT+8.5}] 101.5 [expr {$YPT+13.5}]
R metal4 97.5 [expr {$YPT+8.4}] 101.5 $TOP
# gate spine (m3, 1.2 um: narrow where it crosses the VOUT straps)
R metal3 [expr {$XP+0.2}] 109.0 [expr {$XP+1.4}] [expr {$YPT+9.7}]

# ------------------------------------------------------------------ 2. mirror M3/M4
# The pass unit (18/1), in the pass fingers' orientation, beside pass row 0. One row of six
# fingers, interdigitated and common-centroid: dummy | M3A | M4A | M4B | M3B | dummy, strips
# D1 D1 VIN OUT VIN D1 D1. Every gate is D1 (M3 is the diode, M4 its copy): one gate bar over
# the six pads, joined at both ends to the outer strips, so each end dummy has gate, drain and
# source on D1. Every strip drops to a track below the ring: no metal over any gate (L1).
set yD [expr {$YP0-10.8}]; set yV [expr {$YP0-11.6}]; set yO [expr {$YP0-12.4}]
mos pfet $XM $YP0 18 1 {D1 D1 VIN OUT VIN D1 D1} {D1< D1 D1 D1 D1 D1>} r \
    [list D1 $yD VIN $yV OUT $yO] {}
H $yD 2.0 6.2; Vc via2 2.75 $yD                      ;# D1 west to the D1 line
H $yV 14.3 20.5; Vc via2 20.0 $yV                    ;# VIN east to the VIN trunk
Vc via2 $XM $yO                                      ;# OUT down to the GATE bus
R metal3 [expr {$XM-0.8}] 109.0 [expr {$XM+0.8}] [expr {$yO+0.3}]

# ------------------------------------------------------------------ 3. start-up clamp row
# MCL (50 fingers of 4/1) in one row under the pass array, all gates BST; odd strips GATE,
# even strips VIN. MCD (one 2/1 finger, BST diode) abuts its right end, its gate pad level with
# MCL's, so one m1 bar carries BST over all 51 pads; MCD's drain strip is joined to its pad.
set y $YC
set cnf 50
dev pfet_g5v0d10v5 $XP $y w 4 l 1 nf $cnf m 1 guard 1 topc 1 botc 0 viagl 80
set XD [expr {$XP + $cnf*1.29/2.0 + 1.145 + 1.79}]
dev pfet_g5v0d10v5 $XD [expr {$y+1.0}] w 2 l 1 nf 1 m 1 guard 1 topc 1 botc 0
# VIN strap (upper) on even strips, MCD's source strip and the ring's left side, into the trunk
R metal2 17.0 [expr {$y+0.2}] [expr {$XD-0.645+0.4}] [expr {$y+1.5}]
stripvias $XP $cnf 1 [range 0 50 2] [expr {$y+0.45}] [expr {$y+1.25}]
stripvias $XD 1 1 {0} [expr {$y+0.45}] [expr {$y+1.25}]
set xr [expr {$XP - $cnf*1.29/2.0 - 0.67}]
V via1 [expr {$xr-0.13}] [expr {$y+0.3}] [expr {$xr+0.13}] [expr {$y+1.4}]
V via2 17.5 [expr {$y+0.3}] 22.5 [expr {$y+1.4}]
# GATE strap (lower) on odd strips, into the gate spine
R metal2 [expr {$XP+[sx $cnf 1 1]-0.4}] [expr {$y-1.9}] [expr {$XP+[sx $cnf 1 49]+0.4}] [expr {$y-0.5}]
stripvias $XP $cnf 1 [range 1 49 2] [expr {$y-1.65}] [expr {$y-0.75}]
V via2 [expr {$XP-0.5}] [expr {$y-1.8}] [expr {$XP+1.5}] [expr {$y-0.6}]
# BST: gate bar over MCL's 50 pads and MCD's, MCD's drain joined to its pad, down to CT (m4)
R metal1 [expr {$XP+[gx $cnf 1 1]-0.48}] [expr {$y+2.025}] [expr {$XD+0.48}] [expr {$y+2.255}]
link [expr {$XD+0.645}] [expr {$y+1.82}] [expr {$y+2.255}] r
R metal1 32.5 [expr {$y+2.025}] 36.5 [expr {$y+2.6}]
V via1 32.7 [expr {$y+2.15}] 33.7 [expr {$y+2.41}]
R metal2 32.5 [expr {$y+2.0}] 36.5 [expr {$y+2.7}]
V via2 34.3 [expr {$y+2.1}] 35.3 [expr {$y+2.6}]
V via3 34.3 [expr {$y+2.1}] 35.3 [expr {$y+2.6}]
R metal4 33.0 [expr {$YCT+8.0}] 36.5 [expr {$y+2.8}]

# ------------------------------------------------------------------ 4. ota: input pair, tail
# Input pair M1/M2 (nfet 20/2 each, drawn as two 10/2 fingers) common-centroid in one row:
# dummy | M1a | M2a | M2b | M1b | dummy (ABBA), strips D1 D1 TAIL OUT TAIL D1 D1. Strips drop to
# tracks below the ring; gate pads above it: no metal over any gate (L1). Each dummy's gate is
# joined to its outer strip (D1), so gate, drain and source are one net.
set y $YPAIR
set nnf 6
mos nfet $XO $y 10 2 {D1 D1 TAIL OUT TAIL D1 D1} {D1< FB VREF VREF FB D1>} l \
    {OUT 35.2 D1 34.4 TAIL 33.6} {}
# ring (VSS): left side, via1 and via2 onto the VSS leg (m3)
R metal3 4.0 0.0 5.0 [expr {$y+7.9}]
V via1 5.33 [expr {$y-4.0}] 5.59 [expr {$y+4.0}]
R metal2 3.94 [expr {$y-4.06}] 5.65 [expr {$y+4.06}]
V via2 4.2 [expr {$y-3.5}] 4.8 [expr {$y+3.5}]
# D1 west to the D1 line (m3), TAIL east to the tail, OUT east to the OUT line (m3)
H 34.4 2.0 6.2; Vc via2 2.75 34.4
R metal3 2.0 34.14 3.5 [expr {$YP0-10.5}]
H 33.6 15.0 22.0
R metal2 21.0 [expr {$YTAIL+0.5}] 22.0 33.8
H 35.2 12.8 31.5; Vc via2 31.0 35.2
R metal3 30.5 34.94 31.5 112.0
# VREF: M2's pads 3 4 (one bar), a narrow m1 riser, m2 west to the left edge, 3 um above FB
R metal1 [expr {$XO-0.15}] [expr {$y+5.005}] [expr {$XO+0.15}] [expr {$y+10.06}]
V via1 [expr {$XO-0.13}] [expr {$y+9.5}] [expr {$XO+0.13}] [expr {$y+9.9}]
R metal2 0.0 [expr {$y+9.4}] [expr {$XO+0.19}] [expr {$y+10.0}]
# FB: M1's pads 2 5, widened for a via1, joined by an m2 bar above the VREF bar
foreach j {2 5} {
    set x [expr {$XO+[gx $nnf 2 $j]}]
    R metal1 [expr {$x-0.98}] [expr {$y+5.005}] [expr {$x+0.98}] [expr {$y+5.55}]
    R metal1 [expr {$x-0.3}] [expr {$y+5.005}] [expr {$x+0.3}] [expr {$y+6.4}]
    V via1 [expr {$x-0.2}] [expr {$y+5.9}] [expr {$x+0.2}] [expr {$y+6.3}]
}
R metal2 [expr {$XO+[gx $nnf 2 2]-0.4}] [expr {$y+5.8}] [expr {$XFB+0.25}] [expr {$y+6.4}]
Vc via2 $XFB [expr {$y+6.1}]; Vc via3 $XFB [expr {$y+6.1}]
# VSS shield (m2) between the FB bar and VREF, from the VSS leg to FB's left shield
R metal2 3.94 [expr {$y+7.4}] [expr {$XFB-1.05}] [expr {$y+7.9}]
V via2 4.2 [expr {$y+7.45}] 4.8 [expr {$y+7.85}]
Vc via2 [expr {$XFB-1.3}] [expr {$y+7.65}]; Vc via3 [expr {$XFB-1.3}] [expr {$y+7.65}]

# Tail M5A-H (nfet 10/2 x 8): dummy | M5A | M5C .. M5H | M5B | dummy, strips VSS VSS TAIL TS
# TAIL TS TAIL TS TAIL VSS VSS: M5A and M5B (outer, sources VSS) keep the sleep tail; M5C-H
# (sources TS) switch off through MTS.
set y $YTAIL
set tnf 10
dev nfet_g5v0d10v5 $XO $y w 10 l 2 nf $tnf m 1 guard 1 topc 1 botc 0 viagb 80
dummytie $XO $y $tnf 2 1 5.235 5.725
dummytie $XO $y $tnf 2 $tnf 5.235 5.725
# TAIL strap (upper) on strips 2 4 6 8, joined to the pair's TAIL line
R metal2 [expr {$XO+[sx $tnf 2 2]-0.4}] [expr {$y+0.5}] 22.0 [expr {$y+4.6}]
stripvias $XO $tnf 2 {2 4 6 8} [expr {$y+0.8}] [expr {$y+4.3}]
# TS strap (lower) on strips 3 5 7, east to MTS
R metal2 [expr {$XO+[sx $tnf 2 3]-0.4}] [expr {$y-4.6}] 27.6 [expr {$y-0.6}]
stripvias $XO $tnf 2 {3 5 7} [expr {$y-4.3}] [expr {$y-0.9}]
# VSS strips 0 1 9 10 into the ring's bottom side (m1), via1, m2, via2, m3 to the VSS bus
R metal1 [expr {$XO-11.565}] [expr {$y-5.925}] [expr {$XO+11.565}] [expr {$y-5.695}]
foreach k {0 1 9 10} {
    set x [expr {$XO+[sx $tnf 2 $k]}]
    R metal1 [expr {$x-0.115}] [expr {$y-5.8}] [expr {$x+0.115}] [expr {$y-5.1}]
}
V via1 [expr {$XO-5.0}] [expr {$y-5.94}] [expr {$XO+5.0}] [expr {$y-5.68}]
R metal2 [expr {$XO-5.2}] [expr {$y-6.2}] 29.1 [expr {$y-5.5}]
V via2 [expr {$XO-4.5}] [expr {$y-6.1}] [expr {$XO+4.5}] [expr {$y-5.6}]
R metal3 [expr {$XO-5.0}] 0.0 [expr {$XO+5.0}] [expr {$y-5.5}]
# NBIAS: gate bar over pads 2..9, via1, m2 to the left edge; via2 and m3 east to the drive
R metal1 [expr {$XO+[gx $tnf 2 2]-0.98}] [expr {$y+5.005}] [expr {$XO+[gx $tnf 2 9]+0.98}] [expr {$y+5.55}]
V via1 [expr {$XO-1.0}] [expr {$y+5.1}] [expr {$XO+1.0}] [expr {$y+5.36}]
R metal2 0.0 [expr {$y+5.0}] 14.9 [expr {$y+5.6}]
Vc via2 14.5 [expr {$y+5.3}]
R metal3 14.0 [expr {$y+5.0}] 28.3 [expr {$y+5.6}]
Vc via3 27.9 [expr {$y+5.2}]

# MTS (nfet 10/1) at the tail's end: strips TS VSS, gate SLPN
set XTS 28.0
dev nfet_g5v0d10v5 $XTS $y w 10 l 1 nf 1 m 1 guard 1 topc 1 botc 0 viagb 80
stripvias $XTS 1 1 {0} [expr {$y-4.3}] [expr {$y-0.9}]
R metal1 [expr {$XTS+0.53}] [expr {$y-5.8}] [expr {$XTS+0.76}] [expr {$y-5.1}]
V via1 [expr {$XTS-1.0}] [expr {$y-5.94}] [expr {$XTS+1.0}] [expr {$y-5.68}]
# SLPN: pad up, m2 east, down and west under the tail to the left edge
R metal1 [expr {$XTS-0.4}] [expr {$y+5.005}] [expr {$XTS+0.4}] [expr {$y+6.5}]
V via1 [expr {$XTS-0.3}] [expr {$y+5.9}] [expr {$XTS+0.3}] [expr {$y+6.3}]
R metal2 [expr {$XTS-0.36}] [expr {$y+5.8}] 30.85 [expr {$y+6.4}]
R metal2 30.35 9.8 30.85 [expr {$y+6.4}]
R metal2 0.0 10.4 30.85 11.0
# SLPN on east to MSWQ (row N4, section 7): m2 under the drive's rows
R metal2 30.35 9.8 145.85 10.2

# MTB1 (SL, 8/2 as 2 x 4/2, MNS's width) and MTB2 (NF, 2/2 as 2 x 1/2, MNF's width), the
# drive's slope boosts into the tail, right of MTS: strips VSS TAIL VSS, so TAIL is one strip
# each. TAIL and VSS drop to tracks under the row, TAIL west in m2 to the tail's TAIL line
# at y 27.4, between the tail's ring and the pair's tracks, over no gate of the pair or the
# tail. SL and NF reach the gates from the east over the row, so the slope nets meet TAIL only
# in MTB's own fingers. CT's m3 plate (VSS) covers the row.
set YTB 31.0
mos nfet 35.5 $YTB 4 2 {VSS TAIL VSS} {SL SL} l {VSS 26.6 TAIL 27.4} {SL 35.4}      ;# MTB1
mos nfet 42.745 $YTB 1 2 {VSS TAIL VSS} {NF NF} r {VSS 26.6 TAIL 27.4} {NF 33.2}   ;# MTB2
H 27.4 21.0 42.935                                   ;# TAIL west to the tail's TAIL line
H 26.6 32.35 45.9; Vc via2 39.1 26.6                 ;# VSS up into CT's plate

# ------------------------------------------------------------------ 5. Cc and Rz
# Cc: nine 50 x 50 um cap_mim_m3_1 units, 3 x 3. Bottom plates (m3) = VOUT, one sheet with
# the gaps filled; top plates (m4) = RZM, joined down each column and along the bottom.
foreach cx $CCX {
    foreach cy $CCY { dev cap_mim_m3_1 $cx $cy w 50 l 50 }
}
foreach cx [lrange $CCX 0 1] { R metal3 [expr {$cx+25.5}] 126.8 [expr {$cx+27.5}] $PLT }
foreach cy [lrange $CCY 0 1] { R metal3 104.07 [expr {$cy+24.8}] $PLR [expr {$cy+27.2}] }
foreach cx $CCX {
    foreach cy [lrange $CCY 0 1] {
        R metal4 [expr {$cx-20.0}] [expr {$cy+24.5}] [expr {$cx+18.0}] [expr {$cy+52.0-24.5}]
    }
    R metal4 [expr {$cx-20.0}] 123.0 [expr {$cx+18.0}] [expr {[lindex $CCY 0]-24.5}]
}
R metal4 110.0 123.0 258.0 126.0
# Rz: res_high_po 0.35 x 48 in its own p-tap ring (VSS). Top end GATE, bottom end RZM.
dev res_high_po_0p35 $XR $YR w 0.35 l 48 guard 1 viagl 80
R metal1 [expr {$XR-0.125}] [expr {$YR+25.9}] [expr {$XR+0.125}] [expr {$YR+27.3}]
R metal1 [expr {$XR-0.6}] [expr {$YR+27.3}] [expr {$XR+0.6}] [expr {$YR+28.0}]
V via1 [expr {$XR-0.4}] [expr {$YR+27.5}] [expr {$XR+0.4}] [expr {$YR+27.8}]
V via2 [expr {$XR-0.4}] [expr {$YR+27.5}] [expr {$XR+0.4}] [expr {$YR+27.8}]
R metal3 [expr {$XR-0.8}] [expr {$YR+27.3}] [expr {$XR+0.8}] 112.0
R metal1 [expr {$XR-0.125}] [expr {$YR-27.3}] [expr {$XR+0.125}] [expr {$YR-25.9}]
R metal1 [expr {$XR-0.6}] [expr {$YR-28.2}] [expr {$XR+0.6}] [expr {$YR-27.3}]
V via1 [expr {$XR-0.4}] [expr {$YR-27.8}] [expr {$XR+0.4}] [expr {$YR-27.5}]
V via2 [expr {$XR-0.4}] [expr {$YR-28.0}] [expr {$XR+0.4}] [expr {$YR-27.5}]
V via3 [expr {$XR-0.4}] [expr {$YR-28.0}] [expr {$XR+0.4}] [expr {$YR-27.5}]
R metal4 [expr {$XR-0.6}] [expr {$YR-28.2}] [expr {$XR+2.2}] [expr {$YR-26.8}]
R metal4 [expr {$XR+1.2}] [expr {$YR-28.2}] [expr {$XR+2.2}] 107.0
R metal4 233.0 106.0 237.0 126.0                ;# RZM up to the Cc top plates' strip
# Rz ring (VSS): via1 on its left side, m2 down to the VSS bus
set xr [expr {$XR-0.74}]
V via1 [expr {$xr-0.13}] [expr {$YR-20.0}] [expr {$xr+0.13}] [expr {$YR+20.0}]
R metal2 [expr {$XR-3.0}] [expr {$YR-20.0}] [expr {$xr+0.19}] [expr {$YR-18.0}]
R metal2 [expr {$XR-3.0}] 0.5 [expr {$XR-2.0}] [expr {$YR-18.0}]
V via2 [expr {$XR-2.9}] 0.8 [expr {$XR-2.1}] 3.2

# ------------------------------------------------------------------ 6. clamp capacitor CT
# CT: 22 x 22 um cap_mim_m3_1, top plate (m4) BST, bottom plate (m3) VSS, down to the bus.
# The plate's m3 stops 1.3 um above the bus (capm.2b) and meets it through m2.
dev cap_mim_m3_1 $XCT $YCT w 22 l 22
R metal3 36.0 5.3 58.0 [expr {$YCT-11.0}]
R metal2 36.0 0.8 58.0 7.3
V via2 36.5 5.6 57.5 7.0
V via2 36.5 1.0 57.5 3.4

# ------------------------------------------------------------------ 7. transient gate drive
# All g5v0d10v5, L = 2 um unless said. Rows of one generated device each (see mos above), with
# m2 tracks under (strips) and over (gates) each row; nets between rows run as m3 columns.
#
#   row P1 (y 101): MLK (18/1 x 2, y 92.5) | MRP | MRPFO MRPF | MPF | MPFO MPFV x 9 | MPU MRPU
#   row P2 (y 91):  push and replica outputs, common-centroid pairs with end dummies:
#                   MPOG, MPOR x 9 (gates PU) and MRPO x 10 (gates PUR), 1/2 fingers
#   row N1 (y 82):  MNF MRNF | pull and replica outputs, the same pattern: MNOR x 9 (gates NF)
#                   and MRNOO x 9 (gates NFR)
#   row N2 (y 46):  MRCG MRNS MRNO | MCG MNS MNO | MNOV x 11 (4/2), under CSL (50 x 50 MIM)
#   east of CSL:    CSLR (50 x 50 MIM, SLR to VSS), CVB (32 x 32, VB to VSS) under it
#   row N3 (y 22):  MRN (2/2) | MRB1 and MRB2 (30/2 each, 3 fingers of 10/2 each)
#   row N4 (y 19.5): MSWL (2/1) | MRNL (14/2, 2 fingers of 7/2) |
#                   MRQ x 2 and MRPQ (1/2, one diffusion: MRQ's 2/2 by finger count) |
#                   MSWQ (2/1) | MRNQ (0.42/2) | MRNQS (2/16)
#   beside the tail: MTB1 (8/2 as 2 x 4/2), MTB2 (2/2 as 2 x 1/2), gates SL and NF from here
#
# The output rows (P2, N1) put each output unit (the gate's and RZM's) beside a replica unit
# (D1's) in one diffusion, in the order P R R P P R R ... : in P2 both sets (10 and 10) have
# their centroid at the row's centre; in N1 (9 and 9) they lie 0.06 finger either side of it.
# So the replica's idle copy matches the outputs' idle current (P4).
set YP1 101.0; set YP2 91.0; set YN1 82.0; set YN2 46.0; set YN3 22.0
# row P1, tracks under it: VIN 97.9; 97.1, 96.3 (each cell's own nets); PU 95.5, PUR 94.7.
# Cells 2.2 um apart (HV n-well spacing 2.0 um); their strips fix the columns' x below.
set X1 76.7; set X5 85.8; set X6 93.8; set X4 110.9; set X3 134.0
mos pfet 68.6 92.5 18 1 {VIN BST VIN} {PR PR} l {VIN 81.9 BST 81.1} {}              ;# MLK
mos pfet [expr {$X1-1.145}] $YP1 1 2 {PR VIN} {PR<} r {VIN 97.9 PR 97.1} {}          ;# MRP
mos pfet $X5 $YP1 1 2 {NFR VIN PFR} {PFR PFR>} l {VIN 97.9 NFR 97.1 PFR 96.3} {}      ;# MRPFO MRPF
mos pfet $X6 $YP1 1 2 {PF VIN} {PF<} l {VIN 97.9 PF 97.1} {}                           ;# MPF
mos pfet $X4 $YP1 1 2 {NF VIN VOUT VIN VOUT VIN VOUT VIN VOUT VIN VOUT} \
    {PF PF PF PF PF PF PF PF PF PF} r {VIN 97.9 NF 97.1 VOUT 96.3} {}                  ;# MPFO MPFV
mos pfet $X3 $YP1 1 2 {PU VIN PUR} {PU< PUR>} l {VIN 97.9 PU 95.5 PUR 94.7} {}         ;# MPU MRPU
# MLK's gates and MRP's pads (PR) at one level: one m1 bar; MPF's pad and MPFV's (PF) likewise
R metal1 [expr {68.6+[gx 2 1 1]-0.48}] [expr {$YP1+0.525}] [expr {$X1-1.145+0.98}] [expr {$YP1+0.755}]
R metal1 [expr {$X6-0.98}] [expr {$YP1+0.525}] [expr {$X4+[gx 10 2 1]}] [expr {$YP1+0.755}]
set xPR [expr {$X1-2.29}]; set xVB [expr {$X1+2.29}]; set xNFR [expr {$X5-2.29}]
set xPFR [expr {$X5+2.29}]; set xPF [expr {$X6-1.145}]; set xNF [expr {$X4-11.45}]
# row P2 and row N1, tracks between them: VIN 88.9, D1 88.1, RZM 87.3, GATE 86.5 (P2's
# strips), NF 85.7, NFR 84.9 (N1's gates); under N1: VSS 79.9, D1 79.1, RZM 78.3;
# under MNF/MRNF: NF 79.1, NFR 78.3. P: output unit, R: replica unit.
mos pfet 134.0 $YP2 1 2 \
    {GATE GATE VIN D1 VIN RZM VIN D1 VIN RZM VIN D1 VIN RZM VIN D1 VIN RZM VIN D1 VIN RZM RZM} \
    [rename {GATE< P R R P P R R P P R R P P R R P P R R P RZM>} {P PU R PUR}] l \
    {VIN 88.9 D1 88.1 RZM 87.3 GATE 86.5} {PU 95.5 PUR 94.7}                           ;# MPOG MPOR MRPO
mos nfet 134.0 $YN1 1 2 \
    {RZM RZM VSS D1 VSS RZM VSS D1 VSS RZM VSS D1 VSS RZM VSS D1 VSS RZM VSS D1 D1} \
    [rename {RZM< P R R P P R R P P R R P P R R P P R D1>} {P NF R NFR}] l \
    {VSS 79.9 D1 79.1 RZM 78.3} {NF 85.7 NFR 84.9}                                     ;# MNOR MRNOO
mos nfet 102.5 $YN1 1 2 {NF VSS NFR} {NF< NFR>} l {VSS 79.9 NF 79.1 NFR 78.3} {}       ;# MNF MRNF
# row N2 (W = 4): tracks under it VSS 42.4, VOUT 41.6, PFR 40.8, PUR 40.0, PF 39.2, PU 38.4;
# over it VB 50.5. SLR stays inside its row (MRNS's pad joined to its strip).
mos nfet 171.435 $YN2 4 2 {PFR SLR VSS PUR} {VB SLR< SLR} l {VSS 42.4 PFR 40.8 PUR 40.0} {VB 50.5} ;# MRCG MRNS MRNO
mos nfet 181.805 $YN2 4 2 {PF SL VSS PU} {VB SL< SL} l {VSS 42.4 PF 39.2 PU 38.4} {VB 50.5}        ;# MCG MNS MNO
mos nfet 201.335 $YN2 4 2 {VSS VOUT VSS VOUT VSS VOUT VSS VOUT VSS VOUT VSS VOUT} \
    {SL SL SL SL SL SL SL SL SL SL SL} r {VSS 42.4 VOUT 41.6} {}                         ;# MNOV x 11
R metal1 [expr {181.805+[gx 3 2 3]}] [expr {$YN2+2.005}] [expr {201.335+[gx 11 2 1]}] [expr {$YN2+2.235}]
# row N3 (W = 10 and 2): tracks under MRB VSS 15.4, VB 14.6, RB 13.8; under MRN VSS 19.4,
# PR 18.6, over it NBIAS 24.8
mos nfet 84.0 $YN3 10 2 {VB RB VB RB VSS RB VSS} {VB< VB VB RB RB RB<} l \
    {VSS 15.4 VB 14.6 RB 13.8} {}                                                       ;# MRB1 MRB2
mos nfet 69.0 $YN3 2 2 {PR VSS} {NBIAS} l {VSS 19.4 PR 18.6} {NBIAS 24.8}              ;# MRN
# row N4: tracks under it VSS 15.4, VB 14.6, SL2 and QS 13.8, PR 13.0, PQ 12.2, VIN 11.4,
# SLPN 10.0; over it NBIAS 24.8, SLP and SLPN 25.6. MRQ's n-well 2.5 um from MSWQ's ring.
# MSWQ, MRNQ and MRNQS east of MRQ, on the PQ track.
set YN4 19.5
mos nfet 113.0 $YN4 2 1 {VSS SL2} {SLP} l {VSS 15.4 SL2 13.8} {SLP 25.6}              ;# MSWL
mos nfet 118.6 $YN4 7 2 {SL2 PR SL2} {NBIAS NBIAS} l {SL2 13.8 PR 13.0 VSS 15.4} {NBIAS 24.8} ;# MRNL
mos pfet 138.39 $YN4 1 2 {VIN VB VIN PQ} {PQ PQ PQ>} r \
    {VIN 11.4 VB 14.6 PQ 12.2} {}                                                       ;# MRQ x 2, MRPQ
mos nfet 147.1 $YN4 2 1 {VSS QS} {SLPN} l {VSS 15.4 QS 13.8} {SLPN 25.6}              ;# MSWQ
mos nfet 151.555 $YN4 0.42 2 {QS PQ} {NBIAS} r {VSS 15.4 QS 13.8 PQ 12.2} {NBIAS 24.8}   ;# MRNQ
mos nfet 163.51 $YN4 2 16 {PQ VSS} {NBIAS} r {VSS 15.4 PQ 12.2} {NBIAS 24.8}          ;# MRNQS
# CSL: one 50 x 50 um MIM, top plate (m4) SL, bottom plate (m3) VIN, up into the VIN bus
dev cap_mim_m3_1 192.0 79.5 w 50 l 50
R metal3 167.5 104.5 215.5 106.2
V via2 168.0 105.2 215.0 105.8
R metal2 167.5 105.0 215.5 108.6
# SL: MNS/MNO/MNOV pads up to CSL's top plate (via1 to via3 stacked, m4)
R metal1 191.6 [expr {$YN2+2.005}] 192.75 [expr {$YN2+2.6}]
V via1 192.045 48.17 192.305 48.43
Vc via2 192.175 48.3
Vc via3 192.175 48.3
R metal4 191.9 48.04 192.45 54.8
# CSLR: CSL's twin, east of it at the same height, top plate (m4) SLR, bottom plate (m3) VSS.
# CVB (32 x 32) under it, top plate VB, bottom plate VSS: the two plates are one m3 sheet that
# stops 1.3 um above the VSS bus (capm.2b) and meets it through m2, as CT does.
set XSR 245.5; set YCB 30.0
dev cap_mim_m3_1 $XSR 79.5 w 50 l 50
dev cap_mim_m3_1 $XSR $YCB w 32 l 32
R metal3 240.0 [expr {$YCB+15.0}] [expr {$XSR+16.93}] 55.0
R metal3 [expr {$XSR-16.93}] 5.3 [expr {$XSR+16.93}] [expr {$YCB-15.0}]
R metal2 [expr {$XSR-16.93}] 0.8 [expr {$XSR+16.93}] 7.3
V via2 [expr {$XSR-16.4}] 5.6 [expr {$XSR+16.4}] 7.0
V via2 [expr {$XSR-16.4}] 1.0 [expr {$XSR+16.4}] 3.4
# SLR: MRNS/MRNO pads up to m3 (stacked vias), east under CSL's plate (1.75 um below it) and
# up to CSLR's top plate in m4
R metal1 173.1 [expr {$YN2+2.005}] 174.25 [expr {$YN2+2.6}]
V via1 173.545 48.17 173.805 48.43
Vc via2 173.675 48.3
R metal3 173.425 48.04 173.925 52.55
R metal3 173.425 52.05 221.25 52.55
Vc via3 221.0 52.3
R metal4 220.75 52.1 221.25 55.2
# Track extensions (m2) and net columns (m3, with via2 onto the tracks they serve)
H 97.9 71.8 161.0                               ;# VIN under row P1
foreach x {81.25 128.0 145.0} { R metal2 [expr {$x-0.5}] 97.7 [expr {$x+0.5}] 108.6 } ;# up to the VIN bus
H 81.9 69.9 72.25;  col 72.0 81.9 97.9 {81.9 97.9}                     ;# VIN of MLK
H 95.5 112.0 162.25; H 94.7 112.0 163.45                               ;# PU, PUR over row P2
H 88.9 154.6 158.25; col 158.0 88.9 97.9 {88.9 97.9}                   ;# VIN of row P2
H 88.1 109.75 116.0; H 79.1 109.75 118.2; col 110.0 60.0 88.1 {60.0 79.1 88.1} ;# D1
R metal2 2.0 59.7 110.25 60.3; V via2 2.4 59.8 3.1 60.2                 ;# D1 west to the D1 line
H 86.5 111.0 125.25; col 125.0 86.5 111.0 {86.5}                       ;# GATE, into the bus
H 78.3 150.0 151.8; col 151.5 78.3 106.5 {78.3 87.3}; Vc via3 151.5 106.5
R metal4 151.2 106.0 [expr {$XR+2.2}] 107.0                           ;# RZM, east to Rz
H 85.7 [expr {$xNF-0.25}] 114.6; H 79.1 [expr {$xNF-0.25}] 100.4; col $xNF 33.2 97.1 {33.2 79.1 85.7 97.1} ;# NF
H 33.2 42.555 [expr {$xNF+0.25}]                                       ;# NF west to MTB2
H 35.4 35.3 187.25; col 187.0 35.4 48.12 {35.4 48.12}                  ;# SL from row N2 to MTB1
V via1 186.87 47.99 187.13 48.25
H 84.9 [expr {$xNFR-0.26}] 118.0; H 78.3 [expr {$xNFR-0.26}] 105.0; col $xNFR 78.3 97.1 {78.3 84.9 97.1} ;# NFR
H 79.9 99.3 110.5                                                      ;# VSS of MNF/MRNF and row N1
col 106.5 2.0 79.9 {15.4 79.9}; H 15.4 90.8 106.75                     ;# VSS of N1 and MRB
H 42.4 167.1 214.8                                                     ;# VSS of row N2
H 40.8 [expr {$xPFR-0.26}] 168.2;  col $xPFR 40.8 96.3 {40.8 96.3}      ;# PFR
H 39.2 [expr {$xPF-0.26}] 178.6;   col $xPF 39.2 97.1 {39.2 97.1}       ;# PF
H 38.4 161.75 185.4; col 162.0 38.4 95.5 {38.4 95.5}                   ;# PU
H 40.0 162.95 175.1; col 163.2 40.0 94.7 {40.0 94.7}                   ;# PUR
H 50.5 [expr {$xVB-0.26}] 224.26;  col $xVB 14.6 50.5 {14.6 50.5}       ;# VB
Vc via2 224.0 50.5; Vc via3 224.0 50.5; wire metal4 0.6 {224.0 50.5 233.0 50.5 233.0 45.5} ;# VB on to CVB
H 18.6 67.7 [expr {$xPR+0.26}];    col $xPR 13.0 97.1 {13.0 18.6 97.1}  ;# PR
H 15.4 106.5 115.83; H 14.6 81.5 137.45; H 13.8 113.45 121.1           ;# VSS, VB, SL2 of row N4
H 13.0 [expr {$xPR-0.26}] 118.8; H 12.2 141.6 155.555                  ;# PR, PQ of row N4
H 15.4 145.6 176.85; col 176.6 2.0 42.4 {15.4 42.4}                    ;# VSS of MSWQ..MRNQS, row N2
col 145.6 10.0 25.6 {10.0 25.6}; H 25.6 145.35 147.29                  ;# SLPN of MSWQ
H 13.8 147.555 150.6                                                   ;# QS, MSWQ to MRNQ
H 11.4 134.76 144.75; col 144.5 11.4 97.9 {11.4 97.9}                  ;# VIN of MRQ, MRPQ
H 24.8 118.4 163.7; Vc via2 121.7 24.8; Vc via3 121.7 24.8             ;# NBIAS of row N4
H 25.6 110.25 113.2; col 110.5 8.7 25.6 {8.7 25.6}                     ;# SLP of MSWL
R metal2 0.0 8.4 110.75 9.0                                           ;# SLP west to the left edge
col 68.5 2.0 19.4 {19.4}                                               ;# VSS of MRN
# VOUT: from the VOUT trunk down in m4, onto MPFV's track (row P1) and MNOV's (row N2)
Vc via3 104.6 120.1; R metal4 104.1 36.5 105.1 120.4
Vc via3 104.6 96.3; Vc via2 104.6 96.3
R metal4 104.1 36.5 201.8 37.5; Vc via3 201.3 37.0; col 201.3 37.0 41.6 {41.6}
# NBIAS from the tail (m4 east at y 25) down onto the gate tracks of MRN and row N4; BST from
# MLK west onto CT
R metal4 27.5 24.5 122.0 25.6; Vc via3 69.0 24.8; Vc via2 69.0 24.8
# (a MIM cell's m4 strip on its right side is its bottom plate: BST passes over CT to the line)
H 81.1 64.7 68.8; Vc via2 65.0 81.1; Vc via3 65.0 81.1; R metal4 33.0 89.5 65.3 90.5; R metal4 64.7 80.8 65.3 90.5

# ------------------------------------------------------------------ 8. buses and ports
# GATE bus (m3) over the VIN bus (m2): the bus's capacitance goes to VIN, not to the substrate.
R metal3 [expr {$XM-0.8}] 109.0 226.0 112.0    ;# GATE bus
R metal3 225.0 110.5 [expr {$XR+0.8}] 111.5     ;# on to Rz past CSLR, narrow: no VIN under it
R metal2 17.0 108.5 226.0 112.5               ;# VIN bus, down from the VIN trunk
R metal2 17.0 108.5 23.0 117.5
V via2 17.5 113.8 22.5 116.0
R metal3 0.0 0.0 $RIGHT 4.0                   ;# VSS bus

# FB (m4, 0.5 um) from the pair to the top edge beside the VOUT port, where the divider and
# the tap tree sit; VSS shields (m4) 0.8 um either side, the left one down to the VSS bus.
set fb [list $XFB [expr {$YPAIR+6.1}] $XFB 216.0 88.75 216.0 88.75 [expr {$TOP-0.25}]]
set sh [list $XFB 45.2 $XFB 216.0 88.75 216.0 88.75 [expr {$TOP-1.0}]]
wire metal4 0.5 $fb
wire metal4 0.5 [offset $sh 1.3]
wire metal4 0.5 [offset $sh -1.3]
R metal4 [expr {$XFB-1.55}] 44.95 [expr {$XFB+1.55}] 45.45
R metal4 [expr {$XFB-1.55}] 1.0 [expr {$XFB-1.05}] 45.45; Vc via3 [expr {$XFB-1.3}] 2.0

# Ports, on metal in the top cell, in the order of .subckt core.
set PORTS [list \
    VIN   metal3 17.0 [expr {$TOP-2.0}] 23.0 $TOP \
    VSS   metal3 0.0 0.0 4.0 4.0 \
    NBIAS metal2 0.0 [expr {$YTAIL+5.0}] 1.0 [expr {$YTAIL+5.6}] \
    SLP   metal2 0.0 8.4 1.0 9.0 \
    SLPN  metal2 0.0 10.4 1.0 11.0 \
    VREF  metal2 0.0 [expr {$YPAIR+9.4}] 1.0 [expr {$YPAIR+10.0}] \
    FB    metal4 88.5 [expr {$TOP-1.0}] 89.0 $TOP \
    VOUT  metal4 97.5 [expr {$TOP-2.0}] 101.5 $TOP]
set i 0
foreach {name layer x1 y1 x2 y2} $PORTS {
    incr i
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make $i
}

# ------------------------------------------------------------------ write
select top cell
writeall force
gds write core.gds
quit -noprompt
