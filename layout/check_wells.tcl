# Magic extracts no well junction, so LVS passes a deep n-well whose tie is left out (a p-well's
# is seen, because the p-well is the body of its transistors). Each deep n-well is followed from
# the port label of the node that must hold it instead.
cd build/layout
load fujel_pump
select top cell

foreach net {VDD n1 n2 n3 n4} {
    select clear
    goto $net
    select net
    if {[lsearch -exact [lindex [what -list] 0] dnwell] < 0} {puts "well tie: deep n-well of $net not tied"}
}
puts "well ties checked"
quit -noprompt
