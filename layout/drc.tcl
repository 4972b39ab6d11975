# integ1 DRC in Magic

# run the full rule deck
load integ1
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "magic drc errors: $count"
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why at [lindex $boxes 0]"
}
quit -noprompt
