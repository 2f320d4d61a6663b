* sdfxtp_1 supply current in a stored state from 10 us to 2 ms, tt 25 C, netlist included from ../../build/extracted/sky130_fd_sc_hd__sdfxtp_1.spice
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../build/extracted/sky130_fd_sc_hd__sdfxtp_1.spice"
.option temp=25 tnom=25 gmin=1e-15 method=gear

* CLK rises with D high and stores Q = 1, then SCD falls and SCE rises:
* the state CLK&D&Q&!SCD&SCE
vdd supply 0 1.8
vmeter supply rail 0
vclk clk 0 pwl(0 0 1n 0 1.05n 1.8)
vd d 0 1.8
vscd scd 0 pwl(0 1.8 2n 1.8 2.05n 0)
vsce sce 0 pwl(0 0 2n 0 2.05n 1.8)
x1 clk d scd sce 0 0 rail rail q sky130_fd_sc_hd__sdfxtp_1

* the same run with a 100 ns and a 1 us largest step
.control
set num_threads=1
foreach step 100n 1u
  tran 1n 2m 0 $step
  foreach t 10u 30u 60u 120u 300u 600u 1000u 1999u
    meas tran current find i(vmeter) at=$t
    echo "step = $step t = $t current = $&current"
  end
  destroy all
end
.endc
.end
