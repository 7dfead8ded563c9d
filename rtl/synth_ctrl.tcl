# Synthesis of the dactyl control logic to the kit's standard cells (IHP SG13G2, typical Liberty).
# Run from the project root, with PDK_ROOT naming the kit's folder (make sets it):
#   mkdir -p build/ctrl && TMPDIR=/tmp yosys -q -c rtl/synth_ctrl.tcl
#   python3 scripts/ctrl_netlist.py build/ctrl/dactyl_ctrl.json build/ctrl/dactyl_ctrl.sp
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_ctrl: PDK_ROOT is not set"
    exit 1
}
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $lib]} {
    puts stderr "synth_ctrl: no Liberty at $lib"
    exit 1
}

# the kit's cells as black boxes, so the clock gates and the RCLK buffer stay as instantiated
read_liberty -lib $lib
read_slang rtl/dactyl_ctrl.sv --top dactyl_ctrl
hierarchy -check -top dactyl_ctrl
synth -top dactyl_ctrl -flatten
# latches to the kit's latch cells (sg13g2_dlhq_1), then the logic to its gates
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# constants through tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $lib
write_json build/ctrl/dactyl_ctrl.json
write_verilog -noattr build/ctrl/dactyl_ctrl.v
