# Magic takes no script arguments in batch mode, so the device list that layout/place.py writes
# and the output folder come in DEVICE_LIST and DEVICE_DIR.

set list_path $env(DEVICE_LIST)
set out_dir $env(DEVICE_DIR)
file mkdir $out_dir

proc draw_mos {name model w l nf} {
    load $name
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params m 1
    # taps are drawn as rows of their own, so the generator's guard ring stays off
    dict set params guard 0
    dict set params topc 1
    dict set params botc 0
    dict set params full_metal 1
    sky130::sky130_fd_pr__${model}_draw $params
}

proc draw_res {name model w l} {
    load $name
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    sky130::sky130_fd_pr__${model}_draw $params
}

# one MIM unit, bottom plate (met3) contacted to met4 at its right side; the top plate's contacts and met4 cover
# the given percentage of its width, a strip down its middle
proc draw_cap {name model w l coverage} {
    load $name
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nx 1
    dict set params ny 1
    dict set params ccov $coverage
    sky130::sky130_fd_pr__${model}_draw [sky130::sky130_fd_pr__${model}_check $params]
}

# one contact of substrate or well tap, tiled by the placement into a strip
proc draw_tap {name type} {
    load $name
    snap internal
    if {$type eq "p"} {
        set diff psubstratepdiff
        set contact psubstratepcontact
    } else {
        set diff nsubstratendiff
        set contact nsubstratencontact
    }
    box values 0 0 88 68
    paint $diff
    paint $contact
    paint locali
    paint viali
    box values 0 -12 88 80
    paint metal1
}

set handle [open $list_path r]
set count 0
while {[gets $handle line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set kind [lindex $line 0]
    set name [lindex $line 1]
    switch -- $kind {
        mos {draw_mos $name {*}[lrange $line 2 end]}
        res {draw_res $name {*}[lrange $line 2 end]}
        cap {draw_cap $name {*}[lrange $line 2 end]}
        tap {draw_tap $name [lindex $line 2]}
        default {
            puts stderr "devices.tcl: unknown device kind '$kind' in $list_path"
            exit 1
        }
    }
    select top cell
    gds write [file join $out_dir $name.gds]
    incr count
}
close $handle
if {$count == 0} {
    puts stderr "devices.tcl: $list_path lists no device"
    exit 1
}
puts "devices.tcl: $count cells written to $out_dir"
quit -noprompt
