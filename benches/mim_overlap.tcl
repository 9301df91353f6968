# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mim_overlap.tcl
# run in an empty folder; prints the wiring capacitance that extraction puts across one 30 x 30 unit
drc off
snap internal
foreach cover {100 12} {
    cellname create mim_c$cover
    load mim_c$cover
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w 30 l 30 ccov $cover]]
    extract all
    ext2spice cthresh 0
    ext2spice
    set deck [open mim_c$cover.spice]
    set found 0
    foreach line [split [read $deck] \n] {
        if {[regexp {^C\d+ c1_\S+ m3_\S+ (\S+)} $line -> value]} {
            puts "MIM ccov $cover: $value between the plates besides the device"
            set found 1
        }
    }
    close $deck
    if {!$found} {
        puts "MIM ccov $cover: no capacitance between the plates in mim_c$cover.spice"
        quit -noprompt
    }
}
quit -noprompt
