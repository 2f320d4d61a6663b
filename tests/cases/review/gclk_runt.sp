* dlclkp_2 GCLK runt near the GATE edges, tt 25 C, netlist included from ../../../build/extracted/sky130_fd_sc_hd__dlclkp_2.spice
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../../build/extracted/sky130_fd_sc_hd__dlclkp_2.spice"
.option temp=25 tnom=25 gmin=1e-15
.param ramp=100p rise=1n fall=3n offset=0

* clock, high from rise to fall
vdd supply 0 1.8
v_clk clk 0 pwl(0 0 'rise-ramp/2' 0 'rise+ramp/2' 1.8 'fall-ramp/2' 1.8 'fall+ramp/2' 0)

* hold side, GATE rises offset after CLK
v_hold_gate hold_gate 0 pwl(0 0 'rise+offset-ramp/2' 0 'rise+offset+ramp/2' 1.8)
x_hold clk hold_gate 0 0 supply supply hold_gclk sky130_fd_sc_hd__dlclkp_2
c_hold hold_gclk 0 5f

* setup side, GATE falls offset before CLK
v_setup_gate setup_gate 0 pwl(0 1.8 'rise-offset-ramp/2' 1.8 'rise-offset+ramp/2' 0)
x_setup clk setup_gate 0 0 supply supply setup_gclk sky130_fd_sc_hd__dlclkp_2
c_setup setup_gclk 0 5f

.control
set num_threads=1
set offsets = ( -100p -90p -80p -70p -60p -58p -57.95p -57.93p -57.925p -57.9p -57.5p -50p -40p -30p -20p -10p 0p 10p 20p 30p 40p 50p 60p 70p 80p 90p 100p 110p 120p 130p 140p 141p 141.5p 141.71p 141.72p 141.8p 142p 143p 144p 145p 146p 148p 150p 152p 153p 154p 155p 156p 160p 170p 180p 190p 200p )
foreach offset $offsets
  alterparam offset = $offset
  reset
  tran 1p 3.2n 0 1p
  let hold_cross = 0
  let setup_cross = 0
  meas tran hold_cross when v(hold_gclk)=0.9 rise=1
  meas tran setup_cross when v(setup_gclk)=0.9 rise=1
  meas tran hold_peak max v(hold_gclk) from=0.95n to=2.95n
  meas tran hold_end find v(hold_gclk) at=2.95n
  meas tran setup_peak max v(setup_gclk) from=0.95n to=2.95n
  meas tran setup_end find v(setup_gclk) at=2.95n
  echo "offset = $offset"
  echo "hold_peak = $&hold_peak"
  echo "hold_end = $&hold_end"
  echo "setup_peak = $&setup_peak"
  echo "setup_end = $&setup_end"
  echo "hold_cross = $&hold_cross"
  echo "setup_cross = $&setup_cross"
  destroy all
end
.endc
.end
