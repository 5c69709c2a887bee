# Logic synthesis to kit cells

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build rtl]
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set sources [lmap name {cal_logic cal_clock_gate cal_sync cal_reset_sync} {file join $root rtl $name.sv}]
file mkdir $out

# Read the cells and the RTL
# SYNTHESIS selects the kit's sg13g2_lgcp_1 in place of the behavioural clock gate.
yosys read_liberty -lib $lib
yosys read_slang -D SYNTHESIS --top cal_logic {*}$sources
yosys hierarchy -check -top cal_logic

# Map to the typical library
# -nofsm keeps the RTL's three-bit state code, because one-hot recoding adds four flops.
yosys synth -top cal_logic -flatten -nofsm
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge

# Tie constants to tie cells and buffer port-to-port wires, so every net has one cell driver
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X

# Refuse undriven or multiply driven nets and leftover internal cells
yosys check -assert
yosys select -assert-none {t:$*}

# Write the netlist and its cell count
yosys tee -o [file join $out cal_logic_synth.stat] stat -liberty $lib
yosys write_verilog -noattr -noexpr [file join $out cal_logic_synth.v]
