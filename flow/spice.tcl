set root $::env(FLARO_ROOT)
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build $root/build/logic

# synthesis on the kit's cells
yosys read_verilog -sv $root/rtl/flaro_div.sv $root/rtl/flaro_trim.sv $root/rtl/flaro_logic.sv
yosys synth -top flaro_logic -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge
yosys rename -enumerate
yosys tee -q -o $build/cell_names.txt select -list t:sky130_fd_sc_hd__*

# cell interfaces in the pin order of the cells' SPICE subcircuits, supplies included
set interfaces [open $build/cell_interfaces.v w]
foreach line [split [read [open $cells/spice/sky130_fd_sc_hd.spice]] "\n"] {
  if {![regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} continue
  set pins [regexp -all -inline {\S+} $rest]
  puts $interfaces "(* blackbox *)\nmodule $name ([join $pins {, }]);"
  foreach pin $pins {
    if {[lsearch -exact {X Y Q Q_N HI LO COUT SUM GCLK} $pin] >= 0} {
      puts $interfaces "  output $pin;"
    } else {
      puts $interfaces "  input $pin;"
    }
  }
  puts $interfaces "endmodule"
}
close $interfaces
yosys read_verilog -lib -overwrite $build/cell_interfaces.v

# supplies as the last two ports
yosys cd flaro_logic
yosys add -input vdd 1
yosys add -input vss 1
foreach line [split [read [open $build/cell_names.txt]] "\n"] {
  if {$line eq ""} continue
  set cell [lindex [split $line /] end]
  yosys connect -port $cell VPWR vdd
  yosys connect -port $cell VPB vdd
  yosys connect -port $cell VGND vss
  yosys connect -port $cell VNB vss
}
yosys cd
yosys check -assert
yosys stat
yosys opt_clean -purge
yosys setattr -mod -unset top flaro_logic
yosys write_spice -big_endian $build/flaro_logic.spice
