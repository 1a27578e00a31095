# tclsh blocks/clock4m/schematic.tcl OUTDIR
# writes the clock4m reference and the clock4m block as xschem schematics and symbols
# (OUTDIR/reference.sch, .sym, clock4m.sch, .sym) from the tables below: each instance is a
# generated cell of cells/clock4m.tcl or a block written here, and each of its ports is named
# by a label on the net it joins

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root generators]
package require arlo

# instance, generator, parameters, and the net of each port
set reference {
    nmir mirror {device nfet_01v8_lvt w 4 l 4 ratio {1 8 1 1 8 2} units 2 sources {VSS RS VSS VSS VSS VSS}}
        {G n1 D2 d2 D3 pc D4 gb D5 sa D6 su RS rs VSS VSS}
    pmir mirror {device pfet_01v8_lvt w 4 l 4 ratio {1 1 1 1} units 2 sources {VDD VDD VDD VDD} driven 1}
        {G pg D1 s3 D2 s4 D3 s5 D4 ncs VDD VDD}
    m3c device {device pfet_01v8_lvt w 4 l 1 fingers 2} {D n1 G pc S s3 VDD VDD}
    m4c device {device pfet_01v8_lvt w 4 l 1 fingers 2} {D pg G pc S s4 VDD VDD}
    m5c device {device pfet_01v8_lvt w 4 l 1 fingers 2} {D tg G pc S s5 VDD VDD}
    mncc device {device pfet_01v8_lvt w 4 l 1 fingers 2} {D nc G pc S ncs VDD VDD}
    mpc device {device pfet_01v8_lvt w 0.42 l 8} {D pc G pc S VDD VDD VDD}
    mnc device {device nfet_01v8_lvt w 0.42 l 8} {D nc G nc S VSS VSS VSS}
    m2c device {device nfet_01v8_lvt w 4 l 1 fingers 4} {D pg G nc S d2 VSS VSS}
    msumc device {device nfet_01v8_lvt w 8 l 1 fingers 8} {D sum G nc S sa VSS VSS}
    r resistor {w 1.41 length 20} {P rs M t VSS VSS}
    mt triode {device nfet_01v8_lvt w 1 l 8} {A t B VSS G tg VSS VSS}
    md device {device nfet_01v8_lvt w 0.5 l 8} {D tg G tg S VSS VSS VSS}
    mg0 device {device pfet_01v8_lvt w 4 l 8 fingers 2} {D ga G pg S VDD VDD VDD}
    mg1 device {device nfet_01v8_lvt w 4 l 1 fingers 4} {D ga G ga S gm VSS VSS}
    mg2 device {device nfet_01v8_lvt w 4 l 1 fingers 4} {D gm G gm S VSS VSS VSS}
    mat triode {device nfet_01v8_lvt w 0.42 l 7} {A a B VSS G ga VSS VSS}
    mau device {device nfet_01v8_lvt w 1.68 l 4} {D sum G ga S a VSS VSS}
    mh1 device {device pfet_01v8_lvt w 0.42 l 4} {D gb G gb S VDD VDD VDD}
    mbt triode {device pfet_01v8_lvt w 0.42 l 8 parallel 2} {A b B VDD G gb VDD VDD}
    mbu device {device pfet_01v8_lvt w 1.68 l 4 fingers 2} {D sum G gb S b VDD VDD}
    msum mirror {device pfet_01v8_lvt w 4 l 8 ratio {4 5} units 8 sources {VDD VDD}} {G sum D2 OUT VDD VDD}
    mpu triode {device pfet_01v8_lvt w 0.42 l 20 series 3} {A VDD B su G VSS VDD VDD}
    msg device {device nfet_01v8_lvt w 0.42 l 1} {D pg G su S VSS VSS VSS}
    msc device {device nfet_01v8_lvt w 0.42 l 1} {D pc G su S VSS VSS VSS}
}

# ring on its own rail VR with the pfet bodies on VR; node n0 carries the level stage's gate, so
# its capacitor is smaller by about that load
set ring_p {device pfet_01v8_lvt w 2 l 1 bulk VR}
set ring_n {device nfet_01v8_lvt w 1 l 1}
set clock {
    ref block reference {VDD VDD VSS VSS OUT VR}
    cvr mimcap {w 7 columns 4 rows 5} {TOP VR BOT VSS}
    c0 mimcap {w 5.95} {TOP n0 BOT VSS}
    c1 mimcap {w 6.65} {TOP n1 BOT VSS}
    c2 mimcap {w 6.65} {TOP n2 BOT VSS}
    c3 mimcap {w 6.65} {TOP n3 BOT VSS}
    c4 mimcap {w 6.65} {TOP n4 BOT VSS}
}
foreach {stage in out} {0 n0 n1 1 n1 n2 2 n2 n3 3 n3 n4 4 n4 n0} {
    lappend clock mrp$stage device $ring_p [list D $out G $in S VR VR VR]
    lappend clock mrn$stage device $ring_n [list D $out G $in S VSS VSS VSS]
}

