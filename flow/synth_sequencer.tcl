# Sequencer synthesis

yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set source  $root/rtl/sequencer.sv
set outdir  $root/build/sequencer
set netlist $outdir/sequencer.v

# Check inputs
if {![info exists ::env(PDK_ROOT)]} {
    error "synth_sequencer: PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
foreach path [list $source $liberty] {
    if {![file readable $path]} {
        error "synth_sequencer: cannot read $path"
    }
}
file mkdir $outdir

# ABC writes its scratch files under TMPDIR.
set ::env(TMPDIR) /tmp

# Keep out the lpflow cells, which need supply pins the sequencer does not
# have, and the probe and delay cells.
set excluded {}
foreach pattern {*lpflow* *probe* *clkdlybuf* *dlygate* *dlymetal*} {
    lappend excluded -dont_use sky130_fd_sc_hd__$pattern
}

# Read cell library and design
read_liberty -lib -overwrite $liberty
read_verilog -sv $source
hierarchy -check -top sequencer

# Synthesise generic logic
synth -top sequencer -flatten

# Map registers and the gate latch
dfflibmap {*}$excluded -liberty $liberty

# Map logic
abc {*}$excluded -liberty $liberty
opt
opt_clean -purge

# Merge the reset inverters
# dfflibmap adds one inverter per register for the active-high pd and ABC
# keeps them apart, so identical cells are shared explicitly.
opt_merge -share_all
opt_clean -purge

# Tie constants
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Check and write
splitnets -ports
opt_clean -purge
check -assert
tee -o $outdir/sequencer_cells.rpt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
puts "synth_sequencer: wrote $netlist"
