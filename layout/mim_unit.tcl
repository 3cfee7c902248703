# orrbq_core.tcl draws the cells named in ORRBQ_CELLS and then quits, so no cell is named and
# quit is held off while its procedures are read. Nothing is written into its build/layout.
set env(ORRBQ_CELLS) ""
rename quit core_quit
proc quit {args} {}
source layout/orrbq_core.tcl
rename quit ""
rename core_quit quit

set outdir [file normalize build/mim_unit]
file mkdir $outdir
addpath $outdir
cd $outdir

# nominal MIM density (fF/um2) and edge bias (um) of the kit's model
set density_ff 2.0
set bias_um 0.15

# one unit strapped to the gap above it as place_array draws it, giving its pitch and the gap
proc unit {w l ux uy} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    set geometry [generate sky130_fd_pr__cap_mim_m3_1 $params]
    lassign [dict get $geometry bbox] bx0 by0 bx1 by1
    set plate [dict get $geometry metal3]
    set plate_x0 [tcl::mathfunc::min {*}[lmap r $plate {lindex $r 0}]]
    set plate_x1 [tcl::mathfunc::max {*}[lmap r $plate {lindex $r 2}]]
    set pitch_x [expr {$plate_x1 - $plate_x0 + 400}]
    set half [expr {$l * 100}]
    set gap [expr {$uy + $by1 + 400}]

    box values $ux $uy $ux $uy
    getcell [dict get $geometry name] child 0 0 parent $ux $uy
    rect metal4 [expr {$ux - 1200}] [expr {$uy + $half - 100}] [expr {$ux - 1000}] $gap
    rect metal3 [expr {$ux + 800}] [expr {$uy + $half}] [expr {$ux + 1000}] $gap
    return [list $pitch_x $gap]
}

proc track {layer x0 x1 y net} {
    rect $layer $x0 [expr {$y - 100}] $x1 [expr {$y + 100}]
    box values [expr {($x0 + $x1) / 2 - 40}] [expr {$y - 40}] [expr {($x0 + $x1) / 2 + 40}] [expr {$y + 40}]
    label $net c $layer
    port make
}

proc single {cell w} {
    global current
    set current $cell
    load $cell
    lassign [unit $w $w 0 0] pitch gap
    set x0 [expr {-$pitch / 2}]
    set x1 [expr {$pitch / 2}]
    track metal4 $x0 $x1 $gap TOP
    track metal3 $x0 $x1 $gap BOT
    save $cell
}

# series pair, the first unit's bottom plate and the second's top plate joined as MID
proc pair {cell} {
    global current
    set current $cell
    load $cell
    lassign [unit 30 30 0 0] pitch gap
    unit 30 30 $pitch 0
    set x0 [expr {-$pitch / 2}]
    set middle [expr {$pitch / 2}]
    set x1 [expr {$pitch + $pitch / 2}]
    track metal4 $x0 [expr {$middle - 600}] $gap A
    track metal4 [expr {$middle - 300}] $x1 $gap MID
    track metal3 $x0 [expr {$middle + 300}] $gap MID
    track metal3 [expr {$middle + 600}] $x1 $gap B
    via3 $middle $gap
    save $cell
}

# the generator's unit with nothing added, its plates reached by small pads
proc bare {cell} {
    global current
    set current $cell
    load $cell
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 30
    dict set params l 30
    set name [dict get [generate sky130_fd_pr__cap_mim_m3_1 $params] name]
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 0
    square metal4 0 0 100
    box values -40 -40 40 40
    label TOP c metal4
    port make
    # pad on the plate's margin, clear of the capm
    square metal3 -3166 0 20
    box values -3176 -10 -3156 10
    label BOT c metal3
    port make
    save $cell
}

bare mim_bare30
single mim_unit30 30
single mim_unit22 22
pair mim_pair30

# device and parasitic capacitance in fF between two nets of an extracted netlist
proc netlist_figures {cell one two} {
    global density_ff bias_um
    set handle [open $cell.spice]
    set device 0.0
    set parasitic 0.0
    foreach line [split [read $handle] \n] {
        set words [regexp -all -inline {\S+} $line]
        set nets [lsort [lrange $words 1 2]]
        if {$nets ne [lsort [list $one $two]]} continue
        if {[string match -nocase c* [lindex $words 0]]} {
            set value [lindex $words 3]
            regexp {^([0-9.eE+-]+)([a-zA-Z]?)} $value -> number prefix
            set scale [dict get {"" 1e15 a 1e-3 f 1 p 1e3 n 1e6} [string tolower $prefix]]
            set parasitic [expr {$parasitic + $number * $scale}]
        } elseif {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            regexp {l=([0-9.]+)} $line -> l
            regexp {w=([0-9.]+)} $line -> w
            set device [expr {$device + $density_ff * ($w + $bias_um) * ($l + $bias_um)}]
        }
    }
    close $handle
    return [list $device $parasitic]
}

foreach cell {mim_bare30 mim_unit30 mim_unit22 mim_pair30} {
    load $cell
    extract all
    ext2spice cthresh 0
    ext2spice
}

foreach {cell one two} {mim_bare30 TOP BOT mim_unit30 TOP BOT mim_unit22 TOP BOT mim_pair30 A MID mim_pair30 MID B} {
    lassign [netlist_figures $cell $one $two] device parasitic
    set name [string tolower "${cell}_${one}_${two}"]
    puts "${name}_device_ff = [format %.2f $device]"
    puts "${name}_parasitic_ff = [format %.3f $parasitic]"
    puts "${name}_ratio_pct = [format %.3f [expr {100 * $parasitic / $device}]]"
    set total($one) [expr {$device + $parasitic}]
    set alone($one) $device
}

# the pair's middle node left floating
set drawn [expr {$alone(A) * $alone(MID) / ($alone(A) + $alone(MID))}]
set found [expr {$total(A) * $total(MID) / ($total(A) + $total(MID))}]
puts "mim_pair30_a_b_device_ff = [format %.2f $drawn]"
puts "mim_pair30_a_b_extracted_ff = [format %.2f $found]"
puts "mim_pair30_a_b_ratio_pct = [format %.3f [expr {100 * ($found / $drawn - 1)}]]"
quit -noprompt