# level stage, clock drivers, master-slave divider and output buffer; every gate but the level
# stage runs from VDD
set small_p {device pfet_01v8_lvt w 0.84 l 0.5}
set small_n {device nfet_01v8_lvt w 0.42 l 0.5}
set fast_p {device pfet_01v8_lvt w 0.84 l 0.35}
set fast_n {device nfet_01v8_lvt w 0.42 l 0.35}
set strong_p {device pfet_01v8_lvt w 2 l 0.35}
set strong_n {device nfet_01v8_lvt w 1 l 0.35}
lappend clock \
    mlp device {device pfet_01v8_lvt w 0.42 l 4} {D l1 G n0 S VDD VDD VDD} \
    mln device {device nfet_01v8_lvt w 4 l 0.35} {D l1 G n0 S VSS VSS VSS}
proc inverter {name cell_p cell_n in out} {
    return [list ${name}p device $cell_p [list D $out G $in S VDD VDD VDD] \
        ${name}n device $cell_n [list D $out G $in S VSS VSS VSS]]
}
proc gate {name in out on off} {
    global small_p small_n
    return [list ${name}p device $small_p [list D $out G $off S $in VDD VDD] \
        ${name}n device $small_n [list D $out G $on S $in VSS VSS]]
}
lappend clock {*}[inverter mi2 $fast_p $fast_n l1 l2] \
    {*}[inverter mckb $strong_p $strong_n l2 ckb] {*}[inverter mck $strong_p $strong_n ckb ck] \
    {*}[gate mt1 s m ckb ck] {*}[inverter mi1 $small_p $small_n m mb] \
    {*}[inverter mi2f $small_p $small_n mb mf] {*}[gate mt2 mf m ck ckb] \
    {*}[gate mt3 mb s ck ckb] {*}[inverter mi3 $small_p $small_n s sb] \
    {*}[inverter mi4 $small_p $small_n sb sf] {*}[gate mt4 sf s ckb ck] \
    {*}[inverter mo1 $small_p $small_n sb o1] {*}[inverter mo2 $strong_p $strong_n o1 CLK]

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# one block: its schematic and a symbol with every port on the left. a block instance takes the
# name of a block written before it and the nets of that block's ports
proc write_block {name ports instances outdir} {
    global root banner blocks
    set listed [lmap entry [arlo::read_cell_lists [list [file join $root cells clock4m.tcl]]] {lindex $entry 3}]
    set sch "$banner\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set y 0
    set label 0
    foreach port $ports {
        append sch "C {iopin.sym} -400 $y 0 0 {name=p[incr label] lab=$port}\n"
        append sch "C {lab_pin.sym} -400 $y 0 1 {name=l$label sig_type=std_logic lab=$port}\n"
        incr y 40
    }
    set column 0
    foreach {instance generator params nets} $instances {
        if {$generator eq "block"} {
            if {![dict exists $blocks $params]} {
                error "$name: $instance: no block $params is written before $name"
            }
            set cell $params
            set cell_ports [dict get $blocks $params]
        } else {
            lassign [arlo::netlist_of $generator $params] cell cell_ports
            if {$cell ni $listed} {
                error "$name: $instance: $cell is not listed in cells/clock4m.tcl"
            }
        }
        foreach port $cell_ports {
            if {![dict exists $nets $port]} {
                error "$name: $instance: port $port of $cell has no net"
            }
        }
        if {[dict size $nets] != [llength $cell_ports]} {
            error "$name: $instance: nets given for ports that $cell lacks: [dict keys $nets]"
        }
        set x [expr {($column % 6) * 400}]
        set y [expr {($column / 6) * 300}]
        append sch "C {$cell.sym} $x $y 0 0 {name=x$instance}\n"
        set pin 0
        foreach port $cell_ports {
            append sch "C {lab_pin.sym} [expr {$x - 60}] [expr {$y + 20 * $pin}] 0 0 {name=l[incr label] sig_type=std_logic lab=[dict get $nets $port]}\n"
            incr pin
        }
        incr column
    }

    set sym [arlo::symbol_text $banner $ports]

    file mkdir $outdir
    write_file [file join $outdir $name.sch] $sch
    write_file [file join $outdir $name.sym] $sym
    dict set blocks $name $ports
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh blocks/clock4m/schematic.tcl OUTDIR"
    exit 1
}
set outdir [lindex $argv 0]
set banner "v {xschem version=3.4.5 file_version=1.2\n* generated by blocks/clock4m/schematic.tcl\n}"
set blocks {}

if {[catch {
    write_block reference {VDD VSS OUT} $reference $outdir
    write_block clock4m {VDD VSS CLK} $clock $outdir
} message]} {
    puts stderr "schematic: $message"
    exit 1
}
