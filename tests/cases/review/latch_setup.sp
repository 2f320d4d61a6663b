* dlxtp_1 D to Q delay against D setup to GATE falling, tt 25 C, netlist included from ../../../build/extracted/sky130_fd_sc_hd__dlxtp_1.spice
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../../build/extracted/sky130_fd_sc_hd__dlxtp_1.spice"
.option temp=25 tnom=25 gmin=1e-15
.param ramp=100p edge=500p setup=5n

* D rises at edge, GATE falls setup later
vdd supply 0 1.8
v_d d 0 pwl(0 0 'edge-ramp/2' 0 'edge+ramp/2' 1.8)
v_gate gate 0 pwl(0 1.8 'edge+setup-ramp/2' 1.8 'edge+setup+ramp/2' 0)
x_latch d gate 0 0 supply supply q sky130_fd_sc_hd__dlxtp_1
c_q q 0 5f

* Q is judged 5 ns after GATE falls
.control
set num_threads=1
set setups = ( 5000p 500p 400p 300p 250p 240p 230p 220p 210p 207p 206p 205p 200p 197p 195p 194p 193.7p 193.5p 193.49p 193.485p 193.48p 193.479p 193.478p 193.477p 193.476p 193.475p 193.47p 193.45p 193.4p 193p 192p 190p 180p 150p 100p 0p )
set stops = ( 10500p 6000p 5900p 5800p 5750p 5740p 5730p 5720p 5710p 5707p 5706p 5705p 5700p 5697p 5695p 5694p 5694p 5694p 5694p 5694p 5694p 5694p 5694p 5694p 5694p 5694p 5694p 5694p 5694p 5693p 5692p 5690p 5680p 5650p 5600p 5500p )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  alterparam setup = $setups[$k]
  reset
  tran 1p $stops[$k] 0 1p
  let delay = 0
  meas tran delay trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1
  meas tran peak max v(q)
  let end = v(q)[length(v(q)) - 1]
  echo "setup = $setups[$k]"
  echo "delay = $&delay"
  echo "peak = $&peak"
  echo "end = $&end"
  destroy all
end
.endc
.end
