yosys -import

set kit_spice $::env(KIT_SPICE)
set netlist $::env(NETLIST)
set output $::env(OUTPUT)
set work [file dirname $output]

# kit cells as black boxes, ports in the order of their spice subcircuits
set stubs [open $work/kit_cells.v w]
set kit [open $kit_spice]
set count 0
while {[gets $kit line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.+)$} $line -> cell ports]} {
    set ports [join [regexp -all -inline {\S+} $ports] ", "]
    puts $stubs "(* blackbox *)\nmodule $cell ($ports);\n  inout $ports;\nendmodule"
    incr count
  }
}
close $kit
close $stubs
if {$count == 0} {
  error "no subcircuit in $kit_spice"
}

read_verilog -lib $work/kit_cells.v
read_verilog $netlist
hierarchy -check -top amrix_seq

# supplies, appended to the ports and wired to every cell
yosys cd amrix_seq
add -input VDD 1
add -input VSS 1
tee -q -o $work/cells.txt select -list c:*
set listing [open $work/cells.txt]
foreach name [split [read $listing] "\n"] {
  if {$name eq ""} continue
  set cell [lindex [split $name /] end]
  connect -port $cell VDD VDD
  connect -port $cell VSS VSS
}
close $listing
yosys cd

# without the top mark, write_spice writes the module as a subcircuit
check -assert
setattr -mod -unset top amrix_seq
write_spice -neg VSS -pos VDD $output
