# yosys -c scripts/synth.tcl, from the project root

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# abc writes its scratch files under TMPDIR, which may be unset or unwritable
if {![info exists ::env(TMPDIR)] || ![file writable $::env(TMPDIR)]} {
    set ::env(TMPDIR) /tmp
}

# scan, clock-gating, latch, delay, three-state and physical-only cells
set avoid {
    sg13g2_sdf* sg13g2_slgcp* sg13g2_lgcp* sg13g2_dl* sg13g2_ebufn* sg13g2_einvn*
    sg13g2_sighold sg13g2_antennanp sg13g2_decap* sg13g2_fill* sg13g2_tie*
}
set dont_use {}
foreach pattern $avoid {
    lappend dont_use -dont_use $pattern
}

file mkdir build

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys hierarchy -check -top sequencer

# keep the hand-chosen state codes, since the outputs are state bits
yosys synth -top sequencer -flatten -nofsm

# dfflibmap puts an inverter on pd for every flip-flop; keep one
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt_merge
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys splitnets -ports
yosys opt_clean -purge
yosys check -assert -noinit
yosys stat -liberty $liberty

yosys write_verilog -noattr -noexpr build/sequencer.v
