* sdfxtp_1 energy of D in each state of CLK, SCE and SCD, tt 25 C, netlist included from ../../build/extracted/sky130_fd_sc_hd__sdfxtp_1.spice
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../build/extracted/sky130_fd_sc_hd__sdfxtp_1.spice"
.option temp=25 tnom=25 gmin=1e-15
.param sce=0 scd=0 clk=0

* D rises at 20 ns and falls at 60 ns with 10 ps edges, Q on 0.5 fF
vdd p 0 1.8
vclk clk 0 'clk*1.8'
vsce sce 0 'sce*1.8'
vscd scd 0 'scd*1.8'
vd d 0 pwl(0 0 20n 0 20.01n 1.8 60n 1.8 60.01n 0)
x1 clk d scd sce 0 0 p p q sky130_fd_sc_hd__sdfxtp_1
cq q 0 0.5f

* supply energy over 20 ns after each edge, less the current just before it
.control
set num_threads=1
foreach c 0 1
  foreach s 0 1
    foreach sd 0 1
      alterparam clk=$c
      alterparam sce=$s
      alterparam scd=$sd
      reset
      tran 1p 100n 0 50p
      meas tran qr integ i(vdd) from=20n to=40n
      meas tran qf integ i(vdd) from=60n to=80n
      meas tran lr avg i(vdd) from=15n to=19.9n
      meas tran lf avg i(vdd) from=55n to=59.9n
      let er = -1.8*(qr - lr*20n)
      let ef = -1.8*(qf - lf*20n)
      let total = er + ef
      echo "clk = $c sce = $s scd = $sd rise = $&er fall = $&ef total = $&total"
      destroy all
    end
  end
end
.endc
.end
