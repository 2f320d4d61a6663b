# Yosys script (yosys -c) that maps a small design onto the Liberty named in the environment
set liberty $::env(USTRIP_LIBERTY)
set design $::env(USTRIP_DESIGN)
set top $::env(USTRIP_TOP)
set netlist $::env(USTRIP_NETLIST)
set instantiated $::env(USTRIP_INSTANTIATED)

yosys read_verilog -sv -defer $design
yosys read_liberty -lib $liberty
yosys hierarchy -check -top $top

# A latch written as always_latch is intended, so its inference is logged
# without a warning. Any other latch still warns and fails the run.
yosys proc -latches info a:always_latch
yosys synth -top $top -flatten -noabc

# cells that the RTL placed by name, before any pass adds Liberty cells
yosys tee -q -o $instantiated select -list =A:blackbox %C

# Two or more flops on one enable share a clock gate. A lone enable flop
# keeps its enable, so that dfflibmap can give it an enable flop.
yosys clockgate -liberty $liberty -min_net_size 2

# registers, then logic
# ABC's own script less its sequential sweep (scorr), which warns on every
# network that Yosys hands it, because these hold no registers
yosys dfflibmap -liberty $liberty
yosys abc -script "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf,{D};&put" -liberty $liberty
yosys opt_clean -purge

yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
