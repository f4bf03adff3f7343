# ------------------------------------------------------------------------------
# synth.tcl  gwarm_ctrl synthesis to SG13G2 standard cells
# ------------------------------------------------------------------------------
# Run from the repository root: TMPDIR=/tmp yosys -c rtl/synth.tcl

yosys -import

set root    [pwd]
set build   [file join $root build rtl]
set stdcell [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit     [file join $stdcell spice sg13g2_stdcell.spice]

file mkdir $build

# ---------------------------------------------------------------- read
# read_verilog keeps the declared port order, which the subcircuit must follow.
read_liberty -lib $liberty
read_verilog -sv [file join $root rtl gwarm_ctrl.sv]
hierarchy -check -top gwarm_ctrl

# ---------------------------------------------------------------- generic synthesis
synth -top gwarm_ctrl -flatten
opt_clean -purge

# ---------------------------------------------------------------- mapping
dfflibmap -liberty $liberty -dont_use *dfrbpq* -dont_use *sdf* -dont_use *dfrbp_2
abc -liberty $liberty
opt_clean -purge

# Constants, if any, come from the kit's tie cells.
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ---------------------------------------------------------------- sizing
# PCH_N and WDE each drive the 16 columns (about 60 fF), so their flip-flops
# are the _2 cells. START is the buffered copy of PCH_N because a subcircuit
# cannot join two of its ports directly.
set pch_driver "w:PCH_N %ci1:+\[Q\] t:sg13g2_dfrbp_1 %i"
set wde_driver "w:WDE %ci1:+\[Q\] t:sg13g2_dfrbp_1 %i"
select -assert-count 1 {*}$pch_driver
select -assert-count 1 {*}$wde_driver
chtype -set sg13g2_dfrbp_2 {*}$pch_driver
chtype -set sg13g2_dfrbp_2 {*}$wde_driver
insbuf -buf sg13g2_buf_4 A X
yosys rename -enumerate
opt_clean -purge

# ---------------------------------------------------------------- checks
check -assert
stat -liberty $liberty

# ---------------------------------------------------------------- outputs
write_verilog -noattr [file join $build gwarm_ctrl.v]
write_json [file join $build gwarm_ctrl.json]

exec tclsh [file join $root rtl netlist_spice.tcl] \
    [file join $build gwarm_ctrl.json] $kit [file join $build gwarm_ctrl.spice] >@ stdout
