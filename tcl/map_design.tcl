# Yosys script (yosys -c) that maps a small design onto the Liberty named in the environment
set liberty $::env(USTRIP_LIBERTY)
set design $::env(USTRIP_DESIGN)
set top $::env(USTRIP_TOP)
set netlist $::env(USTRIP_NETLIST)

yosys read_verilog -defer $design
yosys read_liberty -lib $liberty
yosys hierarchy -check -top $top
yosys synth -top $top -flatten -noabc

# registers, then logic
# ABC's own script less its sequential sweep (scorr), which warns on every
# network that Yosys hands it, because these hold no registers
yosys dfflibmap -liberty $liberty
yosys abc -script "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf,{D};&put" -liberty $liberty
yosys opt_clean -purge

yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
